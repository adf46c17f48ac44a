# Supply rejection from a transient

import math

import numpy as np

from measure.data import MeasureError, progress, read_dat, read_scalars, run

POINTS_PER_PERIOD = 256
PERIOD_TOLERANCE = 1e-3


def component(time, value, frequency, start, stop):
    # Resample uniformly, because the simulator steps are uneven
    periods = round((stop - start) * frequency)
    count = max(POINTS_PER_PERIOD * periods, 4 * np.count_nonzero((time >= start) & (time <= stop)))
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, value)
    samples = samples - samples.mean()
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def measure(folder, arguments=None):
    settings_path = folder / "psrr.txt"
    settings = read_scalars(settings_path, ["t_start", "t_stop", "f_ripple", "spacing", "gain"])
    start, stop, frequency = settings["t_start"], settings["t_stop"], settings["f_ripple"]
    if frequency <= 0 or settings["gain"] <= 0:
        raise MeasureError(f"{settings_path}: f_ripple and gain must be positive")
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
    output = held * factor / settings["gain"]
    progress(f"hold ripple {held * 1e3:.4g} mV, CDS factor {factor:.4f}")
    if output == 0:
        raise MeasureError(f"{table.path}: no output ripple at {frequency:.4g} Hz after CDS, rejection cannot be measured")
    return [
        ("psrr_db", 20.0 * math.log10(supply / output)),
        ("supply_mv", supply * 1e3),
        ("output_uv", output * 1e6),
    ]


def main(argv=None):
    return run("measure.psrr", "Supply rejection referred to the pixel after CDS.", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
