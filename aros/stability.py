# ----------------------------------------------------------------------------
# stability.py  phase margins from the stability bench's injections
# ----------------------------------------------------------------------------
import numpy as np

from aros import logvalues, measure
from aros.logvalues import BenchError

# Figure name, probe, mode
LOOPS = (
    ("pm_input_diff_deg", "in", "dm"),
    ("pm_input_cm_deg", "in", "cm"),
    ("pm_output_diff_deg", "out", "dm"),
    ("pm_output_cm_deg", "out", "cm"),
    ("pm_servo_loop_deg", "srv", "dm"),
    ("pm_servo_amp_deg", "amp", "dm"),
    ("pm_servo_cm_deg", "amp", "cm"),
)
# Operating points, test offset in millivolts
OFFSETS_MV = (0, 10)
# A negative loop starts near 0 degrees and a positive one near 180
DC_PHASE_LIMIT = 90.0


def read_columns(path, count):
    """Frequency and `count` complex columns written by wrdata with wr_singlescale."""
    data = logvalues.read_table(path, 1 + 2 * count)
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def loop_gain(voltage_run, current_run, mode):
    """Tian's loop gain from one voltage and one current injection of a differential pair."""
    freq, (drive_p, drive_n, load_p, load_n) = voltage_run
    freq_i, (source_p, source_n) = current_run
    if freq.shape != freq_i.shape or not np.allclose(freq, freq_i):
        raise BenchError("the two injections were swept over different frequencies")
    sign = -1 if mode == "dm" else 1
    voltage_ratio = -(drive_p + sign * drive_n) / (load_p + sign * load_n)
    # Current into the load side of each break; one unit injected per side
    into_load = -(source_p + sign * source_n) / 2
    current_ratio = (1 - into_load) / into_load
    return freq, measure.middlebrook(voltage_ratio, current_ratio)


def worst_point(points):
    """The (margin, unity) pair with the lower margin among the operating points, each given as
    (offset_mv, margin, dc_phase, unity). A positive loop at any point is an error."""
    points = list(points)
    if not points:
        raise BenchError("no operating point to judge")
    for offset_mv, margin, dc_phase, unity in points:
        if abs(dc_phase) > DC_PHASE_LIMIT:
            raise BenchError(f"loop gain at {offset_mv} mV has {dc_phase:.0f} deg at DC, so the loop is positive")
    margin = measure.worst(point[1] for point in points)
    unity = next(point[3] for point in points if point[1] == margin)
    return margin, unity


def margins(folder):
    out = []
    for name, probe, mode in LOOPS:
        points = []
        for offset_mv in OFFSETS_MV:
            voltage_run = read_columns(folder / f"stab_{probe}_{mode}_v_{offset_mv}", 4)
            current_run = read_columns(folder / f"stab_{probe}_{mode}_i_{offset_mv}", 2)
            freq, loop = loop_gain(voltage_run, current_run, mode)
            points.append((offset_mv, *measure.loop_margin(freq, loop)))
        try:
            margin, unity = worst_point(points)
        except BenchError as error:
            raise BenchError(f"{name}: {error}") from None
        out += [(name, margin), (name.replace("pm_", "ugf_").replace("_deg", "_hz"), unity)]
    return out


if __name__ == "__main__":
    logvalues.main(margins)
