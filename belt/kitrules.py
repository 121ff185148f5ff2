"""The rule table (belt/rules.py R) checked against the kit's own rule sources under $PDK_ROOT:
the Magic tech file (sky130A.tech, DRC section) and the KLayout manufacturing deck
(sky130A_mr.drc). Every entry of R is either mapped to the kit rule(s) it copies, and compared
with each, or listed in NO_KIT with the reason it has no kit counterpart; an entry in neither
is an error, so nothing is skipped silently.

Magic values: the integer of the statement (DRC units: the cifoutput scalefactor in nm divided
by the DRC scalefactor, both read from the file; areas squared), or the number in the message
when it has no %d/%a (e.g. "must be < 15.0um (LU.2)"). KLayout values: the number before "um"
in the rule's output message ("poly.2 : min. poly spacing : 0.21um")."""
import re
import runpy
from dataclasses import dataclass
from pathlib import Path

from . import tools
from .errors import BeltError

RULES_PY = Path(__file__).resolve().parent / "rules.py"

# R key -> [(source, rule name as the source writes it, regex the rule's text must match)]
KIT = {
    "poly.1a": [("magic", "poly.1a", r"^width allpoly"), ("klayout", "poly.1a", None)],
    "poly.2": [("magic", "poly.2", r"^spacing allpoly"), ("klayout", "poly.2", None)],
    "poly.4": [("magic", "poly.4", None)],
    "poly.7": [("magic", "poly.7", r"\bnfet,scnfet\b")],
    "poly.8": [("magic", "poly.8", r"\ballfetsstd\b")],
    "difftap.1": [("magic", "diff/tap.1", r"^width \*ndiff"), ("klayout", "difftap.1", None)],
    "difftap.2": [("magic", "diff/tap.2", r"\ballfetsspecial\b")],
    "difftap.2.lvt": [("magic", "diff/tap.2", r"\ballfetsstd\b")],   # allfetsstd holds the lvt fets
    "difftap.2.out": [("magic", "diff/tap.2", r"\ballfetsstd\b")],
    "difftap.3": [("magic", "diff/tap.3", r"^spacing alldifflv"), ("klayout", "difftap.3", None)],
    "difftap.8": [("magic", "diff/tap.8", None)],
    "difftap.9": [("magic", "diff/tap.9", r"^spacing \*ndiff")],
    "difftap.10": [("magic", "diff/tap.10", None)],
    "difftap.11": [("magic", "diff/tap.11", r"^spacing \*psd ")],
    "nsd.10b": [("magic", "nsd.10b", None)],
    "nwell.1": [("magic", "nwell.1", None), ("klayout", "nwell.1", None)],
    "nwell.2a": [("magic", "nwell.2a", None), ("klayout", "nwell.2a", None)],
    "nsd.5a": [("magic", "nsd.5a", r"^edge4way \(\*pdiff\)")],
    "licon.1": [("magic", "licon.1", r"^width ndc/li")],
    "licon.2": [("magic", "licon.2", r"^spacing pc pc"), ("klayout", "licon.2", None)],
    "licon.5a": [("magic", "licon.5a", r"^surround ndc/a")],
    "licon.5c": [("magic", "licon.5c", r"^surround ndc/a")],
    "licon.7": [("magic", "licon.7", r"^surround nsc/a")],
    "licon.8": [("magic", "licon.8", None)],
    "licon.8a": [("magic", "licon.8a", None)],
    "licon.11": [("magic", "licon.11", r"\bnfet,nfetlvt\b")],
    "licon.14": [("magic", "licon.14", None)],
    "licon.9": [("magic", "licon.9 + psdm.5a", None)],
    "licon.4": [("klayout", "licon.4", None)],
    "npc.1": [("klayout", "npc.1", None)],
    "li.1": [("magic", "li.1", None), ("klayout", "li.1", None)],
    "li.3": [("magic", "li.3", r"^spacing \*locali"), ("klayout", "li.3", None)],
    "li.5": [("magic", "li.5", None), ("klayout", "li.5", None)],
    "li.6": [("magic", "li.6", None), ("klayout", "li.6", None)],
    "ct.1": [("magic", "mcon.1", None)],
    "ct.2": [("magic", "mcon.2", None), ("klayout", "ct.2", None)],
    "m1.1": [("magic", "met1.1", None), ("klayout", "m1.1", None)],
    "m1.2": [("magic", "met1.2", None), ("klayout", "m1.2", None)],
    "m1.4": [("magic", "met1.4", None), ("klayout", "791_m1.4", None)],
    "m1.5": [("magic", "met1.5", None), ("klayout", "m1.5", None)],
    "lvtn.1a": [("klayout", "lvtn.1a", None)],
    "hvtp.1": [("klayout", "hvtp.1", None)],
    "hvtp.2": [("klayout", "hvtp.2", None)],
    "LU.2": [("magic", "LU.2", None)],
}
NO_KIT = {
    "nsd.1": "implant width/spacing: Magic generates nsdm/psdm itself and has no such rule; the "
             "KLayout mr deck lists nsd.1/nsd.2 as SRAM-only and does not check them",
    "licon.9.psdm": "poly licon to psdm alone: Magic folds it into `licon.9 + psdm.5a` (0.235, "
                    "checked as licon.9); the KLayout mr deck has no licon.9",
    "licon.15": "npc enclosure of a poly licon: in neither deck (Magic draws npc itself from "
                "the poly contacts)",
    "ct.4": "li1 enclosure of mcon = 0: both decks state it as a coverage rule without a "
            "distance (KLayout ct.4 `mcon should covered by li`)",
    "lvtn.4b": "not a spacing rule: how far our lvtn/hvtp is grown around a gate, copied from "
               "Magic's GDS output; the kit has lvtn.4b only combined with varactor rules",
}


@dataclass
class KitRule:
    source: str          # magic | klayout
    name: str
    value: float         # um (um^2 for areas)
    text: str
    file: Path
    line: int


def magic_rules(tech):
    """[KitRule] of every DRC statement of a Magic tech file that names a rule."""
    tech = Path(tech)
    lines = tech.read_text().splitlines()
    nm = None
    for ln in lines:
        m = re.match(r"\s*scalefactor\s+(\d+)\s+nanometers", ln)
        if m:
            nm = float(m.group(1))
            break
    out, in_drc, drc_sf, buf, start = [], False, None, "", 0
    for k, ln in enumerate(lines, 1):
        s = ln.strip()
        if not in_drc:
            in_drc = s == "drc"
            continue
        if s == "end" and not buf:
            break
        if s.startswith("#") and not buf:
            continue
        if not buf:
            start = k
        buf += " " + s.rstrip("\\")
        if s.endswith("\\"):
            continue
        stmt, buf = buf.strip(), ""
        m = re.match(r"scalefactor\s+(\d+)", stmt)
        if m:
            drc_sf = float(m.group(1))
            continue
        msg = re.search(r'"([^"]*)"\s*$', stmt)
        if not msg:
            continue
        names = re.findall(r"\(([^()]*)\)\s*$", msg.group(1))
        if not names:
            continue
        if nm is None or drc_sf is None:
            raise BeltError("no scalefactor before the DRC rules", str(tech), start)
        unit = nm / drc_sf / 1000.0                # um per DRC unit
        head = stmt[:msg.start()]
        if "%d" in msg.group(1) or "%a" in msg.group(1):
            ints = [t for t in head.split()[1:] if re.fullmatch(r"\d+", t)]
            if not ints:
                continue
            area = head.split()[0] == "area"
            val = int(ints[0]) * (unit * unit if area else unit)
        else:
            nums = re.findall(r"([\d.]+)\s*um", msg.group(1))
            if not nums:
                continue
            val = float(nums[-1])
        out.append(KitRule("magic", names[0].strip(), round(val, 9), stmt, tech, start))
    if not out:
        raise BeltError("no DRC rules found", str(tech))
    return out


def klayout_rules(deck):
    """[KitRule] of every `.output("name", "message")` of a KLayout deck whose message states a
    value in um (or um^2)."""
    deck = Path(deck)
    out = []
    for k, ln in enumerate(deck.read_text().splitlines(), 1):
        for name, msg in re.findall(r"""\.output\(\s*["']([^"']+)["']\s*,\s*["']([^"']*)["']""", ln):
            nums = re.findall(r"([\d.]+)\s*um", msg)
            if nums:
                out.append(KitRule("klayout", name, float(nums[-1]), ln.strip(), deck, k))
    if not out:
        raise BeltError("no rule outputs found", str(deck))
    return out


def kit_sources():
    return (tools.pdk_path("libs.tech", "magic", "sky130A.tech"),
            tools.pdk_path("libs.tech", "klayout", "drc", "sky130A_mr.drc"))


def check(tech=None, deck=None):
    """Compare R of belt/rules.py with the kit.
    -> (compared [(key, KitRule)], mismatches [text], no kit counterpart {key: reason})."""
    try:
        rules = runpy.run_path(str(RULES_PY))["R"]
    except Exception as e:          # a rules.py that does not load: say where
        raise BeltError(f"cannot load R: {e}", str(RULES_PY))
    t, d = kit_sources()
    kit = {"magic": magic_rules(tech or t), "klayout": klayout_rules(deck or d)}
    compared, bad = [], []
    for key in rules:
        if key in NO_KIT:
            continue
        if key not in KIT:
            bad.append(f"R['{key}'] = {rules[key]}: no kit rule mapped and no reason in NO_KIT "
                       "(belt/kitrules.py)")
            continue
        for src, name, ctx in KIT[key]:
            cand = [r for r in kit[src] if r.name == name and (not ctx or re.search(ctx, r.text))]
            vals = sorted({r.value for r in cand})
            if not cand:
                bad.append(f"R['{key}']: kit rule {name} ({src}{', ' + ctx if ctx else ''}) not "
                           "found in the kit")
                continue
            if len(vals) > 1:
                bad.append(f"R['{key}']: kit rule {name} ({src}) is ambiguous: values {vals} at "
                           + ", ".join(f"{r.file.name}:{r.line}" for r in cand))
                continue
            r = cand[0]
            compared.append((key, r))
            if abs(rules[key] - r.value) > 1e-9:
                bad.append(f"R['{key}'] = {rules[key]:g} but the kit says {r.value:g} "
                           f"({r.file.name}:{r.line}, rule {name})")
    for key in NO_KIT:
        if key not in rules:
            bad.append(f"NO_KIT lists {key}, which is not in R")
    for key in KIT:
        if key not in rules:
            bad.append(f"KIT maps {key}, which is not in R")
    return compared, bad, {k: v for k, v in NO_KIT.items() if k in rules}
