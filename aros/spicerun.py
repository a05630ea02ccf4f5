# ----------------------------------------------------------------------------
# spicerun.py  run a bench deck inside a command bench
# ----------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

from aros.logvalues import BenchError

ROOT = Path(__file__).resolve().parent.parent
FAULTS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|Unable to open|Message: .*(failed|mismatched)|"
                    r"Too (few|many) parameters|^\s*\.?meas(ure)?\s+\w+\s+\S+.*failed!|^\s*\w+\s*=\s*failed\s*$", re.M)
INCLUDE = re.compile(r"(?im)^(\.include\s+)(\S+)")
PARAMS = re.compile(r"(?im)^\.param\s+(.*(?:\n\+.*)*)$")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


def without_params(body, names):
    """The deck's .param lines less the names given; a line left empty goes."""
    def strip(match):
        line = match[1].replace("\n+", " ")
        kept = [item[0] for item in ASSIGNMENT.finditer(line) if item[1].lower() not in names]
        return ".param " + " ".join(kept) if kept else ""

    return PARAMS.sub(strip, body)


def compose(deck, header, netlist, folder, params=None, control=()):
    """The deck with the run's models and cells, its includes made absolute, and the logic linked here.

    A later .param wins in ngspice, so the deck's own defaults of the header's
    parameters (vdd) are dropped, and params (name: value) replace the deck's.
    The control lines go just before the deck's last .endc.
    """
    deck = Path(deck)
    lines = deck.read_text().split("\n")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    fixed = {match[1].lower() for match in ASSIGNMENT.finditer(" ".join(PARAMS.findall(Path(header).read_text())))}
    params = params or {}
    body = without_params(body, fixed | {name.lower() for name in params})

    def absolute(match):
        path = Path(match[2].strip("\"'"))
        return match[1] + str(path if path.is_absolute() else (deck.parent / path).resolve())

    body = INCLUDE.sub(absolute, body)
    for include in INCLUDE.finditer(body):
        text = Path(include[2]).read_text()
        for target in re.findall(r'sim_args\s*=\s*\[\s*"([^"]+)"', text.replace("$ROOT", str(ROOT))):
            # ngspice lowers the case of this path, so the file is linked into the run folder
            link = folder / Path(target).name
            link.unlink(missing_ok=True)
            link.symlink_to(target)
            flat = folder / Path(include[2]).name
            flat.write_text(text.replace("$ROOT/build/rtl/", "./").replace(str(ROOT) + "/build/rtl/", "./"))
            body = body.replace(include[0], include[1] + flat.name)
    if control:
        ends = [match.start() for match in re.finditer(r"(?im)^\.endc\b", body)]
        if not ends:
            raise BenchError(f"{deck.name} has no .endc for its control lines")
        body = body[:ends[-1]] + "\n".join(control) + "\n" + body[ends[-1]:]
    assigned = [f".param {name}={value:.10g}" for name, value in params.items()]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *assigned, body])


def run(deck, name, params=None, control=()):
    """Run one deck in the sign-off run folder; return its log, or raise on any fault."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (folder.is_dir() and header and netlist):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set: run this through the sign-off tool")
    path = folder / f"{name}.sp"
    path.write_text(compose(deck, header, netlist, folder, params, control))
    return simulate(path, folder / f"{name}.log", name)


def simulate(path, log, name):
    """Run a composed deck in its own folder; return its log, or raise on any fault."""
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True, timeout=1800)
    log.write_text(done.stdout + done.stderr)
    faults = [match.group(0).strip() for match in FAULTS.finditer(done.stdout + done.stderr)]
    if done.returncode != 0 or faults:
        raise BenchError(f"{name}: ngspice failed ({faults[:2] or f'exit {done.returncode}'}); see {log}")
    return log
