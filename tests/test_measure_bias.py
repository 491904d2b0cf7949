# Bias bench figure tests

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from surfbaseband.measure import bias
from surfbaseband.measure.ota import MeasureError

CASES = Path(__file__).parent / "cases"
SOURCE = Path(__file__).parent.parent / "src"
LISTING = (CASES / "bias_devices.txt").read_text()
RC_DECK = "bias_start_rc.sp"

REFERENCE = {"vcm": 0.389, "vg": 0.62, "cmi": 0.6, "cmq": 0.61, "en_s": 2.05e-7}
TIME = np.linspace(0, 2e-6, 201)


# operating point

def write_listing(folder, text):
    (folder / "devices.txt").write_text(text)
    return folder


@pytest.mark.parametrize("order", [1, -1], ids=["listed", "reversed"])
def test_least_margin_in_both_orders(tmp_path, order):
    blocks = LISTING.strip("\n").split("\n\n")[::order]
    figures, notes = bias.measure_op(write_listing(tmp_path, "\n\n".join(blocks) + "\n\n"))
    print(order, figures, notes)
    assert dict(figures) == {"vds_margin_mv": pytest.approx(120), "devices": 5, "skipped": 4}
    assert notes == ["least vds - vdsat at m.xdut.xaq.xtail.msky: 120.0 mV"]


@pytest.mark.parametrize("name, expected", [
    ("m.xdut.xb.xsw_en.msky", True),
    ("m.xdut.xaq.xswfb.msky", True),
    ("m.xdut.xb.xst.msky130", True),
    ("m.xdut.xb.xbo1.msky13", True),
    ("m.xdut.xb.xcasw.msky1", False),
    ("m.xdut.xb.xtsrc.msky1", False),
    ("m.xdut.xai.xtail.msky", False),
])
def test_skipped_names(name, expected):
    print(name, bias.skipped(name))
    assert bias.skipped(name) == expected


def test_devices_outside_the_block_ignored(tmp_path):
    # m.xsrc and m.xdutx have the least margins of the listing but are not under m.xdut.
    text = LISTING.replace("-0.24", "-0.6", 1)
    figures, notes = bias.measure_op(write_listing(tmp_path, text))
    print(figures, notes)
    assert dict(figures)["vds_margin_mv"] == pytest.approx(130)
    assert notes[0].startswith("least vds - vdsat at m.xdut.xai.xtail.msky")


@pytest.mark.parametrize("change, message", [
    (("      vdsat                  0.25                  0.21                  -0.2\n", ""), "no vdsat"),
    (("-0.24", "-0.24q"), "not a number"),
    (("-0.24", "inf"), "not a finite number"),
])
def test_garbled_listing_fails(tmp_path, change, message):
    old, new = change
    assert old in LISTING
    with pytest.raises(MeasureError, match=message) as error:
        bias.measure_op(write_listing(tmp_path, LISTING.replace(old, new, 1)))
    print(error.value)
    assert "devices.txt" in str(error.value)


def test_no_judged_device_fails(tmp_path):
    first = LISTING.split("\n\n")[0].replace("xtsrc", "xswsr").replace("xai.xtail", "xai.xboos")
    with pytest.raises(MeasureError, match="no device under m.xdut. left to judge after skipping 3") as error:
        bias.measure_op(write_listing(tmp_path, first + "\n\n"))
    print(error.value)


def test_op_command_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "surfbaseband.measure.bias", "op"], capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(SOURCE), SIGNOFF_DIR=str(write_listing(tmp_path, LISTING))))
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["vds_margin_mv = 120", "devices = 5", "skipped = 4",
                                        "least vds - vdsat at m.xdut.xaq.xtail.msky: 120.0 mV"]


# start-up records

def settled(start, reference, tau=0.1e-6):
    """A signal at zero until start, then rising to the reference with time constant tau."""
    return np.where(TIME < start, 0.0, reference * (1 - np.exp(-(TIME - start) / tau)))


def band_exit(start, tau=0.1e-6):
    """Last sample outside the 1 % band of a settled() signal, less en_s, in us."""
    outside = TIME[(TIME >= REFERENCE["en_s"]) & (np.exp(-(TIME - start) / tau) > 0.01)]
    return 1e6 * (outside[-1] - REFERENCE["en_s"])


def write_reference(folder, values=REFERENCE):
    (folder / "reference.txt").write_text("".join(f"{name} = {value:.6e}\n" for name, value in values.items()))


def write_record(folder, case, signals, time=TIME):
    lines = [" time            v(vcm)          v(vg)           cmi             cmq            "]
    for index, value in enumerate(time):
        lines.append(" " + "  ".join(f"{column:.8e}" for column in [value] + [signals[name][index] for name in bias.SIGNALS]))
    (folder / f"start_{case}.txt").write_text("\n".join(lines) + "\n")


def write_run(folder, starts=None, tails=None):
    """A run with every signal of every case settling from the enable, with later starts where given."""
    write_reference(folder)
    for case in bias.CASES:
        signals = {name: settled(REFERENCE["en_s"], REFERENCE[name]) for name in bias.SIGNALS}
        for (start_case, name), start in (starts or {}).items():
            if start_case == case:
                signals[name] = settled(start, REFERENCE[name])
        for (tail_case, name), final in (tails or {}).items():
            if tail_case == case:
                signals[name][-1] = final
        write_record(folder, case, signals)
    return folder


def test_record_read_back(tmp_path):
    signals = {name: settled(REFERENCE["en_s"], REFERENCE[name]) for name in bias.SIGNALS}
    write_record(tmp_path, "en", signals)
    time, read = bias.read_record(tmp_path / "start_en.txt")
    print(f"{len(time)} rows, final vcm {read['vcm'][-1]}")
    assert np.allclose(time, TIME)
    assert all(np.allclose(read[name], signals[name]) for name in bias.SIGNALS)


def test_plain_header_names_accepted(tmp_path):
    write_record(tmp_path, "en", {name: np.ones(len(TIME)) for name in bias.SIGNALS})
    path = tmp_path / "start_en.txt"
    path.write_text(path.read_text().replace("v(vcm)", "vcm", 1).replace("v(vg)", "vg", 1))
    time, _ = bias.read_record(path)
    print(path.read_text().splitlines()[0])
    assert len(time) == len(TIME)


@pytest.mark.parametrize("order", [1, -1], ids=["vg_later", "cmq_later"])
def test_slowest_signal_sets_the_case(tmp_path, order):
    late, early = ("vg", "cmq")[::order]
    write_run(tmp_path, starts={("en", late): 0.6e-6, ("en", early): 0.4e-6})
    figures, notes = bias.measure_start(tmp_path)
    figures = dict(figures)
    print(late, figures["settle_en_us"], notes)
    assert figures["settle_en_us"] == pytest.approx(band_exit(0.6e-6))
    assert figures["settle_en_us"] > band_exit(0.4e-6) > band_exit(REFERENCE["en_s"])
    assert notes == [f"slowest to settle: {late} in case en, {band_exit(0.6e-6):.4g} us"]


@pytest.mark.parametrize("order", [1, -1], ids=["vcm_low_later", "vg_high_later"])
def test_slowest_case_sets_the_figure(tmp_path, order):
    late, early = ("vcm_low", "vg_high")[::order]
    write_run(tmp_path, starts={(late, "cmi"): 0.9e-6, (early, "vcm"): 0.7e-6})
    figures, notes = bias.measure_start(tmp_path)
    figures = dict(figures)
    print(late, figures, notes)
    assert figures["settle_us"] == pytest.approx(band_exit(0.9e-6))
    assert figures[f"settle_{late}_us"] == figures["settle_us"]
    assert figures[f"settle_{early}_us"] == pytest.approx(band_exit(0.7e-6))
    assert figures["settle_en_us"] == pytest.approx(band_exit(REFERENCE["en_s"]))
    assert notes[0].startswith(f"slowest to settle: cmi in case {late}")


def test_samples_before_enable_do_not_count(tmp_path):
    # far off the band up to en_s, then exactly on the reference
    write_reference(tmp_path)
    for case in bias.CASES:
        write_record(tmp_path, case, {name: np.where(TIME < REFERENCE["en_s"], 5.0, REFERENCE[name])
                                      for name in bias.SIGNALS})
    figures, notes = bias.measure_start(tmp_path)
    print(figures, notes)
    assert all(value == 0 for _, value in figures)


@pytest.mark.parametrize("offset, passes", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_final_sample_at_the_band_edge(tmp_path, offset, passes):
    final = REFERENCE["cmq"] * (1 + offset)
    write_run(tmp_path, tails={("vg_low", "cmq"): final})
    if passes:
        figures, _ = bias.measure_start(tmp_path)
        print(f"final off by {offset:+.2%} passes, settle_us {dict(figures)['settle_us']:.4g}")
        return
    with pytest.raises(MeasureError, match=rf"start_vg_low.txt: case vg_low, cmq ends at {final:.6g}, "
                                           rf"outside 1 % of its reference 0.61") as error:
        bias.measure_start(tmp_path)
    print(error.value)


def test_missing_case_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "start_vcm_high.txt").unlink()
    with pytest.raises(MeasureError, match="start_vcm_high.txt: missing") as error:
        bias.measure_start(tmp_path)
    print(error.value)


@pytest.mark.parametrize("edit, message", [
    (lambda values: {name: value for name, value in values.items() if name != "cmi"}, "no cmi line"),
    (lambda values: {name: value for name, value in values.items() if name != "en_s"}, "no en_s line"),
    (lambda values: {**values, "vg": 0.0}, "vg is zero"),
    (lambda values: {**values, "v(vcm)": 0.4}, r"unknown name v\(vcm\)"),
])
def test_bad_reference_fails(tmp_path, edit, message):
    write_run(tmp_path)
    write_reference(tmp_path, edit(dict(REFERENCE)))
    with pytest.raises(MeasureError, match=message) as error:
        bias.measure_start(tmp_path)
    print(error.value)
    assert "reference.txt" in str(error.value)


def test_reference_garbled_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "reference.txt").write_text((tmp_path / "reference.txt").read_text().replace("= ", ""))
    with pytest.raises(MeasureError, match="expected 'name = value'") as error:
        bias.measure_start(tmp_path)
    print(error.value)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:5] + [" ".join(lines[5].split()[:-1])] + lines[6:], r"txt:6: 4 columns, expected 5"),
    (lambda lines: lines[:5] + [lines[5].replace("e-", "x-", 1)] + lines[6:], "not a number"),
    (lambda lines: lines[:5] + [" ".join(lines[5].split()[:-1] + ["nan"])] + lines[6:], "not a finite number"),
    (lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:], "time does not rise"),
    (lambda lines: lines[:5] + [lines[5], lines[5]] + lines[6:], "time does not rise"),
    (lambda lines: lines[1:], "header"),
    (lambda lines: [lines[0].replace("cmi", "cm").replace("cmq", "cmi").replace("cm ", "cmq ")] + lines[1:],
     "header .*cmq +cmi"),
    (lambda lines: lines[:1], "no rows"),
])
def test_garbled_record_fails(tmp_path, edit, message):
    write_run(tmp_path)
    path = tmp_path / "start_vg_high.txt"
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match=message) as error:
        bias.measure_start(tmp_path)
    print(error.value)
    assert "start_vg_high.txt" in str(error.value)


def test_record_ending_before_enable_fails(tmp_path):
    write_run(tmp_path)
    short = TIME[TIME < REFERENCE["en_s"]]
    write_record(tmp_path, "en", {name: np.full(len(short), REFERENCE[name]) for name in bias.SIGNALS}, short)
    with pytest.raises(MeasureError, match="start_en.txt: record ends at 2e-07 s, before the enable") as error:
        bias.measure_start(tmp_path)
    print(error.value)


def test_start_failure_prints_no_figures(capsys, tmp_path):
    write_run(tmp_path, tails={("en", "vcm"): 0.0})
    assert bias.main(["start", "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out == ""
    assert captured.err.startswith("bias start: ") and "case en, vcm ends at 0" in captured.err


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bias.main(["start"]) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert "SIGNOFF_DIR" in captured.err and captured.out == ""


# hand check on ngspice

def test_rc_step_against_hand(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    shutil.copy(CASES / RC_DECK, tmp_path)
    done = subprocess.run(["ngspice", "-b", RC_DECK], capture_output=True, text=True, cwd=tmp_path,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"error", log, re.I), log[-2000:]
    print((tmp_path / "start_en.txt").read_text().splitlines()[0])

    # copy the one run to every case
    for case in bias.CASES[1:]:
        shutil.copy(tmp_path / "start_en.txt", tmp_path / f"start_{case}.txt")

    done = subprocess.run([sys.executable, "-m", "surfbaseband.measure.bias", "start", "--dir", str(tmp_path)],
                          capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(SOURCE)))
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    assert list(figures) == [f"settle_{case}_us" for case in bias.CASES] + ["settle_us"]
    hand = 10e3 * 10e-12 * math.log(100) * 1e6
    print(f"settle_us {figures['settle_us']:.5g}, hand R C ln(100) = {hand:.5g} us")
    assert figures["settle_us"] == pytest.approx(hand, rel=0.01)
