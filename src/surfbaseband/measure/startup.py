# Start-up of the block: the period-averaged outputs against the reference run's final values
#
# Both records hold, per time point, the I and Q differential outputs, the I and Q output common
# modes, VCM and EN. The reference run has EN high from the start; its final values are the means
# over its last REFERENCE_PERIODS LO periods. The start-up run's signals are averaged over one LO
# period at each point of a uniform grid. settle_us is the last time after EN crosses half its
# final level at which a differential output lies more than TOLERANCE of its final value from it,
# or an output common mode more than TOLERANCE of VCM from its own final value.

import math
import sys
from pathlib import Path

import numpy as np

from surfbaseband.measure import ota
from surfbaseband.measure.ota import MeasureError

LO_HZ = 91.5e6
TOLERANCE = 0.01
REFERENCE_PERIODS = 10
GRID_PER_PERIOD = 50
REFERENCE = "reference.txt"
START = "start.txt"
SIGNALS = ("out_i", "out_q", "cm_i", "cm_q", "vcm", "en")


def read_record(path):
    """Time and the six signals of a wrdata file of six real vectors."""
    return ota.read_real_wrdata(path, SIGNALS)

def averaged(time, values, period):
    """Grid times and the mean over the period that ends at each of them."""
    step = period / GRID_PER_PERIOD
    count = int(math.floor((time[-1] - time[0]) / step + 1e-9)) + 1
    grid = time[0] + step * np.arange(count)
    samples = np.interp(grid, time, values)
    if count <= GRID_PER_PERIOD:
        raise MeasureError(f"the record of {time[-1] - time[0]:g} s is shorter than one LO period")
    window = np.ones(GRID_PER_PERIOD) / GRID_PER_PERIOD
    return grid[GRID_PER_PERIOD - 1:], np.convolve(samples, window, mode="valid")


def finals(time, signals, period):
    """Means over the last REFERENCE_PERIODS LO periods of the reference run."""
    span = REFERENCE_PERIODS * period
    if time[-1] - time[0] < span:
        raise MeasureError(f"the reference of {time[-1] - time[0]:g} s is shorter than "
                           f"{REFERENCE_PERIODS} LO periods")
    step = period / GRID_PER_PERIOD
    grid = time[-1] - span + step * (np.arange(REFERENCE_PERIODS * GRID_PER_PERIOD) + 0.5)
    return {name: float(np.mean(np.interp(grid, time, values))) for name, values in signals.items()}


def enable_time(time, en):
    """First time EN reaches half of its final level."""
    half = 0.5 * en[-1]
    if not half > 0:
        raise MeasureError("EN does not rise")
    above = np.nonzero(en >= half)[0]
    if above[0] == 0:
        raise MeasureError("EN is already high at the start of the start-up run")
    index = above[0]
    fraction = (half - en[index - 1]) / (en[index] - en[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def settle(reference, start, period=1.0 / LO_HZ, tolerance=TOLERANCE):
    """settle_us and the signal that settles last."""
    ref_time, ref = reference
    time, signals = start
    final = finals(ref_time, ref, period)
    t_en = enable_time(time, signals["en"])
    limits = {"out_i": tolerance * abs(final["out_i"]), "out_q": tolerance * abs(final["out_q"]),
              "cm_i": tolerance * final["vcm"], "cm_q": tolerance * final["vcm"]}
    if any(not limit > 0 for limit in limits.values()):
        raise MeasureError(f"a final value of zero leaves no tolerance: {final}")
    latest, which = None, None
    for name, limit in limits.items():
        grid, mean = averaged(time, signals[name], period)
        outside = np.abs(mean - final[name]) > limit
        if outside[-1]:
            raise MeasureError(f"{name} is still more than {tolerance:.0%} from its final value "
                               f"at the end of the record, {grid[-1]:g} s")
        indices = np.nonzero(outside)[0]
        last = grid[indices[-1]] if len(indices) else grid[0]
        if latest is None or last > latest:
            latest, which = last, name
    return (latest - t_en) * 1e6, which


LOG = "tempco.log"  # ngspice's output, where the command bench writes it


def measure_startup(folder):
    reference = read_record(Path(folder) / REFERENCE)
    start = read_record(Path(folder) / START)
    settle_us, which = settle(reference, start)
    cost = ota.transient_seconds(Path(folder) / LOG)
    return [("settle_us", settle_us), ("tran_cpu_s", cost)], [f"* the last to settle: {which}"]


MEASURES = {"startup": measure_startup}


def main(argv=None):
    return ota.command_line("startup", MEASURES, argv)


if __name__ == "__main__":
    sys.exit(main())
