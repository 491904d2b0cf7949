# Amplifier bench figures

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

AMPLIFIER_PREFIX = "m.xdut."
NETWORK_NAMES = ("rf_ohm", "cf_farad")
LOOP_FILES = {
    "dm": ("loop_dm_v.txt", "loop_dm_i.txt"),
    "cm": ("loop_cm_v.txt", "loop_cm_i.txt"),
}
LOOP_VECTORS = 6  # v(lp) v(ln) v(rp) v(rn) i(vzp) i(vzn)
INJECTED_A = 2.0  # both halves at 1 A, as a difference or as a sum
REFERENCE_HZ = 10e3
FLAT_HZ = 30e3
FLAT_DB = 0.1
SPOT_HZ = 1e6
OPEN_FILE = "open_dm.txt"  # v(lp)-v(ln) and v(inp)-v(inn) of the differential voltage run
# gain-bandwidth read as |A| f well above the dominant pole and below the second
GBW_HZ = 5e6
# half power, which a single pole reaches exactly at its corner
HALF_POWER_DB = 10 * math.log10(2)
PROBE_TOLERANCE = 1e-4


class MeasureError(Exception):
    pass


# readers

def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().rstrip().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")
    return lines


def number(word, path, line_number):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{path}:{line_number}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{line_number}: {word!r} is not a finite number")
    return value


def read_wrdata(path, vectors):
    """Frequencies and complex vectors of a wrdata file, three columns per vector."""
    rows = []
    for line_number, line in enumerate(read_lines(path), 1):
        words = line.split()
        if len(words) != 3 * vectors:
            raise MeasureError(f"{path}:{line_number}: {len(words)} columns, expected {3 * vectors} "
                               f"(frequency, real, imaginary for {vectors} vectors)")
        row = [number(word, path, line_number) for word in words]
        if any(row[3 * vector] != row[0] for vector in range(vectors)):
            raise MeasureError(f"{path}:{line_number}: frequency columns differ")
        rows.append(row)

    table = np.array(rows)
    freq = table[:, 0]
    if len(freq) < 2:
        raise MeasureError(f"{path}: a single frequency")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path}: frequencies are not positive and rising")
    values = [table[:, 3 * vector + 1] + 1j * table[:, 3 * vector + 2] for vector in range(vectors)]
    return freq, values


def read_real_wrdata(path, names):
    """Time and each named real vector of a wrdata file, two columns (time, value) per vector."""
    width = 2 * len(names)
    rows = []
    for line_number, line in enumerate(read_lines(path), 1):
        words = line.split()
        if len(words) != width:
            raise MeasureError(f"{path}:{line_number}: {len(words)} columns, expected {width} "
                               f"(time and value of {', '.join(names)})")
        row = [number(word, path, line_number) for word in words]
        if any(row[2 * index] != row[0] for index in range(len(names))):
            raise MeasureError(f"{path}:{line_number}: time columns differ")
        rows.append(row)
    table = np.array(rows)
    time = table[:, 0]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: times are not rising")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def read_assignments(path, names):
    """Values of a file of 'name = value' lines, each of names exactly once."""
    values = {}
    for line_number, line in enumerate(read_lines(path), 1):
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            raise MeasureError(f"{path}:{line_number}: expected 'name = value', got {line.strip()!r}")
        name = words[0]
        if name not in names:
            raise MeasureError(f"{path}:{line_number}: unknown name {name}")
        if name in values:
            raise MeasureError(f"{path}:{line_number}: {name} given twice")
        values[name] = number(words[2], path, line_number)

    for name in names:
        if name not in values:
            raise MeasureError(f"{path}: no {name} line")
    return values


def read_network(path):
    """The feedback resistor and capacitor of one side, as the deck printed them."""
    values = read_assignments(path, NETWORK_NAMES)
    for name, value in values.items():
        if value <= 0:
            raise MeasureError(f"{path}: {name} = {value:g} is not positive")
    return values


def read_devices(path):
    """Every device of a 'show m' listing as (name, parameters)."""
    lines = read_lines(path)
    devices = []
    names = None
    block = {}

    def close(line_number):
        for needed in ("vds", "vdsat"):
            if needed not in block:
                raise MeasureError(f"{path}:{line_number}: no {needed} line in the block of {names[0]}")
        for column, name in enumerate(names):
            devices.append((name, {key: values[column] for key, values in block.items()}))

    for line_number, line in enumerate(lines, 1):
        words = line.split()

        # close the block at a blank line
        if not words:
            if names is not None:
                close(line_number)
                names, block = None, {}
            continue

        # open a block at a device line
        if words[0] == "device":
            if names is not None:
                raise MeasureError(f"{path}:{line_number}: device line inside a block")
            if len(words) < 2:
                raise MeasureError(f"{path}:{line_number}: device line without names")
            names = words[1:]
            continue

        # skip the model title, which must lead straight into a device line
        if names is None:
            following = lines[line_number].split() if line_number < len(lines) else []
            if not following or following[0] != "device":
                raise MeasureError(f"{path}:{line_number}: unexpected line {line.strip()!r}")
            continue

        if words[0] == "model":
            continue

        # read one value per device
        if len(words) != len(names) + 1:
            raise MeasureError(f"{path}:{line_number}: {len(words) - 1} values for {len(names)} devices")
        if words[0] in block:
            raise MeasureError(f"{path}:{line_number}: {words[0]} given twice in a block")
        block[words[0]] = [number(word, path, line_number) for word in words[1:]]

    if names is not None:
        close(len(lines))
    if not devices:
        raise MeasureError(f"{path}: no devices")
    return devices


# operating point

def least_margin(devices):
    """Amplifier device with the least |vds| - |vdsat|, its margin in V, and the device count."""
    own = [(name, abs(values["vds"]) - abs(values["vdsat"]))
           for name, values in devices if name.startswith(AMPLIFIER_PREFIX)]
    if not own:
        raise MeasureError(f"no device whose name begins with {AMPLIFIER_PREFIX}")
    name, margin = min(own, key=lambda item: item[1])
    return name, margin, len(own)


def measure_op(folder):
    name, margin, count = least_margin(read_devices(Path(folder) / "devices.txt"))
    return [("vds_margin_mv", 1e3 * margin), ("devices", count)], [
        f"least vds - vdsat at {name}: {1e3 * margin:.1f} mV"]


# responses

def level_db(response, path):
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise MeasureError(f"{path}: a response of zero")
    return 20 * np.log10(magnitude)


def interpolate(freq, values, at_hz, path, what):
    """A value at one frequency, linear in log frequency."""
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"{path}: the sweep {freq[0]:g} to {freq[-1]:g} Hz does not include "
                           f"{at_hz:g} Hz for {what}")
    return float(np.interp(math.log10(at_hz), np.log10(freq), values))


def crossing(freq, level, target, start):
    """First frequency from index start on where the level falls below target, or None."""
    for index in range(max(start, 1), len(freq)):
        if level[index] < target:
            low, high = level[index - 1], level[index]
            fraction = (low - target) / (low - high)
            log_freq = np.log10(freq[index - 1]) + fraction * np.log10(freq[index] / freq[index - 1])
            return 10 ** log_freq, index, fraction
    return None


def closed_loop(freq, response, path):
    """Gain at the lowest frequency in dB and the -3 dB frequency in Hz."""
    level = level_db(response, path)
    if freq[0] > REFERENCE_HZ or freq[-1] < FLAT_HZ:
        raise MeasureError(f"{path}: the sweep {freq[0]:g} to {freq[-1]:g} Hz does not include "
                           f"{REFERENCE_HZ:g} and {FLAT_HZ:g} Hz")
    reference = interpolate(freq, level, REFERENCE_HZ, path, "the reference gain")
    flat = interpolate(freq, level, FLAT_HZ, path, "the flatness check")
    if abs(flat - reference) > FLAT_DB:
        raise MeasureError(f"{path}: gain at {FLAT_HZ:g} Hz differs from {REFERENCE_HZ:g} Hz by "
                           f"{flat - reference:+.3f} dB, more than {FLAT_DB} dB")

    start = int(np.searchsorted(freq, REFERENCE_HZ, side="right"))
    found = crossing(freq, level, reference - HALF_POWER_DB, start)
    if found is None:
        raise MeasureError(f"{path}: no -3 dB point in the sweep up to {freq[-1]:g} Hz")
    return float(level[0]), float(found[0])


def read_closed(folder):
    path = Path(folder) / "closed.txt"
    freq, (response,) = read_wrdata(path, 1)
    return closed_loop(freq, response, path)


def measure_ac(folder):
    gain_db, bandwidth = read_closed(folder)
    network = read_network(Path(folder) / "network.txt")
    pole = 1 / (2 * math.pi * network["rf_ohm"] * network["cf_farad"])
    return [("gain_db", gain_db), ("bw_mhz", bandwidth / 1e6), ("bw_ratio", bandwidth / pole)], []


# loop gain

def check_probe(path, half, drop, expected):
    """Refuse a run whose probe source of one half does not hold the voltage of its mode."""
    error = np.abs(drop - expected)
    if np.any(error > PROBE_TOLERANCE):
        worst = drop[np.argmax(error)]
        raise MeasureError(f"{path}: v(r{half}) - v(l{half}) is {worst.real:.4g}{worst.imag:+.4g}j, "
                           f"expected {expected:g}")


def return_ratio(voltage_path, current_path, mode):
    """Frequencies and loop gain T of one mode from the voltage and current runs."""
    sign = -1 if mode == "dm" else 1
    freq, (lp, ln, rp, rn, _, _) = read_wrdata(voltage_path, LOOP_VECTORS)
    current_freq, (lp_i, ln_i, rp_i, rn_i, izp, izn) = read_wrdata(current_path, LOOP_VECTORS)
    if len(freq) != len(current_freq) or np.any(freq != current_freq):
        raise MeasureError(f"{voltage_path} and {current_path}: frequencies differ")

    # check that each half holds 1 V (or -1 V) in the voltage run and none in the current run
    check_probe(voltage_path, "p", rp - lp, 1.0)
    check_probe(voltage_path, "n", rn - ln, float(sign))
    check_probe(current_path, "p", rp_i - lp_i, 0.0)
    check_probe(current_path, "n", rn_i - ln_i, 0.0)

    # combine by Middlebrook's double injection
    with np.errstate(all="ignore"):
        voltage_ratio = -(lp + sign * ln) / (rp + sign * rn)
        current = izp + sign * izn
        current_ratio = current / (INJECTED_A - current)
        loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    if not np.all(np.isfinite(loop)):
        raise MeasureError(f"{voltage_path} and {current_path}: loop gain is not finite")
    return freq, loop


def unity_gain(freq, loop, path):
    """Unity-gain frequency in Hz and phase margin in degrees."""
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) >= 90:
        raise MeasureError(f"{path}: loop gain at {freq[0]:g} Hz has phase {phase[0]:.1f} deg, "
                           f"so the feedback is not negative")
    level = level_db(loop, path)
    if level[0] <= 0:
        raise MeasureError(f"{path}: loop gain is below unity at {freq[0]:g} Hz")
    found = crossing(freq, level, 0.0, 1)
    if found is None:
        raise MeasureError(f"{path}: loop gain never falls through unity up to {freq[-1]:g} Hz")
    frequency, index, fraction = found
    margin = 180 + phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return frequency, float(margin)


def loop_magnitude(freq, loop, at_hz, path, what):
    return 10 ** (interpolate(freq, level_db(loop, path), at_hz, path, what) / 20)


def measure_loop(folder):
    folder = Path(folder)
    figures = []
    for mode, (voltage_name, current_name) in LOOP_FILES.items():
        voltage_path, current_path = folder / voltage_name, folder / current_name
        label = f"{voltage_path} and {current_name}"
        freq, loop = return_ratio(voltage_path, current_path, mode)
        unity, margin = unity_gain(freq, loop, label)
        figures.append((f"{mode}_loop_dc", float(abs(loop[0]))))
        if mode == "dm":
            _, bandwidth = read_closed(folder)
            figures.append(("dm_loop_1mhz", loop_magnitude(freq, loop, SPOT_HZ, label, "dm_loop_1mhz")))
            figures.append(("dm_loop_f3db", loop_magnitude(freq, loop, bandwidth, label,
                                                           "the closed-loop -3 dB point")))
        figures += [(f"{mode}_ugf_mhz", unity / 1e6), (f"{mode}_pm_deg", margin)]
    figures += open_loop(folder / OPEN_FILE)
    return figures, []


def open_loop(path):
    """DC gain and gain-bandwidth of the amplifier with its real load, from the differential
    voltage run, where the break leaves the output loaded and the input driven by the network."""
    freq, (output, inputs) = read_wrdata(path, 2)
    if np.any(np.abs(inputs) == 0):
        raise MeasureError(f"{path}: the amplifier's input is zero at some frequency")
    gain = output / inputs
    if not freq[0] <= GBW_HZ <= freq[-1]:
        raise MeasureError(f"{path}: the sweep does not hold {GBW_HZ:g} Hz")
    spot = 10 ** (interpolate(freq, level_db(gain, path), GBW_HZ, path, "the GBW point") / 20)
    return [("dm_gain_dc", float(abs(gain[0]))), ("dm_gbw_mhz", spot * GBW_HZ / 1e6)]


# command line

MEASURES = {"op": measure_op, "ac": measure_ac, "loop": measure_loop}


def transient_seconds(path):
    """The transient analysis time, in seconds of one core, of ngspice's last `rusage all`,
    which counts every transient of the session."""
    total = 0.0
    found = 0
    for line_number, line in enumerate(read_lines(path), 1):
        if line.strip().startswith("Transient analysis time"):
            words = line.split("=")
            if len(words) != 2:
                raise MeasureError(f"{path}:{line_number}: unparsed line {line.strip()!r}")
            total = number(words[1].strip(), path, line_number)
            found += 1
    if not found:
        raise MeasureError(f"{path}: no 'Transient analysis time' line from rusage")
    return total


def report(figures, notes):
    lines = []
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
        lines.append(f"{name} = {value:.6g}")
    return lines + notes


def command_line(name, measures, argv=None):
    """Print the figures of one bench's run folder, or fail with a message on stderr."""
    parser = argparse.ArgumentParser(prog=f"surfbaseband.measure.{name}",
                                     description=f"Figures of the {name} benches from the files they write.")
    parser.add_argument("bench", choices=sorted(measures))
    parser.add_argument("--dir", help="the bench's run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("no run folder, give --dir or set SIGNOFF_DIR")
        if not Path(folder).is_dir():
            raise MeasureError(f"{folder}: no such folder")
        lines = report(*measures[args.bench](folder))
    except MeasureError as error:
        print(f"{name} {args.bench}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


def main(argv=None):
    return command_line("ota", MEASURES, argv)


if __name__ == "__main__":
    sys.exit(main())
