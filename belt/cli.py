"""The `belt` command line: one subcommand per flow step."""
import argparse
import sys
from pathlib import Path

from . import BUILD, LIBRARY, PHYS_CDL, SPEC, config as config_mod
from .errors import BeltError

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_CONFIG = ROOT / "configs" / "sky130.conf"
DEFAULT_SPEC = SPEC
DEFAULT_EXTRA = PHYS_CDL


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


def cmd_verilog(a):
    from . import spec, views
    from .netlist import write_atomic
    cfg = config_mod.load(_rel(a.config))
    cells = spec.parse_file(_rel(a.spec), cfg)
    try:
        write = views.blackbox_verilog if a.blackbox else views.library_verilog
        text = write(cells, _rel(a.spec), _rel(a.config))
    except BeltError as e:
        e.file = e.file or _rel(a.spec)
        raise
    write_atomic(a.output, text)
    print(f"wrote {a.output}: {len(cells)} spec cells + {len(views.PHYSICAL)} physical cells")


def cmd_check_netlist(a):
    from . import netcheck
    n, bad = netcheck.check(a.spec, a.cdl, a.config)
    if bad:
        print("\n".join(bad), file=sys.stderr)
        print(f"check-netlist: FAIL, {len(bad)} mismatch(es) in {a.cdl} against {a.spec}",
              file=sys.stderr)
        return 2
    print(f"check-netlist: PASS, {n} cells of {a.spec} match {a.cdl}")
    return 0


def cmd_layout(a):
    from . import cells
    if a.physical_cdl:
        from .netlist import write_atomic
        write_atomic(a.physical_cdl, cells.physical_cdl())
        print(f"wrote {a.physical_cdl}")
        return 0
    paths = cells.build_library(a.output, _rel(a.spec), _rel(a.config))
    print(f"wrote {len(paths)} cell GDS + the library GDS in {a.output}")
    return 0


def cmd_lef(a):
    from . import views
    from .netlist import write_atomic
    write_atomic(a.output, views.library_lef(a.gds, a.cdl))
    print(f"wrote {a.output} from {_rel(a.gds)}")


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
    s = sub.add_parser("check-netlist", help="independent check of a CDL against the spec")
    s.add_argument("spec", nargs="?", default=str(DEFAULT_SPEC))
    s.add_argument("cdl", nargs="?", default=str(ROOT / "lib" / f"{LIBRARY}.cdl"))
    s.add_argument("-c", "--config", default=str(DEFAULT_CONFIG))
    s.set_defaults(func=cmd_check_netlist)
    s = sub.add_parser("verilog", help="spec file -> Verilog models with specify blocks")
    s.add_argument("spec", nargs="?", default=str(DEFAULT_SPEC))
    s.add_argument("-o", "--output", required=True)
    s.add_argument("-c", "--config", default=str(DEFAULT_CONFIG))
    s.add_argument("--blackbox", action="store_true", help="write the black-box stubs instead")
    s.set_defaults(func=cmd_verilog)
    s = sub.add_parser("layout", help="GDS of every cell (one per cell + the library GDS)")
    s.add_argument("spec", nargs="?", default=str(DEFAULT_SPEC))
    s.add_argument("-o", "--output", default=str(BUILD / "gds"), help="output folder")
    s.add_argument("-c", "--config", default=str(DEFAULT_CONFIG))
    s.add_argument("--physical-cdl", help="only write the tie/decap CDL (cells/physical.cdl)")
    s.set_defaults(func=cmd_layout)
    s = sub.add_parser("lef", help="library GDS -> cell LEF (SITE belt_16t or belt_18t + one MACRO per cell)")
    s.add_argument("-o", "--output", required=True)
    s.add_argument("--gds", default=str(BUILD / "gds" / f"{LIBRARY}.gds"))
    s.add_argument("--cdl", default=str(ROOT / "lib" / f"{LIBRARY}.cdl"),
                   help="pin directions from its *.PININFO lines")
    s.set_defaults(func=cmd_lef)
    from . import lvs
    lvs.add_commands(sub)
    from . import verify
    verify.add_commands(sub)
    from . import characterize
    characterize.add_commands(sub)
    from . import bench
    bench.add_commands(sub)
    from . import datasheet, liberty, seqchar
    liberty.add_commands(sub)
    seqchar.add_commands(sub)
    datasheet.add_commands(sub)
    from . import block, cts, orfs
    block.add_commands(sub)
    orfs.add_commands(sub)
    cts.add_commands(sub)
    from . import postlayout, sizing
    postlayout.add_commands(sub)
    sizing.add_commands(sub)
    from . import release, resim, targets
    resim.add_commands(sub)
    targets.add_commands(sub)
    release.add_commands(sub)
    from . import remeasure
    remeasure.add_commands(sub)
    return p


def main(argv=None):
    p = build_parser()
    a = p.parse_args(argv)
    if not getattr(a, "func", None):
        p.print_help()
        return 2
    try:
        rc = a.func(a)
    except BeltError as e:
        print(e, file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        return 130
    return rc or 0
