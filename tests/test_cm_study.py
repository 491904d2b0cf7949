# The netlists of the CMFB attempts (make cm-study, outside CI)

import re

import pytest

from surfbaseband.block import ota
from surfbaseband.sizing import cm_study, design


@pytest.fixture(scope="module")
def base():
    return ota.netlist(design.size().ota)


@pytest.mark.parametrize("name", sorted(cm_study.ATTEMPTS))
def test_attempt_keeps_the_amplifier_and_replaces_the_cmfb(base, name):
    attempt = cm_study.ATTEMPTS[name]
    text = cm_study.netlist(base, attempt)
    lines = text.splitlines()
    assert lines[-1] == ".ends ota"
    subckt = next(line for line in lines if line.startswith(".subckt"))
    assert subckt.endswith(" PRE") == bool(attempt.get("pre"))
    for kept in ("Xtail0", "Xinp0", "Xoutp", "Xsrcp0", "Xlifp"):
        assert any(line.startswith(kept + " ") for line in lines)
    for gone in ("Xfsrc", "Xfdio", "Xfrpp", "Xldfp0"):
        assert not any(line.startswith(gone + " ") for line in lines)
    slow = [line for line in lines if line.startswith("Xldsp")]
    assert len(slow) == attempt["slow"]
    assert " m=" not in text


def test_whole_load_is_the_sizing_load(base):
    # the cmc diode's copies carry the whole first-stage load of one side at the diode's density
    attempt = cm_study.ATTEMPTS["lag_short_loads"]
    text = cm_study.netlist(base, attempt)
    widths = [float(match) for match in re.findall(r"^Xld[fs]p\d* x_p \S+ VSS VSS \S+ w=(\S+)",
                                                   text, re.M)]
    assert sum(widths) * attempt["rho"] == pytest.approx(cm_study.LOAD, rel=0.01)


def test_baseband_without_the_amplifier_instance_fails(tmp_path, base, monkeypatch):
    monkeypatch.setattr(cm_study, "FOLDER", tmp_path / "study")
    spice = tmp_path / "root" / "build" / "spice"
    spice.mkdir(parents=True)
    (spice / "baseband.spice").write_text(".subckt baseband A\n.ends baseband\n")
    for part in ("signoff", "benches"):
        (tmp_path / "root" / part).mkdir()
    monkeypatch.setattr(cm_study, "ROOT", tmp_path / "root")
    with pytest.raises(cm_study.StudyError):
        cm_study.prepare("lag_ideal_precharge", cm_study.ATTEMPTS["lag_ideal_precharge"], base)
