"""The `belt` command line: one subcommand per flow step."""
import argparse
import sys
from pathlib import Path

from . import config as config_mod
from .errors import BeltError

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_CONFIG = ROOT / "configs" / "sky130.conf"
DEFAULT_SPEC = ROOT / "cells" / "belt.prs"
DEFAULT_EXTRA = ROOT / "cells" / "physical.cdl"


def _rel(p):
    p = Path(p).resolve()
    try:
        return str(p.relative_to(ROOT))
    except ValueError:
        return str(p)


def cmd_netlist(a):
    from . import netlist, spec
    cfg = config_mod.load(_rel(a.config))
    cells = spec.parse_file(_rel(a.spec), cfg)
    text = netlist.library_cdl(cells, _rel(a.spec), _rel(a.config))
    for extra in a.extra:
        try:
            text += "\n" + Path(extra).read_text()
        except OSError as e:
            raise BeltError(f"cannot read hand-written CDL: {e.strerror}", _rel(extra))
    netlist.write_atomic(a.output, text)
    print(f"wrote {a.output}: {len(cells)} cells")


def cmd_config(a):
    cfg = config_mod.load(_rel(a.config))
    text = config_mod.report(cfg)
    print(text, end="")
    if a.output:
        from .netlist import write_atomic
        write_atomic(a.output, text)


def build_parser():
    p = argparse.ArgumentParser(prog="belt", description="BELT standard-cell generator (SKY130)")
    sub = p.add_subparsers(dest="cmd", metavar="COMMAND")
    s = sub.add_parser("netlist", help="spec file -> CDL of every cell")
    s.add_argument("spec", nargs="?", default=str(DEFAULT_SPEC))
    s.add_argument("-o", "--output", required=True)
    s.add_argument("-c", "--config", default=str(DEFAULT_CONFIG))
    s.add_argument("--extra", action="append",
                   default=[str(DEFAULT_EXTRA)] if DEFAULT_EXTRA.exists() else [],
                   help="hand-written CDL appended verbatim (tie and decap cells)")
    s.set_defaults(func=cmd_netlist)
    s = sub.add_parser("config", help="parse a config, print what it implies, check kit minimums")
    s.add_argument("--check", action="store_true", help="(default) check and print")
    s.add_argument("-c", "--config", default=str(DEFAULT_CONFIG))
    s.add_argument("-o", "--output", help="also write the report here")
    s.set_defaults(func=cmd_config)
    return p


def main(argv=None):
    p = build_parser()
    a = p.parse_args(argv)
    if not getattr(a, "func", None):
        p.print_help()
        return 2
    try:
        a.func(a)
    except BeltError as e:
        print(e, file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        return 130
    return 0
