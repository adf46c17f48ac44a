# Worst open-loop gain over the output levels


from measure.data import MeasureError, progress, read_entries, run

FIELDS = ("level", "held", "gain")
HOLD_TOLERANCE = 0.01


def read_levels(path):
    entries = read_entries(path)

    # Take the closing count, which the deck writes after its last level
    if not entries or entries[-1][1] != "levels":
        raise MeasureError(f"{path}: no closing 'levels' line, so the run did not finish")
    count = entries.pop()[2]

    # Group one level, held and gain line for each output level, in that order
    for index, (number, name, _) in enumerate(entries):
        expected = FIELDS[index % len(FIELDS)]
        if name != expected:
            raise MeasureError(f"{path}: line {number} gives {name} where {expected} was expected")
    if len(entries) % len(FIELDS):
        raise MeasureError(f"{path}: the last level has no {FIELDS[len(entries) % len(FIELDS)]}")
    levels = [tuple(entry[2] for entry in entries[index : index + len(FIELDS)]) for index in range(0, len(entries), len(FIELDS))]
    if not levels or len(levels) != count:
        raise MeasureError(f"{path}: {len(levels)} levels recorded, the deck ran {count:g}")
    return levels


def measure(folder, arguments=None):
    path = folder / "openloop.txt"
    levels = read_levels(path)

    # Check that the servo held every level before trusting its gain
    seen = set()
    for level, held, gain in levels:
        if level in seen:
            raise MeasureError(f"{path}: level {level:g} V appears twice")
        seen.add(level)
        if abs(held - level) > HOLD_TOLERANCE:
            raise MeasureError(f"{path}: the servo held the output at {held:.4f} V instead of {level:g} V")
        progress(f"gain at {level:g} V is {gain:.3f} dB")

    level, _, gain = min(levels, key=lambda entry: entry[2])
    return [("gain_db", gain), ("worst_level_v", level)]


def main(argv=None):
    return run("measure.openloop", "Worst open-loop DC gain over the servo's output levels.", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
