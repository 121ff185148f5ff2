"""prs2net-style configuration file: `type key value` lines, lambda units, kit minimum checks."""
import math
from dataclasses import dataclass
from pathlib import Path

from .errors import BeltError

REQUIRED = {  # key -> type
    "lambda": float, "std_n_width": int, "std_p_width": int, "std_n_length": int,
    "std_p_length": int, "p_n_ratio": float, "weak_to_strong_ratio": float,
}
TYPES = {"int": int, "real": float}

# Kit minimums (um) per device, as drawn inside areaid.standardc (Magic sky130A.tech, drc(full)).
MIN_W_SC = {  # minimum W inside areaid.standardc
    "sky130_fd_pr__nfet_01v8": 0.36, "sky130_fd_pr__pfet_01v8": 0.36,
    "sky130_fd_pr__pfet_01v8_hvt": 0.36,
    "sky130_fd_pr__nfet_01v8_lvt": 0.42, "sky130_fd_pr__pfet_01v8_lvt": 0.42,
}
MIN_W = 0.42
MIN_L = {"sky130_fd_pr__pfet_01v8_lvt": 0.35}
MIN_L_DEFAULT = 0.15
GRID = 0.005  # manufacturing grid, um


@dataclass(frozen=True)
class Config:
    path: str
    lam: float          # metres
    std_n_width: int
    std_p_width: int
    std_n_length: int
    std_p_length: int
    p_n_ratio: float
    weak_to_strong_ratio: float

    def um(self, lambdas: float) -> float:
        """Lambda units -> micrometres."""
        return lambdas * self.lam * 1e6


def snap(x: float) -> float:
    """Round a length in um to the 5 nm manufacturing grid, halves up (float noise ignored)."""
    return round(math.floor(x / GRID + 0.5 + 1e-6) * GRID, 4)


def load(path) -> Config:
    """Parse a config file; every problem is a BeltError naming file and line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise BeltError(f"cannot read config: {e.strerror}", str(path))
    vals = {}
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        parts = line.split()
        if len(parts) != 3:
            raise BeltError(f"expected `type key value`, got `{line}`", str(path), n, 1)
        typ, key, val = parts
        if typ not in TYPES:
            raise BeltError(f"unknown type `{typ}` (int or real)", str(path), n, 1)
        try:
            v = TYPES[typ](val)
        except ValueError:
            raise BeltError(f"`{val}` is not a valid {typ} for {key}", str(path), n,
                            raw.find(val) + 1)
        if key in REQUIRED and REQUIRED[key] is int and typ != "int":
            raise BeltError(f"{key} must be an int (lambda units)", str(path), n, 1)
        if key in vals:
            raise BeltError(f"{key} given twice", str(path), n, 1)
        if v <= 0:
            raise BeltError(f"{key} must be positive, got {val}", str(path), n, raw.find(val) + 1)
        vals[key] = (v, n)
    missing = [k for k in REQUIRED if k not in vals]
    if missing:
        raise BeltError("missing key(s): " + ", ".join(missing), str(path))
    cfg = Config(str(path), vals["lambda"][0], *(float(vals[k][0]) if REQUIRED[k] is float
                 else vals[k][0] for k in list(REQUIRED)[1:]))
    if not 1e-9 <= cfg.lam <= 1e-6:
        raise BeltError(f"lambda {cfg.lam} m is not a plausible length (1e-9..1e-6 m)",
                        str(path), vals["lambda"][1])
    check(cfg, {k: v[1] for k, v in vals.items()})
    return cfg


def check(cfg: Config, lines=None):
    """Check the default devices against the kit minimums; raise on the first violation."""
    lines = lines or {}
    for key, model in (("std_n_width", "sky130_fd_pr__nfet_01v8"),
                       ("std_p_width", "sky130_fd_pr__pfet_01v8")):
        w = cfg.um(getattr(cfg, key))
        if w < MIN_W_SC[model] - 1e-9:
            raise BeltError(f"{key} = {w:.3f} um is below the kit minimum W {MIN_W_SC[model]} um "
                            f"for {model} in areaid.standardc", cfg.path, lines.get(key))
    for key in ("std_n_length", "std_p_length"):
        l = cfg.um(getattr(cfg, key))
        if l < MIN_L_DEFAULT - 1e-9:
            raise BeltError(f"{key} = {l:.3f} um is below the kit minimum L {MIN_L_DEFAULT} um",
                            cfg.path, lines.get(key))


def report(cfg: Config) -> str:
    """What the config implies, and how each device model compares to the kit minimum."""
    ln, lp = cfg.um(cfg.std_n_length), cfg.um(cfg.std_p_length)
    wn, wp = cfg.um(cfg.std_n_width), cfg.um(cfg.std_p_width)
    out = [f"# Config check: {cfg.path}", "",
           f"lambda = {cfg.lam * 1e9:g} nm", f"L  = {ln:.3f} um (n), {lp:.3f} um (p)",
           f"Wn = {wn:.3f} um (std_n_width {cfg.std_n_width})",
           f"Wp = {wp:.3f} um (std_p_width {cfg.std_p_width})",
           f"p_n_ratio = {cfg.p_n_ratio:g}  (P width of a `=>` complement = N width x ratio)",
           f"weak_to_strong_ratio = {cfg.weak_to_strong_ratio:g}", "",
           "| model | default W um | min W um (areaid.sc) | default L um | min L um | verdict |",
           "|---|---|---|---|---|---|"]
    for model, minw in MIN_W_SC.items():
        is_p = "pfet" in model
        w, l = (wp, lp) if is_p else (wn, ln)
        minl = MIN_L.get(model, MIN_L_DEFAULT)
        if w < minw - 1e-9:
            verdict = "FAIL (W)"
        elif l < minl - 1e-9:
            verdict = f"L raised to {minl} (lvt P rule)" if model in MIN_L else "FAIL (L)"
        else:
            verdict = "ok"
        out.append(f"| {model} | {w:.3f} | {minw} | {l:.3f} | {minl} | {verdict} |")
    out += ["", f"Minimum W outside areaid.standardc: {MIN_W} um. nfet_01v8 with W < 0.42 um is "
            "written as sky130_fd_pr__special_nfet_01v8 (Magic's name inside areaid.standardc)."]
    return "\n".join(out) + "\n"
