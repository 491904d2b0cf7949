# Conversion figures of the LO-running benches: the fit and the one-bin DFT
#
# A constant, a cosine and a sine at exactly the IF, and a decaying exponential with the pole's time
# constant, are fitted by least squares to each differential output from FIT_START to the end of
# the record, on a uniform grid that the record is interpolated onto, so that the transient's
# uneven steps weigh nothing. The amplitude over the EMF amplitude is the conversion gain. The
# second method is a one-bin DFT over exactly one IF period from DFT_START.

import math
import os
import sys
from pathlib import Path

import numpy as np

from surfbaseband.measure import ota
from surfbaseband.measure.ota import MeasureError

IF_HZ = 200e3
EMF = 1e-3  # V, amplitude of the RF tone's EMF
FIT_START = 0.8e-6
DFT_START = 1.4e-6
GRID = 1e-9  # s
# The shortest record the architecture allows is 2.0 us fitted from 0.8 us, the first of its cuts;
# a fit over less than FIT_LEAST_SPAN is refused.
FIT_LEAST_SPAN = 1.0e-6
RECORD = "conv.txt"  # time, I output, time, Q output (wrdata of two real vectors)
POLE = "pole.txt"  # tau_s, written by the ideal-switch deck


def read_record(path):
    """Time and the two differential outputs of a wrdata file of two real vectors."""
    time, found = ota.read_real_wrdata(path, ("I output", "Q output"))
    return time, found["I output"], found["Q output"]

def uniform(time, values, start, stop=None, step=GRID):
    """The record from start to stop interpolated onto a uniform grid."""
    stop = time[-1] if stop is None else stop
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"the record from {time[0]:g} to {time[-1]:g} s does not hold "
                           f"{start:g} to {stop:g} s")
    count = int(math.floor((stop - start) / step + 1e-9)) + 1
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, values)


def fit(time, values, tau, freq=IF_HZ, start=FIT_START):
    """Amplitude and phase (radians, of cos(2 pi f t + phase)) from the four-term fit."""
    if not tau > 0 or not math.isfinite(tau):
        raise MeasureError(f"the pole's time constant {tau!r} is not a positive number")
    if time[-1] - start < FIT_LEAST_SPAN * (1 - 1e-9):
        raise MeasureError(f"the record ends at {time[-1]:g} s, less than {FIT_LEAST_SPAN:g} s "
                           f"after the fit's start at {start:g} s")
    grid, samples = uniform(time, values, start)
    omega = 2 * math.pi * freq
    basis = np.vstack([np.ones_like(grid), np.cos(omega * grid), np.sin(omega * grid),
                       np.exp(-(grid - start) / tau)]).T
    (_, a, b, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return math.hypot(a, b), math.atan2(-b, a)


def dft(time, values, freq=IF_HZ, start=DFT_START):
    """Amplitude and phase from a one-bin DFT over exactly one IF period from start."""
    period = 1.0 / freq
    grid, samples = uniform(time, values, start, start + period)
    grid, samples = grid[:-1], samples[:-1]  # one whole period, its end left out
    omega = 2 * math.pi * freq
    bin_value = 2.0 / len(grid) * np.sum(samples * np.exp(-1j * omega * grid))
    return abs(bin_value), math.atan2(bin_value.imag, bin_value.real)


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


def read_tau(path):
    return ota.read_assignments(path, ("tau_s",))["tau_s"]


def figures(time, out_i, out_q, tau, emf=EMF):
    amp_i, phase_i = fit(time, out_i, tau)
    amp_q, phase_q = fit(time, out_q, tau)
    if amp_i <= 0 or amp_q <= 0:
        raise MeasureError("an output has no IF component")
    gain_i = 20 * math.log10(amp_i / emf)
    gain_q = 20 * math.log10(amp_q / emf)
    lead = wrap_deg(math.degrees(phase_q - phase_i))
    return [("gain_db", gain_i), ("gain_db", gain_q), ("gain_i_db", gain_i), ("gain_q_db", gain_q),
            ("iq_gain_db", gain_i - gain_q), ("q_lead_deg", lead)]


def block_tau(folder, poles=None, corner=None):
    """The decaying term's time constant: 1/(2 pi) over the sizing's pole at the held code, which
    lies within 3.3 % of the ac bench's -3 dB point at the five corners (row
    hand_bandwidth_corners)."""
    from surfbaseband.measure import block
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasureError("SIGNOFF_CORNER is not set")
    pole = block.read_poles(poles or block.POLES, corner, block.read_code(folder))
    return 1.0 / (2 * math.pi * pole)


LOG = "tempco.log"  # ngspice's output, where the command bench writes it


def measure_conv(folder, poles=None, corner=None):
    time, out_i, out_q = read_record(Path(folder) / RECORD)
    found = figures(time, out_i, out_q, block_tau(folder, poles, corner))
    return found + [("tran_cpu_s", ota.transient_seconds(Path(folder) / LOG))], []


def measure_ideal(folder):
    """The ideal-switch acceptance: the I output's gain by the fit and by the DFT."""
    time, out_i, _ = read_record(Path(folder) / RECORD)
    tau = read_tau(Path(folder) / POLE)
    amp_fit, phase_fit = fit(time, out_i, tau)
    amp_dft, phase_dft = dft(time, out_i)
    return [("gain_db", 20 * math.log10(amp_fit / EMF)),
            ("dft_gain_db", 20 * math.log10(amp_dft / EMF)),
            ("dft_phase_error_deg", wrap_deg(math.degrees(phase_dft - phase_fit)))], []


MEASURES = {"conv": measure_conv, "ideal": measure_ideal}


def main(argv=None):
    return ota.command_line("conv", MEASURES, argv)


if __name__ == "__main__":
    sys.exit(main())
