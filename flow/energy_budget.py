"""Energy per conversion frame of the logic, part by part, from Liberty power tables."""
import argparse
import csv
import math
import os
import re
import sys

PREFIX = "sky130_fd_sc_hd__"
COLUMNS = ("part", "cell", "pin", "kind", "events", "load_ff", "slew_ns")
KINDS = ("clock", "toggle")
RATE_KSPS = 62.5
SLEW = "input_transition_time"
LOAD = "total_output_net_capacitance"

USAGE = """
PARTS_CSV has the columns part, cell, pin, kind, events, load_ff, slew_ns; a line starting with '#'
is a comment. cell is a sky130_fd_sc_hd cell without the library prefix. kind is one of
  clock   one full cycle on input pin `pin`: rise and fall internal energy at slew_ns, plus
          C_pin * V^2 drawn by the driver; load_ff is blank or 0
  toggle  one transition of output pin `pin`: mean of rise and fall internal energy at slew_ns
          and load_ff, plus 1/2 * load * V^2; when the output has arcs from several inputs, the
          switching input is named as IN->OUT (CLK->Q)
events is the count per frame and may be fractional.
"""

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+|\\[ \t\r]*\n)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"[^"\\\n]*(?:\\.[^"\\\n]*)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"\\/]+|/(?!\*))
  | (?P<error>.)
""", re.S | re.X)


class BudgetError(Exception):
    pass


# Liberty reader

class Group:
    __slots__ = ("kind", "args", "simple", "complex", "groups", "line")

    def __init__(self, kind, args, line):
        self.kind, self.args, self.line = kind, args, line
        self.simple, self.complex, self.groups = {}, {}, []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def tokenize(text, path):
    tokens, line = [], 1
    for match in TOKEN.finditer(text):
        kind, value = match.lastgroup, match.group()
        if kind == "string":
            tokens.append(("string", value[1:-1], line))
        elif kind in ("punct", "word"):
            tokens.append((kind, value, line))
        elif kind == "error":
            raise BudgetError(f"{path}:{line}: cannot read {value!r}")
        line += value.count("\n")
    return tokens


def parse_liberty(path):
    """The library group of a Liberty file."""
    try:
        with open(path, encoding="utf-8", errors="strict") as handle:
            text = handle.read()
    except OSError as error:
        raise BudgetError(f"cannot read Liberty file {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise BudgetError(f"{path}: not a text file") from None
    tokens = tokenize(text, path)
    position = 0

    def expect(value):
        nonlocal position
        if position >= len(tokens):
            raise BudgetError(f"{path}: ends where '{value}' was expected")
        kind, found, line = tokens[position]
        if kind != "punct" or found != value:
            raise BudgetError(f"{path}:{line}: '{found}' where '{value}' was expected")
        position += 1

    def statement(parent):
        nonlocal position
        kind, name, line = tokens[position]
        if kind != "word":
            raise BudgetError(f"{path}:{line}: '{name}' where a name was expected")
        position += 1
        if position >= len(tokens):
            raise BudgetError(f"{path}: ends after '{name}'")
        if tokens[position][1] == ":" and tokens[position][0] == "punct":
            position += 1
            parts = []
            while position < len(tokens) and tokens[position][0] != "punct":
                parts.append(tokens[position][1])
                position += 1
            if not parts:
                raise BudgetError(f"{path}:{line}: attribute '{name}' has no value")
            expect(";")
            parent.simple[name] = (" ".join(parts), line)
            return
        expect("(")
        args = []
        while position < len(tokens) and tokens[position][1] != ")":
            token_kind, value, _ = tokens[position]
            if token_kind == "punct" and value != ",":
                raise BudgetError(f"{path}:{tokens[position][2]}: '{value}' inside the arguments of '{name}'")
            if token_kind != "punct":
                args.append(value)
            position += 1
        expect(")")
        if position < len(tokens) and tokens[position][1] == "{" and tokens[position][0] == "punct":
            position += 1
            group = Group(name, args, line)
            while position < len(tokens) and tokens[position][1] != "}":
                statement(group)
            expect("}")
            parent.groups.append(group)
            return
        expect(";")
        parent.complex.setdefault(name, []).append((args, line))

    top = Group("file", [], 0)
    while position < len(tokens):
        statement(top)
    libraries = top.children("library")
    if len(libraries) != 1 or len(top.groups) != 1:
        raise BudgetError(f"{path}: expected one library group, found {len(libraries)}")
    return libraries[0]


def number(text, where):
    text = text.strip()
    try:
        value = float(text)
    except ValueError:
        raise BudgetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BudgetError(f"{where}: '{text}' is not a finite number")
    return value


def unit(text, quantities, where):
    """Size of a unit statement such as '1ns' or '1mV' in the base unit of `quantities`."""
    match = re.fullmatch(r"\s*(1|10|100)\s*([a-zA-Z]+)\s*", text)
    if not match or match[2].lower() not in quantities:
        raise BudgetError(f"{where}: unit '{text}' not understood")
    return int(match[1]) * quantities[match[2].lower()]


class Library:
    def __init__(self, path):
        self.path = path
        root = parse_liberty(path)
        self.name = root.args[0] if root.args else "?"
        where = f"{path}: library"
        if "internal_power_unit" in root.simple:
            raise BudgetError(f"{where} states internal_power_unit, which this reader does not apply")
        if "time_unit" not in root.simple or "voltage_unit" not in root.simple:
            raise BudgetError(f"{where} states no time_unit or voltage_unit")
        self.time_ns = unit(root.simple["time_unit"][0], {"ns": 1.0, "ps": 1e-3}, where)
        self.voltage_v = unit(root.simple["voltage_unit"][0], {"v": 1.0, "mv": 1e-3}, where)
        self.voltage_unit_name = root.simple["voltage_unit"][0]
        loads = root.complex.get("capacitive_load_unit", [])
        if len(loads) != 1 or len(loads[0][0]) != 2 or loads[0][0][1].lower() not in ("pf", "ff"):
            raise BudgetError(f"{where}: capacitive_load_unit missing or not in pf or ff")
        size = number(loads[0][0][0], where)
        self.load_unit_name = f"{size:g} {loads[0][0][1]}"
        self.load_ff = size * (1000.0 if loads[0][0][1].lower() == "pf" else 1.0)
        # Liberty states no energy unit; internal power tables are in load unit x voltage unit squared
        self.energy_fj = self.load_ff * self.voltage_v ** 2
        self.leakage_unit = root.simple.get("leakage_power_unit", ("not stated", 0))[0]
        self.voltage, self.voltage_source = self.supply(root, where)
        self.templates = {}
        for template in root.children("power_lut_template"):
            if template.args:
                self.templates[template.args[0]] = template
        self.cells = {}
        for cell in root.children("cell"):
            if cell.args:
                self.cells[cell.args[0]] = cell

    def supply(self, root, where):
        nominal = root.simple.get("nom_voltage")
        maps = {args[0]: args[1] for args, _ in root.complex.get("voltage_map", []) if len(args) == 2}
        if "VPWR" in maps:
            value = number(maps["VPWR"], f"{where} voltage_map VPWR") * self.voltage_v
            if nominal and abs(number(nominal[0], where) * self.voltage_v - value) > 1e-9:
                raise BudgetError(f"{where}: voltage_map VPWR {value} V and nom_voltage {nominal[0]} disagree")
            source = "voltage_map VPWR" + (", nom_voltage agrees" if nominal else "")
        elif nominal:
            value, source = number(nominal[0], f"{where} nom_voltage") * self.voltage_v, "nom_voltage"
        else:
            raise BudgetError(f"{where} has neither voltage_map VPWR nor nom_voltage")
        if value <= 0:
            raise BudgetError(f"{where}: supply {value} V")
        return value, source

    def pin(self, cell_name, pin_name):
        cell = self.cells.get(PREFIX + cell_name)
        if cell is None:
            raise BudgetError(f"unknown cell '{cell_name}' (no {PREFIX}{cell_name} in {self.path})")
        for pin in cell.children("pin"):
            if pin_name in pin.args:
                return pin
        raise BudgetError(f"cell '{cell_name}' has no pin '{pin_name}'")


# Tables

class Table:
    """One power table, linear in its own indices and clamped at their ends."""

    def __init__(self, library, group, where):
        self.where = f"{where} {group.kind} (line {group.line})"
        template_name = group.args[0] if group.args else ""
        values = group.complex.get("values")
        if not values or len(values) != 1:
            raise BudgetError(f"{self.where}: no single values statement")
        rows = [[number(cell, self.where) for cell in row.split(",")] if row.strip() else []
                for row in values[0][0]]
        if template_name == "scalar":
            if len(rows) != 1 or len(rows[0]) != 1:
                raise BudgetError(f"{self.where}: scalar table with {sum(map(len, rows))} values")
            self.variables, self.axes, self.grid = (), (), rows[0][0]
            return
        template = library.templates.get(template_name)
        if template is None:
            raise BudgetError(f"{self.where}: unknown template '{template_name}'")
        self.variables = tuple(template.simple[name][0] for name in ("variable_1", "variable_2")
                               if name in template.simple)
        if not self.variables or any(variable not in (SLEW, LOAD) for variable in self.variables) \
                or len(set(self.variables)) != len(self.variables):
            raise BudgetError(f"{self.where}: template '{template_name}' has variables {self.variables}")
        axes = []
        for axis_number in range(1, len(self.variables) + 1):
            name = f"index_{axis_number}"
            statement = group.complex.get(name) or template.complex.get(name)
            if not statement or len(statement[0][0]) != 1:
                raise BudgetError(f"{self.where}: no {name}")
            axis = [number(value, self.where) for value in statement[0][0][0].split(",")]
            if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
                raise BudgetError(f"{self.where}: {name} does not rise")
            axes.append(axis)
        self.axes = tuple(axes)
        if len(axes) == 1:
            flat = [value for row in rows for value in row]
            if len(flat) != len(axes[0]):
                raise BudgetError(f"{self.where}: {len(flat)} values for {len(axes[0])} indices")
            self.grid = flat
        else:
            if len(rows) != len(axes[0]) or any(len(row) != len(axes[1]) for row in rows):
                shape = "x".join(str(len(row)) for row in rows)
                raise BudgetError(f"{self.where}: values {shape} for a {len(axes[0])}x{len(axes[1])} table")
            self.grid = rows

    def at(self, slew, load):
        """Value at an input slew and output load, both in library units."""
        if not self.variables:
            return self.grid
        if LOAD in self.variables and load is None:
            raise BudgetError(f"{self.where}: an input pin's table depends on output load")
        weights = [locate(axis, slew if variable == SLEW else load)
                   for axis, variable in zip(self.axes, self.variables)]
        if len(weights) == 1:
            return sum(weight * self.grid[index] for index, weight in weights[0])
        return sum(row_weight * column_weight * self.grid[row][column]
                   for row, row_weight in weights[0] for column, column_weight in weights[1])


def locate(axis, value):
    """[(index, weight)] of the two points around a value on an axis, clamped to its ends."""
    if len(axis) == 1:
        return [(0, 1.0)]
    value = min(max(value, axis[0]), axis[-1])
    index = 0
    while index < len(axis) - 2 and value > axis[index + 1]:
        index += 1
    fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
    return [(index, 1.0 - fraction), (index + 1, fraction)]


def edge_energies(library, groups, where, slew, load):
    """Mean rise and mean fall table value over the internal_power groups, in library units."""
    rises, falls = [], []
    for group in groups:
        tables = {table.kind: table for table in group.groups}
        for edge, found in (("rise_power", rises), ("fall_power", falls)):
            table = tables.get(edge) or tables.get("power")
            if table is None:
                raise BudgetError(f"{where}: internal_power group (line {group.line}) has no {edge}")
            found.append(Table(library, table, where).at(slew, load))
    return sum(rises) / len(rises), sum(falls) / len(falls)


def event_fj(library, cell_name, pin_field, kind, load_ff, slew_ns):
    """Energy of one event in fJ."""
    slew = slew_ns / library.time_ns
    volts_squared = library.voltage ** 2
    if kind == "clock":
        if "->" in pin_field:
            raise BudgetError(f"a clock event takes an input pin, not the arc '{pin_field}'")
        pin = library.pin(cell_name, pin_field)
        where = f"{cell_name} {pin_field}"
        if pin.simple.get("direction", ("", 0))[0] != "input":
            raise BudgetError(f"{where} is not an input pin")
        groups = pin.children("internal_power")
        if not groups:
            raise BudgetError(f"{where} has no internal_power")
        if "capacitance" in pin.simple:
            capacitance = number(pin.simple["capacitance"][0], where)
        elif "rise_capacitance" in pin.simple and "fall_capacitance" in pin.simple:
            capacitance = (number(pin.simple["rise_capacitance"][0], where)
                           + number(pin.simple["fall_capacitance"][0], where)) / 2
        else:
            raise BudgetError(f"{where} has no capacitance")
        rise, fall = edge_energies(library, groups, where, slew, None)
        return (rise + fall) * library.energy_fj + capacitance * library.load_ff * volts_squared
    if kind == "toggle":
        source, _, output = pin_field.rpartition("->")
        source, output = source.strip(), output.strip()
        pin = library.pin(cell_name, output)
        where = f"{cell_name} {pin_field}"
        if pin.simple.get("direction", ("", 0))[0] not in ("output", "inout"):
            raise BudgetError(f"{cell_name} {output} is not an output pin")
        groups = pin.children("internal_power")
        related = {group: group.simple.get("related_pin", ("", 0))[0].split() for group in groups}
        inputs = sorted({name for names in related.values() for name in names})
        if source:
            if source not in inputs:
                raise BudgetError(f"{cell_name} {output} has no internal_power from '{source}' "
                                  f"(arcs from {', '.join(inputs) or 'none'})")
            groups = [group for group in groups if source in related[group]]
        elif len(inputs) > 1:
            raise BudgetError(f"{cell_name} {output} has internal_power from {', '.join(inputs)}; "
                              f"name the switching input, e.g. {inputs[0]}->{output}")
        if not groups:
            raise BudgetError(f"{where} has no internal_power")
        rise, fall = edge_energies(library, groups, where, slew, load_ff / library.load_ff)
        # the split model puts +1/2 C V^2 of the load into rise_power and -1/2 C V^2 into fall_power,
        # so their mean is the cell's own energy and the load is added once here
        return (rise + fall) / 2 * library.energy_fj + 0.5 * load_ff * volts_squared
    raise BudgetError(f"unknown kind '{kind}' (one of {', '.join(KINDS)})")


# Parts

def read_parts(path):
    """Rows of the parts CSV as dicts, with their line numbers; every field present and valid."""
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            lines = [(number_line, text) for number_line, text in enumerate(handle, 1)
                     if text.strip() and not text.lstrip().startswith("#")]
    except OSError as error:
        raise BudgetError(f"cannot read parts file {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise BudgetError(f"{path}: not a text file") from None
    if not lines:
        raise BudgetError(f"{path}: no header and no parts")
    records = list(csv.reader(text for _, text in lines))
    header = [name.strip() for name in records[0]]
    if sorted(header) != sorted(COLUMNS):
        raise BudgetError(f"{path}:{lines[0][0]}: header {', '.join(header)}; "
                          f"expected the columns {', '.join(COLUMNS)}")
    if len(records) < 2:
        raise BudgetError(f"{path}: no parts")
    rows, names = [], set()
    for (line, _), record in zip(lines[1:], records[1:]):
        where = f"{path}:{line}"
        if len(record) != len(header):
            raise BudgetError(f"{where}: {len(record)} fields, expected {len(header)}")
        row = {name: value.strip() for name, value in zip(header, record)}
        for name in ("part", "cell", "pin", "kind", "events", "slew_ns"):
            if not row[name]:
                raise BudgetError(f"{where}: no {name}")
        if row["kind"] not in KINDS:
            raise BudgetError(f"{where}: unknown kind '{row['kind']}' (one of {', '.join(KINDS)})")
        if row["part"] in names:
            raise BudgetError(f"{where}: part '{row['part']}' given twice")
        names.add(row["part"])
        if row["kind"] == "clock" and not row["load_ff"]:
            row["load_ff"] = "0"
        if not row["load_ff"]:
            raise BudgetError(f"{where}: no load_ff for a toggle")
        for name in ("events", "load_ff", "slew_ns"):
            row[name] = number(row[name], f"{where} {name}")
            if row[name] < 0:
                raise BudgetError(f"{where}: negative {name}")
        if row["kind"] == "clock" and row["load_ff"] != 0:
            raise BudgetError(f"{where}: load_ff is for toggles; a clock event takes the pin's own "
                              f"capacitance from the Liberty")
        row["line"] = line
        rows.append(row)
    return rows


def budget(library, rows):
    """(part, cell and pin, kind, events, fJ per event, pJ per frame) for each row, and the total pJ."""
    results = []
    for row in rows:
        try:
            energy = event_fj(library, row["cell"], row["pin"], row["kind"], row["load_ff"], row["slew_ns"])
        except BudgetError as error:
            raise BudgetError(f"part '{row['part']}' (line {row['line']}): {error}") from None
        results.append((row["part"], f"{row['cell']} {row['pin']}", row["kind"], row["events"],
                        energy, energy * row["events"] / 1000.0))
    return results, sum(result[5] for result in results)


def report(library, results, total_pj, rate_ksps):
    power_uw = total_pj * rate_ksps * 1e-3
    lines = [
        f"## Energy per conversion frame, {library.name}",
        "",
        f"- Liberty: {library.path}",
        f"- Supply: {library.voltage:g} V ({library.voltage_source})",
        f"- Power table unit: {library.energy_fj / 1000:g} pJ, capacitive_load_unit ({library.load_unit_name}) "
        f"times voltage_unit ({library.voltage_unit_name}) squared; the library states no energy unit of its own "
        f"(leakage_power_unit {library.leakage_unit}, leakage not counted here)",
        "- clock: rise plus fall internal energy of the input pin at the slew, plus C_pin x V^2",
        "- toggle: mean of rise and fall internal energy of the output at slew and load, plus 1/2 x load x V^2",
        "- Several internal_power groups on one pin (when conditions), or of the switching input (IN->OUT) "
        "for a toggle: mean of the groups, rise and fall each",
        "- Tables linear in their own indices, clamped at the ends",
        "",
        "| part | cell and pin | kind | events per frame | fJ per event | pJ per frame |",
        "|---|---|---|---:|---:|---:|",
    ]
    for part, cell_pin, kind, events, energy, frame in results:
        lines.append(f"| {part} | {cell_pin} | {kind} | {events:g} | {energy:.3f} | {frame:.4f} |")
    lines.append(f"| total | | | | | {total_pj:.4f} |")
    lines += ["", f"Average power at {rate_ksps:g} kS/s, one frame a conversion: {power_uw:.4f} uW", "",
              f"budget.total_pj = {total_pj:.6f}", f"budget.power_uw = {power_uw:.6f}"]
    return "\n".join(lines), power_uw


def main():
    parser = argparse.ArgumentParser(description=__doc__, epilog=USAGE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("liberty", metavar="LIBERTY", help="Liberty file, e.g. sky130_fd_sc_hd__tt_025C_1v80.lib")
    parser.add_argument("parts", metavar="PARTS_CSV", help="CSV of parts, one row a part")
    parser.add_argument("--rate-ksps", type=float, default=RATE_KSPS, help="conversions per ms (default 62.5)")
    args = parser.parse_args()
    try:
        if not (args.rate_ksps > 0 and math.isfinite(args.rate_ksps)):
            raise BudgetError(f"rate {args.rate_ksps} kS/s")
        if not os.path.isfile(args.liberty):
            raise BudgetError(f"no Liberty file {args.liberty}")
        if not os.path.isfile(args.parts):
            raise BudgetError(f"no parts file {args.parts}")
        rows = read_parts(args.parts)
        library = Library(args.liberty)
        results, total_pj = budget(library, rows)
    except BudgetError as error:
        print(f"energy_budget: {error}", file=sys.stderr)
        return 1
    print(report(library, results, total_pj, args.rate_ksps)[0])
    return 0


if __name__ == "__main__":
    sys.exit(main())
