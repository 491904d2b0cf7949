# The noise bench's own checks: the linear stand-in of a res_xhigh_po unit, and the flicker fit

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from surfbaseband.measure import noise, tempco_bench
from surfbaseband.measure.ota import MeasureError
from surfbaseband.measure.tempco_bench import BenchError

sys.path.insert(0, str(Path(__file__).parent))

BOLTZMANN = 1.380649e-23
# about 10 kohm at tt: 184 ohm of heads and 3154 ohm per um of effective length at w = 0.69 um,
# from the probe of the block's own units (l = 11.41 and 37.15 um)
UNIT = "Xr out 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=3.171"


def output_noise(folder, header, element):
    """Output noise density at 10 kHz of one element from node out to ground, driven by 1 A."""
    deck = "\n".join(["one resistor's noise", header, element, "iin 0 out dc 0 ac 1",
                      ".control", "set num_threads=1", "noise v(out) iin lin 3 1e4 1e5",
                      "setplot previous", "let spot = onoise_spectrum[0]",
                      'echo "spot = $&spot"', ".endc", ".end", ""])
    found = dict(tempco_bench.simulate(folder, deck))
    return float(found["spot"])


def test_one_10_kohm_unit_gives_its_thermal_noise_after_the_replacement(tmp_path):
    from test_ota_benches import COMBINED, header
    if not os.environ.get("PDK_ROOT") or not COMBINED.is_dir():
        pytest.fail(f"the kit's models are missing: PDK_ROOT is {os.environ.get('PDK_ROOT')!r}")
    top = header("tt")
    _, kinds = noise.units_of(UNIT)
    (tmp_path / "probe").mkdir()
    values = noise.values_of(tempco_bench.simulate(tmp_path / "probe", noise.probe_deck(top, kinds)),
                             kinds)
    value = values[kinds[0]]
    print(f"kit value {value:.1f} ohm")
    assert value == pytest.approx(10e3, rel=0.01)
    linear = noise.linearize(UNIT, values)
    (tmp_path / "linear").mkdir()
    (tmp_path / "kit").mkdir()
    replaced = output_noise(tmp_path / "linear", top, linear.strip())
    kit = output_noise(tmp_path / "kit", top, UNIT)
    print(f"linear {replaced * 1e9:.3f} nV/rtHz, the kit's own unit {kit * 1e9:.3f} nV/rtHz")
    # 12.9 nV/rtHz for 10 kohm at 27 C; the kit's body alone shows only its heads' noise
    assert replaced == pytest.approx(12.9e-9, rel=0.02)
    assert replaced == pytest.approx(math.sqrt(4 * BOLTZMANN * 300.15 * value), rel=0.005)
    assert kit < 0.3 * replaced


def synthetic(corner_hz, white, low=100.0, high=1e7, per_decade=20):
    freq = np.logspace(math.log10(low), math.log10(high),
                       int(round(per_decade * math.log10(high / low))) + 1)
    power = white ** 2 * (1 + corner_hz / freq)
    return freq, np.sqrt(power)


@pytest.mark.parametrize("corner_hz", [5e3, 40e3, 300e3])
def test_fit_returns_a_known_corner(corner_hz):
    freq, density = synthetic(corner_hz, 20e-9)
    found, white = noise.fit(freq, density)
    assert found == pytest.approx(corner_hz, rel=1e-6)
    assert white == pytest.approx(20e-9 * math.sqrt(1 + corner_hz / 500e3), rel=1e-6)


def test_fit_against_a_hand_corner():
    # at the corner the 1/f part equals the floor: S(corner) = 2 B, read off the synthetic curve
    freq, density = synthetic(40e3, 20e-9)
    found, _ = noise.fit(freq, density)
    assert np.interp(math.log10(found), np.log10(freq), density ** 2) == pytest.approx(
        2 * (20e-9) ** 2, rel=0.01)


def test_fit_with_too_few_points_fails():
    freq, density = synthetic(40e3, 20e-9, per_decade=6)
    with pytest.raises(MeasureError, match="fewer than"):
        noise.fit(freq, density)


def test_fit_without_a_white_floor_fails():
    freq = np.logspace(3, 6, 61)
    density = np.sqrt(1e-12 / freq - 1e-19)
    with pytest.raises(MeasureError, match="white floor"):
        noise.fit(freq, density)


def test_garbled_spectrum_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("1e3 2e-8 0\n1e4 2e-8 0\n")
    with pytest.raises(MeasureError, match="columns"):
        noise.measure(tmp_path)


def test_zero_density_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("1e3 2e-8\n1e4 0\n")
    with pytest.raises(MeasureError, match="zero"):
        noise.measure(tmp_path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.measure(tmp_path)


def test_netlist_without_a_resistor_fails():
    with pytest.raises(BenchError, match="no res_xhigh_po"):
        noise.units_of("Xm d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1\n")


def test_resistor_in_another_form_fails():
    with pytest.raises(BenchError, match="not in the form"):
        noise.units_of("Xr a b 0 sky130_fd_pr__res_xhigh_po_0p69 l=3 mult=2\n")


@pytest.mark.parametrize("figures", [[], [("r0", "-5")], [("r0", "nan")]])
def test_probe_without_a_positive_value_fails(figures):
    with pytest.raises(BenchError):
        noise.values_of(figures, [("sky130_fd_pr__res_xhigh_po_0p69", "3.171")])


def test_every_instance_is_replaced():
    text = "\n".join(["* two units", "Xr1 a b VSS sky130_fd_pr__res_xhigh_po_0p69 l=3",
                      "Xr2 b c VSS sky130_fd_pr__res_xhigh_po_1p41 l=5", "Xm c g 0 0 nfet"])
    values = {("sky130_fd_pr__res_xhigh_po_0p69", "3"): 1e4,
              ("sky130_fd_pr__res_xhigh_po_1p41", "5"): 2e4}
    out = noise.linearize(text, values).splitlines()
    assert out[1:3] == ["Rr1 a b 10000", "Rr2 b c 20000"]
    assert out[3] == "Xm c g 0 0 nfet"
