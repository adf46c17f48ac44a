# Gate-oxide stress fragment

import argparse
import os
import shlex
import sys
from pathlib import Path

from measure.data import MeasureError, logical_lines, progress

KIT_MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
KIT_DEVICES = {
    "bondpad", "cap_cmim", "cap_rfcmim", "dantenna", "ddnwpsub", "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv",
    "diodevss_4kv", "dpantenna", "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2", "npn13g2_5t", "npn13g2l",
    "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa", "ptap1", "rhigh", "rppd", "rsil", "schottky_nbl1",
    "sg13_hv_svaricap",
}
GROUND = ("0", "gnd")
SAVES_PER_LINE = 8


class Subcircuit:
    def __init__(self, name, ports, origin):
        self.name = name
        self.ports = ports
        self.origin = origin
        self.instances = []


def split_tokens(text):
    # Keep {expressions} and quoted values in one token
    tokens, current, closing = [], "", None
    for character in text:
        if closing:
            current += character
            if character == closing:
                closing = None
        elif character in "{'\"":
            current += character
            closing = "}" if character == "{" else character
        elif character.isspace():
            if current:
                tokens.append(current)
            current = ""
        else:
            current += character
    if current:
        tokens.append(current)
    return tokens


def node_tokens(tokens):
    # Take tokens up to the first parameter, the last of them being the cell
    names = []
    for token in tokens:
        if "=" in token or token == "params:":
            break
        names.append(token)
    return names


def kit_cells(path):
    # Read only the subcircuit names of a kit file
    cells = set()
    for _, line in logical_lines(path):
        tokens = line.lower().split()
        if tokens[0] == ".subckt" and len(tokens) > 1:
            cells.add(tokens[1])
    return cells


def under(path, root):
    try:
        path.resolve().relative_to(root)
        return True
    except ValueError:
        return False


class Netlist:
    def __init__(self, kit_root):
        self.kit_root = kit_root
        self.subcircuits = {}
        self.kit_cells = set()
        self.globals = set()
        self.files = []

    def read(self, path):
        path = Path(path).resolve()
        if path in self.files:
            return
        self.files.append(path)
        current, in_control = None, False
        for number, line in logical_lines(path):
            where = f"{path}:{number}"
            tokens = split_tokens(line.replace(" =", "=").replace("= ", "="))
            keyword = tokens[0].lower()

            # Skip control blocks
            if in_control:
                in_control = keyword != ".endc"
                continue
            if keyword == ".control":
                in_control = True
                continue

            if keyword in (".include", ".inc"):
                if len(tokens) < 2:
                    raise MeasureError(f"{where}: {keyword} without a file")
                target = (path.parent / tokens[1].strip("'\"")).resolve()
                if not target.is_file():
                    raise MeasureError(f"{where}: included file {tokens[1]} not found")
                if under(target, self.kit_root):
                    self.kit_cells |= kit_cells(target)
                else:
                    self.read(target)
            elif keyword == ".subckt":
                if current is not None:
                    raise MeasureError(f"{where}: .subckt inside {current.name}")
                names = [token.lower() for token in node_tokens(tokens[1:])]
                if not names:
                    raise MeasureError(f"{where}: .subckt without a name")
                if names[0] in self.subcircuits:
                    raise MeasureError(f"{where}: subcircuit {names[0]} is defined twice")
                current = Subcircuit(names[0], names[1:], where)
                self.subcircuits[current.name] = current
            elif keyword == ".ends":
                if current is None:
                    raise MeasureError(f"{where}: .ends without .subckt")
                current = None
            elif keyword == ".global":
                self.globals |= {token.lower() for token in tokens[1:]}
            elif keyword in (".if", ".elseif", ".else", ".endif"):
                raise MeasureError(f"{where}: {keyword} blocks are not supported")
            elif keyword == ".end":
                break
            elif keyword.startswith("x") and current is not None:
                names = [token.lower() for token in node_tokens(tokens)]
                if len(names) < 2:
                    raise MeasureError(f"{where}: instance {keyword} names no subcircuit")
                current.instances.append((names[0], names[1:-1], names[-1], where))
        if current is not None:
            raise MeasureError(f"{path}: subcircuit {current.name} has no .ends")

    def flatten(self, top, instance, connections=None):
        if top not in self.subcircuits:
            raise MeasureError(f"{self.files[0]}: no subcircuit {top}")
        ports = self.subcircuits[top].ports
        connections = dict(connections or {})
        unknown = sorted(set(connections) - set(ports))
        if unknown:
            raise MeasureError(f"{self.files[0]}: {top} has no port {', '.join(unknown)}")
        mapping = {port: "0" if connections.get(port, port) in GROUND else connections.get(port, port)
                   for port in ports}
        devices = []
        self.expand(self.subcircuits[top], instance, mapping, devices, [top])
        return devices

    def expand(self, subcircuit, prefix, connections, devices, stack):
        def net(name):
            if name in GROUND:
                return "0"
            if name in self.globals:
                return name
            return connections.get(name, f"{prefix}.{name}")

        for name, nodes, cell, where in subcircuit.instances:
            path = f"{prefix}.{name}"
            if cell in KIT_MOS:
                if len(nodes) != 4:
                    raise MeasureError(f"{where}: {cell} {name} has {len(nodes)} pins, d g s b expected")
                devices.append((path, cell, *[net(node) for node in nodes]))
            elif cell in self.subcircuits:
                child = self.subcircuits[cell]
                if cell in stack:
                    raise MeasureError(f"{where}: subcircuit {cell} instantiates itself")
                if len(nodes) != len(child.ports):
                    raise MeasureError(f"{where}: {name} connects {len(nodes)} nets to {cell}, which has {len(child.ports)} ports")
                mapping = {port: net(node) for port, node in zip(child.ports, nodes)}
                self.expand(child, path, mapping, devices, stack + [cell])
            elif cell not in KIT_DEVICES and cell not in self.kit_cells:
                raise MeasureError(f"{where}: unknown subcircuit {cell} for instance {path}")


def voltage(first, second):
    if second == "0":
        return f"v({first})"
    if first == "0":
        return f"v({second})"
    return f"v({first}) - v({second})"


def fragment(devices, command):
    lines = [
        f"* Generated by {command}",
        "* Ports of the top subcircuit are the deck nets of the same name unless connected otherwise",
        "let oxide_v = 0",
        "let oxide_missing = 0",
        "set oxide_device = none",
    ]
    for path, _, drain, gate, source, _ in devices:
        for other in dict.fromkeys((source, drain)):
            if other == gate:
                continue
            lines += [
                "let oxide_stress = -1",
                f"let oxide_stress = vecmax(abs({voltage(gate, other)}))",
                "let oxide_missing = oxide_missing + (oxide_stress lt 0)",
                "if oxide_stress gt oxide_v",
                "  let oxide_v = oxide_stress",
                f"  set oxide_device = {path}",
                "end",
            ]

    # Report only when every net was found
    lines += [
        "if oxide_missing gt 0",
        '  echo "oxide_v not measured: $&oxide_missing terms lack a saved net"',
        "else",
        "  print oxide_v",
        '  echo "oxide_v set by $oxide_device"',
        "end",
    ]
    return "\n".join(lines) + "\n"


def saved_nets(devices):
    nets = dict.fromkeys(node for device in devices for node in device[2:5] if node != "0")
    names = [f"v({node})" for node in nets]
    return "".join("save " + " ".join(names[index : index + SAVES_PER_LINE]) + "\n" for index in range(0, len(names), SAVES_PER_LINE))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m measure.oxide", description="Write an ngspice fragment that measures the largest gate-oxide voltage.")
    parser.add_argument("netlist", help="SPICE file that defines the top subcircuit")
    parser.add_argument("--top", required=True, help="top subcircuit")
    parser.add_argument("--instance", required=True, help="instance of the top subcircuit in the deck")
    parser.add_argument("--out", required=True, help="fragment to write")
    parser.add_argument("--save", help="also write save commands for every net the fragment reads")
    parser.add_argument("--connect", action="append", default=[], metavar="PORT=NET",
                        help="deck net on a port of the top subcircuit, where the names differ")
    arguments = parser.parse_args(argv)

    try:
        netlist = Netlist(Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve())
        netlist.read(arguments.netlist)
        connections = {}
        for item in arguments.connect:
            port, _, net = item.partition("=")
            if not port or not net:
                raise MeasureError(f"--connect {item!r} is not PORT=NET")
            connections[port.lower()] = net.lower()
        devices = netlist.flatten(arguments.top.lower(), arguments.instance.lower(), connections)
        if not devices:
            raise MeasureError(f"{arguments.netlist}: no kit MOS device below {arguments.top}")
        progress(f"read {len(netlist.files)} files, found {len(devices)} MOS devices below {arguments.instance}")

        command = "python3 -m measure.oxide " + " ".join(shlex.quote(argument) for argument in argv)
        outputs = [(arguments.out, fragment(devices, command))]
        if arguments.save:
            outputs.append((arguments.save, f"* Generated by {command}\n" + saved_nets(devices)))
        for path, text in outputs:
            try:
                Path(path).write_text(text)
            except OSError as error:
                raise MeasureError(f"{path}: cannot write ({error.strerror})") from None
            progress(f"wrote {path}")
    except MeasureError as error:
        print(f"measure.oxide: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
