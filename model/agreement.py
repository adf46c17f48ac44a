# Model against the transistor channel

import os
import subprocess
from pathlib import Path

import numpy as np

from measure.channel import fit
from measure.data import MeasureError, progress, read_entries, run
from model import characterise, spice

MODEL = spice.ROOT / "model" / "kc_channel_model.sv"
RAMP_BENCH = spice.ROOT / "model" / "kc_model_ramp.sv"
RAMP_DECK = spice.DECKS / "ramp.sp"
PARAMETER_FILE = "kc_channel_model.params"
SEQUENCER_NAME = "kc_sequencer.vvp"

# Ramp of the agreement run, in the row timing of the channel bench. Gains 2 and 8 take a
# shorter ramp, which still reaches both ends and the middle of the swing.
GAIN = 4
STEPS = 9
SHORT_STEPS = 5
FULL_SCALE = characterise.FULL_SWING / GAIN
LEAD_SHARES = (1.0, 0.5)
START = 2e-6
ROW = 5e-6
CLOCK = 50e-9
STEP_CYCLE = 57
EARLY_CYCLE = 59
EDGE = 20e-9
STOP_AFTER = 12 * CLOCK
STEP_TOLERANCE = 1e-6
FIELDS = ("step", "reset", "early", "signal")

# Rows whose output step is smaller than this take no part in the early read's figure
EARLY_LEAST_STEP = 0.1


def full_scale(gain):
    return characterise.FULL_SWING / gain


def ramp_length(gain):
    return STEPS if gain == GAIN else SHORT_STEPS


def ramp_steps(steps=STEPS, full_scale=FULL_SCALE):
    return [*(share * full_scale for share in LEAD_SHARES),
            *(full_scale * index / (steps - 1) for index in range(steps))]


def read_ramp(path):
    """Every measured row's step, reset sample and signal sample, from a record closed by 'rows = N'."""
    path = Path(path)
    entries = read_entries(path)
    if not entries or entries[-1][1] != "rows":
        raise MeasureError(f"{path}: no closing 'rows' line, so the run did not finish")
    count = entries[-1][2]
    values = {}
    for number, name, value in entries[:-1]:
        if name in values:
            raise MeasureError(f"{path}: {name} appears twice (line {number})")
        values[name] = value
    if count < 2 or count != round(count):
        raise MeasureError(f"{path}: rows = {count:g}, a whole number of at least 2 is needed")
    names = [f"{field}_{row}" for row in range(int(count)) for field in FIELDS]
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing[:6])}{' and more' if len(missing) > 6 else ''}")
    extra = sorted(set(values) - set(names))
    if extra:
        raise MeasureError(f"{path}: {', '.join(extra)} beyond the {int(count)} rows")
    return {field: np.array([values[f"{field}_{row}"] for row in range(int(count))]) for field in FIELDS}


def cds_fit(rows):
    """Gain, offset and largest residual of the CDS result against the step."""
    return fit(rows["step"], rows["signal"] - rows["reset"])


def compare(model, channel):
    """Largest difference of the settled samples and of the CDS results, model against transistors."""
    if len(model["step"]) != len(channel["step"]):
        raise MeasureError(f"the model has {len(model['step'])} rows and the transistors {len(channel['step'])}")
    mismatch = np.abs(model["step"] - channel["step"])
    if mismatch.max() > STEP_TOLERANCE:
        row = int(np.argmax(mismatch))
        raise MeasureError(f"row {row} steps {model['step'][row]:.6g} V in the model and {channel['step'][row]:.6g} V on transistors")

    differences = {sample: model[sample] - channel[sample] for sample in ("reset", "signal")}
    worst = {sample: int(np.argmax(np.abs(difference))) for sample, difference in differences.items()}
    sample = max(worst, key=lambda name: abs(differences[name][worst[name]]))
    row = worst[sample]
    cds = (model["signal"] - model["reset"]) - (channel["signal"] - channel["reset"])
    model_gain, _, model_inl = cds_fit(model)
    channel_gain, _, channel_inl = cds_fit(channel)
    early_percent, early_row = early_read(model, channel)
    for index in range(len(model["step"])):
        progress(f"row {index}: step {channel['step'][index]:.4f} V, reset {differences['reset'][index] * 1e3:+.4f} mV, "
                 f"signal {differences['signal'][index] * 1e3:+.4f} mV, CDS {cds[index] * 1e3:+.4f} mV, "
                 f"model against transistors")
    return [
        ("error_mv", abs(differences[sample][row]) * 1e3),
        ("error_signed_mv", differences[sample][row] * 1e3),
        ("worst_row", row),
        ("worst_is_signal", int(sample == "signal")),
        ("reset_error_mv", float(np.max(np.abs(differences["reset"]))) * 1e3),
        ("signal_error_mv", float(np.max(np.abs(differences["signal"]))) * 1e3),
        ("cds_error_mv", float(np.max(np.abs(cds))) * 1e3),
        ("early_read_percent", early_percent),
        ("early_read_row", early_row),
        ("gain", model_gain),
        ("inl_mv", model_inl * 1e3),
        ("channel_gain", channel_gain),
        ("channel_inl_mv", channel_inl * 1e3),
    ]


def early_read(model, channel, least_step=EARLY_LEAST_STEP):
    """Largest difference of the early read's rise above the reset sample, model against
    transistors, in percent of the transistors' output step, over rows that step at least
    least_step at the output; and its row."""
    rise = {"model": model["early"] - model["reset"], "channel": channel["early"] - channel["reset"]}
    output_step = channel["signal"] - channel["reset"]
    rows = np.flatnonzero(np.abs(output_step) >= least_step)
    if rows.size == 0:
        raise MeasureError(f"no row steps the output by {least_step:g} V or more, so the early read compares nothing")
    percent = np.abs(rise["model"][rows] - rise["channel"][rows]) / np.abs(output_step[rows]) * 100.0
    worst = int(np.argmax(percent))
    for row, value in zip(rows, percent):
        progress(f"row {row}: early read {rise['model'][row]:.4f} V in the model, {rise['channel'][row]:.4f} V on "
                 f"transistors, of a {output_step[row]:.4f} V step, {value:.2f} % apart")
    return float(percent[worst]), int(rows[worst])


def model_figures(model):
    gain, offset, inl = cds_fit(model)
    return [("gain", gain), ("offset_mv", offset * 1e3), ("inl_mv", inl * 1e3)]


def run_model(folder, parameters, vdda, steps=STEPS, full_scale=FULL_SCALE, gain=GAIN):
    """Compile the model with the sequencer and run it over the ramp in Icarus."""
    folder = Path(folder).resolve()
    compiled = spice.compile_verilog(folder / "kc_model_ramp.vvp", "kc_model_ramp", [RAMP_BENCH, MODEL, spice.SEQUENCER])
    record = folder / "model_ramp.txt"
    record.unlink(missing_ok=True)
    command = ["vvp", "-n", str(compiled), f"+model_params={Path(parameters).resolve()}", f"+steps={steps}",
               f"+full_scale={full_scale}", f"+gain={gain}", f"+vdda={vdda}", f"+record={record.resolve()}"]
    progress(" ".join(command))
    log = folder / "model_ramp.log"
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise spice.SimulationError(f"the model's ramp failed (exit {result.returncode}):\n{text[-2000:]}")
    return read_ramp(record)


def ramp_deck(sequencer, steps=STEPS, full_scale=FULL_SCALE, gain=GAIN):
    """The transistor ramp deck, with the step of every row written into the pixel source."""
    points = ["+ 0 0"]
    rows = ramp_steps(steps, full_scale)
    for row, step in enumerate(rows):
        begin = START + row * ROW
        fall = begin + STEP_CYCLE * CLOCK
        points.append(f"+ {fall * 1e9:.0f}n 0 {(fall + EDGE) * 1e9:.0f}n {-step:.9g}")
        points.append(f"+ {(begin + ROW) * 1e9:.0f}n {-step:.9g} {(begin + ROW + EDGE) * 1e9:.0f}n 0")
    stop = START + len(rows) * ROW + STOP_AFTER
    text = RAMP_DECK.read_text()
    enable1, enable2 = gain < 6, gain < 3
    replacements = {
        "@GAIN@": str(gain),
        "@EN1_LOWEST@": "0.9" if enable1 else "-9",
        "@EN1_HIGHEST@": "9" if enable1 else "0.2",
        "@EN2_LOWEST@": "0.9" if enable2 else "-9",
        "@EN2_HIGHEST@": "9" if enable2 else "0.2",
        "@EARLY@": str(EARLY_CYCLE),
        "@SEQUENCER@": sequencer,
        "@NEED@": str(spice.ROOT / "benches" / "need.sh"),
        "@STEPS@": "\n".join(points),
        "@ROWS@": str(len(rows) + 1),
        "@STOP@": f"{stop * 1e9:.0f}n",
        "@MEASURED@": " ".join(str(index) for index in range(steps)),
        "@COUNT@": str(steps),
    }
    for mark, value in replacements.items():
        if mark not in text:
            raise spice.SimulationError(f"{RAMP_DECK}: no {mark} to fill")
        text = text.replace(mark, value)
    return text


def run_channel(folder, header, netlist, steps=STEPS, full_scale=FULL_SCALE, gain=GAIN):
    """Simulate the transistor channel with its sequencer through d_cosim over the ramp."""
    folder = Path(folder)

    # ngspice lowercases the model's path, so the sequencer sits in the run folder under a
    # lowercase name and the deck names it relative to that folder
    spice.compile_verilog(folder / "ramp" / SEQUENCER_NAME, "kc_sequencer", [spice.SEQUENCER])
    deck = spice.prepare_deck(RAMP_DECK, ramp_deck(SEQUENCER_NAME, steps, full_scale, gain))
    spice.simulate(folder / "ramp", "ramp", deck, header, netlist)
    return read_ramp(folder / "ramp" / "ramp.txt")


def supply_volts():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise spice.SimulationError("SIGNOFF_VDD is not set, so the quiet supply is unknown")
    try:
        return float(value)
    except ValueError:
        raise spice.SimulationError(f"SIGNOFF_VDD = {value} is not a number") from None


def setting(argument=None):
    """The gain setting, from --gain or from signoff's SIGNOFF_GAIN (a row's at = {gain = N}), else 4."""
    value = argument if argument is not None else os.environ.get("SIGNOFF_GAIN")
    if value is None or value == "":
        return GAIN
    try:
        gain = float(value)
    except ValueError:
        raise spice.SimulationError(f"gain {value} is not a number") from None
    if gain not in characterise.GAINS:
        raise spice.SimulationError(f"gain {value} is no setting; the settings are {', '.join(map(str, characterise.GAINS))}")
    return int(gain)


def measure(folder, arguments):
    header, netlist = spice.corner_inputs()
    vdda = supply_volts()
    gain = setting(arguments.gain)
    steps, scale = ramp_length(gain), full_scale(gain)
    progress(f"gain {gain}: a ramp of {steps} steps to {scale:g} V")

    # Characterise the blocks, then run the model over the ramp
    parameters = folder / PARAMETER_FILE
    characterise.characterise(folder / "characterise", parameters, header, netlist, gains=(gain,))
    model = run_model(folder / "model", parameters, vdda, steps, scale, gain)
    if arguments.model_only:
        return model_figures(model)
    channel = run_channel(folder / "channel", header, netlist, steps, scale, gain)
    return compare(model, channel)


def options(parser):
    parser.add_argument("--model-only", action="store_true", help="print the model's CDS figures and skip the transistor ramp")
    parser.add_argument("--gain", help="setting, 2, 4 or 8 (default: $SIGNOFF_GAIN, else 4)")


def main(argv=None):
    return run("model.agreement", "Characterise the channel model at one corner and compare it with the transistors over a ramp.",
               measure, argv, options)


if __name__ == "__main__":
    raise SystemExit(main())
