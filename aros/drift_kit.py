# ----------------------------------------------------------------------------
# drift_kit.py  drift bench on the kit's own ngspice library
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aros import drift, spicerun
from aros.logvalues import BenchError

ROOT = spicerun.ROOT
DECK = ROOT / "benches" / "drift.sp"
CELLS = ("bias", "input_stage", "output_stage", "servo_core", "pole_zero")
LIMIT_PCT = 2.0

# The sign-off corners: process, supply, temperature, resistors and capacitors
CORNERS = {
    "tt":      ("tt", 1.80,  25, "typical"),
    "ss_cold": ("ss", 1.62, -40, "high"),
    "ff_hot":  ("ff", 1.98, 125, "low"),
}


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(root) / "sky130A" / "libs.tech" / "ngspice"
    if not (folder / "sky130.lib.spice").is_file():
        raise BenchError(f"no ngspice library in {folder}")
    return folder


def header(corner, kit):
    """The corner's model files as the kit's library sections include them."""
    try:
        process, vdd, temp, rescap = CORNERS[corner]
    except KeyError:
        raise BenchError(f"unknown corner {corner}") from None
    rc = f"res_{rescap}__cap_{rescap}"
    return "\n".join([
        ".param mc_mm_switch=0",
        ".param mc_pr_switch=0",
        f'.include "{kit}/corners/{process}.spice"',
        f'.include "{kit}/r+c/{rc}.spice"',
        f'.include "{kit}/r+c/{rc}__lin.spice"',
        f'.include "{kit}/corners/{process}/specialized_cells.spice"',
        f".temp {temp}",
        f".param vdd={vdd}",
        "",
    ])


def cells(netlists):
    """The leaves' schematic netlists as subcircuits, without their .end lines."""
    parts = []
    for cell in CELLS:
        path = Path(netlists) / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"no netlist {path}: run make netlists")
        text = re.sub(r"(?m)^\*\*\.(subckt|ends)", r".\1", path.read_text())
        if not re.search(rf"(?m)^\.subckt {cell}\b", text):
            raise BenchError(f"{path} holds no subcircuit {cell}")
        parts.append(re.sub(r"(?m)^\.end\s*$", "", text))
    return "\n".join(parts)


def run(corner, folder, netlists):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # The kit's models need the HSPICE compatibility mode
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "header.spice").write_text(header(corner, kit_folder()))
    (folder / "cells.spice").write_text(cells(netlists))
    deck = folder / "run.sp"
    deck.write_text(spicerun.compose(DECK, folder / "header.spice", folder / "cells.spice", folder))
    spicerun.simulate(deck, folder / "run.log", corner)
    return dict(drift.run(folder))


def main(argv=None):
    parser = argparse.ArgumentParser(description="drift bench on the kit's ngspice library")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "drift_kit")
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "netlist")
    args = parser.parse_args(argv)

    def one(corner):
        try:
            return corner, run(corner, args.out / corner, args.netlists), None
        except (BenchError, ValueError, OSError) as error:
            return corner, None, error

    status = 0
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        for corner, figures, error in pool.map(one, CORNERS):
            if error:
                print(f"{corner}: error: {error}")
                status = 1
                continue
            worst = figures["gain_drift_pct"]
            verdict = "met" if abs(worst) <= LIMIT_PCT else "missed"
            print(f"{corner}: gain_drift_pct = {worst:.4g} (cold {figures['cold_pct']:.4g}, hot {figures['hot_pct']:.4g}), "
                  f"{verdict} against +-{LIMIT_PCT:g} %")
            status |= verdict != "met"
    return status


if __name__ == "__main__":
    sys.exit(main())
