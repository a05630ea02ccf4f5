# ----------------------------------------------------------------------------
# headroom.py  smallest vds - vdsat over the amplifiers' tails and mirrors
# ----------------------------------------------------------------------------
import os
import re
from pathlib import Path

from aros import logvalues, spicerun
from aros.logvalues import BenchError

BENCH = spicerun.ROOT / "benches" / "headroom.sp"
BALANCE_LIMIT = 0.2

# Devices are found by their gate and channel nets, not by name, because the
# extracted servo_core numbers its fingers afresh on every extraction.
# (group, cell, instance path in the bench, gate, channel nets)
DEVICES = [
    ("a1_tail",        "input_stage",  "xdut.xin",          "ib",        ("tail", "vdd")),
    ("a1_load",        "input_stage",  "xdut.xin",          "cm_mirror", ("mid_p", "vss")),
    ("a1_load",        "input_stage",  "xdut.xin",          "cm_mirror", ("mid_n", "vss")),
    ("a1_bleed",       "input_stage",  "xdut.xin",          "ib",        ("mid_p", "vdd")),
    ("a1_bleed",       "input_stage",  "xdut.xin",          "ib",        ("mid_n", "vdd")),
    ("a1_source",      "input_stage",  "xdut.xin",          "ib",        ("ao_p", "vdd")),
    ("a1_source",      "input_stage",  "xdut.xin",          "ib",        ("ao_n", "vdd")),
    ("a1_cm_tail",     "input_stage",  "xdut.xin",          "ib",        ("cm_tail", "vdd")),
    ("a2_tail",        "output_stage", "xdut.xout",         "ib",        ("tail", "vdd")),
    ("a2_sink",        "output_stage", "xdut.xout",         "cm_mirror", ("fold_p", "vss")),
    ("a2_sink",        "output_stage", "xdut.xout",         "cm_mirror", ("fold_n", "vss")),
    ("a2_top",         "output_stage", "xdut.xout",         "vtop",      ("mid_p", "vdd")),
    ("a2_top",         "output_stage", "xdut.xout",         "vtop",      ("mid_n", "vdd")),
    ("a2_cascode",     "output_stage", "xdut.xout",         "vcn",       ("mid_p", "fold_p")),
    ("a2_cascode",     "output_stage", "xdut.xout",         "vcn",       ("mid_n", "fold_n")),
    ("a2_source",      "output_stage", "xdut.xout",         "ib",        ("ao_p", "vdd")),
    ("a2_source",      "output_stage", "xdut.xout",         "ib",        ("ao_n", "vdd")),
    ("a2_cm_tail",     "output_stage", "xdut.xout",         "ib",        ("cm_tail", "vdd")),
    ("servo_tail",     "servo_core",   "xdut.xservo.xcore", "ib",        ("tail", "vdd")),
    ("servo_sink",     "servo_core",   "xdut.xservo.xcore", "cmctl",     ("da", "vss")),
    ("servo_sink",     "servo_core",   "xdut.xservo.xcore", "cmctl",     ("db", "vss")),
    ("servo_load",     "servo_core",   "xdut.xservo.xcore", "ib",        ("pla", "vdd")),
    ("servo_load",     "servo_core",   "xdut.xservo.xcore", "ib",        ("plb", "vdd")),
    ("servo_pcascode", "servo_core",   "xdut.xservo.xcore", "vbpc",      ("s1p", "pcp")),
    ("servo_pcascode", "servo_core",   "xdut.xservo.xcore", "vbpc",      ("s1n", "pcn")),
    ("servo_ncascode", "servo_core",   "xdut.xservo.xcore", "vbnc",      ("s1p", "ncp")),
    ("servo_ncascode", "servo_core",   "xdut.xservo.xcore", "vbnc",      ("s1n", "ncn")),
    ("servo_source",   "servo_core",   "xdut.xservo.xcore", "ib",        ("ao_p", "vdd")),
    ("servo_source",   "servo_core",   "xdut.xservo.xcore", "ib",        ("ao_n", "vdd")),
    ("servo_cm_tail",  "servo_core",   "xdut.xservo.xcore", "ib",        ("cmtail", "vdd")),
    ("servo_casref",   "servo_core",   "xdut.xservo.xcore", "vbnm",      ("vbpc", "vss")),
]
GROUPS = list(dict.fromkeys(group for group, *_ in DEVICES))

# The common-mode loops' tails are printed but left out of the smallest
# margin, because they carry no signal current.
PRINTED_ONLY = {"a1_cm_tail", "a2_cm_tail", "servo_cm_tail"}


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def transistors(text):
    """{cell: [(instance, drain, gate, source, model)]} for every kit MOSFET in each subcircuit."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, cell = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            cell = words[1].lower()
            cells[cell] = []
        elif head == ".ends":
            cell = None
        elif cell and head.startswith("x") and len(words) > 5 and re.search(r"fet", words[5], re.I):
            drain, gate, source = (word.lower() for word in words[1:4])
            cells[cell].append((head, drain, gate, source, words[5].lower()))
    return cells


def probes(cells):
    """[(group, ngspice device name)] for every listed device; a device that is not found is an error."""
    found = []
    for group, cell, path, gate, channel in DEVICES:
        if cell not in cells:
            raise BenchError(f"netlist has no subcircuit {cell}")
        matches = [(name, model) for name, drain, gate_net, source, model in cells[cell]
                   if gate_net == gate and {drain, source} == set(channel)]
        if not matches:
            raise BenchError(f"{cell} has no transistor with gate {gate} between {channel[0]} and {channel[1]}")
        found += [(group, f"m.{path}.{name}.m{model}") for name, model in matches]
    return found


def control_lines(devices):
    lines = []
    for index, (_, device) in enumerate(devices):
        lines += [f"let vds_{index} = abs(@{device}[vds])", f"let vdsat_{index} = abs(@{device}[vdsat])",
                  f"print vds_{index} vdsat_{index}"]
    return lines


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figures(devices, values):
    """Smallest margin per group and overall in mV, with the worst device's index in DEVICES order."""
    margins = {}
    for index, (group, device) in enumerate(devices):
        margin = values[f"vds_{index}"] - values[f"vdsat_{index}"]
        if group not in margins or margin < margins[group][0]:
            margins[group] = (margin, device)
    if set(margins) != set(GROUPS):
        raise BenchError(f"no figure for {', '.join(sorted(set(GROUPS) - set(margins)))}")
    worst = min((group for group in GROUPS if group not in PRINTED_ONLY), key=lambda group: margins[group][0])
    out = [(f"margin_{group}_mv", 1e3 * margins[group][0]) for group in GROUPS]
    return out + [("margin_mv", 1e3 * margins[worst][0]), ("worst_group", GROUPS.index(worst))], margins[worst][1]


def run(folder):
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not Path(netlist).is_file():
        raise BenchError("SIGNOFF_NETLIST is not a file: run this through the sign-off tool")
    devices = probes(transistors(Path(netlist).read_text()))
    log = spicerun.run(BENCH, "headroom", control=control_lines(devices))
    names = [f"{kind}_{index}" for index in range(len(devices)) for kind in ("vds", "vdsat")]
    values = logvalues.read(log, names + ["out_op"])
    if abs(values["out_op"]) > BALANCE_LIMIT:
        raise BenchError(f"operating point is {values['out_op']:.3f} V from balance, so the servo does not hold the offset")
    out, worst = figures(devices, values)
    print(f"worst device: {worst}")
    return out


if __name__ == "__main__":
    logvalues.main(run)
