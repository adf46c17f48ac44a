# Noise after CDS

import math

import numpy as np

from measure.data import MeasureError, progress, read_dat, read_scalars, run

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
SUM_TOLERANCE = 0.02
SUBDIVISIONS = 16
FLICKER_MARKS = ("flicker", "1overf", "1/f")
GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(8)


def refine(frequency, density_squared):
    # Split every sweep interval, interpolating S log-log where both ends are positive
    ratio = np.linspace(0.0, 1.0, SUBDIVISIONS + 1)[:-1]
    low, high = frequency[:-1, None], frequency[1:, None]
    start, stop = density_squared[:-1, None], density_squared[1:, None]
    fine = (low * (high / low) ** ratio).ravel()
    with np.errstate(divide="ignore", invalid="ignore"):
        power_law = start * (stop / start) ** ratio
    linear = start + (stop - start) * (fine.reshape(low.shape[0], -1) - low) / (high - low)
    values = np.where((start > 0) & (stop > 0), power_law, linear).ravel()
    return np.append(fine, frequency[-1]), np.append(values, density_squared[-1])


def cds_variance(frequency, density_squared, spacing):
    # Integrate S(f) 4 sin^2(pi f spacing), S linear on the refined grid
    nodes, values = refine(frequency, density_squared)
    low, high = nodes[:-1], nodes[1:]
    slope = (values[1:] - values[:-1]) / (high - low)
    offset = values[:-1] - slope * low
    omega = 2.0 * np.pi * spacing

    # Integrate slow intervals by quadrature, to avoid cancellation in the closed form
    slow = omega * (high - low) < 1.0
    middle, half = 0.5 * (low + high), 0.5 * (high - low)
    points = middle[:, None] + half[:, None] * GAUSS_NODES
    weight = 4.0 * np.sin(0.5 * omega * points) ** 2
    quadrature = half * np.sum(GAUSS_WEIGHTS * (offset[:, None] + slope[:, None] * points) * weight, axis=1)

    # Integrate fast intervals exactly: (p + q f) 2 (1 - cos(omega f))
    def primitive(f):
        return (
            2.0 * (offset * f + 0.5 * slope * f**2)
            - 2.0 * (offset + slope * f) * np.sin(omega * f) / omega
            - 2.0 * slope * np.cos(omega * f) / omega**2
        )

    exact = primitive(high) - primitive(low)
    return float(np.sum(np.where(slow, quadrature, exact)))


def parent_of(name, names):
    cuts = [index for index, character in enumerate(name) if character == "_"]
    for cut in reversed(cuts):
        if name[:cut] in names:
            return name[:cut]
    return None


def split_sources(table):
    path = table.path
    frequency = table.scale
    for index in table.columns("frequency")[1:]:
        if not np.array_equal(table.values[:, index], frequency):
            raise MeasureError(f"{path}: a second frequency column differs from the scale")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency must be positive and increasing")

    # Merge repeated names (ngspice writes each PSP flicker part twice, one of them zero)
    squares = {}
    for index, name in enumerate(table.names):
        if name.startswith("onoise_") and name != "onoise_spectrum":
            squares[name] = squares.get(name, 0.0) + table.values[:, index] ** 2
    if not squares:
        raise MeasureError(f"{path}: no noise source columns (onoise_...)")

    # A name with its own parts is a device total, even if it extends another name
    parents = {name: parent_of(name, squares) for name in squares}
    has_parts = {parent for parent in parents.values() if parent}
    totals = [name for name in squares if name in has_parts or parents[name] is None]
    parts = {name: parents[name] for name in squares if name not in totals}
    return frequency, squares, totals, parts


def is_flicker(part, parent):
    suffix = part[len(parent) + 1 :]
    return any(mark in suffix for mark in FLICKER_MARKS)


def is_resistor(name, parts):
    # The kit's r3_cmc resistors name their parts body and end, and no MOS part is so named
    return any(parent == name and part[len(name) + 1 :].startswith("body") for part, parent in parts.items())


def spectra(table, opamp, sampling):
    frequency, squares, totals, parts = split_sources(table)
    path = table.path

    # Check that the sources add up to the output noise
    output = table.real("onoise_spectrum") ** 2
    total = sum(squares[name] for name in totals)
    mismatch = np.abs(total - output) > SUM_TOLERANCE * output
    if np.any(mismatch):
        index = int(np.argmax(np.abs(total - output) / np.maximum(output, np.finfo(float).tiny)))
        raise MeasureError(
            f"{path}: sources add up to {math.sqrt(total[index]):.4g} V/rtHz against onoise_spectrum "
            f"{math.sqrt(output[index]):.4g} V/rtHz at {frequency[index]:.4g} Hz, a source is missing"
        )

    # Sort the sources into the op-amp and the rest
    inside = [name for name in totals if f".{opamp}." in name]
    if not inside:
        raise MeasureError(f"{path}: no noise source under {opamp}")

    # Check that the nulling resistor is heard. It is the op-amp's only resistor, drawn as one
    # instance in the schematic and as a chain of segments in the extracted netlist.
    resistor = [name for name in inside if is_resistor(name, parts)]
    if not resistor:
        raise MeasureError(f"{path}: no resistor noise source under {opamp}, so the nulling resistor is missing")
    if not any(np.any(squares[name] > 0) for name in resistor):
        raise MeasureError(f"{path}: the nulling resistor under {opamp} makes no noise, so its model is silent in .noise")

    # Set the sample switch apart, because the hold's kT/C already holds its noise
    switch = [name for name in totals if f".{sampling}." in name and name not in inside]
    if not switch:
        raise MeasureError(f"{path}: no noise source under {sampling}")
    progress(f"{len(inside)} sources in {opamp}, {len(switch)} in {sampling}, {len(totals) - len(inside) - len(switch)} elsewhere")
    flicker = sum(
        (squares[part] for part, parent in parts.items() if parent in inside and is_flicker(part, parent)),
        np.zeros_like(frequency),
    )
    opamp_total = sum(squares[name] for name in inside)
    other = sum((squares[name] for name in totals if name not in inside and name not in switch), np.zeros_like(frequency))
    sampling_total = sum(squares[name] for name in switch)
    return frequency, {"opamp_thermal": np.maximum(opamp_total - flicker, 0.0), "opamp_flicker": flicker, "other": other}, sampling_total


def measure(folder, arguments):
    settings_path = folder / "noise.txt"
    settings = read_scalars(settings_path, ["spacing", "gain", "c_hold", "temp_c"])
    for name in ("spacing", "gain", "c_hold"):
        if settings[name] <= 0:
            raise MeasureError(f"{settings_path}: {name} must be positive")
    if settings["temp_c"] <= -ZERO_CELSIUS:
        raise MeasureError(f"{settings_path}: temp_c is below absolute zero")

    table = read_dat(folder / "noise.dat", scale="frequency")
    progress(f"integrating {table.path} from {table.scale[0]:.3g} Hz to {table.scale[-1]:.3g} Hz")
    frequency, groups, sampling = spectra(table, arguments.opamp.lower(), arguments.sampling.lower())

    # Refer every term to the pixel
    gain = settings["gain"]
    figures = []
    for name, density_squared in groups.items():
        figures.append((f"{name}_uv", math.sqrt(cds_variance(frequency, density_squared, settings["spacing"])) / gain * 1e6))
    temperature = settings["temp_c"] + ZERO_CELSIUS
    figures.append(("hold_ktc_uv", math.sqrt(2.0 * BOLTZMANN * temperature / settings["c_hold"]) / gain * 1e6))
    figures.append(("noise_uv", math.sqrt(sum(value**2 for _, value in figures))))

    # Print the sample switch's share at the output for the record, outside the sum
    figures.append(("sampling_switch_uv", math.sqrt(cds_variance(frequency, sampling, settings["spacing"])) / gain * 1e6))
    return figures


def configure(parser):
    parser.add_argument("--opamp", required=True, help="instance path of the op-amp (for example xdut.xoa)")
    parser.add_argument("--sampling", required=True,
                        help="instance path of the sample switch, whose noise the hold's kT/C holds (for example xdut.xssmp)")


def main(argv=None):
    return run("measure.noise", "Input-referred noise after CDS.", measure, argv, configure)


if __name__ == "__main__":
    raise SystemExit(main())
