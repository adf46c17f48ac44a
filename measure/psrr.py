# Supply rejection from a transient

import math

import numpy as np

from measure.data import MeasureError, progress, read_dat, read_scalars, run

POINTS_PER_PERIOD = 256
PERIOD_TOLERANCE = 1e-3
LEVELS = ("dark", "bright")
ROW_SETTINGS = ["ripple_period", "row_length", "ripple_amplitude", "sampled_rows"]
RESOLUTION = 1e-9


def component(time, value, frequency, start, stop):
    # Resample uniformly, because the simulator steps are uneven
    periods = round((stop - start) * frequency)
    count = max(POINTS_PER_PERIOD * periods, 4 * np.count_nonzero((time >= start) & (time <= stop)))
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, value)
    samples = samples - samples.mean()
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def held_component(folder, gain):
    settings_path = folder / "psrr.txt"
    settings = read_scalars(settings_path, ["t_start", "t_stop", "f_ripple", "spacing"])
    start, stop, frequency = settings["t_start"], settings["t_stop"], settings["f_ripple"]
    if frequency <= 0:
        raise MeasureError(f"{settings_path}: f_ripple must be positive")
    periods = (stop - start) * frequency
    if periods < 1 - PERIOD_TOLERANCE or abs(periods - round(periods)) > PERIOD_TOLERANCE:
        raise MeasureError(f"{settings_path}: t_start to t_stop holds {periods:.4f} ripple periods, not a whole number")

    # Take both components over the window
    table = read_dat(folder / "psrr.dat", scale="time")
    if start < table.scale[0] or stop > table.scale[-1]:
        raise MeasureError(f"{table.path}: run from {table.scale[0]:.4g} s to {table.scale[-1]:.4g} s does not cover t_start to t_stop")
    progress(f"taking the {frequency:.4g} Hz component over {round(periods)} periods")
    supply = abs(component(table.scale, table.real("v(vdda)"), frequency, start, stop))
    held = abs(component(table.scale, table.real("v(hold)"), frequency, start, stop))
    if supply == 0:
        raise MeasureError(f"{table.path}: v(vdda) has no component at {frequency:.4g} Hz")

    # Refer the output through CDS to the pixel
    factor = 2.0 * abs(math.sin(math.pi * frequency * settings["spacing"]))
    output = held * factor / gain
    progress(f"hold ripple {held * 1e3:.4g} mV, CDS factor {factor:.4f}")
    if output == 0:
        raise MeasureError(f"{table.path}: no output ripple at {frequency:.4g} Hz after CDS, rejection cannot be measured")
    return supply, output


def row_phases(path, settings):
    period, length, count = settings["ripple_period"], settings["row_length"], settings["sampled_rows"]
    if period <= 0 or length <= 0 or settings["ripple_amplitude"] <= 0:
        raise MeasureError(f"{path}: ripple_period, row_length and ripple_amplitude must be positive")
    if count < 2 or count != round(count):
        raise MeasureError(f"{path}: sampled_rows must be a whole number of at least 2")
    count = int(count)

    # Check that the rows meet the ripple at evenly spread phases
    phases = np.sort(np.arange(count) * length % period) / period
    gaps = np.diff(np.append(phases, phases[0] + 1.0))
    if np.any(np.abs(gaps - 1.0 / count) > PERIOD_TOLERANCE):
        raise MeasureError(f"{path}: rows of {length:.6g} s meet a {period:.6g} s ripple at phases that do not split it into {count} even steps")
    return count, np.arange(count) * length % period


def sampled_errors(folder):
    path = folder / "psrr_rows.txt"
    values = read_scalars(path, ROW_SETTINGS)
    count, phases = row_phases(path, values)

    # Read each level's quiet row and rippled rows as reset minus signal
    names = [f"{level}_step" for level in LEVELS]
    names += [f"quiet_{level}_{sample}" for level in LEVELS for sample in ("reset", "signal")]
    names += [f"{level}_{sample}_{row}" for level in LEVELS for sample in ("reset", "signal") for row in range(count)]
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    quiet = {level: values[f"quiet_{level}_reset"] - values[f"quiet_{level}_signal"] for level in LEVELS}
    rows = {level: np.array([values[f"{level}_reset_{row}"] - values[f"{level}_signal_{row}"] for row in range(count)]) for level in LEVELS}

    # Refer to the pixel by the quiet rows' own gain
    step = values["bright_step"] - values["dark_step"]
    if step <= 0:
        raise MeasureError(f"{path}: bright_step must exceed dark_step")
    gain = (quiet["dark"] - quiet["bright"]) / step
    if gain <= 0:
        raise MeasureError(f"{path}: the quiet rows give a CDS gain of {gain:.4g}, not a positive one")
    errors = {level: (rows[level] - quiet[level]) / gain for level in LEVELS}
    for level in LEVELS:
        progress(f"{level}: pixel-referred errors " + " ".join(f"{error * 1e6:+.1f}" for error in errors[level]) + " uV")
    return values["ripple_amplitude"], gain, errors, phases


def measure(folder, arguments=None):
    amplitude, gain, errors, phases = sampled_errors(folder)
    supply, output = held_component(folder, gain)
    component_db = 20.0 * math.log10(supply / output)

    # Take the worst rippled row of either level against the square's amplitude
    figures_by_level = {}
    for level in LEVELS:
        worst = float(np.max(np.abs(errors[level])))
        if worst * gain < RESOLUTION:
            raise MeasureError(f"{folder / 'psrr_rows.txt'}: no {level} row moves with the ripple by {RESOLUTION * 1e9:g} nV, rejection cannot be measured")
        figures_by_level[level] = 20.0 * math.log10(amplitude / worst)
    level = min(LEVELS, key=lambda name: figures_by_level[name])
    row = int(np.argmax(np.abs(errors[level])))
    sampled_db = figures_by_level[level]
    return [
        ("psrr_db", min(component_db, sampled_db)),
        ("psrr_component_db", component_db),
        ("psrr_sampled_db", sampled_db),
        ("psrr_dark_db", figures_by_level["dark"]),
        ("psrr_bright_db", figures_by_level["bright"]),
        ("sampled_error_uv", errors[level][row] * 1e6),
        ("worst_phase_ns", phases[row] * 1e9),
        ("cds_gain", gain),
        ("supply_mv", supply * 1e3),
        ("output_uv", output * 1e6),
    ]


def main(argv=None):
    return run("measure.psrr", "Supply rejection referred to the pixel after CDS.", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
