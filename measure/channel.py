# Channel gain fit

import re

import numpy as np

from measure.data import MeasureError, progress, read_scalars, run

FIELDS = ("step", "reset", "signal", "vref_reset", "vref_signal")
VREF_TOLERANCE = 1e-3
MINIMUM_ROWS = 3


def read_rows(path):
    values = read_scalars(path, [])
    rows = sorted({int(match.group(1)) for name in values if (match := re.fullmatch(r"step_(\d+)", name))})
    if rows != list(range(len(rows))):
        raise MeasureError(f"{path}: rows {rows} are not numbered 0 to {len(rows) - 1}")
    if len(rows) < MINIMUM_ROWS:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {MINIMUM_ROWS} needed")
    missing = [f"{field}_{row}" for row in rows for field in FIELDS if f"{field}_{row}" not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return {field: np.array([values[f"{field}_{row}"] for row in rows]) for field in FIELDS}


def fit(step, output):
    if np.ptp(step) == 0:
        raise MeasureError("every row has the same step, so no slope can be fitted")
    slope, intercept = np.polyfit(step, output, 1)
    residual = output - (slope * step + intercept)
    return slope, intercept, np.max(np.abs(residual))


def measure(folder, arguments=None):
    path = folder / "channel.txt"
    rows = read_rows(path)
    progress(f"read {len(rows['step'])} rows from {path}")

    # Check that vref held still
    references = np.concatenate([rows["vref_reset"], rows["vref_signal"]])
    drift = references - rows["vref_reset"][0]
    worst = int(np.argmax(np.abs(drift)))
    if abs(drift[worst]) > VREF_TOLERANCE:
        field = "vref_reset" if worst < len(rows["step"]) else "vref_signal"
        row = worst % len(rows["step"])
        raise MeasureError(f"{path}: v(vref) drifts {drift[worst] * 1e3:.3f} mV from vref_reset_0 at {field}_{row}")

    try:
        slope, intercept, deviation = fit(rows["step"], rows["signal"] - rows["reset"])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return [("gain", slope), ("offset_mv", intercept * 1e3), ("inl_mv", deviation * 1e3)]


def main(argv=None):
    return run("measure.channel", "CDS gain, offset and linearity of the channel.", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
