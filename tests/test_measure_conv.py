# The conversion fit and the one-bin DFT

import math

import numpy as np
import pytest

from surfbaseband.measure import conv
from surfbaseband.measure.ota import MeasureError

OMEGA = 2 * math.pi * conv.IF_HZ


def record(amp=0.03, phase=0.4, offset=0.002, decay=0.01, tau=0.16e-6, stop=2.5e-6, ripple=0.0):
    # uneven steps, as a transient writes them
    steps = np.concatenate([np.full(1000, 1e-9), np.full(1500, 0.2e-9),
                            np.full(int(stop / 1e-9), 1e-9)])
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    values = (offset + amp * np.cos(OMEGA * time + phase) + decay * np.exp(-time / tau)
              + ripple * np.sin(2 * math.pi * 915e6 * time))
    return time, values


def test_fit_returns_amplitude_and_phase():
    time, values = record()
    amp, phase = conv.fit(time, values, tau=0.16e-6)
    assert amp == pytest.approx(0.03, rel=1e-5)
    assert phase == pytest.approx(0.4, abs=1e-5)


def test_fit_ignores_the_lo_ripple():
    time, values = record(ripple=0.005)
    amp, _ = conv.fit(time, values, tau=0.16e-6)
    assert 20 * math.log10(amp / 0.03) == pytest.approx(0, abs=0.01)


def test_dft_agrees_with_the_fit_at_one_point():
    # one IF period after 1.4 us against the fit from 0.8 us: within 0.01 dB and 0.5 degree
    time, values = record(stop=6.5e-6)
    amp_fit, phase_fit = conv.fit(time, values, tau=0.16e-6)
    amp_dft, phase_dft = conv.dft(time, values)
    assert 20 * math.log10(amp_dft / amp_fit) == pytest.approx(0, abs=0.01)
    assert conv.wrap_deg(math.degrees(phase_dft - phase_fit)) == pytest.approx(0, abs=0.5)


def test_fit_without_the_decaying_term_would_err():
    # the decaying term matters: a fit of the same window with tau forced far off misses
    time, values = record(decay=0.05)
    right, _ = conv.fit(time, values, tau=0.16e-6)
    wrong, _ = conv.fit(time, values, tau=1e-3)
    assert abs(20 * math.log10(right / 0.03)) < 0.001
    assert abs(20 * math.log10(wrong / 0.03)) > 0.01


def test_q_lead_has_its_sign_in_both_orders():
    time, out_i = record(phase=0.0)
    _, out_q = record(phase=math.pi / 2)
    found = dict(conv.figures(time, out_i, out_q, tau=0.16e-6, emf=1e-3))
    assert found["q_lead_deg"] == pytest.approx(90.0, abs=0.01)
    found = dict(conv.figures(time, out_q, out_i, tau=0.16e-6, emf=1e-3))
    assert found["q_lead_deg"] == pytest.approx(-90.0, abs=0.01)


def test_iq_gain_in_both_orders():
    time, large = record(amp=0.033)
    _, small = record(amp=0.030)
    expected = 20 * math.log10(0.033 / 0.030)
    assert dict(conv.figures(time, large, small, 0.16e-6))["iq_gain_db"] == pytest.approx(expected, abs=1e-4)
    assert dict(conv.figures(time, small, large, 0.16e-6))["iq_gain_db"] == pytest.approx(-expected, abs=1e-4)


def test_wrap():
    assert conv.wrap_deg(270.0) == pytest.approx(-90.0)
    assert conv.wrap_deg(-190.0) == pytest.approx(170.0)


def test_record_just_too_short_for_the_fit_fails():
    # 0.99 us after the fit's start, just under the 1.0 us least span
    time, values = record(stop=1.79e-6)
    with pytest.raises(MeasureError, match="less than"):
        conv.fit(time, values, 0.16e-6)


def test_record_just_long_enough_passes():
    time, values = record(stop=1.801e-6)
    amp, _ = conv.fit(time, values, 0.16e-6)
    assert amp == pytest.approx(0.03, rel=1e-4)


def test_record_too_short_for_the_dft_fails():
    time, values = record(stop=2.5e-6)
    with pytest.raises(MeasureError, match="does not hold"):
        conv.dft(time, values)


def test_bad_time_constant_fails():
    time, values = record()
    with pytest.raises(MeasureError, match="time constant"):
        conv.fit(time, values, tau=0.0)


@pytest.mark.parametrize("text, words", [("0 1e-3 0\n", "columns"), ("0 1 1e-9 1\n", "differ"),
                                         ("1e-9 1 1e-9 1\n0 1 0 1\n", "rising"),
                                         ("0 x 0 1\n", "number")])
def test_garbled_record_fails(tmp_path, text, words):
    path = tmp_path / "conv.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=words):
        conv.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        conv.measure_conv(tmp_path)


def test_transient_time_is_read_from_rusage(tmp_path):
    from surfbaseband.measure import ota
    log = tmp_path / "tempco.log"
    log.write_text("Total elapsed time (seconds) = 12.3\nTransient analysis time = 441.5\n")
    assert ota.transient_seconds(log) == pytest.approx(441.5)


@pytest.mark.parametrize("text", ["Total elapsed time (seconds) = 12.3\n",
                                  "Transient analysis time = soon\n",
                                  "Transient analysis time = 1 = 2\n"])
def test_missing_or_garbled_transient_time_fails(tmp_path, text):
    from surfbaseband.measure import ota
    log = tmp_path / "tempco.log"
    log.write_text(text)
    with pytest.raises(MeasureError):
        ota.transient_seconds(log)
