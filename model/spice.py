# ngspice runs of the model benches

import os
import re
import subprocess
import sys
from pathlib import Path

from measure.data import MeasureError
from sizer.spice import kit_root, spiceinit

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
CHANNEL = ROOT / "cells" / "kc_channel.spice"
FIXTURES = ROOT / "benches" / "fixtures.spice"
SEQUENCER = ROOT / "rtl" / "kc_sequencer.sv"
STDCELL = Path("libs.ref") / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
SETUP = "setup.spice"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


class SimulationError(MeasureError):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


def corner_inputs(header=None, netlist=None):
    """The corner's header and leaf netlist, from the arguments or from signoff's environment."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("no header or netlist given, and SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path}: no such file")
    return header, netlist


def corner_name(name=None):
    """The corner's name, from the argument or from signoff's environment."""
    name = name or os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise SimulationError("no corner named, and SIGNOFF_CORNER is not set")
    return name


def parents_text():
    """kc_cds and kc_channel without their .include lines, since the leaves come from the netlist."""
    lines = [line for line in CHANNEL.read_text().splitlines() if not INCLUDE.match(line)]
    return "\n".join(lines) + "\n"


def write_setup(folder, header, netlist):
    """Write the models, cells and fixtures that every deck of a run folder includes."""
    kit = kit_root()
    stdcell = kit / STDCELL
    if not stdcell.is_file():
        raise SimulationError(f"{stdcell}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "parents.spice").write_text(parents_text())
    lines = [
        "* Corner, cells and fixtures",
        f".include {header}",
        f".include {netlist}",
        f".include {folder.resolve() / 'parents.spice'}",
        f".include {FIXTURES}",
        f".include {stdcell}",
    ]
    (folder / SETUP).write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(spiceinit(kit) + "set numdgt=10\n")


def prepare_deck(source, text=None):
    """A deck's text for a run folder: its own cell and fixture includes give way to setup.spice,
    and the includes of its control block are made absolute."""
    source = Path(source)
    lines = (source.read_text() if text is None else text).splitlines()
    if not lines:
        raise SimulationError(f"{source}: empty deck")
    kept, has_setup, control = [lines[0]], False, False
    for line in lines[1:]:
        stripped = line.strip().lower()
        if stripped.startswith(".control"):
            control = True
        elif stripped.startswith(".endc"):
            control = False
        match = INCLUDE.match(line)
        if match and match.group(1) == SETUP:
            has_setup = True
        elif match and control:
            path = (source.parent / match.group(1)).resolve()
            if not path.is_file():
                raise SimulationError(f"{source}: included file {path} does not exist")
            line = f".include {path}"
        elif match:
            continue
        kept.append(line)
    if not has_setup:
        kept.insert(1, f".include {SETUP}")
    return "\n".join(kept) + "\n"


def simulate(folder, name, deck_text, header, netlist):
    """Run one deck in its own folder with one ngspice thread, and fail on any error."""
    folder = Path(folder)
    write_setup(folder, header, netlist)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    progress(f"running {name} in {folder}")
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered or "timestep too small" in lowered:
            raise SimulationError(f"{name}: ngspice reported '{line.strip()}', see {log}")
    return folder


def compile_verilog(output, top, sources):
    """Compile SystemVerilog sources with Icarus."""
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output), *map(str, sources)]
    progress(" ".join(command))
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed for {top}:\n{result.stdout}{result.stderr}")
    return output
