# Channel gain fit at each setting

import re

import numpy as np

from measure.data import MeasureError, progress, read_scalars, run

FIELDS = ("setting", "step", "reset", "signal", "vref_reset", "vref_signal", "en1_shr", "en2_shr", "en1_shs", "en2_shs")
VREF_TOLERANCE = 1e-3
MINIMUM_ROWS = 3
LOGIC_LOW, LOGIC_HIGH = 0.1, 0.9

# Settings, and the gain that each pair of feedback enables (en_cf1, en_cf2) gives
SETTINGS = (4, 8, 2)
ENABLES = {(1, 0): 4, (0, 0): 8, (1, 1): 2}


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


def logic(fraction, name, row):
    if fraction < LOGIC_LOW:
        return 0
    if fraction > LOGIC_HIGH:
        return 1
    raise MeasureError(f"{name}_{row} is {fraction:.3f} of VDDD, neither low nor high")


def row_settings(rows):
    # Decode the feedback enables at both samples of each row
    settings = []
    for row in range(len(rows["step"])):
        found = {}
        for sample in ("shr", "shs"):
            enables = (logic(rows[f"en1_{sample}"][row], f"en1_{sample}", row),
                       logic(rows[f"en2_{sample}"][row], f"en2_{sample}", row))
            if enables not in ENABLES:
                raise MeasureError(f"row {row}: en_cf2 is high without en_cf1 at {sample.upper()}, which is no setting")
            found[sample] = ENABLES[enables]
        if found["shr"] != found["shs"]:
            raise MeasureError(f"row {row}: the enables give gain {found['shr']} at SHR and {found['shs']} at SHS")

        # Check the sequencer against the setting that the bench asked for
        expected = rows["setting"][row]
        if found["shs"] != expected:
            raise MeasureError(f"row {row}: the enables give gain {found['shs']}, the bench asked for {expected:g}")
        settings.append(found["shs"])
    return np.array(settings)


def fit(step, output):
    if np.ptp(step) == 0:
        raise MeasureError("every row has the same step, so no slope can be fitted")
    slope, intercept = np.polyfit(step, output, 1)
    residual = output - (slope * step + intercept)
    return slope, intercept, np.max(np.abs(residual))


def suffix(setting):
    return "" if setting == 4 else f"_{setting}"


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
        settings = row_settings(rows)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    # Fit each setting's rows on their own
    figures = []
    output = rows["signal"] - rows["reset"]
    for setting in SETTINGS:
        chosen = settings == setting
        count = int(np.count_nonzero(chosen))
        if count < MINIMUM_ROWS:
            raise MeasureError(f"{path}: {count} rows at gain {setting}, at least {MINIMUM_ROWS} needed")
        try:
            slope, intercept, deviation = fit(rows["step"][chosen], output[chosen])
        except MeasureError as error:
            raise MeasureError(f"{path}: gain {setting}: {error}") from None
        progress(f"gain {setting}: {count} rows, slope {slope:.5f}, largest residual {deviation * 1e3:.4f} mV")
        tag = suffix(setting)
        figures += [(f"gain{tag}", slope), (f"offset{tag}_mv", intercept * 1e3), (f"inl{tag}_mv", deviation * 1e3)]
    return figures


def main(argv=None):
    return run("measure.channel", "CDS gain, offset and linearity of the channel at each setting.", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
