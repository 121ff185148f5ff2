"""View writers (one small function per view). For now: the Verilog models.

A cell's function is derived from its transistors: each driven node (rule output) is evaluated
switch-level for every vector of its gate nets (nfet on at 1, pfet on at 0; a path to VGND or
VPWR through on devices and unnamed series nodes). Nothing is keyed on a cell's name.
"""
from itertools import product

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
