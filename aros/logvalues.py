# ----------------------------------------------------------------------------
# logvalues.py  figures printed by an ngspice run
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# A .meas line may carry its window or crossing after the value
LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s+(?:from|at|targ)=\s*{NUMBER}(?:\s+(?:to|trig)=\s*{NUMBER})?)?\s*$")


class BenchError(RuntimeError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set: run this through the sign-off tool")
    return Path(folder)


def read(path, names):
    """The last value printed under each name; a missing or unparsed name is an error."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no log at {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{path.name} lacks {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_table(path, columns):
    """The numbers that wrdata wrote, with exactly the columns expected."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no data at {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns:
        raise BenchError(f"{path.name} has {data.shape[1]} columns, not {columns}")
    return data


def main(measure):
    """Run a post step: print its figures, or say why not and exit 1."""
    try:
        for name, value in measure(run_folder()):
            print(f"{name} = {value:.6g}")
    except (BenchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
