#!/usr/bin/env python3
import argparse
import bisect
import re
import sys

TOKEN = re.compile(r'[ \t\r\n\f]+|\\\r?\n|/\*.*?\*/|"((?:[^"\\\n]|\\.)*)"|([{}():;,])|(/\*)|([^\s{}():;,"\\]+)|(.)', re.S)

SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)
UNIT_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

COLUMNS = ["area (um2)", "rise delay (ps)", "fall delay (ps)", "rise transition (ps)",
           "fall transition (ps)", "rise energy (fJ)", "fall energy (fJ)", "largest input cap (fF)"]


class LibertyError(Exception):
    pass


class Group:
    __slots__ = ("kind", "args", "simple", "complex", "groups")

    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.simple = {}
        self.complex = {}
        self.groups = []

    def children(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def name(self):
        return self.args[0] if self.args else ""


# PARSER

def tokens(text):
    for m in TOKEN.finditer(text):
        string, punct, open_comment, word, bad = m.group(1, 2, 3, 4, 5)
        if open_comment is not None:
            raise LibertyError(f"line {text.count(chr(10), 0, m.start()) + 1}: comment without an end")
        if bad is not None:
            raise LibertyError(f"line {text.count(chr(10), 0, m.start()) + 1}: unexpected character {bad!r}")
        if string is not None:
            yield "s", string, m.start()
        elif punct is not None:
            yield punct, punct, m.start()
        elif word is not None:
            yield "w", word, m.start()


def parse(text):
    stream = tokens(text)
    pending = []

    def take():
        if pending:
            return pending.pop()
        return next(stream, ("eof", "", len(text)))

    def fail(pos, what):
        raise LibertyError(f"line {text.count(chr(10), 0, pos) + 1}: {what}")

    root = Group("", [])
    stack = [root]
    while True:
        kind, value, pos = take()
        if kind == "eof":
            if len(stack) > 1:
                fail(pos, f"end of file inside group {stack[-1].kind} ({stack[-1].name()})")
            break
        if kind == "}":
            if len(stack) == 1:
                fail(pos, "'}' without an open group")
            stack.pop()
            continue
        if kind == ";":
            continue
        if kind != "w":
            fail(pos, f"expected a name, found {value!r}")
        name = value
        kind, value, pos = take()
        if kind == ":":
            kind, value, pos = take()
            if kind not in ("s", "w"):
                fail(pos, f"attribute {name} has no value")
            stack[-1].simple[name] = value
            after = take()
            if after[0] != ";":
                pending.append(after)
            continue
        if kind != "(":
            fail(pos, f"expected ':' or '(' after {name}, found {value!r}")
        args = []
        while True:
            kind, value, pos = take()
            if kind == ")":
                break
            if kind == ",":
                continue
            if kind not in ("s", "w"):
                fail(pos, f"unexpected {value!r} in the arguments of {name}")
            args.append(value)
        after = take()
        if after[0] == "{":
            group = Group(name, args)
            stack[-1].groups.append(group)
            stack.append(group)
        else:
            stack[-1].complex.setdefault(name, []).append(args)
            if after[0] != ";":
                pending.append(after)

    libraries = root.children("library")
    if len(libraries) != 1 or root.simple or root.complex or len(root.groups) != 1:
        raise LibertyError("the file must hold exactly one library group and nothing else")
    return libraries[0]


# UNITS AND TABLES

def numbers(text, what):
    try:
        return [float(x) for x in text.replace("\\", " ").split(",") if x.strip()]
    except ValueError:
        raise LibertyError(f"{what}: not a list of numbers: {text[:60]!r}")


def unit(library, attribute, suffix):
    text = library.simple.get(attribute)
    if text is None:
        raise LibertyError(f"library has no {attribute}")
    m = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([fpnum]?)" + suffix + r"\s*", text, re.I)
    if not m:
        raise LibertyError(f"{attribute} {text!r} is not understood")
    return float(m.group(1)) * UNIT_SCALE[m.group(2).lower()]


def units(library):
    found = {"time": unit(library, "time_unit", "s"), "voltage": unit(library, "voltage_unit", "V"),
             "leakage": unit(library, "leakage_power_unit", "W")}
    load = library.complex.get("capacitive_load_unit")
    if not load or len(load[0]) != 2:
        raise LibertyError("library has no capacitive_load_unit")
    scale, name = load[0]
    m = re.fullmatch(r"([fpnum]?)f", name.strip(), re.I)
    if not m:
        raise LibertyError(f"capacitive_load_unit {name!r} is not understood")
    found["cap"] = float(scale) * UNIT_SCALE[m.group(1).lower()]
    if "nom_voltage" not in library.simple:
        raise LibertyError("library has no nom_voltage")
    found["vdd"] = float(library.simple["nom_voltage"]) * found["voltage"]
    return found


def templates(library):
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.children(kind):
            variables = [group.simple.get(f"variable_{n}") for n in (1, 2, 3)]
            found[group.name()] = ([v for v in variables if v is not None], group)
    return found


def axis(variable, where):
    if variable in SLEW_VARIABLES:
        return "slew"
    if variable in LOAD_VARIABLES:
        return "load"
    raise LibertyError(f"{where}: table variable {variable} is not read")


def bracket(index, x, where):
    if len(index) == 1:
        if x != index[0]:
            raise LibertyError(f"{where}: {x:g} is not the single index point {index[0]:g}")
        return 0, 0, 0.0
    if any(b <= a for a, b in zip(index, index[1:])):
        raise LibertyError(f"{where}: index is not increasing")
    if x < index[0] or x > index[-1]:
        raise LibertyError(f"{where}: {x:g} lies outside the index {index[0]:g} to {index[-1]:g}")
    upper = min(max(bisect.bisect_right(index, x), 1), len(index) - 1)
    return upper - 1, upper, (x - index[upper - 1]) / (index[upper] - index[upper - 1])


def lookup(table, templates_by_name, query, where):
    template = table.name()
    if template == "scalar":
        variables, defaults = [], None
    elif template in templates_by_name:
        variables, defaults = templates_by_name[template]
    else:
        raise LibertyError(f"{where}: template {template} is not defined")
    indices = []
    for n, variable in enumerate(variables, 1):
        own = table.complex.get(f"index_{n}") or defaults.complex.get(f"index_{n}")
        if not own:
            raise LibertyError(f"{where}: neither table nor template has index_{n}")
        indices.append((axis(variable, where), numbers(own[0][0], where)))
    if "values" not in table.complex:
        raise LibertyError(f"{where}: table has no values")
    rows = [numbers(row, where) for row in table.complex["values"][0]]

    if not indices:
        if len(rows) != 1 or len(rows[0]) != 1:
            raise LibertyError(f"{where}: scalar table holds more than one value")
        return rows[0][0]
    if len(indices) == 1:
        if len(rows) != 1 or len(rows[0]) != len(indices[0][1]):
            raise LibertyError(f"{where}: values do not match index_1")
        low, high, t = bracket(indices[0][1], query[indices[0][0]], where)
        return rows[0][low] * (1 - t) + rows[0][high] * t
    if len(indices) != 2 or indices[0][0] == indices[1][0]:
        raise LibertyError(f"{where}: table is not indexed by input transition and load")
    first, second = indices
    if len(rows) != len(first[1]) or any(len(row) != len(second[1]) for row in rows):
        raise LibertyError(f"{where}: values do not match the index sizes")
    i0, i1, u = bracket(first[1], query[first[0]], where)
    j0, j1, v = bracket(second[1], query[second[0]], where)
    return ((1 - u) * (1 - v) * rows[i0][j0] + (1 - u) * v * rows[i0][j1]
            + u * (1 - v) * rows[i1][j0] + u * v * rows[i1][j1])


# CELL FIGURES

def related(group):
    return group.simple.get("related_pin", "").split()


def largest(values):
    values = [v for v in values if v is not None]
    return max(values) if values else None


def row_figures(cell, outputs, arcs, power, context):
    figures = {}
    edges = []
    for edge in ("rise", "fall"):
        delays = [lookup(t, context["templates"], context["query"], f"{cell} cell_{edge}")
                  for arc in arcs for t in arc.children(f"cell_{edge}")]
        if not delays:
            continue
        edges.append(edge)
        transitions = [lookup(t, context["templates"], context["query"], f"{cell} {edge}_transition")
                       for arc in arcs for t in arc.children(f"{edge}_transition")]
        if not transitions:
            raise LibertyError(f"{cell}: arcs with cell_{edge} but no {edge}_transition")
        figures[f"{edge} delay"] = max(delays) * context["units"]["time"]
        figures[f"{edge} transition"] = max(transitions) * context["units"]["time"]
    if not edges:
        raise LibertyError(f"{cell}: no delay table in the arcs read")

    pins = {p for arc in arcs for p in related(arc)}
    energy_unit = context["units"]["voltage"] * context["units"]["cap"]
    for edge in edges:
        energies = [lookup(t, context["templates"], context["query"], f"{cell} {edge}_power")
                    for group in power if set(related(group)) & pins
                    for t in group.children(f"{edge}_power")]
        if not energies:
            raise LibertyError(f"{cell}: no {edge}_power from {' '.join(sorted(pins))} on {' '.join(outputs)}")
        figures[f"{edge} energy"] = max(energies) * energy_unit
    return figures


def cell_rows(cell, context, pin=None, skip_cap=()):
    name = cell.name()
    pins = [p for p in cell.children("pin")]
    inputs = [p for p in pins if p.simple.get("direction") == "input"]
    outputs = [p for p in pins if p.simple.get("direction") == "output"]
    if not outputs:
        raise LibertyError(f"{name}: no output pin")
    arcs = [t for p in outputs for t in p.children("timing")]
    power = [g for p in outputs for g in p.children("internal_power")]
    if pin is not None:
        arcs = [t for t in arcs if pin in related(t)]
        power = [g for g in power if pin in related(g)]
        if not arcs:
            raise LibertyError(f"{name}: no arc from pin {pin}")

    kinds = {}
    for arc in arcs:
        kind = arc.simple.get("timing_type", "combinational")
        if kind not in ("combinational", "rising_edge", "clear"):
            raise LibertyError(f"{name}: timing_type {kind} on an output is not read")
        kinds.setdefault(kind, []).append(arc)

    area = cell.simple.get("area")
    if area is None:
        raise LibertyError(f"{name}: no area")
    caps = []
    for p in inputs:
        if p.name() in skip_cap:
            continue
        if "capacitance" not in p.simple:
            raise LibertyError(f"{name}: input {p.name()} has no capacitance")
        caps.append((float(p.simple["capacitance"]) * context["units"]["cap"], p.name()))
    if not caps:
        raise LibertyError(f"{name}: no input pin")
    cap, cap_pin = max(caps)
    output_names = [p.name() for p in outputs]

    rows = []
    for kind in ("combinational", "rising_edge", "clear"):
        if kind not in kinds:
            continue
        figures = row_figures(name, output_names, kinds[kind], power, context)
        if kind == "combinational":
            label = name
        else:
            sources = sorted({p for arc in kinds[kind] for p in related(arc)})
            label = f"{name}, {' '.join(sources)} to {' '.join(output_names)}"
        if kind != "clear":
            figures["area"] = float(area)
            figures["cap"] = cap
            figures["cap pin"] = cap_pin
            figures["static"] = static_current(cell, context)
        rows.append((label, figures))
    return rows


def static_current(cell, context):
    scale = context["units"]["leakage"] / context["units"]["vdd"]
    if context["leakage"] == "cell":
        if "cell_leakage_power" not in cell.simple:
            raise LibertyError(f"{cell.name()}: no cell_leakage_power")
        return (float(cell.simple["cell_leakage_power"]) * scale,)
    states = [g for g in cell.children("leakage_power") if "when" in g.simple]
    if not states:
        raise LibertyError(f"{cell.name()}: no leakage_power group with a when")
    for g in states:
        if "value" not in g.simple:
            raise LibertyError(f"{cell.name()}: leakage_power {g.simple['when']} has no value")
    currents = [float(g.simple["value"]) * scale for g in states]
    return (min(currents), max(currents), len(currents))


# OUTPUT

def current_text(amps):
    for scale, name in ((1e-3, "mA"), (1e-6, "uA"), (1e-9, "nA")):
        if abs(amps) >= scale:
            return f"{amps / scale:.2f} {name}"
    return f"{amps / 1e-12:.2f} pA"


def format_row(label, figures):
    def show(key, scale, digits):
        return f"{figures[key] / scale:.{digits}f}" if key in figures else ""

    cells = [label, show("area", 1, 2)]
    for key in ("rise delay", "fall delay", "rise transition", "fall transition"):
        cells.append(show(key, 1e-12, 1))
    for key in ("rise energy", "fall energy"):
        cells.append(show(key, 1e-15, 2))
    cap = show("cap", 1e-15, 3)
    if cap:
        cap += f" ({figures['cap pin']})"
    cells.append(cap)
    static = figures.get("static")
    if static is None:
        cells.append("")
    elif len(static) == 1:
        cells.append(current_text(static[0]))
    else:
        cells.append(f"{current_text(static[0])} to {current_text(static[1])} ({static[2]} states)")
    return "| " + " | ".join(cells) + " |"


def main(argv):
    parser = argparse.ArgumentParser(description="figures of Liberty cells at one slew and load")
    parser.add_argument("lib")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--slew", type=float, default=0.05, help="input transition (ns)")
    parser.add_argument("--load", type=float, default=0.005, help="output load (pF)")
    parser.add_argument("--leakage", choices=("cell", "states"), default="cell",
                        help="cell: cell_leakage_power; states: least and largest leakage_power over named states")
    parser.add_argument("--pin", help="read only the arcs and internal_power of this related pin")
    parser.add_argument("--skip-cap", action="append", default=[], metavar="PIN",
                        help="leave PIN out of the largest input cap (repeatable)")
    args = parser.parse_args(argv)

    try:
        try:
            with open(args.lib, encoding="utf-8") as f:
                text = f.read()
        except (OSError, UnicodeDecodeError) as e:
            raise LibertyError(f"cannot read {args.lib}: {e}")
        library = parse(text)
        library_units = units(library)
        context = {"units": library_units, "templates": templates(library), "leakage": args.leakage,
                   "query": {"slew": args.slew * 1e-9 / library_units["time"],
                             "load": args.load * 1e-12 / library_units["cap"]}}
        cells = {c.name(): c for c in library.children("cell")}
        rows = []
        for name in args.cells:
            if name not in cells:
                raise LibertyError(f"cell {name} is not in {library.name()}")
            rows += cell_rows(cells[name], context, args.pin, args.skip_cap)
    except LibertyError as e:
        print(f"lib_figures: {args.lib}: {e}", file=sys.stderr)
        return 1

    corner = library.simple.get("default_operating_conditions", library.name())
    static_title = "static current" if args.leakage == "cell" else "static current per named state"
    print(f"{corner}, {args.slew:g} ns, {args.load:g} pF")
    print()
    print("| cell | " + " | ".join(COLUMNS) + f" | {static_title} |")
    print("|" + "---|" * (len(COLUMNS) + 2))
    for label, figures in rows:
        print(format_row(label, figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
