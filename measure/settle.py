# Output settling time

import numpy as np

from measure.data import MeasureError, progress, read_dat, read_scalars, run

BAND = 1e-3


def window_mean(time, value, start):
    inside = time >= start
    if np.count_nonzero(inside) < 2 or time[-1] <= start:
        raise MeasureError(f"t_final = {start:.4g} s leaves fewer than two samples before the end at {time[-1]:.4g} s")
    span = np.concatenate([[start], time[inside]])
    level = np.concatenate([[np.interp(start, time, value)], value[inside]])
    return np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(span)) / (span[-1] - span[0])


def settling(time, value, final, start, end):
    # Cut the run to [start, end], with interpolated end points
    inside = (time > start) & (time < end)
    span = np.concatenate([[start], time[inside], [end]])
    error = np.interp(span, time, value) - final

    outside = np.flatnonzero(np.abs(error) > BAND)
    if outside.size == 0:
        raise MeasureError(f"v(hold) never leaves the {BAND * 1e3:g} mV band between t_mid and t_end")
    last = outside[-1]
    if last == len(span) - 1:
        return end - start, False, error[-1]

    # Interpolate the last exit from the band
    edge = np.sign(error[last]) * BAND
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    return span[last] + fraction * (span[last + 1] - span[last]) - start, True, error[-1]


def measure(folder, arguments=None):
    limits_path = folder / "settle.txt"
    limits = read_scalars(limits_path, ["t_mid", "t_end", "t_final"])
    start, end = limits["t_mid"], limits["t_end"]
    if not start < end:
        raise MeasureError(f"{limits_path}: t_mid = {start:.4g} s is not before t_end = {end:.4g} s")

    # Read both runs
    progress(f"reading {folder / 'settle.dat'} and {folder / 'settle_ref.dat'}")
    table = read_dat(folder / "settle.dat", scale="time")
    reference = read_dat(folder / "settle_ref.dat", scale="time")
    if not (table.scale[0] <= start and end <= table.scale[-1]):
        raise MeasureError(f"{table.path}: run from {table.scale[0]:.4g} s to {table.scale[-1]:.4g} s does not cover t_mid to t_end")
    try:
        final = window_mean(reference.scale, reference.real("v(hold)"), limits["t_final"])
    except MeasureError as error:
        raise MeasureError(f"{reference.path}: {error}") from None
    progress(f"final value {final:.6f} V from the reference run")

    try:
        duration, settled, error_end = settling(table.scale, table.real("v(hold)"), final, start, end)
    except MeasureError as error:
        raise MeasureError(f"{table.path}: {error}") from None
    if not settled:
        progress(f"v(hold) is still {error_end * 1e3:.3f} mV from its final value at t_end")
    figures = [
        ("settle_us", duration * 1e6),
        ("settled", int(settled)),
        ("final_v", final),
        ("error_end_mv", error_end * 1e3),
    ]

    # The late run moves a row-logic edge to the latest cycle allowed, and only its sample counts
    if arguments is not None and arguments.late:
        window = read_scalars(limits_path, ["late_window_ns"])["late_window_ns"]
        if window <= 0:
            raise MeasureError(f"{limits_path}: late_window_ns must be positive")
        late = read_dat(folder / "settle_late.dat", scale="time")
        if not (late.scale[0] <= end <= late.scale[-1]):
            raise MeasureError(f"{late.path}: run from {late.scale[0]:.4g} s to {late.scale[-1]:.4g} s does not reach t_end")
        late_error = np.interp(end, late.scale, late.real("v(hold)")) - final
        progress(f"late-edge run: v(hold) is {late_error * 1e3:.4f} mV from its final value at t_end")
        figures += [("late_error_mv", abs(late_error) * 1e3), ("late_window_ns", window)]
    return figures


def options(parser):
    parser.add_argument("--late", action="store_true",
                        help="also read settle_late.dat and print late_error_mv, its distance from the final value at t_end, "
                             "and late_window_ns, the edge-free window before t_end that the deck gave the run")


def main(argv=None):
    return run("measure.settle", "Settling time of v(hold) to 1 mV.", measure, argv, options)


if __name__ == "__main__":
    raise SystemExit(main())
