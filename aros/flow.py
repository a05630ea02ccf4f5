# ----------------------------------------------------------------------------
# flow.py  chop_clock through the stock OpenROAD flow
# ----------------------------------------------------------------------------
import json
import os
import re
import subprocess
from pathlib import Path

from aros import logvalues
from aros.logvalues import BenchError
from aros.spicerun import ROOT

CONFIG = ROOT / "flow" / "chop_clock.mk"
REPORT = ROOT / "flow" / "report.tcl"
CORNERS = ("slow", "fast")
KINDS = ("setup", "hold", "power")
DERATE = ("set_timing_derate -early 0.95", "set_timing_derate -late 1.05")
TIMEOUT = 3600

NUMBER = logvalues.NUMBER
SECTION = re.compile(r"^section (\w+)(?: (\w+))?$")
SLACK_ROW = re.compile(rf"^(\S+)\s+({NUMBER})$")
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%$")


# ----------------------------------------------------------------------------
# Report reading
# ----------------------------------------------------------------------------
def sections(text):
    """The report's lines under each 'section CORNER KIND' header, up to 'section end'."""
    found, current, ended = {}, None, False
    for line in text.splitlines():
        match = SECTION.match(line.strip())
        if match and match[1] == "end" and match[2] is None:
            ended = True
            current = None
        elif match and match[2] in KINDS:
            if (match[1], match[2]) in found:
                raise BenchError(f"section {match[1]} {match[2]} appears twice")
            current = (match[1], match[2])
            found[current] = []
        elif current:
            found[current].append(line.strip())
    if not ended:
        raise BenchError("the timing report stops before its end")
    missing = [f"{corner} {kind}" for corner in CORNERS for kind in KINDS if (corner, kind) not in found]
    if missing:
        raise BenchError(f"the timing report lacks {', '.join(missing)}")
    return found


def worst_slack(lines):
    """The smallest slack over the path groups of one slack_only table."""
    try:
        start = next(i for i, line in enumerate(lines) if line and set(line) == {"-"}) + 1
    except StopIteration:
        raise BenchError("slack table has no rule under its header") from None
    slacks = []
    for line in lines[start:]:
        if not line:
            break
        match = SLACK_ROW.match(line)
        if not match:
            raise BenchError(f"unparsed slack row: {line!r}")
        slacks.append(float(match[2]))
    if not slacks:
        raise BenchError("slack table has no path group")
    return min(slacks)


def total_power(lines):
    """Total power in watts from one report_power table."""
    totals = [match for match in map(POWER_TOTAL.match, lines) if match]
    if len(totals) != 1:
        raise BenchError(f"power table has {len(totals)} total rows, not one")
    return float(totals[0][4])


def route_violations(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no detailed-route metrics at {path}")
    try:
        value = json.loads(path.read_text())["detailedroute__route__drc_errors"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise BenchError(f"{path.name} holds no detailedroute__route__drc_errors") from None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise BenchError(f"{path.name} gives {value!r} route violations")
    return value


def figures(report, route_json):
    found = sections(report)
    return [("setup_slack_ns", min(worst_slack(found[corner, "setup"]) for corner in CORNERS)),
            ("hold_slack_ns", min(worst_slack(found[corner, "hold"]) for corner in CORNERS)),
            ("route_violations", route_violations(route_json)),
            ("power_uw", 1e6 * max(total_power(found[corner, "power"]) for corner in CORNERS))]


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def make(folder, *arguments):
    """One make call into the flow, logged in the run folder; return its output."""
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    # A make above this one must not hand its job server or flags to the flow
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", *arguments]
    try:
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"make {' '.join(arguments)} ran past {TIMEOUT} s") from None
    log = folder / f"flow_{arguments[0] if arguments else 'all'}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"make {' '.join(arguments)} failed with exit {done.returncode}; see {log}")
    return done.stdout


def run(folder):
    folder = folder.resolve()
    make(folder)
    results = folder / "results" / "sky130hd" / "chop_clock" / "base"
    constraints = results / "6_final.sdc"
    if not constraints.is_file():
        raise BenchError(f"the flow wrote no {constraints.name}")
    lost = [line for line in DERATE if not re.search(re.escape(line) + r"0*\s*$", constraints.read_text(), re.M)]
    if lost:
        raise BenchError(f"{constraints.name} lacks {'; '.join(lost)}")
    report = make(folder, "run", f"RUN_SCRIPT={REPORT}")
    (folder / "timing.rpt").write_text(report)
    return figures(report, folder / "logs" / "sky130hd" / "chop_clock" / "base" / "5_2_route.json")


if __name__ == "__main__":
    logvalues.main(run)
