"""View writers (one small function per view): the Verilog models and the cell LEF.

A cell's function is derived from its transistors: each driven node (rule output) is evaluated
switch-level for every vector of its gate nets (nfet on at 1, pfet on at 0; a path to VGND or
VPWR through on devices and unnamed series nodes). Nothing is keyed on a cell's name.
"""
from itertools import product

import klayout.db as db

from . import LIBRARY, __version__, antenna, cell_name, switch
from .rules import TEMPLATE as _T
from .errors import BeltError

POWER = ["VPWR", "VGND", "VPB", "VNB"]
SUPPLY_DECL = {"VPWR": "supply1", "VGND": "supply0", "VPB": "supply1", "VNB": "supply0"}

# Physical cells (no spec line): short name -> {output pin: constant}. Pins as in cells/physical.cdl.
PHYSICAL = {
    "tap": {}, "fill_1": {}, "fill_2": {}, "fill_4": {}, "decap_4": {}, "decap_8": {},
    "tiehi": {"HI": 1}, "tielo": {"LO": 0}, "diode_2": {},
}
# Physical cells with an input pin and no function (the antenna diode).
PHYSICAL_INPUTS = {"diode_2": ("DIODE",)}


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


# ---------------------------------------------------------------- sequential cells

def is_sequential(cell):
    """A cell with a state-holding node, a pass transistor or a feedback loop between nodes."""
    if getattr(cell, "state", None):
        return True
    stages = _stages(cell)
    named = set(stages) | set(cell.inputs)
    if any(d.drain in named and d.source in named for d in cell.devices):
        return True
    try:
        stage_functions(cell)
    except BeltError:
        return True
    return False


def _seq_nodes(cell):
    """Nodes the simulation evaluates: every non-input gate net and output, pass drains too."""
    named = set(cell.inputs) | set(switch.POWER)
    nodes = [d.gate for d in cell.devices if d.gate not in named] + list(cell.outputs)
    nodes += [d.drain for d in cell.devices if d.drain in nodes or d.drain in cell.outputs]
    return list(dict.fromkeys(nodes))


# Sequential behaviours a cell is compared with: name -> (roles, Liberty/Verilog kind, text).
# Each reference model: (state, inputs before, inputs after) -> (state, output).
def _ref_dff(edge):
    def step(q, old, new, r):
        if old[r["clock"]] == 1 - edge and new[r["clock"]] == edge:
            q = new[r["data"]]
        return q, q
    return step


def _ref_latch(level):
    def step(q, old, new, r):
        if new[r["clock"]] == level:
            q = new[r["data"]]
        return q, q
    return step


def _ref_icg(q, old, new, r):
    if new[r["clock"]] == 0:
        q = new[r["data"]]
    return q, new[r["clock"]] & q


def _ref_celement(q, old, new, r):
    if new[r["clock"]] == new[r["data"]]:
        q = new[r["data"]]
    return q, q


SEQ_KINDS = {
    "dff_posedge": (_ref_dff(1), "positive-edge D flip-flop"),
    "dff_negedge": (_ref_dff(0), "negative-edge D flip-flop"),
    "latch_high": (_ref_latch(1), "D latch, transparent while the clock is high"),
    "latch_low": (_ref_latch(0), "D latch, transparent while the clock is low"),
    "icg_posedge": (_ref_icg, "integrated clock gate: enable latched while the clock is low, "
                              "output = clock AND latched enable (latch_posedge)"),
    "c_element": (_ref_celement, "Muller C-element: the output follows the inputs when they "
                                 "agree"),
}


def _seq_matches(cell, nodes, ref, roles, out):
    """Exhaustive comparison of the switch-level cell with a reference model: from the known
    state reached by an initialising sequence, every reachable (cell nodes, model state, inputs)
    under every single-input change gives the model's output."""
    ins = cell.inputs

    def apply(vals, vec):
        got = switch.settle(cell.devices, nodes, {**vals, **vec})
        return got
    start = []
    for q0 in (0, 1):                       # initialise: clock low/high with data q0
        vals = {n: switch.X for n in nodes}
        vec = {i: 0 for i in ins}
        seq = [{roles["data"]: q0, roles["clock"]: c} for c in (0, 1, 0, 1, 0)]
        q = None
        for v in seq:
            new = {**vec, **v}
            vals = apply(vals, new)
            if vals is None:
                return False
            q, _ = ref(q if q is not None else q0, vec, new, roles)
            vec = new
        start.append((tuple(sorted(vals.items(), key=lambda kv: kv[0])), q, tuple(vec[i] for i in ins)))
    seen, todo = set(start), list(start)
    while todo:
        vals_t, q, vec_t = todo.pop()
        vals, vec = dict(vals_t), dict(zip(ins, vec_t))
        for k in ins:
            new = dict(vec, **{k: 1 - vec[k]})
            got = apply(vals, new)
            if got is None:
                return False
            q2, o = ref(q, vec, new, roles)
            if got[out] != o:
                return False
            key = (tuple(sorted(got.items(), key=lambda kv: kv[0])), q2,
                   tuple(new[i] for i in ins))
            if key not in seen:
                seen.add(key)
                todo.append(key)
    return True


def sequential_function(cell):
    """(kind, {"clock": pin, "data": pin}, output) of a sequential cell, found by comparing the
    switch-level cell with every behaviour of SEQ_KINDS under every pin assignment; BeltError if
    none matches."""
    if len(cell.inputs) != 2 or len(cell.outputs) != 1:
        raise BeltError(f"cell `{cell.short}`: a sequential model needs two inputs and one "
                        f"output, has {cell.inputs} -> {cell.outputs}", line=cell.line)
    nodes = _seq_nodes(cell)
    out = cell.outputs[0]
    for kind, (ref, _) in SEQ_KINDS.items():
        for clock, data in (cell.inputs, cell.inputs[::-1]):
            roles = {"clock": clock, "data": data}
            if _seq_matches(cell, nodes, ref, roles, out):
                return kind, roles, out
    raise BeltError(f"cell `{cell.short}`: no Verilog model: it holds state but behaves as none "
                    f"of {', '.join(SEQ_KINDS)} under switch-level simulation", line=cell.line)


def sequential_verilog(cell):
    """Behavioural model of a sequential cell (kind derived by sequential_function).

    X-accurate, as the kit's UDPs: an uncertain clock edge (0->x or x->1 for a rising edge) or a
    possibly transparent latch (enable x) keeps the state only where the data equals it and gives
    x otherwise; a C-element with an input x keeps its state only where both ways agree with it.
    """
    kind, r, out = sequential_function(cell)
    c, d = r["clock"], r["data"]
    body = ["    reg q;", f"    wire pg_{out};"]
    if kind.startswith("dff"):
        edge, a, b = ("posedge", 0, 1) if kind == "dff_posedge" else ("negedge", 1, 0)
        body += [f"    reg c_was;  // {c} before its latest change",
                 f"    always @({c}) c_was <= {c};",
                 f"    // {a}->{b} takes {d}; {a}->x and x->{b} (perhaps an edge) keep q where {d} "
                 "equals it, else x",
                 f"    always @({edge} {c})",
                 f"        q <= ((c_was === 1'b{a} && {c} === 1'b{b}) || {d} === q) ? {d} : 1'bx;"]
        body += _pwrgood(out, "q")
        paths = [f"({edge} {c} => ({out} +: {d})) = (0:0:0, 0:0:0);"]
    elif kind == "c_element":
        body += [f"    // {c} = {d}: q follows; an input x: q kept where both ways agree with it, "
                 "else x",
                 f"    always @({c} or {d})",
                 f"        if (({c} ^ {d}) === 1'b0) q <= {d};",
                 f"        else if (({c} ^ {d}) !== 1'b1) q <= ({c} === q || {d} === q) ? q "
                 ": 1'bx;"]
        body += _pwrgood(out, "q")
        paths = [f"({c} +=> {out}) = (0:0:0, 0:0:0);", f"({d} +=> {out}) = (0:0:0, 0:0:0);"]
    else:
        on = 1 if kind == "latch_high" else 0
        body += [f"    // latch open at {c} = {on}; at {c} = x (perhaps open) q is kept where {d} "
                 "equals it, else x",
                 f"    always @({c} or {d})",
                 f"        if ({c} !== 1'b{1 - on}) q <= ({c} === 1'b{on} || {d} === q) ? {d} "
                 ": 1'bx;"]
        if kind.startswith("latch"):
            body += _pwrgood(out, "q")
            paths = [f"({c} => {out}) = (0:0:0, 0:0:0);", f"({d} +=> {out}) = (0:0:0, 0:0:0);"]
        else:
            body.insert(2, f"    wire f_{out};")
            body += [f"    and g_{out} (f_{out}, {c}, q);"] + _pwrgood(out, f"f_{out}")
            paths = [f"({c} +=> {out}) = (0:0:0, 0:0:0);"]
    what = f"{SEQ_KINDS[kind][1]} (clock {c}, data {d}); derived by switch-level simulation"
    return _module(cell.short, cell.inputs, cell.outputs, body, paths, what)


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


def _module(short, inputs, outputs, body, paths, comment, blackbox=False):
    sig = [(p, "input ") for p in inputs] + [(p, "output") for p in outputs]
    ports = [p for p, _ in sig]
    head = [f"// {short}: {comment}", "(* blackbox *)" if blackbox else "`celldefine",
            f"module {cell_name(short)} ("]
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
    if paths:   # hidden from synthesis: Yosys parses `-=>` only with read_verilog -specify
        head += ["`ifndef SYNTHESIS", "    specify"] + [f"        {p}" for p in paths]
        head += ["    endspecify", "`endif"]
    return "\n".join(head + ["endmodule"] + ([] if blackbox else ["`endcelldefine"]) + [""])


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
    return _module(cell.short, cell.inputs, cell.outputs, body, paths, _comment(cell))


def _comment(cell):
    return cell.text.split(":", 1)[1].split("#")[0].strip()


def _physical_comment(short, consts):
    inputs = PHYSICAL_INPUTS.get(short, ())
    return "tie " + ", ".join(f"{o} = {v}" for o, v in consts.items()) if consts \
        else f"antenna diode on {', '.join(inputs)}, no function" if inputs \
        else "no logic, power pins only"


def physical_verilog(short, consts):
    """Verilog module of a physical cell: power pins only, a tie output, or a diode input."""
    body = []
    for o, v in consts.items():
        body += [f"    wire pg_{o};"] + _pwrgood(o, f"1'b{v}")
    return _module(short, list(PHYSICAL_INPUTS.get(short, ())), list(consts), body, [],
                   _physical_comment(short, consts))


def blackbox_verilog(cells, spec_name, cfg_name):
    """Black-box stubs of every cell (ports only, `(* blackbox *)`), as the kit's __blackbox.v."""
    guard = f"{LIBRARY.upper()}__BLACKBOX_V"
    head = [f"// {LIBRARY} black-box stubs, written by `belt verilog --blackbox` from {spec_name} "
            f"with {cfg_name}.",
            "// Ports only (define USE_POWER_PINS for VPWR VGND VPB VNB); for synthesis and",
            "// netlist reading (yosys read_verilog -lib). Do not edit: regenerate with `make verilog`.",
            "", f"`ifndef {guard}", f"`define {guard}", "", "`timescale 1ns / 1ps",
            "`default_nettype none", ""]
    mods = [_module(c.short, c.inputs, c.outputs, [], [], _comment(c), True) for c in cells]
    mods += [_module(s, list(PHYSICAL_INPUTS.get(s, ())), list(v), [], [],
                     _physical_comment(s, v), True) for s, v in PHYSICAL.items()]
    return "\n".join(head) + "\n".join(mods) + "\n`default_nettype wire\n`endif  // " + guard + "\n"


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
    mods = [sequential_verilog(c) if is_sequential(c) else cell_verilog(c) for c in cells]
    mods += [physical_verilog(s, v) for s, v in PHYSICAL.items()]
    return "\n".join(head) + "\n".join(mods) + "\n`default_nettype wire\n`endif  // " + guard + "\n"


# ---------------------------------------------------------------- LEF (read from the GDS)

SITE = (_T.SITE_NAME, _T.SITE, _T.ROW_H)   # the row template of the library (BELT_LIB)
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
    if short.startswith("diode_"):
        return "CORE ANTENNACELL"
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
    """MACRO text of one cell: SIZE from prBoundary, pins from labelled pin shapes with their
    antenna areas traced on the layout (belt.antenna), OBS from the rest of li1/met1."""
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
    ant = antenna.pin_areas(layout, cell)
    for net in sorted(pins, key=lambda n: (n in POWER_USE, n)):
        d = dirs.get(net) or ("P" if POWER_USE.get(net) == "POWER" else
                              "G" if net in POWER_USE else None)
        if d is None:
            raise BeltError(f"{name}: pin `{net}` has no *.PININFO direction in the CDL")
        out += [f"  PIN {net}", f"    DIRECTION {PIN_DIR[d]} ;",
                f"    USE {POWER_USE.get(net, 'SIGNAL')} ;"]
        if net in ("VPWR", "VGND"):
            out.append("    SHAPE ABUTMENT ;")
        if net not in POWER_USE:
            out += antenna.lef_lines(*ant.get(net, (0.0, 0.0)))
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
    head = [f"# {LIBRARY} version {__version__}",
            f"# {LIBRARY} cell LEF, written by `belt lef` from the library GDS (pins from labelled pin",
            "# shapes, OBS from the other li1/met1; ANTENNAGATEAREA / ANTENNADIFFAREA in um^2",
            "# traced on the layout: gate = poly over diff, diff = source/drain diffusion of the",
            "# pin's net). Read after the sky130 tech LEF",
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
