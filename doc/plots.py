# Datasheet plots

import csv
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.channel import fit, read_rows  # noqa: E402
from measure.data import read_dat  # noqa: E402
from measure.loop import loop_gain, read_run  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
NOTE = "op-amp extracted, signoff run of 2026-12-25"


def corner_folder(runs, bench, corner):
    folder = runs / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"plots: no run of {bench} at {corner} in {runs}; run signoff first")
    return folder


def settling(runs, out):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        folder = corner_folder(runs, "settle", corner)
        table = read_dat(folder / "settle.dat", scale="time")
        reference = read_dat(folder / "settle_ref.dat", scale="time")
        final = reference.real("v(hold)")[reference.scale >= 9.9e-6].mean()
        time = table.scale
        keep = (time > 4.8e-6) & (time < 6.45e-6)
        error = 1e3 * (table.real("v(hold)")[keep] - final)
        axis.plot(1e6 * (time[keep] - 4.86e-6), error, label=corner, linewidth=1)
    axis.set_ylim(-5, 5)
    axis.axhspan(-1, 1, color="0.9")
    axis.set_xlabel("time from the pixel step's midpoint (us)")
    axis.set_ylabel("hold minus final value (mV)")
    axis.set_title(f"Settling of the 1.6 V step ({NOTE})", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "settling.png", dpi=110)


def loop(runs, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.8), sharex=True)
    for bench, style in (("loop", "-"), ("loop_reset", "--")):
        for corner in ("tt", "ff_hot"):
            folder = corner_folder(runs, bench, corner)
            # both loops are plotted with out at vref, the dark level
            level = "_dark"
            voltage_run = read_run(folder / f"loop_v{level}.dat")
            current_run = read_run(folder / f"loop_i{level}.dat")
            gain = loop_gain(voltage_run, current_run)
            frequency = voltage_run["frequency"]
            label = f"{'amplify' if bench == 'loop' else 'reset'} {corner}"
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, label=label, linewidth=1)
            phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), style, linewidth=1)
    magnitude.axhline(0, color="0.6", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-40, 100)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title(f"Loop gain by double injection ({NOTE})", fontsize=9)
    magnitude.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "loop_gain.png", dpi=110)


def transfer(runs, out):
    figure, (line, residual) = plt.subplots(2, 1, figsize=(6, 4.8), sharex=True)
    for corner in ("tt", "ss_hot", "ff_hot"):
        rows = read_rows(corner_folder(runs, "channel", corner) / "channel.txt")
        for setting in (2, 4, 8):
            chosen = rows["setting"] == setting
            step, output = rows["step"][chosen], (rows["signal"] - rows["reset"])[chosen]
            order = np.argsort(step)
            step, output = step[order], output[order]
            slope, intercept, _ = fit(step, output)
            line.plot(step, output, "o-", label=f"{corner}, gain {slope:.4f}", markersize=3, linewidth=1)
            residual.plot(step, 1e3 * (output - (slope * step + intercept)), "o-", markersize=3, linewidth=1)
    line.set_ylabel("CDS output (V)")
    residual.set_ylabel("fit residual (mV)")
    residual.set_xlabel("pixel step (V)")
    line.set_title(f"Channel with sequencer and ripple ({NOTE})", fontsize=9)
    line.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(out / "channel_transfer.png", dpi=110)


# Binding rows of the specification, with what the chart calls them
BINDING = (
    ("settling", "settling (us)"),
    ("dc_gain", "open-loop gain (dB)"),
    ("phase_margin", "phase margin, CDS (deg)"),
    ("reset_phase_margin", "phase margin, reset (deg)"),
    ("psrr", "supply rejection (dB)"),
    ("noise", "noise after CDS (uV)"),
    ("channel_gain", "channel CDS gain"),
    ("model_agreement", "model against channel (mV)"),
    ("offset", "offset sigma (mV)"),
    ("power", "power at tt (mW)"),
)


def read_limits(path):
    rows = {}
    for spec in tomllib.loads(Path(path).read_text())["spec"]:
        rows[spec["name"]] = (spec.get("min"), spec.get("max"))
    return rows


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split(",")[0].strip()
            values.setdefault(record["row"], []).append((corner, float(record["value"])))
    return values


def corners(runs, out, limits_path="signoff/kohl_column.limits.toml"):
    limits = read_limits(limits_path)
    values = read_values(runs / "values.csv")
    figure, axes = plt.subplots(2, 5, figsize=(11, 4.6))
    for axis, (row, title) in zip(axes.flat, BINDING):
        if row not in limits:
            raise SystemExit(f"plots: row {row} is not in {limits_path}")
        if row not in values:
            raise SystemExit(f"plots: row {row} has no figure in {runs / 'values.csv'}")
        low, high = limits[row]
        points = values[row]
        positions = [CORNERS.index(corner) for corner, _ in points]
        figures = [value for _, value in points]
        axis.plot(positions, figures, "o", markersize=4, color="tab:blue")
        for limit in (low, high):
            if limit is not None:
                axis.axhline(limit, color="tab:red", linewidth=1, linestyle="--")
        span = [value for value in figures + [low, high] if value is not None]
        margin = 0.15 * (max(span) - min(span) or abs(max(span)) or 1)
        axis.set_ylim(min(span) - margin, max(span) + margin)
        axis.set_xlim(-0.5, len(CORNERS) - 0.5)
        axis.set_xticks(range(len(CORNERS)))
        axis.set_xticklabels(CORNERS, rotation=60, fontsize=7)
        axis.tick_params(axis="y", labelsize=7)
        axis.set_title(title, fontsize=8)
    figure.suptitle(f"Binding rows at each corner, limit dashed ({NOTE})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "corners.png", dpi=100)


def main(arguments):
    runs = Path(arguments[0] if arguments else "build/signoff/kohl_column/spec")
    out = Path(arguments[1] if len(arguments) > 1 else "doc")
    for plot in (settling, loop, transfer, corners):
        print(f"plots: {plot.__name__}", file=sys.stderr)
        plot(runs, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
