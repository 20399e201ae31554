#!/usr/bin/env python3
"""Print an ngspice model header for one of the specification's corners.

Used by the sizing sweeps (make tables) and by hand work outside signoff.  It loads the
same SKY130 'combined' model files, in the same order, that signoff loads for a bench.
Usage: header.py CORNER [--mc]   (CORNER: tt, ss_cold, ff_hot)
"""
import os
import sys

CORNERS = {
    # name: (process, vdd, temp, res/cap)
    "tt": ("tt", 1.8, 27, "typical"),
    "ss_cold": ("ss", 1.5, 0, "high"),
    "ff_hot": ("ff", 1.98, 70, "low"),
}


def header(corner, mismatch=False):
    if corner not in CORNERS:
        raise SystemExit(f"header.py: unknown corner {corner!r}; one of {sorted(CORNERS)}")
    proc, vdd, temp, rc = CORNERS[corner]
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("header.py: PDK_ROOT is not set")
    comb = f"{root}/sky130A/libs.tech/combined"
    if not os.path.isdir(comb):
        raise SystemExit(f"header.py: no model folder {comb}")
    pr = "nom" if rc == "typical" else rc
    rcname = "res_typical__cap_typical" if rc == "typical" else f"res_{rc}__cap_{rc}"
    lines = [f"* {corner}: {proc}, {vdd} V, {temp} C, res/cap {rc}",
             f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for f in (f"parameters_fet_{proc}", f"parameters_res_{pr}", f"parameters_cap_{pr}",
              "models_global", "models_fet", "models_bjt", "models_diodes",
              "models_resistors", "models_capacitors"):
        lines.append(f".include {comb}/continuous/{f}.spice")
    lines += [f".include {comb}/corners/{proc}.spice",
              f".include {comb}/corners/{proc}/specialized_cells.spice",
              f".include {comb}/rescap/{rcname}.spice",
              f".include {comb}/rescap/{rcname}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    if len(args) != 1:
        raise SystemExit(__doc__)
    sys.stdout.write(header(args[0], "--mc" in sys.argv))
