# Start-up precharge study

import numpy as np
import pytest

from surfbaseband.sizing import precharge_study as study

N, P = study.N, study.P
DECK = "\n".join([
    ".subckt bias VDD VSS EN VCM VG IBI IBQ PIP PIN PQP PQN PRE",
    f"Xswc1 vt preb bc VDD {P} w=8 l=0.35 nf=1",
    f"Xswc2 bc enb VDD VDD {P} w=8 l=0.35 nf=1",
    "Xcdl dl VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18",
    *[f"Xsw{pin.lower()} {pin} PRE VCM VSS {N} w=1 l=0.15 nf=1" for pin in ("PIP", "PIN", "PQP", "PQN")],
    ".ends bias",
    ".subckt iq_mixer_tia VDD VSS",
    "xb VDD VSS EN VCM VG IBI IBQ inip inin inqp inqn PRE bias",
    ".ends iq_mixer_tia", ""])


def test_the_vcm_hold_is_the_deck_itself():
    assert study.transform(DECK, study.ATTEMPTS["vcm_hold"]) == DECK


def test_the_design_taken_holds_every_node_on_pc():
    text = study.transform(DECK, study.ATTEMPTS["gate_outputs"])
    print(text)
    assert "Xswc1" not in text and "Xswc2" not in text
    assert text.count(" PRE PC VSS") == 4 and text.count(" PRE pc VSS") == 8
    assert f"Xpcf VDD pcg PC VSS {N} w=20 l=0.15 nf=1" in text
    assert f"Xpck PC d1 pck VSS {N} w=32 l=1 nf=2" in text
    assert "PRE pc bias" in text


def test_a_deck_without_the_vcm_hold_fails():
    print("a deck whose precharge switches are not on VCM must fail")
    with pytest.raises(study.StudyError, match="Xswpip"):
        study.transform(DECK.replace("Xswpip PIP PRE VCM", "Xswpip PIP PRE PC"),
                        study.ATTEMPTS["gate_outputs"])


def write(folder, pre_high):
    """A reference and a start run that settle at once, with PRE high or never high."""
    time = np.linspace(0, 5.5e-6, 2001)
    en = np.where(time > 0.2e-6, 1.2, 0.0)
    rows = [time, np.full_like(time, 0.01), time, np.full_like(time, -0.01), time,
            np.full_like(time, 0.37), time, np.full_like(time, 0.37), time,
            np.full_like(time, 0.38), time, en]
    np.savetxt(folder / "reference.txt", np.column_stack(rows)[time < 2e-6])
    np.savetxt(folder / "start.txt", np.column_stack(rows))
    pre = np.where((time > 0.2e-6) & (time < 0.5e-6), 1.2, 0.0) if pre_high else 0 * time
    nodes = []
    for values in (np.full_like(time, 0.36), time, time, pre, time, time, time, time,
                   np.full_like(time, -5e-4)):
        nodes += [time, values]
    np.savetxt(folder / "nodes.txt", np.column_stack(nodes))


def test_figures_of_one_run(tmp_path):
    write(tmp_path, True)
    found = study.measure(tmp_path)
    print(found)
    assert found["pre_end_us"] == pytest.approx(0.5, abs=0.01)
    assert found["input_offset_mv"] == pytest.approx(-10.0, abs=0.01)
    assert found["peak_supply_ua"] == pytest.approx(500.0)


def test_a_run_whose_pre_never_rises_fails(tmp_path):
    write(tmp_path, False)
    with pytest.raises(study.StudyError, match="PRE never rises"):
        study.measure(tmp_path)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(study.MeasureError, match="missing"):
        study.measure(tmp_path)
