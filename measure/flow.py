# Stock flow figures

import math
import re
from pathlib import Path

from measure.data import MeasureError, progress, run

RUN = Path("ihp-sg13g2") / "kc_sequencer" / "base"
CORNERS = ("slow", "fast")

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ROUTED = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.")
MARKER = re.compile(r"^violation type:")
LIBERTY = re.compile(r"^Liberty (\S+)\s*$")
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
UNTIMED = re.compile(r"^Warning: There (?:is|are) (\d+) (.+?)\.?\s*$")


def read_lines(path):
    try:
        return path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({getattr(error, 'strerror', None) or error})") from None


def route_violations(folder):
    log = folder / "logs" / RUN / "5_2_route.log"
    lines = read_lines(log)
    for number, line in enumerate(lines, start=1):
        if line.startswith("[ERROR"):
            raise MeasureError(f"{log}: line {number} is an error: {line.strip()}")

    # Take the count of the last iteration of the last routing run
    counts = []
    finished = None
    for number, line in enumerate(lines, start=1):
        if ROUTED.match(line):
            finished = number
            continue
        match = VIOLATIONS.match(line)
        if not match:
            continue
        try:
            counts.append((number, int(match.group(1))))
        except ValueError:
            raise MeasureError(f"{log}: line {number} has no whole number of violations") from None
    if finished is None:
        raise MeasureError(f"{log}: the detailed router never completed")
    counts = [(number, count) for number, count in counts if number < finished]
    if not counts:
        raise MeasureError(f"{log}: no violation count before the router completed")
    number, count = counts[-1]
    progress(f"{log.name}: {count} violations on line {number}, after {len(counts)} iterations")

    # Check the count against the router's own report
    report = folder / "reports" / RUN / "5_route_drc.rpt"
    markers = sum(1 for line in read_lines(report) if MARKER.match(line))
    if markers != count:
        raise MeasureError(f"{report}: {markers} violations listed, the log counts {count}")
    return count


def worst_slacks(folder, corner):
    path = folder / "reports" / RUN / f"timing_{corner}.rpt"
    found = {}
    liberty = []
    for number, line in enumerate(read_lines(path), start=1):
        match = UNTIMED.match(line)
        if match:
            raise MeasureError(f"{path}: line {number}, the constraints leave {match.group(1)} {match.group(2)}")
        match = LIBERTY.match(line)
        if match:
            liberty.append(match.group(1))
            continue
        match = WORST.match(line)
        if not match:
            continue
        side, text = match.groups()
        if side in found:
            raise MeasureError(f"{path}: worst slack {side} appears twice (line {number})")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}: worst slack {side} is not a number (line {number})") from None
        if not math.isfinite(value) or abs(value) >= 1e6:
            raise MeasureError(f"{path}: worst slack {side} is {text}, so no path is constrained (line {number})")
        found[side] = value

    # Check that the report was timed with this corner's Liberty
    if len(liberty) != 1:
        raise MeasureError(f"{path}: {len(liberty)} Liberty lines, exactly one expected")
    if f"_{corner}_" not in Path(liberty[0]).name:
        raise MeasureError(f"{path}: timed with {Path(liberty[0]).name}, not the {corner} corner")
    missing = [side for side in ("max", "min") if side not in found]
    if missing:
        raise MeasureError(f"{path}: no worst slack {' or '.join(missing)}")
    progress(f"{path.name}: setup {found['max']:.4f} ns, hold {found['min']:.4f} ns with {Path(liberty[0]).name}")
    return found["max"], found["min"]


def measure(folder, arguments=None):
    figures = [("route_violations", route_violations(folder))]
    for corner in CORNERS:
        setup, hold = worst_slacks(folder, corner)
        figures += [(f"setup_slack_{corner}_ns", setup), (f"hold_slack_{corner}_ns", hold)]
    return figures


def main(argv=None):
    return run("measure.flow", "Router violations and worst slacks of the stock flow's result.", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
