"""Routed netlist to SPICE: routed_spice.py NETLIST SPEF OUTPUT [--def DEF] [--cells KIT_SPICE]

Writes the one module of a routed gate netlist (OpenROAD's 6_final.v) as a SPICE subcircuit on
the kit's own cell netlists, which it includes, with each net's total capacitance from the SPEF
(*D_NET) as a capacitor to ground. VPWR and VPB go to the DVDD port, VGND and VNB to ground.
The ports are DVDD, then the module's ports in header order, each bus from its left index to its
right. ORFS writes 6_final.v without physical-only cells; with --def, the DEF's taps, fill, decap
and antenna diodes go in as well, a diode's pin on the net that the SPEF connects it to.
An unknown cell or pin, an open cell input, a SPEF net or pin that the netlist lacks, a routed
net without a *D_NET, an unreadable line or a missing file stops it with a message.
"""
import argparse
import math
import os
import re
import sys

SUPPLIES = {"VPWR": "DVDD", "VPB": "DVDD", "VGND": "0", "VNB": "0"}
SPEF_HEADER = {"*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
               "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"}
UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}
TOKEN = re.compile(r"\s+|//[^\n]*|/\*.*?\*/|\\(\S+)|([A-Za-z_][\w$]*)|(\d+)|([()\[\],;.:])", re.DOTALL)
KINDS = ("tap", "fill", "decap", "diode")


class ConvertError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise ConvertError(f"can't read {path}: {error.strerror}") from None


# kit cells

def read_cells(path):
    """{cell: (pins, inputs)} of every subcircuit; an input reaches transistor gates only."""
    lines = []
    for line in read_text(path).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name, pins, terminals = words[1], words[2:], {}
        elif keyword == ".ends" and name:
            cells[name] = (pins, {pin for pin in pins if terminals.get(pin) == {1}})
            name = None
        elif name and keyword.startswith("x") and len(words) >= 6 and "fet" in words[5]:
            # X drain gate source body model
            for position, node in enumerate(words[1:5]):
                terminals.setdefault(node, set()).add(position)
    if not cells:
        raise ConvertError(f"{path}: no subcircuits")
    return cells


# gate netlist

class Reader:
    """Tokens of a structural Verilog file, each with its line."""

    def __init__(self, path):
        text = read_text(path)
        self.path, self.items, self.index = path, [], 0
        position, line = 0, 1
        while position < len(text):
            match = TOKEN.match(text, position)
            if not match:
                raise ConvertError(f"{path}:{line}: unreadable text '{text[position:].splitlines()[0][:40]}'")
            if match.lastindex:
                kind = ("name", "name", "number", "mark")[match.lastindex - 1]
                self.items.append((kind, match.group(match.lastindex), line))
            line += match.group(0).count("\n")
            position = match.end()

    def peek(self):
        return self.items[self.index][1] if self.index < len(self.items) else None

    def line(self):
        return self.items[min(self.index, len(self.items) - 1)][2] if self.items else 1

    def take(self, kind=None, text=None):
        if self.index >= len(self.items):
            raise ConvertError(f"{self.path}: unexpected end of file")
        item_kind, item_text, line = self.items[self.index]
        if (kind and item_kind != kind) or (text and item_text != text):
            raise ConvertError(f"{self.path}:{line}: expected {text or kind}, found '{item_text}'")
        self.index += 1
        return item_text

    def net(self):
        """A net, a bus bit as name[index], or None for an open pin."""
        if self.peek() == ")":
            return None
        name = self.take("name")
        if self.peek() == "[":
            self.take(text="[")
            name += f"[{self.take('number')}]"
            self.take(text="]")
        return name


def read_netlist(path):
    """Module name, port bits in order, declared nets, [(cell, instance, {pin: net}, file:line)]."""
    reader = Reader(path)
    reader.take(text="module")
    module = reader.take("name")
    order = []
    reader.take(text="(")
    while reader.peek() != ")":
        order.append(reader.take("name"))
        if reader.peek() != ")":
            reader.take(text=",")
    reader.take(text=")")
    reader.take(text=";")
    buses, nets, instances = {}, set(), []
    while reader.peek() != "endmodule":
        line = reader.line()
        keyword = reader.take("name")
        if keyword in ("input", "output", "wire"):
            bits = None
            if reader.peek() == "[":
                reader.take(text="[")
                left = int(reader.take("number"))
                reader.take(text=":")
                right = int(reader.take("number"))
                reader.take(text="]")
                step = 1 if right >= left else -1
                bits = range(left, right + step, step)
            while True:
                name = reader.take("name")
                names = [name] if bits is None else [f"{name}[{bit}]" for bit in bits]
                nets.update(names)
                if keyword != "wire":
                    buses[name] = names
                if reader.peek() != ",":
                    break
                reader.take(text=",")
            reader.take(text=";")
        elif keyword in ("assign", "inout", "reg", "supply0", "supply1", "module"):
            raise ConvertError(f"{path}:{line}: '{keyword}' is not supported")
        else:
            instance = reader.take("name")
            pins = {}
            reader.take(text="(")
            while reader.peek() != ")":
                reader.take(text=".")
                pin = reader.take("name")
                if pin in pins:
                    raise ConvertError(f"{path}:{line}: pin {pin} of {instance} given twice")
                reader.take(text="(")
                pins[pin] = reader.net()
                reader.take(text=")")
                if reader.peek() != ")":
                    reader.take(text=",")
            reader.take(text=")")
            reader.take(text=";")
            instances.append((keyword, instance, pins, f"{path}:{line}"))
    reader.take(text="endmodule")
    if reader.peek() is not None:
        raise ConvertError(f"{path}:{reader.line()}: text after endmodule")
    for name in order:
        if name not in buses:
            raise ConvertError(f"{path}: port {name} has no direction")
    return module, [bit for name in order for bit in buses[name]], nets, instances


# layout and extraction

def read_def_cells(path):
    """{instance: (cell, line)} of the DEF's COMPONENTS."""
    components, inside = {}, False
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if words[:1] == ["COMPONENTS"]:
            inside = True
        elif words[:2] == ["END", "COMPONENTS"]:
            return components
        elif inside and words[:1] == ["-"]:
            if len(words) < 3:
                raise ConvertError(f"{path}:{number}: unreadable component '{line.strip()}'")
            components[words[1].replace("\\", "")] = (words[2], number)
    raise ConvertError(f"{path}: no COMPONENTS section")


def read_spef(path):
    """{net: (total capacitance in F, [(instance or None, pin or port, cell)], line)} of each *D_NET."""
    names, nets, scale = {}, {}, None
    section, net = "header", None

    def name_of(word):
        return names.get(word, word).replace("\\", "")

    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        head = words[0]
        try:
            if section == "header" and head in SPEF_HEADER:
                if head == "*C_UNIT":
                    scale = float(words[1]) * UNITS[words[2].upper()]
                elif head == "*DELIMITER" and words[1:] != [":"]:
                    raise ConvertError(f"{path}:{number}: only ':' is supported as the pin delimiter")
            elif head in ("*NAME_MAP", "*PORTS") and len(words) == 1 and net is None:
                section = head[1:].lower()
            elif section == "name_map" and len(words) == 2 and re.fullmatch(r"\*\d+", head):
                names[head] = words[1]
            elif section == "ports" and len(words) >= 2 and not head.startswith("*"):
                pass
            elif head == "*D_NET" and len(words) == 3 and net is None and scale is not None:
                net = name_of(words[1])
                total = float(words[2]) * scale
                if net in nets or not math.isfinite(total) or total < 0:
                    raise ValueError
                nets[net] = (total, [], number)
                section = "d_net"
            elif head in ("*CONN", "*CAP", "*RES") and len(words) == 1 and net is not None:
                section = head[1:].lower()
            elif section == "conn" and head == "*I" and len(words) >= 3:
                instance, _, pin = words[1].rpartition(":")
                cell = words[words.index("*D") + 1] if "*D" in words else None
                if not instance or not pin:
                    raise ValueError
                nets[net][1].append((name_of(instance), pin, cell))
            elif section == "conn" and head == "*P" and len(words) >= 3:
                nets[net][1].append((None, name_of(words[1]), None))
            elif section == "cap" and len(words) in (3, 4) and head.isdigit():
                float(words[-1])
            elif section == "res" and len(words) == 4 and head.isdigit():
                float(words[-1])
            elif head == "*END" and len(words) == 1 and net is not None:
                net, section = None, "between"
            else:
                raise ValueError
        except (ValueError, IndexError, KeyError):
            raise ConvertError(f"{path}:{number}: unreadable line '{line.strip()}'") from None
    if net is not None or not nets:
        raise ConvertError(f"{path}: ends inside a *D_NET" if nets else f"{path}: no *D_NET")
    return nets


# SPICE

def spice_name(name):
    """A node or instance name that ngspice and its control language read unchanged."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("]", "")).lower()


def routed_pins(cells, cell, where):
    if cell not in cells:
        raise ConvertError(f"{where}: {cell} is not a kit cell")
    return [pin for pin in cells[cell][0] if pin not in SUPPLIES]


def convert(netlist_path, spef_path, cells_path, def_path=None):
    cells = read_cells(cells_path)
    module, ports, declared, instances = read_netlist(netlist_path)
    extraction = read_spef(spef_path)
    by_instance = {}
    for cell, instance, pins, where in instances:
        if instance in by_instance:
            raise ConvertError(f"{where}: instance {instance} given twice")
        by_instance[instance] = pins

    # physical-only cells of the DEF, signal pins from the SPEF
    layout_only = {}
    if def_path:
        components = read_def_cells(def_path)
        for cell, instance, _, where in instances:
            if components.get(instance, (None,))[0] != cell:
                raise ConvertError(f"{where}: {instance} is not a {cell} in {def_path}")
        for instance, (cell, line) in components.items():
            if instance not in by_instance:
                layout_only[instance] = (cell, {}, f"{def_path}:{line}")
        for net, (_, connections, line) in extraction.items():
            for instance, pin, _ in connections:
                if instance in layout_only:
                    layout_only[instance][1][pin] = net
        for instance, (cell, pins, where) in layout_only.items():
            for pin in routed_pins(cells, cell, where):
                if pin not in pins:
                    raise ConvertError(f"{where}: pin {pin} of {instance} is on no net of {spef_path}")
        instances = instances + [(cell, instance, pins, where)
                                 for instance, (cell, pins, where) in sorted(layout_only.items())]

    # every pin of a kit cell, no input open
    pins_of_net = {}
    counts = dict.fromkeys(KINDS, 0)
    for cell, instance, pins, where in instances:
        if cell not in cells:
            raise ConvertError(f"{where}: {cell} of {instance} is not a kit cell")
        cell_pins, inputs = cells[cell]
        for pin, net in pins.items():
            if pin not in cell_pins or pin in SUPPLIES:
                raise ConvertError(f"{where}: {cell} has no signal pin {pin}")
            if net is not None:
                if net not in declared:
                    raise ConvertError(f"{where}: net {net} of {instance} is not declared")
                pins_of_net.setdefault(net, []).append((instance, pin))
        for pin in inputs:
            if pins.get(pin) is None:
                raise ConvertError(f"{where}: input {pin} of {instance} is open")
        for kind in KINDS:
            counts[kind] += f"__{kind}" in cell

    # every SPEF net and pin in the netlist, every routed net in the SPEF
    for net, (_, connections, line) in extraction.items():
        if net not in declared:
            raise ConvertError(f"{spef_path}:{line}: net {net} is not in {netlist_path}")
        for instance, pin, _ in connections:
            if instance is None and (pin != net or net not in ports):
                raise ConvertError(f"{spef_path}:{line}: port {pin} is not on net {net}")
            if instance is not None and (instance, pin) not in pins_of_net.get(net, []):
                raise ConvertError(f"{spef_path}:{line}: {instance}:{pin} is not on net {net} in the netlist"
                                   + ("" if def_path else " (physical-only cells come from --def)"))
    unrouted = sorted(net for net in declared - set(extraction)
                      if len(pins_of_net.get(net, [])) + (net in ports) > 1)
    if unrouted:
        raise ConvertError(f"{spef_path}: no *D_NET for {len(unrouted)} nets of the netlist, {unrouted[0]} first")
    without = len(declared) - len(extraction)

    # unique SPICE names, ngspice being case-blind
    nodes, seen = {}, {"dvdd": "DVDD", "0": "ground"}
    for net in sorted(declared):
        node = spice_name(net)
        if node in seen:
            raise ConvertError(f"nets {seen[node]} and {net} both become node {node}")
        nodes[net], seen[node] = node, net
    seen = {}
    for _, instance, _, _ in instances:
        name = "x" + spice_name(instance)
        if name in seen:
            raise ConvertError(f"instances {seen[name]} and {instance} both become {name}")
        seen[name] = instance

    body = []
    for cell, instance, pins, _ in instances:
        connections = []
        for pin in cells[cell][0]:
            if pin in SUPPLIES:
                connections.append(SUPPLIES[pin])
            elif pins.get(pin) is None:
                connections.append(f"open_{spice_name(instance)}_{pin.lower()}")
            else:
                connections.append(nodes[pins[pin]])
        body.append(f"x{spice_name(instance)} {' '.join(connections)} {cell}")
    total = 0.0
    for index, net in enumerate(sorted(extraction), 1):
        total += extraction[net][0]
        body.append(f"c{index} {nodes[net]} 0 {extraction[net][0]:.6e}")

    ports = ["DVDD"] + [nodes[port] for port in ports]
    logic = len(instances) - len(layout_only)
    found = ", ".join(f"{counts[kind]} {kind}" for kind in KINDS)
    header = [
        f"* {module}: routed netlist on the kit's cells, net capacitance from the SPEF",
        f"* netlist {os.path.abspath(netlist_path)}",
        f"* extraction {os.path.abspath(spef_path)}",
        f"* layout {os.path.abspath(def_path)}" if def_path else "* layout not read: no physical-only cells",
        f"* {len(instances)} instances of {len({cell for cell, _, _, _ in instances})} kit cells: "
        f"{logic} from the netlist, {len(layout_only)} from the layout only; {found}",
        f"* {len(declared)} nets, {len(extraction)} with a capacitor ({total * 1e12:.4f} pF in all), "
        f"{without} on one pin or none without a *D_NET",
        "* VPWR and VPB on DVDD, VGND and VNB on ground",
        f"* ports: {' '.join(ports)}",
        f".include {os.path.abspath(cells_path)}",
        "",
        f".subckt {module} {' '.join(ports)}",
    ]
    summary = {"module": module, "ports": ports, "instances": len(instances), "netlist": logic,
               "layout": len(layout_only), "capacitors": len(extraction), "capacitance": total,
               "nets": len(declared), **counts}
    return "\n".join(header + body + [f".ends {module}", ""]), summary


def kit_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ConvertError("PDK_ROOT is not set and no --cells was given")
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def describe(summary):
    kinds = ", ".join(f"{summary[kind]} {kind}" for kind in KINDS)
    return (f"{summary['instances']} instances ({summary['netlist']} from the netlist, {summary['layout']} "
            f"from the layout; {kinds}), {summary['capacitors']} capacitors, "
            f"{summary['capacitance'] * 1e12:.4f} pF")


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist")
    parser.add_argument("spef")
    parser.add_argument("output")
    parser.add_argument("--def", dest="layout", help="DEF of the same run, for its physical-only cells")
    parser.add_argument("--cells", help="kit cell netlist (default: sky130_fd_sc_hd.spice under $PDK_ROOT)")
    args = parser.parse_args(arguments)
    try:
        text, summary = convert(args.netlist, args.spef, args.cells or kit_cells(), args.layout)
        with open(args.output, "w") as stream:
            stream.write(text)
    except ConvertError as error:
        print(f"routed_spice: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"routed_spice: can't write {args.output}: {error.strerror}", file=sys.stderr)
        return 1
    print(f"routed_spice: {describe(summary)}")
    print(f"routed_spice: ports {' '.join(summary['ports'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
