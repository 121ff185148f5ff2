"""Independent netlist check: reads the spec and config with its own regexes (no code shared with
spec.py or config.py) and compares each spec cell of a CDL: ports, models, W, L, nf, bulks, the
conduction function of every pull-up/pull-down network and the gate order of series chains."""
import itertools
import math
import re
from collections import Counter
from pathlib import Path

from . import LIBRARY
from .errors import BeltError

MODELS = {("n", "svt"): "sky130_fd_pr__nfet_01v8", ("p", "svt"): "sky130_fd_pr__pfet_01v8",
          ("n", "lvt"): "sky130_fd_pr__nfet_01v8_lvt", ("p", "lvt"): "sky130_fd_pr__pfet_01v8_lvt",
          ("p", "hvt"): "sky130_fd_pr__pfet_01v8_hvt"}
SPECIAL = {"sky130_fd_pr__nfet_01v8": "sky130_fd_pr__special_nfet_01v8",
           "sky130_fd_pr__pfet_01v8_hvt": "sky130_fd_pr__special_pfet_01v8_hvt"}
SUPPLY = {"n": ("VGND", "VNB"), "p": ("VPWR", "VPB")}
LVT_P_MIN_L = 0.35
RULE_RE = re.compile(r"^(.*?)(->|=>|#>)\s*([A-Za-z_]\w*)\s*([+-])\s*(?:\{\s*(\d+)\s*\})?\s*$")
LIT_RE = re.compile(r"(~?)\s*([A-Za-z_]\w*)\s*(?:<([^>]*)>)?")
CONF_RE = re.compile(r"^\s*(?:int|real)\s+(\w+)\s+(\S+)\s*(?:#.*)?$")


def _um(x):
    return round(x, 4)


def _grid(x_um):
    """Nearest 5 nm grid point, halves rounded up (the README's rule)."""
    return round(math.floor(x_um / 0.005 + 0.5 + 1e-6) * 0.005, 4)


def _finger(w_um, nf):
    return _grid(w_um / nf)


def read_config(path):
    vals = {}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.split("#", 1)[0].strip():
            m = CONF_RE.match(line)
            if not m:
                raise BeltError("netcheck cannot read config line", str(path), n)
            vals[m.group(1)] = float(m.group(2))
    return vals


def _expr_code(expr, negate=False):
    """Spec expression (specifiers removed) -> Python boolean code over v['name'] (with
    negate, over `not v['name']`: the `#>` mirror network)."""
    out = []
    for tok in re.findall(r"[A-Za-z_]\w*|\S", re.sub(r"<[^>]*>", "", expr)):
        if re.fullmatch(r"[A-Za-z_]\w*", tok):
            out.append(f"(not v[{tok!r}])" if negate else f"v[{tok!r}]")
        elif tok in "&|~()":
            out.append({"&": " and ", "|": " or ", "~": " not ", "(": "(", ")": ")"}[tok])
        else:
            raise ValueError(tok)
    return compile("".join(out).strip(), "<expr>", "eval")


STMT_RE = re.compile(r"^\s*(?:\[([^\]]*)\])?\s*(.*?)\s*$")
PASS_RE = re.compile(r"^(passn|passp|transgate)\s*(?:<([^>]*)>)?\s*\(([^)]*)\)$")


def _size(spec):
    f = [x.strip() for x in spec.split(",")]
    nums = [float(x) for x in f if re.fullmatch(r"[\d.]+", x)]
    flav = [x for x in f if not re.fullmatch(r"[\d.]+", x)]
    return (nums[0], nums[1] if len(nums) > 1 else None, flav[0] if flav else "svt")


def _device(conf, lam, t, w, l, flav, nf):
    """(type, model, w um, l um, nf, raised) of one expected device (w, l in lambda)."""
    model = MODELS.get((t, flav), f"<no {t}fet of flavor {flav}>")
    wf = _finger(w * lam, nf)
    if wf < 0.42 - 1e-9 and model in SPECIAL:
        model = SPECIAL[model]
    lum = _grid(l * lam)
    raised = model == MODELS[("p", "lvt")] and lum < LVT_P_MIN_L - 1e-9
    return t, model, _um(wf * nf), (LVT_P_MIN_L if raised else lum), nf, raised


def _vectors(names):
    for vals in itertools.product((False, True), repeat=len(names)):
        yield dict(zip(names, vals))


def read_spec(path, conf):
    """Expected cells: {short: {"devices", "inputs", "outputs", "nets", "chains", "raised",
    "state", "inverse", "extra"}}. nets: (out, type, code, negate) conduction of every rule
    network; state: {node: keeper|comb|none} for nodes that float for a vector consistent with
    the spec's inverter pairs; extra: std-size devices a comb feedback may add."""
    lam = conf["lambda"] * 1e6
    std = {t: (conf[f"std_{t}_width"], conf[f"std_{t}_length"]) for t in "np"}
    cells = {}
    for n, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = re.split(r"#(?!>)|//", raw, 1)[0]
        if not line.strip():
            continue
        m = re.match(r"\s*([A-Za-z_]\w*)\s*:(.*)$", line)
        if not m:
            raise BeltError("netcheck cannot read spec line", str(path), n)
        short, devs, nets, chains, raised = m.group(1), [], [], [], []
        gates, driven, srcs, dsts, marked, attrs, rule_code = [], [], [], [], [], {}, {}
        for stmt in m.group(2).split(";"):
            if not stmt.strip():
                continue
            at, body = STMT_RE.match(stmt).groups()
            kv = dict(x.strip().split("=") for x in at.split(",")) if at else {}
            pm = PASS_RE.match(body)
            if pm:
                kind, spec, args = pm.groups()
                names = [x.strip() for x in args.split(",")]
                w, l, flav = _size(spec) if spec else (None, None, "svt")
                parts = ([("n", names[0]), ("p", names[1])] if kind == "transgate"
                         else [("n" if kind == "passn" else "p", names[0])])
                for t, g in parts:
                    d = _device(conf, lam, t, w if w is not None else std[t][0],
                                l if l is not None else std[t][1], flav, 1)
                    devs.append((t, g) + d[1:5])
                    gates.append(g)
                srcs.append(names[-2])
                dsts.append(names[-1])
                out = int(kv.get("output", 0))
                marked += [x for bit, x in ((1, names[-2]), (2, names[-1])) if out & bit]
                continue
            r = RULE_RE.match(body)
            if not r:
                raise BeltError(f"netcheck cannot read rule `{stmt.strip()}`", str(path), n)
            expr, arrow, out, sign, folds = r.groups()
            for k, v in kv.items():
                attrs.setdefault(out, {})[k.strip()] = int(v)
            nf = int(folds or 1)
            prim = "n" if sign == "-" else "p"
            types = [prim] + ([{"n": "p", "p": "n"}[prim]] if arrow in ("=>", "#>") else [])
            lits, size = [], (None, None, "svt")
            for neg, name, spec in LIT_RE.findall(expr):
                if spec:
                    size = _size(spec)
                lits.append((name, size))
                gates.append(name)
            driven.append(out)
            code = _expr_code(expr)
            mirror = _expr_code(expr, negate=True)
            for k, t in enumerate(types):
                for name, (w, l, flav) in lits:
                    if w is None:
                        wl = conf[f"std_{t}_width"]
                    else:
                        wl = w if k == 0 else (w * conf["p_n_ratio"] if t == "p"
                                               else w / conf["p_n_ratio"])
                    d = _device(conf, lam, t, wl, l if l is not None else std[t][1], flav, nf)
                    if d[5]:
                        raised.append(name)
                    devs.append((t, name) + d[1:5])
                # conduction: primary = expression; `=>` complement = its negation; `#>` mirror =
                # the expression of the inverted literals
                if k == 1 and arrow == "#>":
                    nets.append((out, t, mirror, False))
                    rule_code.setdefault(out, {})[t] = (mirror, False)
                else:
                    nets.append((out, t, code, k == 1))
                    rule_code.setdefault(out, {})[t] = (code, k == 1)
                if arrow != "#>" and ((k == 0 and "|" not in expr and "(" not in expr) or
                                      (k == 1 and "&" not in expr and "(" not in expr)):
                    chains.append((out, t, [name for name, _ in lits]))
        rule_gates = list(dict.fromkeys(gates))
        drv = list(dict.fromkeys(driven + dsts))
        outputs = list(dict.fromkeys([o for o in drv if o not in rule_gates] + marked))
        inputs = list(dict.fromkeys(g for g in rule_gates + srcs if g not in drv and g not in marked))
        # inverter pairs: y driven by one single-literal rule pair (or `=>`) on x
        inverse = {}
        for out in dict.fromkeys(driven):
            sides = [(t, e) for o, t, e, _ in nets if o == out]
            exprs = _rule_texts(m.group(2), out)
            if len(exprs) == len(sides) and all(re.fullmatch(r"~?\s*\w+\s*(<[^>]*>)?", e.strip())
                                                for e in exprs):
                names = {re.sub(r"[~\s]|<[^>]*>", "", e) for e in exprs}
                if len(names) == 1:
                    inverse[out] = names.pop()
        state, extra, fed = {}, Counter(), set()
        for out in dict.fromkeys(driven):
            codes = rule_code[out]
            g = [x for x in rule_gates if x != out]
            hold = False
            for v in _vectors(g):
                if any(x in v and y in v and v[x] == v[y] for x, y in inverse.items()):
                    continue
                up = _eval(codes.get("p"), v)
                dn = _eval(codes.get("n"), v)
                if not up and not dn:
                    hold = True
            if not hold:
                continue
            a = attrs.get(out, {})
            mode = "none" if a.get("keeper") == 0 else "comb" if a.get("comb") == 1 else "keeper"
            state[out] = mode
            inv = [y for y, x in inverse.items() if x == out]
            fed.update(inv[:1])
            if mode != "none" and not inv:
                for t in "np":
                    devs.append((t, out) + _device(conf, lam, t, *std[t], "svt", 1)[1:5])
            if mode == "keeper":
                xb = inv[0] if inv else None
                for t, weak in (("p", "VGND"), ("n", "VPWR")):
                    devs.append((t, weak) + _device(conf, lam, t, std[t][0],
                                                     std[t][1] / conf["weak_to_strong_ratio"],
                                                     "svt", 1)[1:5])
                    devs.append((t, xb) + _device(conf, lam, t, *std[t], "svt", 1)[1:5])
            elif mode == "comb":
                for t in "np":
                    extra[(t,) + _device(conf, lam, t, *std[t], "svt", 1)[1:5]] += 4
        if [o for o in outputs if o not in fed]:
            outputs = [o for o in outputs if o not in fed]
        if short in cells:
            raise BeltError(f"netcheck: cell `{short}` defined twice", str(path), n)
        cells[short] = dict(devices=devs, inputs=inputs, outputs=outputs, nets=nets,
                            chains=chains, raised=raised, state=state, inverse=inverse,
                            extra=extra, rule_code=rule_code)
    return cells


def _rule_texts(body, out):
    """Expression texts of the rules that drive `out` (both sides of `=>` count twice)."""
    got = []
    for stmt in body.split(";"):
        b = STMT_RE.match(stmt).group(2)
        r = RULE_RE.match(b) if b else None
        if r and r.group(3) == out:
            got += [r.group(1)] * (2 if r.group(2) in ("=>", "#>") else 1)
    return got


def _eval(code, v):
    if code is None:
        return False
    c, neg = code
    return eval(c, {"__builtins__": {}}, {"v": v}) != neg


def read_cdl(path):
    """{subckt name: {"ports", "devices": [(name, d, g, s, b, model, w, l, nf)], "diodes",
    "notes"}}; diode cards (the antenna diode cell) are kept as text, apart from the MOSFETs."""
    subs, cur = {}, None
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        f = line.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            cur = subs[f[1]] = {"ports": f[2:], "devices": [], "diodes": [], "notes": []}
        elif f[0].lower() == ".ends":
            cur = None
        elif cur is not None and line.startswith("* note:"):
            cur["notes"].append(line)
        elif cur is not None and f[0][0] in "Xx" and len(f) > 3 and "diode" in f[3].lower():
            cur["diodes"].append(line.strip())      # X<n> anode cathode model area= perim=
        elif cur is not None and f[0][0] in "Xx":
            p = dict(x.lower().split("=", 1) for x in f[6:] if "=" in x)
            try:
                cur["devices"].append((f[0], *f[1:6], _um(float(p["w"])), _um(float(p["l"])),
                                       int(p.get("nf", 1))))
            except (KeyError, ValueError, TypeError):
                raise BeltError(f"cannot read device line `{line.strip()}`", str(path), n)
    return subs


def _conducts(devs, t, a, b, v):
    on = [d for d in devs if (v[d[2]] if t == "n" else not v[d[2]])]
    seen, todo = {a}, [a]
    while todo:
        x = todo.pop()
        for d in on:
            for p, q in ((d[1], d[3]), (d[3], d[1])):
                if p == x and q not in seen:
                    seen.add(q)
                    todo.append(q)
    return b in seen


def _inverter_of(devs, x):
    """Nets driven by an nfet and a pfet gated by x to VGND / VPWR in the CDL (x's inverters)."""
    n = {d[1] for t, d in devs if t == "n" and d[2] == x and d[3] == "VGND"}
    p = {d[1] for t, d in devs if t == "p" and d[2] == x and d[3] == "VPWR"}
    return sorted(n & p)


def check_cell(short, exp, sub):
    """Every mismatch between one expected cell and its CDL subckt, as text lines."""
    bad = []
    ports = exp["inputs"] + exp["outputs"] + ["VPWR", "VGND", "VPB", "VNB"]
    if sub["ports"] != ports:
        bad.append(f"ports {' '.join(sub['ports'])} != expected {' '.join(ports)}")
    devs = sub["devices"]
    typed = [("n" if "nfet" in d[5] else "p", d) for d in devs]
    got = Counter((t, d[2], d[5], d[6], d[7], d[8]) for t, d in typed)
    want = Counter(k for k in exp["devices"] if k[1] is not None)
    for k in [k for k in exp["devices"] if k[1] is None]:    # a keeper's own inverter: any gate
        hit = next((g for g in (got - want) if (g[0],) + g[2:] == (k[0],) + k[2:]), None)
        want[hit or k] += 1
    extra = Counter(exp.get("extra", {}))
    for k, c in list((got - want).items()):       # comb feedback: std devices, checked below
        take = min(c, extra[(k[0],) + k[2:]])
        if take:
            want[k] += take
            extra[(k[0],) + k[2:]] -= take
    fmt = "{0}fet gate {1} {2} w={3:g} l={4:g} nf={5}".format
    bad += [f"missing {fmt(*k)}" + (f" (x{c})" if c > 1 else "") for k, c in (want - got).items()]
    bad += [f"unexpected {fmt(*k)}" + (f" (x{c})" if c > 1 else "") for k, c in (got - want).items()]
    for t, d in typed:
        if d[4] != SUPPLY[t][1]:
            bad.append(f"{d[0]}: bulk {d[4]}, expected {SUPPLY[t][1]}")
    for name in exp["raised"]:
        if not any(f"{name}:" in x and "0.35" in x for x in sub["notes"]):
            bad.append(f"lvt pfet on `{name}` raised to L 0.35 um without a `* note:` line")
    by_type = {t: [d for tt, d in typed if tt == t] for t in "np"}
    gates = sorted({d[2] for d in devs} - {"VPWR", "VGND"})
    # the inverter that feeds each state node's keeper: switched off, the rule networks remain
    fb = {x: next((y for y in _inverter_of(typed, x) if y in gates), None)
          for x in exp.get("state", {})}
    if len(gates) <= 12:
        for out, t in dict.fromkeys((o, t) for o, t, _, _ in exp["nets"]):
            rules = [(c, neg) for o, tt, c, neg in exp["nets"] if (o, tt) == (out, t)]
            for vals in itertools.product((False, True), repeat=len(gates)):
                v = dict(zip(gates, vals), VPWR=True, VGND=False)
                xb = fb.get(out)
                if xb and v[xb] != (t == "p"):
                    continue
                try:
                    want_on = any(eval(c, {"__builtins__": {}}, {"v": v}) != neg
                                  for c, neg in rules)
                except KeyError as e:
                    bad.append(f"gate {e} of the spec is missing from the CDL")
                    break
                if _conducts(by_type[t], t, SUPPLY[t][0], out, v) != want_on:
                    state = " ".join(f"{g}={int(x)}" for g, x in v.items() if g in gates)
                    bad.append(f"{t}-network {SUPPLY[t][0]}-{out} {'does not conduct' if want_on else 'conducts'}"
                               f" at {state}")
                    break
        bad += _check_state(exp, gates, by_type, fb)
    for out, t, order in exp["chains"]:
        if not _chain_ok(by_type[t], SUPPLY[t][0], out, order, set()):
            node = SUPPLY[t][0]
            first = next((g for g in order[:1] if not any(d[2] == g and node in (d[1], d[3])
                                                          for d in by_type[t])), None)
            bad.append(f"gate order {' & '.join(order)} from {SUPPLY[t][0]} to {out}: " +
                       (f"no {t}fet on `{first}` at node {node}" if first else
                        "no such series chain of devices"))
    return bad


def _chain_ok(devs, node, out, order, used):
    """Is there a path node -> out through devices gated order[0], order[1], ... in turn?"""
    if not order:
        return node == out
    for d in devs:
        if d[0] not in used and d[2] == order[0] and node in (d[1], d[3]):
            nxt = d[3] if d[1] == node else d[1]
            if _chain_ok(devs, nxt, out, order[1:], used | {d[0]}):
                return True
    return False


def _check_state(exp, gates, by_type, fb):
    """State nodes: with a keeper or comb feedback the node holds either value whenever its rules
    float (its inverter at the opposite value); comb feedback never conducts against the rule
    network that is on; a [keeper=0] node has no feedback: nothing drives it while its rules
    float."""
    bad = []
    inv = exp["inverse"]
    for x, mode in exp.get("state", {}).items():
        xb = fb.get(x)
        codes = exp["rule_code"][x]
        if mode == "none" and xb and any(d[2] == xb and x in (d[1], d[3])
                                         for t in "np" for d in by_type[t]):
            bad.append(f"`{x}` is marked [keeper=0] but has feedback from `{xb}`")
            continue
        if mode != "none" and xb is None:
            bad.append(f"state node `{x}` has no inverter for its {mode}")
            continue
        for vals in itertools.product((False, True), repeat=len(gates)):
            v = dict(zip(gates, vals), VPWR=True, VGND=False)
            if (mode != "none" and v.get(xb) == v.get(x)) or \
                    any(a in v and b in v and v[a] == v[b] for a, b in inv.items()):
                continue
            up_r, dn_r = _eval(codes.get("p"), v), _eval(codes.get("n"), v)
            up = _conducts(by_type["p"], "p", "VPWR", x, v)
            dn = _conducts(by_type["n"], "n", "VGND", x, v)
            what = " ".join(f"{g}={int(b)}" for g, b in v.items() if g in gates)
            if mode == "none":
                if not up_r and not dn_r and (up or dn):
                    bad.append(f"`{x}` is marked [keeper=0] but is driven to "
                               f"{'VPWR' if up else 'VGND'} when its rules float ({what})")
                    break
                continue
            if not up_r and not dn_r and (up, dn) != (v[x], not v[x]):
                bad.append(f"`{x}` does not keep {int(v[x])} when its rules float ({what})")
                break
            if mode == "comb" and ((up_r and dn) or (dn_r and up)):
                bad.append(f"`{x}`: the comb feedback fights its rule network at {what}")
                break
    return bad


def check(spec, cdl, config):
    """(number of spec cells checked, list of `cell: mismatch` lines)."""
    try:
        conf = read_config(config)
        cells = read_spec(spec, conf)
        subs = read_cdl(cdl)
    except OSError as e:
        raise BeltError(f"cannot read: {e.strerror}", e.filename)
    except (KeyError, ValueError, SyntaxError, IndexError) as e:
        raise BeltError(f"netcheck cannot use the spec/config: {e}", str(spec))
    bad = []
    for short, exp in cells.items():
        name = f"{LIBRARY}__{short}"
        if name not in subs:
            bad.append(f"{short}: no .subckt {name} in {cdl}")
            continue
        bad += [f"{short}: {m}" for m in check_cell(short, exp, subs[name])]
    return len(cells), bad
