"""View writers (one small function per view): the Verilog models and the cell LEF.

A cell's function is derived from its transistors: each driven node (rule output) is evaluated
switch-level for every vector of its gate nets (nfet on at 1, pfet on at 0; a path to VGND or
VPWR through on devices and unnamed series nodes). Nothing is keyed on a cell's name.
"""
from itertools import product

import klayout.db as db

from . import LIBRARY, cell_name
from .errors import BeltError

POWER = ["VPWR", "VGND", "VPB", "VNB"]
SUPPLY_DECL = {"VPWR": "supply1", "VGND": "supply0", "VPB": "supply1", "VNB": "supply0"}

# Physical cells (no spec line): short name -> {output pin: constant}. Pins as in cells/physical.cdl.
PHYSICAL = {
    "tap": {}, "fill_1": {}, "fill_2": {}, "fill_4": {}, "decap_4": {}, "decap_8": {},
    "tiehi": {"HI": 1}, "tielo": {"LO": 0},
}


# ---------------------------------------------------------------- function from transistors

def _stages(cell):
    """Driven nodes of a cell: its outputs plus internal nodes used as gates (e.g. n1)."""
    return list(dict.fromkeys([d.gate for d in cell.devices if d.gate not in cell.inputs]
                              + cell.outputs))


def _network(cell, node, stages):
    """Devices of the networks that drive node (reached through unnamed series nodes only)."""
    seen, todo, devs = {node}, [node], []
    while todo:
        net = todo.pop()
        for d in cell.devices:
            if d in devs or net not in (d.drain, d.source):
                continue
            devs.append(d)
            other = d.source if d.drain == net else d.drain
            if other not in seen and other not in stages and other not in POWER:
                seen.add(other)
                todo.append(other)
    return devs


def _conducts(devs, node, supply, typ, val):
    """True if node reaches supply through `typ` devices whose gates are on for val."""
    on = 1 if typ == "n" else 0
    seen, todo = {node}, [node]
    while todo:
        net = todo.pop()
        for d in devs:
            if d.type != typ or val[d.gate] != on or net not in (d.drain, d.source):
                continue
            other = d.source if d.drain == net else d.drain
            if other == supply:
                return True
            if other not in seen and other not in POWER:
                seen.add(other)
                todo.append(other)
    return False


def stage_functions(cell):
    """[(node, gates, table)] in evaluation order; table[k] is the node value for the k-th
    vector of gates (first gate = most significant bit)."""
    stages = _stages(cell)
    nets = {s: _network(cell, s, stages) for s in stages}
    order, known = [], set(cell.inputs)
    while len(order) < len(stages):
        ready = [s for s in stages if s not in known
                 and all(d.gate in known for d in nets[s])]
        if not ready:
            left = [s for s in stages if s not in known]
            raise BeltError(f"cell `{cell.short}`: nodes {', '.join(left)} form a loop; "
                            "only combinational cells get a Verilog model", line=cell.line)
        for s in ready:
            rank = {g: k for k, g in enumerate(cell.inputs + stages)}
            gates = sorted({d.gate for d in nets[s]}, key=rank.get)
            table = []
            for vec in product((0, 1), repeat=len(gates)):
                val = dict(zip(gates, vec))
                up = _conducts(nets[s], s, "VPWR", "p", val)
                dn = _conducts(nets[s], s, "VGND", "n", val)
                if up == dn:
                    what = "pulled both ways" if up else "floating"
                    raise BeltError(f"cell `{cell.short}`: node `{s}` is {what} for "
                                    + ", ".join(f"{g}={v}" for g, v in val.items()),
                                    line=cell.line)
                table.append(int(up))
            order.append((s, gates, table))
            known.add(s)
    return order


def truth_table(cell):
    """{output: [value per input vector]} (first input = most significant bit)."""
    stages = stage_functions(cell)
    out = {o: [] for o in cell.outputs}
    for vec in product((0, 1), repeat=len(cell.inputs)):
        val = dict(zip(cell.inputs, vec))
        for s, gates, table in stages:
            val[s] = table[int("".join(str(val[g]) for g in gates) or "0", 2)]
        for o in out:
            out[o].append(val[o])
    return out


def unateness(table, n_inputs, k):
    """'+', '-', '' (non-unate) or None (no dependence) of an output on input k."""
    bit = 1 << (n_inputs - 1 - k)
    pairs = [(table[v], table[v | bit]) for v in range(len(table)) if not v & bit]
    rise = any(a < b for a, b in pairs)
    fall = any(a > b for a, b in pairs)
    return None if not (rise or fall) else "+" if not fall else "-" if not rise else ""


# ---------------------------------------------------------------- Verilog text

PRIMITIVES = {  # Verilog gate primitive -> function of the input bits
    "not": lambda b: 1 - b[0], "buf": lambda b: b[0], "and": all, "or": any,
    "nand": lambda b: 1 - all(b), "nor": lambda b: 1 - any(b),
}


def _primitive(n, table):
    """The gate primitive whose function is table, if any (not/buf for one input only)."""
    for name, f in PRIMITIVES.items():
        if (n == 1) == (name in ("not", "buf")) and table == [
                int(f(v)) for v in product((0, 1), repeat=n)]:
            return name
    return None


def _expr(gates, table):
    """Sum of products of a table (gates[0] = MSB)."""
    terms = []
    for k, v in enumerate(table):
        if v:
            bits = format(k, f"0{len(gates)}b")
            terms.append(" & ".join(g if b == "1" else f"~{g}" for g, b in zip(gates, bits)))
    return " | ".join(f"({t})" for t in terms) or "1'b0"


def _module(short, inputs, outputs, body, paths, comment):
    sig = [(p, "input ") for p in inputs] + [(p, "output") for p in outputs]
    ports = [p for p, _ in sig]
    head = [f"// {short}: {comment}", "`celldefine", f"module {cell_name(short)} ("]
    if ports:
        head += [f"    {p}," for p in ports[:-1]] + [f"    {ports[-1]}"]
        head += ["`ifdef USE_POWER_PINS", "  , " + ", ".join(POWER), "`endif"]
    else:
        head += ["`ifdef USE_POWER_PINS", "    " + ", ".join(POWER), "`endif"]
    head.append(");")
    head += [f"    {d} {p};" for p, d in sig]
    head += ["`ifdef USE_POWER_PINS"] + [f"    input  {p};" for p in POWER] + ["`else"]
    head += [f"    {SUPPLY_DECL[p]} {p};" for p in POWER] + ["`endif"]
    head += body
    if paths:
        head += ["    specify"] + [f"        {p}" for p in paths] + ["    endspecify"]
    return "\n".join(head + ["endmodule", "`endcelldefine", ""])


def _pwrgood(out, src):
    """Output buffer that gives x unless VPWR is 1 and VGND is 0 (the kit's pwrgood idea)."""
    return [f"    assign pg_{out} = (VPWR === 1'b1 && VGND === 1'b0) ? {src} : 1'bx;",
            f"    buf b_{out} ({out}, pg_{out});"]


def cell_verilog(cell):
    """Verilog module of one spec cell: gate primitives per stage, pwrgood output, specify."""
    stages = stage_functions(cell)
    names = {s for s, _, _ in stages} | set(cell.inputs)
    made = [f"{p}_{o}" for o in cell.outputs for p in ("f", "pg", "b")]
    made += [f"g_{s}" for s, _, _ in stages]
    clash = names & set(made)
    if clash:
        raise BeltError(f"cell `{cell.short}`: node name `{sorted(clash)[0]}` clashes with a "
                        "generated Verilog name", line=cell.line)
    wires = [s for s, _, _ in stages if s not in cell.outputs] + [
        f"{p}_{o}" for o in cell.outputs for p in ("f", "pg")]
    body = [f"    wire {w};" for w in wires]
    for s, gates, table in stages:
        dst = f"f_{s}" if s in cell.outputs else s
        prim = _primitive(len(gates), table)
        if prim:
            body.append(f"    {prim} g_{s} ({dst}, {', '.join(gates)});")
        else:
            body.append(f"    assign {dst} = {_expr(gates, table)};")
    for o in cell.outputs:
        body += _pwrgood(o, f"f_{o}")
    tt = truth_table(cell)
    paths = []
    for o in cell.outputs:
        for k, i in enumerate(cell.inputs):
            u = unateness(tt[o], len(cell.inputs), k)
            if u is not None:
                paths.append(f"({i} {u}=> {o}) = (0:0:0, 0:0:0);")
    return _module(cell.short, cell.inputs, cell.outputs, body, paths, cell.text.split(":", 1)[1]
                   .split("#")[0].strip())


def physical_verilog(short, consts):
    """Verilog module of a physical cell: power pins only, or a tie output."""
    body = []
    for o, v in consts.items():
        body += [f"    wire pg_{o};"] + _pwrgood(o, f"1'b{v}")
    what = "tie " + ", ".join(f"{o} = {v}" for o, v in consts.items()) if consts \
        else "no logic, power pins only"
    return _module(short, [], list(consts), body, [], what)


def library_verilog(cells, spec_name, cfg_name):
    """The whole library's Verilog text (spec cells, then physical cells)."""
    guard = f"{LIBRARY.upper()}_V"
    head = [f"// {LIBRARY} Verilog models, written by `belt verilog` from {spec_name} with "
            f"{cfg_name}.",
            "// Functions are derived from the transistor networks. Define USE_POWER_PINS for",
            "// VPWR VGND VPB VNB ports (outputs are x unless VPWR = 1 and VGND = 0). Specify",
            "// delays are zero; real timing comes from Liberty/SDF.",
            "// Do not edit: regenerate with `make verilog`.", "",
            f"`ifndef {guard}", f"`define {guard}", "", "`timescale 1ns / 1ps",
            "`default_nettype none", ""]
    mods = [cell_verilog(c) for c in cells]
    mods += [physical_verilog(s, v) for s, v in PHYSICAL.items()]
    return "\n".join(head) + "\n".join(mods) + "\n`default_nettype wire\n`endif  // " + guard + "\n"


# ---------------------------------------------------------------- LEF (read from the GDS)

SITE = ("belt_16t", 0.46, 5.44)
# (pin layer, label layer, LEF layer): where pins are read from.
LEF_PIN_LAYERS = [((67, 16), (67, 5), "li1"), ((68, 16), (68, 5), "met1"),
                  ((64, 16), (64, 5), "nwell"), ((122, 16), (64, 59), "pwell")]
LEF_OBS_LAYERS = [((67, 20), (67, 16), "li1"), ((68, 20), (68, 16), "met1")]
PRBOUNDARY = (236, 0)
PIN_DIR = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT", "P": "INOUT", "G": "INOUT"}
POWER_USE = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}


def lef_class(short):
    """LEF 5.8 macro class. Decap has no class of its own in LEF 5.8 (CORE FEEDTHRU | TIEHIGH |
    TIELOW | SPACER | ANTENNACELL | WELLTAP): it fills space between logic, so CORE SPACER."""
    if short == "tap":
        return "CORE WELLTAP"
    if short.startswith(("fill_", "decap_")):
        return "CORE SPACER"
    return {"tiehi": "CORE TIEHIGH", "tielo": "CORE TIELOW"}.get(short, "CORE")


def pininfo(cdl_path):
    """{full cell name: {pin: 'I'|'O'|'P'|'G'|'B'}} from the *.PININFO lines of a CDL."""
    out, cur = {}, None
    try:
        lines = open(cdl_path).read().splitlines()
    except OSError as e:
        raise BeltError(f"cannot read CDL: {e.strerror}", str(cdl_path))
    for n, line in enumerate(lines, 1):
        w = line.split()
        if w and w[0].lower() == ".subckt" and len(w) > 1:
            cur = out.setdefault(w[1], {})
        elif w and w[0].upper() == "*.PININFO" and cur is not None:
            for item in w[1:]:
                pin, _, d = item.partition(":")
                if d.upper() not in PIN_DIR:
                    raise BeltError(f"bad PININFO entry `{item}`", str(cdl_path), n)
                cur[pin] = d.upper()
    return out


def _rects(region):
    """Rectangles (DBox, in dbu) covering a Manhattan region, in a fixed order."""
    boxes = []
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids(0):   # horizontal slabs: rectangles if Manhattan
            if not t.is_box():
                raise BeltError(f"non-Manhattan shape {t} cannot go into the LEF")
            boxes.append(t.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def gds_pins(layout, cell):
    """{net: [(LEF layer, Box)]} from pin shapes that hold a label of that net."""
    pins = {}
    for pin_l, lab_l, name in LEF_PIN_LAYERS:
        shapes = db.Region(cell.shapes(layout.layer(*pin_l)))
        for s in cell.shapes(layout.layer(*lab_l)).each(db.Shapes.STexts):
            p = s.text.trans.disp.to_p()
            hit = [poly for poly in shapes.merged().each() if poly.inside(p)]
            if not hit:
                raise BeltError(f"{cell.name}: label `{s.text.string}` on {lab_l[0]}/{lab_l[1]} "
                                f"is not on a {pin_l[0]}/{pin_l[1]} pin shape")
            for b in _rects(db.Region(hit)):
                pins.setdefault(s.text.string, []).append((name, b))
    return pins


def _f(v, dbu):
    return f"{v * dbu:.3f}"


def macro_lef(layout, cell, dirs):
    """MACRO text of one cell: SIZE from prBoundary, pins from labelled pin shapes, OBS from
    the rest of li1/met1."""
    dbu, name = layout.dbu, cell.name
    short = name.split("__", 1)[-1]
    bnd = db.Region(cell.shapes(layout.layer(*PRBOUNDARY))).bbox()
    if bnd.empty() or bnd.left != 0 or bnd.bottom != 0:
        raise BeltError(f"{name}: no prBoundary 236/0 at the origin")
    if round(bnd.height() * dbu, 3) != SITE[2] or round(bnd.width() * dbu / SITE[1], 6) % 1:
        raise BeltError(f"{name}: size {bnd.width() * dbu:g} x {bnd.height() * dbu:g} is not "
                        f"a whole number of {SITE[0]} sites")
    rect = lambda b: f"RECT {_f(b.left, dbu)} {_f(b.bottom, dbu)} {_f(b.right, dbu)} {_f(b.top, dbu)} ;"
    out = [f"MACRO {name}", f"  CLASS {lef_class(short)} ;", f"  FOREIGN {name} ;",
           "  ORIGIN 0 0 ;", f"  SIZE {_f(bnd.width(), dbu)} BY {_f(bnd.height(), dbu)} ;",
           "  SYMMETRY X Y ;", f"  SITE {SITE[0]} ;"]
    pins = gds_pins(layout, cell)
    for net in sorted(pins, key=lambda n: (n in POWER_USE, n)):
        d = dirs.get(net) or ("P" if POWER_USE.get(net) == "POWER" else
                              "G" if net in POWER_USE else None)
        if d is None:
            raise BeltError(f"{name}: pin `{net}` has no *.PININFO direction in the CDL")
        out += [f"  PIN {net}", f"    DIRECTION {PIN_DIR[d]} ;",
                f"    USE {POWER_USE.get(net, 'SIGNAL')} ;"]
        if net in ("VPWR", "VGND"):
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        for layer in dict.fromkeys(l for l, _ in pins[net]):
            out.append(f"      LAYER {layer} ;")
            out += [f"        {rect(b)}" for l, b in pins[net] if l == layer]
        out += ["    END", f"  END {net}"]
    missing = set(dirs) - set(pins)
    if missing:
        raise BeltError(f"{name}: CDL pins {', '.join(sorted(missing))} have no pin shape")
    obs = []
    for draw_l, pin_l, layer in LEF_OBS_LAYERS:
        rest = db.Region(cell.shapes(layout.layer(*draw_l))) - \
            db.Region(cell.shapes(layout.layer(*pin_l)))
        boxes = _rects(rest)
        if boxes:
            obs += [f"    LAYER {layer} ;"] + [f"      {rect(b)}" for b in boxes]
    if obs:
        out += ["  OBS"] + obs + ["  END"]
    return "\n".join(out + [f"END {name}", ""])


def library_lef(gds_path, cdl_path):
    """The cell LEF of every cell in the library GDS (header with SITE, then one MACRO each)."""
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as e:
        raise BeltError(f"cannot read GDS: {e}", str(gds_path))
    dirs = pininfo(cdl_path)
    head = [f"# {LIBRARY} cell LEF, written by `belt lef` from the library GDS (pins from labelled pin",
            "# shapes, OBS from the other li1/met1). Read after the sky130 tech LEF",
            "# (e.g. $FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef).",
            "# Do not edit: regenerate with `make lef`.",
            "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
            f"SITE {SITE[0]}", "  CLASS CORE ;", "  SYMMETRY Y ;",
            f"  SIZE {SITE[1]:.3f} BY {SITE[2]:.3f} ;", f"END {SITE[0]}", ""]
    cells = sorted(layout.top_cells(), key=lambda c: c.name)
    if not cells:
        raise BeltError("no cells in GDS", str(gds_path))
    body = [macro_lef(layout, c, dirs.get(c.name, {})) for c in cells]
    return "\n".join(head) + "\n".join(body) + "END LIBRARY\n"


# ---------------------------------------------------------------- Liberty (NLDM)
# Table indices: input transition (ns, 20-80 %) x total output capacitance (pF), geometric.
LIB_SLEWS = (0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5)
LIB_LOADS = (0.0005, 0.0014, 0.0037, 0.01, 0.027, 0.074, 0.2)
DELAY_TEMPLATE, POWER_TEMPLATE = "belt_delay_7x7", "belt_energy_7x7"
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _num(v):
    return f"{v:.5g}"


def _vec(vals):
    return '"' + ", ".join(_num(v) for v in vals) + '"'


def liberty_table(kind, template, values, slews=LIB_SLEWS, loads=LIB_LOADS):
    """One 2-D table group: values[i][j] at slews[i], loads[j] (Liberty units)."""
    rows = ", \\\n          ".join(_vec(r) for r in values)
    return (f"        {kind} (\"{template}\") {{\n          index_1 ({_vec(slews)});\n"
            f"          index_2 ({_vec(loads)});\n          values ({rows});\n        }}")


def liberty_function(inputs, table):
    """Liberty function string of a truth table (first input = MSB), e.g. "(!A)"."""
    if all(v == table[0] for v in table):
        return str(table[0])
    terms = []
    for k, v in enumerate(table):
        if v:
            bits = format(k, f"0{len(inputs)}b")
            terms.append("&".join(p if b == "1" else f"!{p}" for p, b in zip(inputs, bits)))
    return "(" + " | ".join(terms) + ")"


def _pg_pins(pins):
    kinds = {"VPWR": ("primary_power", "VPB"), "VGND": ("primary_ground", "VNB"),
             "VPB": ("nwell", None), "VNB": ("pwell", None)}
    out = []
    for p in POWER:
        if p not in pins:
            continue
        typ, bias = kinds[p]
        body = [f"      pg_type : \"{typ}\";", f"      voltage_name : \"{p}\";"]
        if bias and bias in pins:
            body.append(f"      related_bias_pin : \"{bias}\";")
        if not bias:
            body.append("      physical_connection : \"device_layer\";")
        out += [f"    pg_pin (\"{p}\") {{", *body, "    }"]
    return out


def liberty_cell(name, area, pg, pins=(), leakage=None, dont_use=False):
    """Text of one cell group. pins: [(pin name, [attribute lines], [group texts])];
    leakage: (cell value, [(when, value)]) in nW."""
    out = [f"  cell (\"{name}\") {{", f"    area : {_num(area)};"]
    if dont_use:
        out.append("    dont_use : true;")
    if leakage:
        out.append(f"    cell_leakage_power : {_num(leakage[0])};")
        for when, v in leakage[1]:
            out += ["    leakage_power () {", f"      when : \"{when}\";",
                    f"      value : {_num(v)};", "    }"]
    out += _pg_pins(pg)
    for pin, attrs, groups in pins:
        out += [f"    pin (\"{pin}\") {{"] + [f"      {a}" for a in attrs] + list(groups) + ["    }"]
    return "\n".join(out + ["  }"])


def logic_pins(inputs, output, function, sense, cin, timing, energy, max_load=LIB_LOADS[-1],
               max_slew=LIB_SLEWS[-1]):
    """Pins of a one-output cell. cin {input: (rise, fall) pF}; timing {input: {kind: table}};
    energy {input: (rise table, fall table)} pJ; sense {input: 'positive_unate'|...}."""
    rel = ['related_power_pin : "VPWR";', 'related_ground_pin : "VGND";']
    pins = []
    for i in inputs:
        r, f = cin[i]
        pins.append((i, ['direction : "input";', f"capacitance : {_num((r + f) / 2)};",
                         f"rise_capacitance : {_num(r)};", f"fall_capacitance : {_num(f)};",
                         f"max_transition : {_num(max_slew)};", *rel], []))
    groups = []
    for i in inputs:
        rise, fall = energy[i]
        groups.append("\n".join([
            "      internal_power () {", f"        related_pin : \"{i}\";",
            liberty_table("rise_power", POWER_TEMPLATE, rise),
            liberty_table("fall_power", POWER_TEMPLATE, fall), "      }"]))
        groups.append("\n".join([
            "      timing () {", f"        related_pin : \"{i}\";",
            f"        timing_sense : \"{sense[i]}\";", "        timing_type : \"combinational\";",
            *(liberty_table(k, DELAY_TEMPLATE, timing[i][k]) for k in TABLE_KINDS), "      }"]))
    pins.append((output, ['direction : "output";', f"function : \"{function}\";",
                          f"max_capacitance : {_num(max_load)};",
                          f"max_transition : {_num(max_slew)};", *rel], groups))
    return pins


def library_liberty(name, corner, cells, comment=()):
    """Whole Liberty text. corner: (process name, vdd, temp); cells: cell group texts."""
    proc, vdd, temp = corner
    th = [f"  {k}_{e} : {v};" for k, v in (("slew_lower_threshold_pct", 20.0),
                                            ("slew_upper_threshold_pct", 80.0),
                                            ("input_threshold_pct", 50.0),
                                            ("output_threshold_pct", 50.0)) for e in ("rise", "fall")]
    tmpl = lambda kind, n: [  # noqa: E731
        f"  {kind} (\"{n}\") {{", "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;", f"    index_1 ({_vec(LIB_SLEWS)});",
        f"    index_2 ({_vec(LIB_LOADS)});", "  }"]
    head = [f"/* {c} */" for c in comment] + [
        f"library (\"{name}\") {{", "  technology (cmos);", "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";", "  voltage_unit : \"1V\";", "  current_unit : \"1mA\";",
        "  pulling_resistance_unit : \"1kohm\";", "  leakage_power_unit : \"1nW\";",
        "  capacitive_load_unit (1, pf);", "  revision : 1.0;",
        "  nom_process : 1.0;", f"  nom_voltage : {vdd:g};", f"  nom_temperature : {temp:g};",
        f"  operating_conditions (\"{proc}\") {{", "    process : 1.0;", f"    voltage : {vdd:g};",
        f"    temperature : {temp:g};", "  }", f"  default_operating_conditions : \"{proc}\";",
        *[f"  voltage_map (\"{p}\", {vdd if p in ('VPWR', 'VPB') else 0:g});" for p in POWER],
        *th, "  slew_derate_from_library : 1.0;", "  default_max_transition : "
        f"{_num(LIB_SLEWS[-1])};", "  default_cell_leakage_power : 0;",
        "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
        "  default_inout_pin_cap : 0;", "  default_fanout_load : 1;",
        *tmpl("lu_table_template", DELAY_TEMPLATE), *tmpl("power_lut_template", POWER_TEMPLATE)]
    return "\n".join(head + list(cells) + ["}", ""])


# ---- a small Liberty reader (enough for our files and the kit's) and STA-style interpolation

class LibGroup:
    def __init__(self, kind, args):
        self.kind, self.args, self.attrs, self.groups = kind, args, {}, []

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]

    def __repr__(self):
        return f"LibGroup({self.kind}, {self.args})"


_LIB_TOK = r'"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+\-!&|\[\]*/\']+|[(){}:;,]'


def read_liberty(text, path="<liberty>"):
    """Parse Liberty text into a LibGroup tree (attrs: name -> value or list of args)."""
    import re
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    toks, line = [], 1
    for m in re.finditer(_LIB_TOK + r"|\n|\S", text):
        t = m.group(0)
        if t == "\n":
            line += 1
            continue
        toks.append((t.strip('"') if t.startswith('"') else t, line, t.startswith('"')))
    root, stack, k = LibGroup("<root>", []), [], 0
    cur = root

    def err(msg, n):
        raise BeltError(f"Liberty: {msg}", path, toks[min(n, len(toks) - 1)][1] if toks else 0)
    while k < len(toks):
        t, _, _ = toks[k]
        if t == "}":
            if not stack:
                err("unbalanced }", k)
            cur = stack.pop()
            k += 1
            continue
        if k + 1 >= len(toks):
            err(f"unexpected end after `{t}`", k)
        nxt = toks[k + 1][0]
        if nxt == ":":
            end = k + 2
            while end < len(toks) and toks[end][0] != ";" and toks[end][0] != "}":
                end += 1
            cur.attrs[t] = " ".join(x[0] for x in toks[k + 2:end])
            k = end + (1 if end < len(toks) and toks[end][0] == ";" else 0)
        elif nxt == "(":
            end, args = k + 2, []
            while end < len(toks) and toks[end][0] != ")":
                if toks[end][0] != ",":
                    args.append(toks[end][0])
                end += 1
            if end >= len(toks):
                err(f"unclosed ( after `{t}`", k)
            if end + 1 < len(toks) and toks[end + 1][0] == "{":
                g = LibGroup(t, args)
                cur.groups.append(g)
                stack.append(cur)
                cur = g
                k = end + 2
            else:
                cur.attrs.setdefault(t, []).append(args)
                k = end + 1 + (1 if end + 1 < len(toks) and toks[end + 1][0] == ";" else 0)
        else:
            err(f"unexpected `{t}`", k)
    if stack:
        err("missing }", len(toks) - 1)
    libs = root.find("library")
    if len(libs) != 1:
        raise BeltError("Liberty: expected one library group", path)
    return libs[0]


def lib_table(group):
    """(index_1, index_2, values rows) of a table group, as floats."""
    vec = lambda s: [float(x) for x in s.replace(",", " ").split()]  # noqa: E731
    i1 = vec(group.attrs["index_1"][0][0])
    i2 = vec(group.attrs["index_2"][0][0])
    rows = [vec(r) for r in group.attrs["values"][0]]
    return i1, i2, rows


def lib_arcs(lib):
    """{(cell, output, related pin): {kind: (i1, i2, rows)}} of every timing and power table."""
    out = {}
    for c in lib.find("cell"):
        for p in c.find("pin"):
            for g in p.find("timing") + p.find("internal_power"):
                rel = g.attrs.get("related_pin", "")
                d = out.setdefault((c.args[0], p.args[0], rel), {})
                for t in g.groups:
                    if "index_2" in t.attrs:
                        d[t.kind] = lib_table(t)
    return out


def interpolate(table, x, y):
    """Bilinear interpolation (extrapolation at the edges) of a 2-D table, as STA does."""
    i1, i2, v = table

    def seg(idx, q):
        k = max(0, min(len(idx) - 2, next((n for n in range(len(idx) - 1) if q <= idx[n + 1]),
                                          len(idx) - 2)))
        return k, (q - idx[k]) / (idx[k + 1] - idx[k])
    a, fx = seg(i1, x)
    b, fy = seg(i2, y)
    return ((1 - fx) * (1 - fy) * v[a][b] + fx * (1 - fy) * v[a + 1][b] +
            (1 - fx) * fy * v[a][b + 1] + fx * fy * v[a + 1][b + 1])


def lef_macros(lef_path):
    """{macro: {"size": (width, height), "pins": [pin, ...]}} from a LEF."""
    import re
    try:
        text = open(lef_path).read()
    except OSError as e:
        raise BeltError(f"cannot read LEF: {e.strerror}", str(lef_path))
    out = {}
    for name, body in re.findall(r"^MACRO\s+(\S+)\n(.*?)^END\s+\1\s*$", text, re.M | re.S):
        m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body, re.M)
        if not m:
            raise BeltError(f"MACRO {name} has no SIZE", str(lef_path))
        out[name] = {"size": (float(m.group(1)), float(m.group(2))),
                     "pins": re.findall(r"^\s*PIN\s+(\S+)", body, re.M)}
    return out
