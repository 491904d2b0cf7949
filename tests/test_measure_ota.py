# Amplifier bench figure tests

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from surfbaseband.measure import ota
from surfbaseband.measure.ota import MeasureError

CASES = Path(__file__).parent / "cases"
SOURCE = Path(__file__).parent.parent / "src"
IDEAL_DECK = "ota_loop_ideal.sp"
DEFAULT_AMPLIFIER = ".param a0=1000 fp1=200k fp2=1t polarity=1 acm0=100 fcm=1meg ro=1k"

# network of the ideal deck, one side
NETWORK = dict(rs=130.0, cm=61e-15, rin=7.3e3, cin=3e-12, rf=322e3, cf=0.5e-12, cl=0.5e-12)
AMPLIFIERS = {
    "gbw_200mhz": dict(a0=1e3, fp1=200e3, fp2=1e12, polarity=1, acm0=100, fcm=1e6, ro=1e3),
    "gbw_1ghz": dict(a0=1e3, fp1=1e6, fp2=1e12, polarity=1, acm0=100, fcm=3e6, ro=1e3),
    "second_pole": dict(a0=1e3, fp1=200e3, fp2=40e6, polarity=1, acm0=300, fcm=300e3, ro=2e3),
    "inverted": dict(a0=1e3, fp1=200e3, fp2=1e12, polarity=-1, acm0=100, fcm=1e6, ro=1e3),
    "high_gain": dict(a0=1e6, fp1=100e3, fp2=1e12, polarity=1, acm0=100, fcm=1e6, ro=1e3),
}


# hand calculation of the ideal deck

def parallel(first, second):
    return first * second / (first + second)


def hand_loop(freq, amplifier, mode):
    """T = H Zload / (Zload + Ro), H the gain from the network side of the break back to the source E."""
    freq = np.asarray(freq, dtype=float)
    s = 2j * np.pi * freq
    n = NETWORK
    feedback = n["rf"] / (1 + s * n["rf"] * n["cf"])
    if mode == "dm":
        # each mixer node sees twice C_m to the midpoint
        mixer = parallel(n["rs"], 1 / (s * 2 * n["cm"]))
        shunt = parallel(1 / (s * n["cin"]), n["rin"] + mixer)
        gain = amplifier["a0"] / ((1 + 1j * freq / amplifier["fp1"]) * (1 + 1j * freq / amplifier["fp2"]))
        beta = shunt / (shunt + feedback)
        forward = gain * beta
    else:
        shunt = parallel(1 / (s * n["cin"]), n["rin"] + n["rs"])
        forward = amplifier["acm0"] / (1 + 1j * freq / amplifier["fcm"])
    load = parallel(1 / (s * n["cl"]), feedback + shunt)
    return forward * load / (load + amplifier["ro"])


def hand_unity(amplifier, mode):
    """First unity-gain frequency by bisection in log frequency, and the phase margin there."""
    freq = np.logspace(3, 11, 8001)
    loop = hand_loop(freq, amplifier, mode)
    index = int(np.nonzero(np.abs(loop) < 1)[0][0])
    low, high = math.log10(freq[index - 1]), math.log10(freq[index])
    for _ in range(60):
        middle = (low + high) / 2
        if abs(hand_loop(10 ** middle, amplifier, mode)) >= 1:
            low = middle
        else:
            high = middle
    unity = 10 ** low
    phase = np.degrees(np.unwrap(np.angle(np.append(loop[:index], hand_loop(unity, amplifier, mode)))))
    return unity, 180 + phase[-1]


# ngspice runs of the ideal deck

def run_ideal(amplifier, folder):
    deck = (CASES / IDEAL_DECK).read_text()
    assert deck.count(DEFAULT_AMPLIFIER) == 1
    line = ".param " + " ".join(f"{name}={value:.10g}" for name, value in amplifier.items())
    (folder / IDEAL_DECK).write_text(deck.replace(DEFAULT_AMPLIFIER, line))
    done = subprocess.run(["ngspice", "-b", IDEAL_DECK], capture_output=True, text=True, cwd=folder,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"error", log, re.I), log[-2000:]
    print(f"ngspice ran {IDEAL_DECK} with {line} in {folder}")
    return folder


@pytest.fixture(scope="module")
def ideal_runs(tmp_path_factory):
    return {name: run_ideal(amplifier, tmp_path_factory.mktemp(name)) for name, amplifier in AMPLIFIERS.items()}


@pytest.mark.parametrize("case", ["gbw_200mhz", "gbw_1ghz", "second_pole"])
def test_loop_against_hand(case, ideal_runs):
    amplifier = AMPLIFIERS[case]
    figures = dict(ota.measure_loop(ideal_runs[case])[0])
    for mode in ("dm", "cm"):
        unity, margin = hand_unity(amplifier, mode)
        dc = abs(hand_loop(1e3, amplifier, mode))
        print(f"{case} {mode}: loop {figures[f'{mode}_loop_dc']:.4g} hand {dc:.4g}, "
              f"ugf {figures[f'{mode}_ugf_mhz']:.4g} MHz hand {unity / 1e6:.4g}, "
              f"pm {figures[f'{mode}_pm_deg']:.2f} deg hand {margin:.2f}")
        assert figures[f"{mode}_loop_dc"] == pytest.approx(dc, rel=0.02)
        assert figures[f"{mode}_ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.02)
        assert figures[f"{mode}_pm_deg"] == pytest.approx(margin, abs=2)

    spot = abs(hand_loop(1e6, amplifier, "dm"))
    print(f"{case} dm at 1 MHz: {figures['dm_loop_1mhz']:.4g}, hand {spot:.4g}")
    assert figures["dm_loop_1mhz"] == pytest.approx(spot, rel=0.02)

    _, bandwidth = ota.read_closed(ideal_runs[case])
    at_bandwidth = abs(hand_loop(bandwidth, amplifier, "dm"))
    print(f"{case} dm at {bandwidth / 1e6:.4g} MHz: {figures['dm_loop_f3db']:.4g}, hand {at_bandwidth:.4g}")
    assert figures["dm_loop_f3db"] == pytest.approx(at_bandwidth, rel=0.02)


@pytest.mark.parametrize("case", ["gbw_200mhz", "gbw_1ghz"])
def test_open_loop_against_hand(case, ideal_runs):
    # a0 fp1 is the ideal amplifier's gain-bandwidth; its 1 kohm output and the pole above 1 MHz
    # of the 1 GHz case read a few percent low at 5 MHz
    amplifier = AMPLIFIERS[case]
    figures = dict(ota.measure_loop(ideal_runs[case])[0])
    hand = amplifier["a0"] * amplifier["fp1"] / 1e6
    print(f"{case}: dc gain {figures['dm_gain_dc']:.4g}, GBW {figures['dm_gbw_mhz']:.4g} MHz, "
          f"hand {hand:.4g} MHz")
    assert figures["dm_gbw_mhz"] == pytest.approx(hand, rel=0.08)
    assert figures["dm_gain_dc"] == pytest.approx(amplifier["a0"], rel=0.05)


def test_open_loop_file_missing_fails(tmp_path, ideal_runs):
    for source in Path(ideal_runs["gbw_200mhz"]).glob("*.txt"):
        if source.name != ota.OPEN_FILE:
            (tmp_path / source.name).write_text(source.read_text())
    with pytest.raises(MeasureError, match="open_dm.txt: missing"):
        ota.measure_loop(tmp_path)


def test_hand_cases_span_the_margins():
    # one case near 90 degrees, two near 60, so a wrong sign of the phase cannot pass
    margins = {case: hand_unity(AMPLIFIERS[case], "dm")[1] for case in ("gbw_200mhz", "gbw_1ghz", "second_pole")}
    print("hand dm margins:", {case: round(value, 1) for case, value in margins.items()})
    assert margins["gbw_200mhz"] > 85
    assert 50 < margins["gbw_1ghz"] < 70
    assert 50 < margins["second_pole"] < 70


def test_inverted_amplifier_fails(ideal_runs):
    with pytest.raises(MeasureError, match="loop_dm_v.txt.*not negative") as error:
        ota.measure_loop(ideal_runs["inverted"])
    print(error.value)


def test_ac_against_hand_pole(ideal_runs):
    folder = ideal_runs["high_gain"]
    figures = dict(ota.measure_ac(folder)[0])
    pole = 1 / (2 * math.pi * NETWORK["rf"] * NETWORK["cf"])
    gain = 20 * math.log10(NETWORK["rf"] / (NETWORK["rin"] + NETWORK["rs"]))
    print(f"gain {figures['gain_db']:.4f} dB hand {gain:.4f}, bw {figures['bw_mhz']:.5g} MHz "
          f"hand {pole / 1e6:.5g}, ratio {figures['bw_ratio']:.5f}")
    assert figures["bw_ratio"] == pytest.approx(1, abs=0.01)
    assert figures["bw_mhz"] == pytest.approx(pole / 1e6, rel=0.01)
    assert figures["gain_db"] == pytest.approx(gain, abs=0.05)


def test_command_line_on_ideal_run(ideal_runs):
    folder = ideal_runs["gbw_200mhz"]
    done = subprocess.run([sys.executable, "-m", "surfbaseband.measure.ota", "loop", "--dir", str(folder)],
                          capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(SOURCE)))
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    names = re.findall(r"^(\w+) = \S+$", done.stdout, re.M)
    assert names == ["dm_loop_dc", "dm_loop_1mhz", "dm_loop_f3db", "dm_ugf_mhz", "dm_pm_deg",
                     "cm_loop_dc", "cm_ugf_mhz", "cm_pm_deg", "dm_gain_dc", "dm_gbw_mhz"]


# operating point on the kit

def test_op_on_kit_devices(tmp_path):
    library = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        pytest.fail(f"kit library {library} is missing")
    name = "ota_devices.sp"
    (tmp_path / name).write_text((CASES / name).read_text().replace("{LIBRARY}", str(library)))
    done = subprocess.run(["ngspice", "-b", name], capture_output=True, text=True, cwd=tmp_path,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    printed = {key: float(value) for key, value in re.findall(r"^(\w+_margin) = (\S+)", log, re.M)}
    print("ngspice:", printed)

    figures, notes = ota.measure_op(tmp_path)
    figures = dict(figures)
    print(figures, notes)
    assert printed["replica_margin"] < printed["triode_margin"]
    assert figures["devices"] == 3
    assert figures["vds_margin_mv"] == pytest.approx(1e3 * printed["triode_margin"], abs=0.01)
    assert notes[0].startswith("least vds - vdsat at m.xdut.xtriode")


# devices listing

def show_listing(devices, per_block=3):
    """Text in the layout of ngspice's 'show m : id vds vgs vdsat'."""
    blocks = []
    for start in range(0, len(devices), per_block):
        group = devices[start:start + per_block]
        lines = [" BSIM4v5: Berkeley Short Channel IGFET Model-4",
                 "     device" + "".join(f" {name[:21]:>21}" for name, _, _ in group),
                 "      model" + "".join(f" {'x:nlowvt_model.30':>21}" for _ in group),
                 "         id" + "".join(f" {1e-5:>21g}" for _ in group),
                 "        vds" + "".join(f" {vds:>21g}" for _, vds, _ in group),
                 "        vgs" + "".join(f" {0.6:>21g}" for _ in group),
                 "      vdsat" + "".join(f" {vdsat:>21g}" for _, _, vdsat in group)]
        blocks.append("\n".join(lines) + "\n")
    return "\n".join(blocks) + "\n"


# ngspice-45 output of the kit deck, cut to two blocks
KIT_LISTING = """\
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xreplica.msky130_fd m.xdut.xload.msky130_ m.xdut.xtriode.msky13
      model xreplica:nlowvt_model xdut.xload:plowvt_mod xdut.xtriode:nlowvt_m
         id           3.22541e-06           1.25131e-05           1.22397e-05
        vds             0.0197796               1.19708             0.0991637
        vgs               0.69989              0.698538              0.699582
      vdsat               0.16857              0.309109              0.168326

 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xdut.xsaturated.msk
      model xdut.xsaturated:nlowv
         id           1.94386e-05
        vds               1.19867
        vgs              0.699336
      vdsat              0.168128

"""


def margin_of(tmp_path, text):
    path = tmp_path / "devices.txt"
    path.write_text(text)
    return ota.least_margin(ota.read_devices(path))


def test_kit_listing_read(tmp_path):
    name, margin, count = margin_of(tmp_path, KIT_LISTING)
    print(name, margin, count)
    assert (name, count) == ("m.xdut.xtriode.msky13", 3)
    assert margin == pytest.approx(0.0991637 - 0.168326)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_both_orders(tmp_path, order):
    devices = [("m.xdut.xwide", 0.5, 0.1), ("m.xdut.xtight", 0.3, 0.2), ("m.xdut.xmiddle", 0.4, 0.15)][::order]
    name, margin, count = margin_of(tmp_path, show_listing(devices, per_block=2))
    print(order, name, margin)
    assert (name, count) == ("m.xdut.xtight", 3)
    assert margin == pytest.approx(0.1)


def test_pmos_signs_taken_as_magnitudes(tmp_path):
    devices = [("m.xdut.xp_signed", -0.5, -0.2), ("m.xdut.xp_mixed", -0.45, 0.2), ("m.xdut.xn", 0.6, 0.2)]
    name, margin, _ = margin_of(tmp_path, show_listing(devices))
    print(name, margin)
    assert name == "m.xdut.xp_mixed"
    assert margin == pytest.approx(0.25)


def test_devices_outside_the_amplifier_ignored(tmp_path):
    devices = [("m.xreplica.xn", 0.05, 0.2), ("m.xdut.xn", 0.6, 0.2), ("m.x1.msky130_fd_pr__n", 0.01, 0.2),
               ("m.xdutx.xn", 0.02, 0.2)]
    name, margin, count = margin_of(tmp_path, show_listing(devices))
    print(name, margin, count)
    assert (name, count) == ("m.xdut.xn", 1)
    assert margin == pytest.approx(0.4)


def test_no_amplifier_device_fails(tmp_path):
    with pytest.raises(MeasureError, match="m.xdut.") as error:
        margin_of(tmp_path, show_listing([("m.xreplica.xn", 0.6, 0.2)]))
    print(error.value)


@pytest.mark.parametrize("change, message", [
    (("0.0991637", "0.0991637x"), "not a number"),
    (("0.0991637", "nan"), "not a finite number"),
    (("             0.0991637", ""), "2 values for 3 devices"),
    (("      vdsat               0.16857              0.309109              0.168326\n", ""), "no vdsat"),
    (("      vdsat", "      vdsat2"), "no vdsat"),
    ((" BSIM4v5: Berkeley Short Channel IGFET Model-4\n     device m.xdut.xs", "stray text\n\n     dev m.xdut.xs"),
     "unexpected line"),
    (("         id           1.94386e-05\n", "         id           1.94386e-05\n     device m.xdut.x2\n"),
     "device line inside a block"),
])
def test_garbled_listing_fails(tmp_path, change, message):
    old, new = change
    assert old in KIT_LISTING
    with pytest.raises(MeasureError, match=message) as error:
        margin_of(tmp_path, KIT_LISTING.replace(old, new, 1))
    print(error.value)
    assert "devices.txt" in str(error.value)


@pytest.mark.parametrize("text", [None, "", "\n\n"])
def test_missing_or_empty_listing_fails(tmp_path, text):
    path = tmp_path / "devices.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match="devices.txt") as error:
        ota.measure_op(tmp_path)
    print(error.value)


# wrdata files

def write_wrdata(path, freq, vectors):
    """Frequency, real and imaginary columns per vector, as ngspice writes them."""
    with open(path, "w") as out:
        for index, value in enumerate(freq):
            out.write("".join(f" {value:.8e} {vector[index].real: .8e} {vector[index].imag: .8e}"
                              for vector in vectors) + " \n")


def test_wrdata_read_back(tmp_path):
    freq = np.array([1e3, 1e4, 1e5])
    first, second = np.array([1 + 2j, 3 - 4j, -5 + 0j]), np.array([0.5j, -0.25, 1e-9 + 1e-9j])
    write_wrdata(tmp_path / "w.txt", freq, [first, second])
    read_freq, (read_first, read_second) = ota.read_wrdata(tmp_path / "w.txt", 2)
    assert np.array_equal(read_freq, freq)
    assert np.allclose(read_first, first) and np.allclose(read_second, second)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:1], "a single frequency"),
    (lambda lines: [lines[0], " ".join(lines[1].split()[:-1]), lines[2]], "5 columns, expected 6"),
    (lambda lines: [lines[0], lines[1].replace("e+04", "e+04q", 1), lines[2]], "not a number"),
    (lambda lines: [lines[0], " ".join(lines[1].split()[:-2] + ["nan", "0"]), lines[2]], "finite"),
    (lambda lines: [lines[0], lines[1].replace(" 1.00000000e+04", " 1.00000001e+04", 1), lines[2]],
     "frequency columns differ"),
    (lambda lines: [lines[0], lines[2], lines[1]], "not positive and rising"),
    (lambda lines: [lines[0], lines[0], lines[2]], "not positive and rising"),
    (lambda lines: ["frequency v(a) frequency v(b)"] + lines, "columns"),
    (lambda lines: [lines[0], "", lines[1], lines[2]], "0 columns"),
])
def test_garbled_wrdata_fails(tmp_path, edit, message):
    path = tmp_path / "w.txt"
    write_wrdata(path, [1e3, 1e4, 1e5], [np.ones(3) * (1 + 1j), np.ones(3) * 2j])
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match=message) as error:
        ota.read_wrdata(path, 2)
    print(error.value)
    assert "w.txt" in str(error.value)


@pytest.mark.parametrize("text", [None, "", "  \n"])
def test_missing_or_empty_wrdata_fails(tmp_path, text):
    path = tmp_path / "closed.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match="closed.txt") as error:
        ota.read_wrdata(path, 1)
    print(error.value)


# network values

def test_network_read(tmp_path):
    (tmp_path / "network.txt").write_text("rf_ohm = 3.220000e+05\ncf_farad = 5.000000e-13\n")
    assert ota.read_network(tmp_path / "network.txt") == {"rf_ohm": 322e3, "cf_farad": 0.5e-12}


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("rf_ohm = 3.22e+05\n", "no cf_farad"),
    ("rf_ohm = 3.22e+05\ncf_farad = 5e-13\nrf_ohm = 3.22e+05\n", "twice"),
    ("rf_ohm = 322k\ncf_farad = 5e-13\n", "not a number"),
    ("rf_ohm = nan\ncf_farad = 5e-13\n", "finite"),
    ("rf_ohm = 3.22e+05\ncf_farad = -5e-13\n", "not positive"),
    ("rf_ohm = 3.22e+05\ncf_farad = 0\n", "not positive"),
    ("rf_ohm 3.22e+05\ncf_farad = 5e-13\n", "expected 'name = value'"),
    ("rf_ohm = 3.22e+05\ncf = 5e-13\n", "unknown name cf"),
])
def test_bad_network_fails(tmp_path, text, message):
    path = tmp_path / "network.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message) as error:
        ota.read_network(path)
    print(error.value)
    assert "network.txt" in str(error.value)


# closed-loop response

BREAKS = np.array([1e3, 1e4, 3e4, 1e5, 1e6, 1e7])


def response(levels_db):
    return 10 ** (np.asarray(levels_db, dtype=float) / 20) + 0j


def test_half_power_point_interpolated():
    # flat to 100 kHz, then -20 dB at 1 MHz, a straight line in log frequency between them
    gain, bandwidth = ota.closed_loop(BREAKS, response([6, 6, 6, 6, -14, -34]), "closed.txt")
    hand = 10 ** (5 + 10 * math.log10(2) / 20)
    print(f"gain {gain} dB, bandwidth {bandwidth:.6g} Hz, hand {hand:.6g}")
    assert gain == pytest.approx(6)
    assert bandwidth == pytest.approx(hand, rel=1e-9)


def test_single_pole_bandwidth():
    freq = np.logspace(3, 8, 501)
    pole = 987e3
    _, bandwidth = ota.closed_loop(freq, 40 / (1 + 1j * freq / pole), "closed.txt")
    print(f"bandwidth {bandwidth:.6g} Hz, pole {pole:.6g}")
    assert bandwidth == pytest.approx(pole, rel=1e-3)


def test_first_half_power_point_taken():
    _, bandwidth = ota.closed_loop(BREAKS, response([0, 0, 0, -20, 0, -20]), "closed.txt")
    print(f"bandwidth {bandwidth:.6g} Hz")
    assert 3e4 < bandwidth < 1e5


@pytest.mark.parametrize("step, passes", [(-0.099, True), (-0.101, False), (0.099, True), (0.101, False)])
def test_flatness_limit(step, passes):
    levels = [0, 0, step, step, -20, -40]
    if passes:
        gain, bandwidth = ota.closed_loop(BREAKS, response(levels), "closed.txt")
        print(f"step {step} dB passes, bandwidth {bandwidth:.6g} Hz")
        return
    with pytest.raises(MeasureError, match="closed.txt.*more than 0.1 dB") as error:
        ota.closed_loop(BREAKS, response(levels), "closed.txt")
    print(error.value)


@pytest.mark.parametrize("freq", [[2e4, 3e4, 1e5, 1e6], [1e3, 1e4, 2.5e4]],
                         ids=["starts_above_10khz", "ends_below_30khz"])
def test_flatness_points_outside_sweep_fail(freq):
    with pytest.raises(MeasureError, match="does not include") as error:
        ota.closed_loop(np.array(freq), response(np.zeros(len(freq))), "closed.txt")
    print(error.value)


def test_half_power_point_outside_sweep_fails():
    with pytest.raises(MeasureError, match="no -3 dB point") as error:
        ota.closed_loop(BREAKS, response([0, 0, 0, -1, -2, -2.9]), "closed.txt")
    print(error.value)


def test_half_power_just_inside_sweep():
    _, bandwidth = ota.closed_loop(BREAKS, response([0, 0, 0, -1, -2, -3.02]), "closed.txt")
    print(f"bandwidth {bandwidth:.6g} Hz")
    assert 1e6 < bandwidth < 1e7


def test_zero_response_fails():
    with pytest.raises(MeasureError, match="zero") as error:
        ota.closed_loop(BREAKS, np.array([1, 1, 1, 0.5, 0, 0.1]) + 0j, "closed.txt")
    print(error.value)


def test_ac_files_missing_fail(tmp_path):
    with pytest.raises(MeasureError, match="closed.txt: missing"):
        ota.measure_ac(tmp_path)
    freq = np.logspace(3, 8, 101)
    write_wrdata(tmp_path / "closed.txt", freq, [40 / (1 + 1j * freq / 1e6)])
    with pytest.raises(MeasureError, match="network.txt: missing") as error:
        ota.measure_ac(tmp_path)
    print(error.value)


# loop gain

def unity_loop(freq, dc=100.0, pole=1e4):
    return dc / (1 + 1j * freq / pole)


def test_single_pole_unity_gain():
    freq = np.logspace(3, 8, 501)
    unity, margin = ota.unity_gain(freq, unity_loop(freq), "loop")
    hand = 1e4 * math.sqrt(100 ** 2 - 1)
    print(f"unity {unity:.6g} Hz hand {hand:.6g}, margin {margin:.3f} deg")
    assert unity == pytest.approx(hand, rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(hand / 1e4)), abs=0.05)


def test_first_unity_crossing_taken():
    freq = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    loop = np.array([10, 0.5, 3, 0.1, 0.01]) + 0j
    unity, _ = ota.unity_gain(freq, loop, "loop")
    print(f"unity {unity:.6g} Hz")
    assert 1e3 < unity < 1e4


@pytest.mark.parametrize("phase_deg, passes", [(89.5, True), (90.5, False), (-89.5, True), (-90.5, False),
                                               (180.0, False)])
def test_sign_at_low_frequency(phase_deg, passes):
    freq = np.logspace(3, 8, 501)
    loop = unity_loop(freq)
    loop *= np.exp(1j * (math.radians(phase_deg) - np.angle(loop[0])))
    if passes:
        unity, margin = ota.unity_gain(freq, loop, "loop")
        print(f"phase {phase_deg} passes, margin {margin:.2f} deg")
        return
    with pytest.raises(MeasureError, match="not negative") as error:
        ota.unity_gain(freq, loop, "loop")
    print(error.value)


@pytest.mark.parametrize("dc, pole, message", [
    (100.0, 1e9, "never falls through unity"),
    (0.9, 1e4, "below unity"),
    (1.0, 1e4, "below unity"),
])
def test_loop_without_crossing_fails(dc, pole, message):
    freq = np.logspace(3, 8, 501)
    with pytest.raises(MeasureError, match=message) as error:
        ota.unity_gain(freq, unity_loop(freq, dc=dc, pole=pole), "loop")
    print(error.value)


def model_runs(freq, forward, output, load, mode):
    """Probe voltages and currents of a source E = -H V(R) behind Zo driving Zin, both halves."""
    sign = -1 if mode == "dm" else 1
    right = 1 / (1 + forward + output / load)
    left = right - 1
    current = 1 / (1 + output / ((1 + forward) * load))
    node = output * current / (1 + forward)
    voltage_run = [left, sign * left, right, sign * right, -right / load, -sign * right / load]
    current_run = [node, sign * node, node, sign * node, current, sign * current]
    return voltage_run, current_run


@pytest.mark.parametrize("mode", ["dm", "cm"])
def test_double_injection_against_model(tmp_path, mode):
    freq = np.logspace(3, 9, 61)
    s = 2j * np.pi * freq
    forward = 50 / (1 + freq / 1e5 * 1j)
    output = 2e3 + s * 1e-7
    load = 1 / (s * 1e-12 + 1 / 20e3)
    voltage_run, current_run = model_runs(freq, forward, output, load, mode)
    write_wrdata(tmp_path / "v.txt", freq, voltage_run)
    write_wrdata(tmp_path / "i.txt", freq, current_run)
    _, loop = ota.return_ratio(tmp_path / "v.txt", tmp_path / "i.txt", mode)
    hand = forward * load / (load + output)
    worst = np.max(np.abs(loop / hand - 1))
    print(f"{mode}: worst relative error {worst:.2e}, voltage ratio alone off by "
          f"{np.max(np.abs(forward + output / load) / np.abs(hand) - 1):.2f}")
    assert worst < 1e-5


def test_swapped_mode_fails(tmp_path):
    freq = np.logspace(3, 9, 61)
    voltage_run, current_run = model_runs(freq, 50 / (1 + freq / 1e5 * 1j), 2e3 + 0 * freq, 20e3 + 0 * freq, "cm")
    write_wrdata(tmp_path / "v.txt", freq, voltage_run)
    write_wrdata(tmp_path / "i.txt", freq, current_run)
    with pytest.raises(MeasureError, match=r"v.txt: v\(rn\) - v\(ln\)") as error:
        ota.return_ratio(tmp_path / "v.txt", tmp_path / "i.txt", "dm")
    print(error.value)


def test_current_run_with_voltage_fails(tmp_path):
    freq = np.logspace(3, 9, 61)
    voltage_run, _ = model_runs(freq, 50 / (1 + freq / 1e5 * 1j), 2e3 + 0 * freq, 20e3 + 0 * freq, "dm")
    write_wrdata(tmp_path / "v.txt", freq, voltage_run)
    write_wrdata(tmp_path / "i.txt", freq, voltage_run)
    with pytest.raises(MeasureError, match=r"i.txt: v\(rp\) - v\(lp\)") as error:
        ota.return_ratio(tmp_path / "v.txt", tmp_path / "i.txt", "dm")
    print(error.value)


def test_runs_on_different_frequencies_fail(tmp_path):
    freq = np.logspace(3, 9, 61)
    voltage_run, current_run = model_runs(freq, 50 + 0 * freq, 2e3 + 0 * freq, 20e3 + 0 * freq, "dm")
    write_wrdata(tmp_path / "v.txt", freq, voltage_run)
    write_wrdata(tmp_path / "i.txt", freq * 1.001, current_run)
    with pytest.raises(MeasureError, match="v.txt and .*i.txt: frequencies differ") as error:
        ota.return_ratio(tmp_path / "v.txt", tmp_path / "i.txt", "dm")
    print(error.value)


def test_spot_outside_loop_sweep_fails():
    freq = np.logspace(3, 5.5, 51)
    with pytest.raises(MeasureError, match="does not include 1e\\+06 Hz") as error:
        ota.loop_magnitude(freq, unity_loop(freq), 1e6, "loop", "dm_loop_1mhz")
    print(error.value)


def test_loop_files_missing_fail(tmp_path, ideal_runs):
    for name in ("loop_dm_v.txt", "loop_dm_i.txt", "loop_cm_v.txt", "loop_cm_i.txt", "closed.txt"):
        folder = tmp_path / name
        folder.mkdir()
        for source in Path(ideal_runs["gbw_200mhz"]).glob("*.txt"):
            if source.name != name:
                (folder / source.name).write_bytes(source.read_bytes())
        with pytest.raises(MeasureError, match=f"{name}: missing") as error:
            ota.measure_loop(folder)
        print(error.value)


# command line

def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ota.main(["op"]) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert "SIGNOFF_DIR" in captured.err and captured.out == ""


def test_folder_from_environment(monkeypatch, capsys, tmp_path):
    (tmp_path / "devices.txt").write_text(KIT_LISTING)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ota.main(["op"]) == 0
    output = capsys.readouterr().out
    print(output)
    assert output.splitlines() == ["vds_margin_mv = -69.1623", "devices = 3",
                                   "least vds - vdsat at m.xdut.xtriode.msky13: -69.2 mV"]


def test_failure_prints_no_figures(capsys, tmp_path):
    (tmp_path / "devices.txt").write_text(KIT_LISTING.replace("0.168128", "garbled"))
    assert ota.main(["op", "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out == ""
    assert "devices.txt" in captured.err


def test_missing_folder_fails(capsys, tmp_path):
    assert ota.main(["ac", "--dir", str(tmp_path / "absent")]) == 1
    print(capsys.readouterr().err)
