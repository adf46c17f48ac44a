# Sample-switch pedestal

from measure.data import MeasureError, progress, read_scalars, run

FIELDS = ("dark_settled", "dark_held", "bright_settled", "bright_held")
MINIMUM_SWING = 1.0


def measure(folder, arguments=None):
    path = folder / "pedestal.txt"
    values = read_scalars(path, FIELDS)

    # Check that the row stepped, or bright and dark are one level
    swing = values["bright_settled"] - values["dark_settled"]
    if swing < MINIMUM_SWING:
        raise MeasureError(f"{path}: the bright level is {swing:.3f} V above the dark level, at least {MINIMUM_SWING:g} V expected")

    # Take each held sample against the settled output
    dark = (values["dark_held"] - values["dark_settled"]) * 1e3
    bright = (values["bright_held"] - values["bright_settled"]) * 1e3
    progress(f"dark {values['dark_settled']:.4f} V held {dark:+.4f} mV off, bright {values['bright_settled']:.4f} V held {bright:+.4f} mV off")
    return [
        ("pedestal_mv", max(abs(dark), abs(bright))),
        ("pedestal_dark_mv", dark),
        ("pedestal_bright_mv", bright),
        ("pedestal_difference_mv", bright - dark),
    ]


def main(argv=None):
    return run("measure.pedestal", "Held sample against the settled output at the dark and bright levels.", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
