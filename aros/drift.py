# ----------------------------------------------------------------------------
# drift.py  transistor channel's 5 to 50 kHz gain over temperature
# ----------------------------------------------------------------------------
from aros import logvalues, measure
from aros.logvalues import BenchError

BAND = (5e3, 50e3)
TAGS = ("cold", "room", "hot")
BALANCE_LIMIT = 0.2

# The junction of res_xhigh_po and res_high_po in R2 sits near vref; a false
# operating point of the kit's res_xhigh_po puts it far outside the supply
NODE_RANGE = (0.0, 2.0)


def operating_points(values):
    """Fail unless every temperature's operating point is balanced and R2's junctions sit inside the supply."""
    for tag in TAGS:
        if abs(values[f"out_op_{tag}"]) > BALANCE_LIMIT:
            raise BenchError(f"{tag} operating point is {values[f'out_op_{tag}']:.3f} V from balance")
        for side in ("p", "n"):
            node = values[f"r2x_{side}_{tag}"]
            if not NODE_RANGE[0] <= node <= NODE_RANGE[1]:
                raise BenchError(f"R2 junction ({side}) reads {node:g} V at the {tag} point")


def changes(freq, cold, room, hot):
    """Signed gain change of the cold and hot runs against 25 C, each the largest by size in band."""
    return (measure.band_gain_error_pct(freq, cold, freq, room, BAND),
            measure.band_gain_error_pct(freq, hot, freq, room, BAND))


def run(folder):
    names = [f"{name}_{tag}" for tag in TAGS for name in ("out_op", "r2x_p", "r2x_n")]
    operating_points(logvalues.read(folder / "run.log", names))
    responses = {}
    for tag in TAGS:
        data = logvalues.read_table(folder / f"drift_{tag}", 3)
        responses[tag] = (data[:, 0], data[:, 1] + 1j * data[:, 2])
    freq = responses["room"][0]
    for tag in ("cold", "hot"):
        if responses[tag][0].shape != freq.shape or (responses[tag][0] != freq).any():
            raise BenchError(f"the {tag} sweep has other frequencies than the 25 C one")
    cold, hot = changes(freq, responses["cold"][1], responses["room"][1], responses["hot"][1])
    worst = cold if abs(cold) >= abs(hot) else hot
    return [("gain_drift_pct", worst), ("cold_pct", cold), ("hot_pct", hot)]


if __name__ == "__main__":
    logvalues.main(run)
