"""SPICE subcircuit of kit cells from the flow's final Verilog netlist of lna_ctrl.

Usage: python3 flow/spice.py NETLIST.v OUT.spice [--config signoff/wilmatch_lna.toml] [--held HELD.spice]
"""

import argparse
import os
import re
import sys
from pathlib import Path

# subcircuit port order, fixed because lna_top instantiates it, with bit k of a bus as NAMEk
PORTS = (["en", "tm_en", "tm_sel", "clk", "rst_n", "trim_we"] + [f"trim_d{bit}" for bit in range(4)]
         + ["det_en", "sel_a", "sel_a_n", "sel_b", "sel_b_n"]
         + [f"t{bit}" for bit in range(4)] + [f"t_n{bit}" for bit in range(4)] + ["pd", "pd_n"])
WIRE = "sky130_fd_pr__res_generic_m1"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# the state of each kind of flip-flop while its reset or set input is held low
HELD_Q = {"sky130_fd_sc_hd__dfrtp_1": "LO", "sky130_fd_sc_hd__dfstp_1": "HI"}
TIE = "sky130_fd_sc_hd__conb_1"
STATE_CELL = re.compile(r"__(s?e?df|dl[rx])")
OUTPUT_PINS = ("X", "Y", "Q", "Q_N", "HI", "LO")

# escaped identifiers run from the backslash to the next white space
TOKEN = re.compile(r"\s*(?:(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+)|(.))", re.DOTALL)


class NetlistError(Exception):
    pass


def kit_ports(path):
    """Port order of every subcircuit in the kit's cell netlist."""
    ports = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    return ports


def tokens(text):
    """Verilog tokens as (kind, text): name, number or symbol."""
    found = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        escaped, name, number, symbol = match.groups()
        if escaped:
            found.append(("name", escaped[1:]))
        elif name:
            found.append(("name", name))
        elif number:
            found.append(("number", number))
        else:
            found.append(("symbol", symbol))
        position = match.end()
    return found


class Reader:
    def __init__(self, path, text):
        self.path = path
        self.items = tokens(text)
        self.position = 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else ("end", "")

    def take(self, kind=None, text=None):
        item = self.peek()
        if item[0] == "end" or (kind and item[0] != kind) or (text and item[1] != text):
            wanted = text or kind or "more"
            raise NetlistError(f"{self.path}: expected {wanted}, found '{item[1] or 'end of file'}'")
        self.position += 1
        return item[1]

    def skip(self, text):
        if self.peek() == ("symbol", text):
            self.position += 1
            return True
        return False

    def range(self):
        """An optional [msb:lsb], as the list of its bit numbers."""
        if not self.skip("["):
            return None
        first = int(self.take("number"))
        self.take("symbol", ":")
        last = int(self.take("number"))
        self.take("symbol", "]")
        step = 1 if last >= first else -1
        return list(range(first, last + step, step))

    def net(self, buses):
        """A net or one bit of a bus, as (name, bit or None)."""
        name = self.take("name")
        if self.skip("["):
            bit = int(self.take("number"))
            self.take("symbol", "]")
            if name not in buses or bit not in buses[name]:
                raise NetlistError(f"{self.path}: {name}[{bit}] is no bit of a declared bus")
            return name, bit
        if name in buses:
            raise NetlistError(f"{self.path}: bus {name} connected whole")
        return name, None


def read_verilog(path):
    """Module name, scalar ports and instances of a flat structural netlist, as OpenROAD writes it."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", " ", Path(path).read_text(), flags=re.DOTALL)
    reader = Reader(path, text)
    if reader.peek() != ("name", "module"):
        raise NetlistError(f"{path}: no module")
    reader.take()
    name = reader.take("name")
    header = []
    reader.take("symbol", "(")
    while not reader.skip(")"):
        header.append(reader.take("name"))
        reader.skip(",")
    reader.take("symbol", ";")

    buses = {}
    directions = {}
    instances = []
    while True:
        keyword = reader.take("name")
        if keyword == "endmodule":
            break
        if keyword in ("input", "output", "wire"):
            bits = reader.range()
            while True:
                net = reader.take("name")
                if bits is not None:
                    buses[net] = bits
                if keyword != "wire":
                    directions[net] = keyword
                if not reader.skip(","):
                    break
            reader.take("symbol", ";")
            continue

        # a feedthrough from one port or net to another; a constant would need its own element
        if keyword == "assign":
            target = reader.net(buses)
            reader.take("symbol", "=")
            if reader.peek()[0] != "name":
                raise NetlistError(f"{path}: assign to {target[0]} from something other than a net")
            instances.append((WIRE, f"wire_{len(instances)}", {"A": reader.net(buses), "B": target}))
            reader.take("symbol", ";")
            continue
        if reader.peek()[0] != "name":
            raise NetlistError(f"{path}: unread statement at '{keyword}'")
        cell, instance = keyword, reader.take("name")
        pins = {}
        reader.take("symbol", "(")
        while not reader.skip(")"):
            reader.take("symbol", ".")
            pin = reader.take("name")
            reader.take("symbol", "(")
            if reader.skip(")"):
                pins[pin] = None
            else:
                if reader.peek()[0] != "name":
                    raise NetlistError(f"{path}: unread connection of {instance}.{pin}")
                pins[pin] = reader.net(buses)
                reader.take("symbol", ")")
            reader.skip(",")
        reader.take("symbol", ";")
        instances.append((cell, instance, pins))

    ports = []
    for port in header:
        if port not in directions:
            raise NetlistError(f"{path}: port {port} has no direction")
        bits = buses.get(port)
        ports += [port] if bits is None else [f"{port}{bit}" for bit in sorted(bits)]
    return name, ports, instances


def node_name(net):
    """SPICE node of a net: bit k of a bus is NAMEk, and other characters become '_'."""
    name, bit = net
    node = name if bit is None else f"{name}{bit}"
    return re.sub(r"[^A-Za-z0-9_]", "_", node)


def check_nodes(instances):
    """Two nets that map to one node (after ngspice folds case) would be shorted."""
    owner = {}
    for _, _, pins in instances:
        for net in filter(None, pins.values()):
            node = node_name(net).lower()
            if owner.setdefault(node, net) != net:
                first, second = (f"{n}" if b is None else f"{n}[{b}]" for n, b in (owner[node], net))
                raise NetlistError(f"nets {first} and {second} map to one SPICE node {node}")
            if node in ("vdd", "vss", "0"):
                raise NetlistError(f"net {net[0]} maps to the supply node {node}")


def outputs(cell, pins):
    """Nets that an instance drives: a routed feedthrough drives B."""
    driven = ("B",) if cell == WIRE else OUTPUT_PINS
    return [net for pin, net in pins.items() if net and pin in driven]


def hold_register(instances, ports, ports_of):
    """The netlist with every flip-flop as a tie cell at its reset output, and every cell that is
    then left without a load removed. Benches that hold rst_n low through a whole run simulate
    this: the decode and the register's output drivers stay, and the flip-flops, the clock tree
    and the write path, which never switch there, stop costing time at every step."""
    held = []
    for cell, instance, pins in instances:
        if cell in HELD_Q:
            held.append((TIE, instance, {HELD_Q[cell]: pins.get("Q")}))
        elif STATE_CELL.search(cell):
            raise NetlistError(f"{instance}: no held state known for {cell}")
        elif not any(pins.values()):
            continue
        elif cell != WIRE and not set(ports_of.get(cell, ())) & set(OUTPUT_PINS):
            # a cell whose outputs this list does not name would look unloaded and be dropped
            raise NetlistError(f"{instance}: no known output pin on {cell}")
        else:
            held.append((cell, instance, pins))

    kept_nodes = {port.lower() for port in ports}
    while True:
        loads = set(kept_nodes)
        for cell, _, pins in held:
            driven = outputs(cell, pins)
            loads.update(node_name(net).lower() for net in pins.values() if net and net not in driven)
        kept = [item for item in held if any(node_name(net).lower() in loads for net in outputs(item[0], item[2]))]
        if len(kept) == len(held):
            return kept
        held = kept


def write_spice(instances, ports_of, source, note=None):
    lines = [
        f"* lna_ctrl, generated by flow/spice.py from {source}",
        *([note] if note else []),
        "",
        "* taps and fillers are not in the netlist: they carry no logic (OpenROAD's write_verilog",
        "* leaves out physical-only cells, and spice.py drops any cell with supply pins only)",
        f".subckt lna_ctrl {' '.join(PORTS)} vdd vss",
    ]
    names = set()
    for cell, instance, pins in instances:
        if cell == WIRE:
            # the routed feedthrough as a short metal1 bar, about 0.9 ohm
            label = node_name((instance, None))
            lines.append(f"r{label} {node_name(pins['A'])} {node_name(pins['B'])} {WIRE} w=0.14 l=1")
            continue
        if cell not in ports_of:
            raise NetlistError(f"{instance}: {cell} is not in the kit's cell netlist")
        order = ports_of[cell]
        if all(port in SUPPLIES for port in order):
            continue
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {', '.join(sorted(unknown))}")

        label = node_name((instance, None))
        nodes = []
        for port in order:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            elif pins.get(port):
                nodes.append(node_name(pins[port]))
            else:
                nodes.append(f"open_{label}_{port}")
        element = f"x{label}"
        # ngspice folds case, so two names that differ only in case would merge
        if element.lower() in names:
            raise NetlistError(f"{instance}: name clashes after case folding")
        names.add(element.lower())
        lines.append(f"{element} {' '.join(nodes)} {cell}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--config", help="configuration that must list every cell used")
    parser.add_argument("--held", help="also write the netlist with its register held in reset")
    arguments = parser.parse_args()

    ports_of = kit_ports(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_SPICE)
    name, ports, instances = read_verilog(arguments.netlist)
    if name != "lna_ctrl" or sorted(ports) != sorted(PORTS):
        raise NetlistError(f"{arguments.netlist}: module {name} ({', '.join(ports)}) is not lna_ctrl")

    check_nodes(instances)
    nodes = {node_name(net).lower() for _, _, pins in instances for net in pins.values() if net}
    for port in PORTS:
        if port not in nodes:
            raise NetlistError(f"{arguments.netlist}: port {port} reaches no cell")

    text = write_spice(instances, ports_of, arguments.netlist)

    if arguments.config:
        listed = set(re.findall(r'^name\s*=\s*"([^"]+)"', Path(arguments.config).read_text(), re.MULTILINE))
        used = {line.split()[-1] for line in text.splitlines() if line.startswith("x")}
        missing = sorted(used - listed)
        if missing:
            raise NetlistError(f"{arguments.config} has no [[cell]] for {', '.join(missing)}")

    Path(arguments.output).write_text(text)
    if arguments.held:
        note = "* register held in reset: flip-flops as tie cells at their reset outputs, cells without a load removed"
        Path(arguments.held).write_text(write_spice(hold_register(instances, PORTS, ports_of), ports_of, arguments.netlist, note))


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        print(f"spice.py: {error}", file=sys.stderr)
        sys.exit(1)
