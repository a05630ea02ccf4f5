# ----------------------------------------------------------------------------
# noise.py  largest noise contributors at 20 kHz from a .noise summary
# ----------------------------------------------------------------------------
import re
from pathlib import Path

from aros import logvalues
from aros.logvalues import BenchError

RANKED = 5
# The generators' powers must add up to the total output noise power
TOTAL_TOLERANCE = 0.01
LINE = re.compile(rf"^\s*(\S+)\s*=\s*({logvalues.NUMBER})\s*$")
KIT_MODEL = re.compile(r"\.[a-z]sky130_fd_pr__\w+$")


def densities(path):
    """{vector: value} from a print of every vector of a one-point noise run."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no noise summary at {path}")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise BenchError(f"{path.name}: unparsed line {line.strip()!r}")
        values[match[1].lower()] = float(match[2])
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise BenchError(f"{path.name} lacks {name}")
    return values


def device_totals(values):
    """{device: output density}: each generator vector that no longer vector names as its parent."""
    names = [name for name in values if name.startswith("onoise") and name != "onoise_spectrum"]
    parents = set(names)
    totals = {}
    for name in names:
        if any(name.startswith(parent) and name[len(parent)] in "._" for parent in parents if len(parent) < len(name)):
            continue
        device = KIT_MODEL.sub("", re.sub(r"^onoise[._]", "", name))
        totals[device] = values[name]
    if not totals:
        raise BenchError("noise summary holds no device generators")
    return totals


def ranked(values, count=RANKED):
    """[(device, input-referred nV/rtHz, share of the output power in %)], largest first."""
    total, referred = values["onoise_spectrum"], values["inoise_spectrum"]
    if not (total > 0 and referred > 0):
        raise BenchError(f"noise densities must be positive, got {total} and {referred}")
    totals = device_totals(values)
    power = sum(value ** 2 for value in totals.values())
    if abs(power / total ** 2 - 1) > TOTAL_TOLERANCE:
        raise BenchError(f"device generators give {100 * power / total ** 2:.1f} % of the output noise power")
    gain = total / referred
    order = sorted(totals, key=totals.get, reverse=True)[:count]
    return [(device, 1e9 * totals[device] / gain, 100 * totals[device] ** 2 / total ** 2) for device in order]


def run(folder):
    values = densities(folder / "noise_20k")
    out = []
    for rank, (device, nv, share) in enumerate(ranked(values), 1):
        print(f"contributor {rank}: {device}, {nv:.2f} nV/rtHz, {share:.1f} % of the output noise power")
        out += [(f"top{rank}_nv_20k", nv), (f"top{rank}_pct_20k", share)]
    return out


if __name__ == "__main__":
    logvalues.main(run)
