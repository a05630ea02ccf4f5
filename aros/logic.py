# ----------------------------------------------------------------------------
# logic.py  chop_clock testbench and reset test in Icarus
# ----------------------------------------------------------------------------
import re
import subprocess

from aros import logvalues
from aros.logvalues import BenchError
from aros.spicerun import ROOT

DESIGN = ROOT / "rtl" / "chop_clock.sv"
BENCHES = [("chop_clock_tb", "failures"), ("chop_clock_reset_tb", "reset_unknowns")]
COUNT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TIMEOUT = 600


def count(text, name):
    """The one count that a testbench printed under name, at the end of its run."""
    values = [match[2] for match in map(COUNT.match, text.splitlines()) if match and match[1] == name]
    if len(values) != 1:
        raise BenchError(f"{name} printed {len(values)} times, not once")
    if not values[0].isdigit():
        raise BenchError(f"{name} = {values[0]} is not a count")
    if "$finish called" not in text.split(f"{name} = ", 1)[1]:
        raise BenchError(f"the bench printed {name} but did not reach its $finish")
    return int(values[0])


def call(command, **options):
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, **options)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {TIMEOUT} s") from None


def simulate(folder, top):
    """Compile one testbench with the design and run it; return its output."""
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    build = call(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top, str(ROOT / "tb" / f"{top}.sv"), str(DESIGN)])
    if build.returncode != 0:
        log.write_text(build.stdout + build.stderr)
        raise BenchError(f"{top} does not compile (exit {build.returncode}); see {log}")
    done = call(["vvp", "-n", image.name], cwd=folder)
    log.write_text(build.stdout + build.stderr + done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{top} stopped with exit {done.returncode}; see {log}")
    return done.stdout


def run(folder):
    return [(name, count(simulate(folder, top), name)) for top, name in BENCHES]


if __name__ == "__main__":
    logvalues.main(run)
