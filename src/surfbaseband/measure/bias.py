# Bias bench figures

import sys
from pathlib import Path

import numpy as np

from surfbaseband.measure.ota import (MeasureError, command_line, read_assignments,
                                      read_devices, read_lines, number)

DUT_PREFIX = "m.xdut."
# switches, start-up and boost devices are not meant to be saturated
SKIPPED_PREFIXES = ("xsw", "xst", "xbo")
SIGNALS = ("vcm", "vg", "cmi", "cmq")
REFERENCE_NAMES = SIGNALS + ("en_s",)
CASES = ("en", "vcm_high", "vcm_low", "vg_high", "vg_low")
BAND = 0.01


# operating point

def skipped(name):
    return any(part.startswith(SKIPPED_PREFIXES) for part in name[2:].split("."))


def measure_op(folder):
    devices = [(name, values) for name, values in read_devices(Path(folder) / "devices.txt")
               if name.startswith(DUT_PREFIX)]
    judged = [(name, abs(values["vds"]) - abs(values["vdsat"])) for name, values in devices if not skipped(name)]
    if not judged:
        raise MeasureError(f"no device under {DUT_PREFIX} left to judge after skipping {len(devices)}")

    name, margin = min(judged, key=lambda item: item[1])
    figures = [("vds_margin_mv", 1e3 * margin), ("devices", len(judged)), ("skipped", len(devices) - len(judged))]
    return figures, [f"least vds - vdsat at {name}: {1e3 * margin:.1f} mV"]


# start-up readers

def read_reference(path):
    """Operating point values and the enable time, as the deck printed them."""
    values = read_assignments(path, REFERENCE_NAMES)
    for name in SIGNALS:
        if values[name] == 0:
            raise MeasureError(f"{path}: {name} is zero, so it has no 1 % band")
    return values


def read_record(path):
    """Time and the four signals of one transient, written by wrdata with its header."""
    lines = read_lines(path)

    # check the header, where ngspice names a node voltage v(node)
    names = [word[2:-1] if word.startswith("v(") and word.endswith(")") else word for word in lines[0].split()]
    if names != ["time", *SIGNALS]:
        raise MeasureError(f"{path}:1: header {lines[0].strip()!r}, expected time {' '.join(SIGNALS)}")

    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 1 + len(SIGNALS):
            raise MeasureError(f"{path}:{line_number}: {len(words)} columns, expected {1 + len(SIGNALS)}")
        rows.append([number(word, path, line_number) for word in words])
    if not rows:
        raise MeasureError(f"{path}: no rows")

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return table[:, 0], dict(zip(SIGNALS, table[:, 1:].T))


# settling

def settling(time, signal, reference, en_s):
    """Last time from en_s on at which the signal is outside its band, less en_s, or None when
    the last sample is still outside."""
    after = time >= en_s
    outside = np.nonzero(after & (np.abs(signal - reference) > BAND * abs(reference)))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(time) - 1:
        return None
    return float(time[outside[-1]] - en_s)


def measure_start(folder):
    folder = Path(folder)
    reference = read_reference(folder / "reference.txt")
    en_s = reference["en_s"]

    figures, worst = [], None
    for case in CASES:
        path = folder / f"start_{case}.txt"
        time, signals = read_record(path)
        if time[-1] < en_s:
            raise MeasureError(f"{path}: record ends at {time[-1]:g} s, before the enable at {en_s:g} s")

        # take the slowest signal of the case
        slowest = None
        for signal in SIGNALS:
            value = settling(time, signals[signal], reference[signal], en_s)
            if value is None:
                raise MeasureError(f"{path}: case {case}, {signal} ends at {signals[signal][-1]:.6g}, "
                                   f"outside 1 % of its reference {reference[signal]:.6g}")
            if slowest is None or value > slowest[0]:
                slowest = (value, signal)
        figures.append((f"settle_{case}_us", 1e6 * slowest[0]))
        if worst is None or slowest[0] > worst[0]:
            worst = (*slowest, case)

    value, signal, case = worst
    figures.append(("settle_us", 1e6 * value))
    return figures, [f"slowest to settle: {signal} in case {case}, {1e6 * value:.4g} us"]


# command line

MEASURES = {"op": measure_op, "start": measure_start}


def main(argv=None):
    return command_line("bias", MEASURES, argv)


if __name__ == "__main__":
    sys.exit(main())
