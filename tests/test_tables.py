# gm/ID table tests

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from surfbaseband.sizing import tables
from surfbaseband.sizing.tables import (HEADER, TableError, Run, errors, load, parse_sweep, read, simulate,
                                        table_rows, vgs_grid)

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "tables_small.csv"
BOLTZMANN_OVER_Q = 8.617333e-5


# small hand-made table

def test_small_table_point_by_hand():
    table = read(SMALL)

    # vds 0.15 is a quarter of the way from 0.1 to 0.3, vgs 0.13 is 0.3 of the way from 0.1 to 0.2
    # id: 0.75 (1e-8 + 0.3 * 9e-8) + 0.25 (2e-8 + 0.3 * 1.8e-7) = 4.625e-8
    # gm_id: 0.75 (25 - 0.3 * 15) + 0.25 (24 - 0.3 * 12) = 20.475
    # cgg: 0.75 * 2.3e-15 + 0.25 * 2.4e-15 = 2.325e-15
    point = table.point("tt", 27, 0.15, 0.13)
    print(point)
    assert point["id_per_um"] == pytest.approx(4.625e-8, rel=1e-9)
    assert point["gm_id"] == pytest.approx(20.475, rel=1e-9)
    assert point["cgg_per_um"] == pytest.approx(2.325e-15, rel=1e-9)
    assert point["vth"] == pytest.approx(0.395, rel=1e-9)
    assert (point["process"], point["temp"], point["vds"], point["vgs"]) == ("tt", 27, 0.15, 0.13)
    assert set(point) == set(HEADER.split(","))


@pytest.mark.parametrize("vds, vgs, current", [(0.1, 0.0, 1e-9), (0.3, 0.2, 2e-7), (0.1, 0.2, 1e-7), (0.3, 0.0, 2e-9)])
def test_small_table_corners_are_inside(vds, vgs, current):
    point = read(SMALL).point("tt", 27, vds, vgs)
    print(vds, vgs, point["id_per_um"])
    assert point["id_per_um"] == pytest.approx(current, rel=1e-12)


@pytest.mark.parametrize("vds, vgs", [(0.1, -0.001), (0.1, 0.201), (0.099, 0.1), (0.301, 0.1)])
def test_just_past_each_edge_stops(vds, vgs):
    with pytest.raises(TableError) as error:
        read(SMALL).point("tt", 27, vds, vgs)
    print(error.value)


@pytest.mark.parametrize("process, temp", [("ss", 27), ("tt", 85), ("nokit", 27)])
def test_unknown_process_or_temperature_stops(process, temp):
    with pytest.raises(TableError) as error:
        read(SMALL).point(process, temp, 0.1, 0.1)
    print(error.value)


def test_vgs_at_rising_current():
    # 5.5e-8 lies halfway between 1e-8 at 0.1 V and 1e-7 at 0.2 V
    vgs = read(SMALL).vgs_at("tt", 27, 0.1, id_per_um=5.5e-8)
    print(f"vgs at 5.5e-8 A/um: {vgs}")
    assert vgs == pytest.approx(0.15, abs=1e-12)


def test_vgs_at_falling_gm_id_takes_the_falling_side():
    # 22 is crossed twice at vds 0.1: rising from 20 to 25 (at 0.06 V) and falling from 25 to 10,
    # at 0.1 + 0.1 * 3 / 15 = 0.12 V, which is the side the sizing uses
    table = read(SMALL)
    vgs = table.vgs_at("tt", 27, 0.1, gm_id=22)
    print(f"vgs at gm/ID 22: {vgs}")
    assert vgs == pytest.approx(0.12, abs=1e-12)

    # on a curve that only falls, the one crossing is found from either end the same
    vgs = table.vgs_at("tt", 27, 0.3, gm_id=18)
    print(f"vgs at gm/ID 18, vds 0.3: {vgs}")
    assert vgs == pytest.approx(0.15, abs=1e-12)


def test_vgs_at_current_takes_the_lowest_crossing(tmp_path):
    # with id at vds 0.1 made to rise to 1e-7 and fall back to 1e-8, 5.5e-8 is crossed at
    # 0.1 * 5.4e-8 / 9.9e-8 = 0.05455 V and at 0.15 V, and the lower one is the answer
    path = tmp_path / "bent.csv"
    text = SMALL.read_text().replace("0.1,0.10,1e-08", "0.1,0.10,1e-07").replace("0.1,0.20,1e-07", "0.1,0.20,1e-08")
    path.write_text(text)
    vgs = read(path).vgs_at("tt", 27, 0.1, id_per_um=5.5e-8)
    print(f"vgs at 5.5e-8 A/um on the bent curve: {vgs}")
    assert vgs == pytest.approx(0.1 * 5.4e-8 / 9.9e-8, abs=1e-12)


@pytest.mark.parametrize("targets", [
    {"id_per_um": 1.01e-7}, {"id_per_um": 0.99e-9}, {"gm_id": 25.01}, {"gm_id": 9.99},
    {}, {"id_per_um": 5e-8, "gm_id": 20},
])
def test_vgs_at_out_of_reach_stops(targets):
    with pytest.raises(TableError) as error:
        read(SMALL).vgs_at("tt", 27, 0.1, **targets)
    print(targets, error.value)


def test_row_order_does_not_matter(tmp_path):
    lines = SMALL.read_text().splitlines()
    path = tmp_path / "reversed.csv"
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    forward, backward = read(SMALL).point("tt", 27, 0.2, 0.05), read(path).point("tt", 27, 0.2, 0.05)
    print(forward, backward)
    assert forward == backward


# garbled and missing tables

def _replace(old, new):
    return lambda text: text.replace(old, new, 1)


GARBLED = {
    "wrong header": _replace("gds_id", "gds"),
    "no header": lambda text: text.split("\n", 1)[1],
    "comment line": lambda text: "# gm/ID table\n" + text,
    "garbled number": _replace("2e-08", "2e-0.8"),
    "nan": _replace("2e-08", "nan"),
    "missing field": _replace(",0.38\n", "\n"),
    "extra field": _replace(",0.38\n", ",0.38,1\n"),
    "duplicate point": lambda text: text + text.splitlines()[1] + "\n",
    "missing point": lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("tt,27,0.3,0.10")) + "\n",
    "missing process": _replace("\ntt,27,0.3,0.00", "\n,27,0.3,0.00"),
    "empty": lambda text: "",
    "header only": lambda text: text.splitlines()[0] + "\n",
}


@pytest.mark.parametrize("fault", GARBLED)
def test_garbled_table_stops(fault, tmp_path):
    path = tmp_path / "nfet_01v8_lvt_l0p15.csv"
    path.write_text(GARBLED[fault](SMALL.read_text()))
    with pytest.raises(TableError) as error:
        load("nfet_01v8_lvt", 0.15, folder=tmp_path)
    print(f"{fault}: {error.value}")


def test_missing_table_stops(tmp_path):
    with pytest.raises(TableError, match="missing") as error:
        load("nfet_01v8_lvt", 0.15, folder=tmp_path)
    print(error.value)


# sweep output of ngspice

def sweep_text(run, vds):
    """A wrdata file of the expected shape, with made-up but plausible values."""
    sign = tables.DEVICES[run.device][0]
    lines = [" ".join(["v-sweep"] + tables.vectors(run))]
    for vgs in vgs_grid():
        current = 1e-12 * math.exp(vgs / 0.04)
        values = [sign * vgs, -sign * current, current / 0.04, current * 0.1, 3e-15, 1e-15, 1e-15, 0.0, 0.45]
        lines.append(" ".join(f"{value:.10e}" for value in values))
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("device, length", [("nfet_01v8_lvt", 0.15), ("pfet_01v8_lvt", 0.5)])
def test_sweep_parses(device, length):
    run = Run(device, length, "tt", 27)
    rows = {vds: parse_sweep(sweep_text(run, vds), run, vds) for vds in tables.VDS}
    written = table_rows(run, rows)
    kept = sorted({row[3] for row in written})
    print(f"{run.name}: {len(written)} rows, {len(kept)} vgs from {kept[0]} to {kept[-1]}")
    assert kept[0] == 0.0 and kept[-1] == 1.26
    assert 0.79 in kept and 0.81 not in kept and 0.82 in kept
    first = written[0]
    assert first[4] == pytest.approx(1e-12 / tables.WIDTH)
    assert first[5] == pytest.approx(25.0)
    assert first[7] == pytest.approx(5e-15 / tables.WIDTH)


def _line(number, edit):
    def change(text):
        lines = text.splitlines()
        lines[number] = edit(lines[number])
        return "\n".join(lines) + "\n"
    return change


UNPARSED = {
    "empty": lambda text: "",
    "wrong header": _line(0, lambda line: line.replace("[gds]", "[gd]")),
    "word in a number": _line(40, lambda line: line.replace("e", "x", 1)),
    "missing value": _line(40, lambda line: line.rsplit(" ", 1)[0]),
    "nan": _line(40, lambda line: "nan " + line.split(" ", 1)[1].lstrip()),
    "inf": _line(40, lambda line: line.rsplit(" ", 1)[0] + " inf"),
    "missing point": lambda text: "\n".join(text.splitlines()[:-1]) + "\n",
    "extra point": lambda text: text + text.splitlines()[-1] + "\n",
    "shifted grid": _line(40, lambda line: "4.1000000000e-01 " + line.split(None, 1)[1]),
    "negative current": _line(40, lambda line: line.replace(" -", " ", 1)),
}


@pytest.mark.parametrize("fault", UNPARSED)
def test_unparsed_sweep_stops(fault):
    run = Run("nfet_01v8_lvt", 0.15, "ss", -40)
    text = UNPARSED[fault](sweep_text(run, 0.3))
    with pytest.raises(TableError, match=run.name) as error:
        parse_sweep(text, run, 0.3)
    print(f"{fault}: {error.value}")


@pytest.mark.parametrize("line, bad", [
    ("Error: no such parameter sourceconductance.", True),
    ("Error on line 5 :", True),
    ("could not find a valid model name", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-09", True),
    ("Note: Compatibility modes selected: hs a", False),
    ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", False),
    ("No. of Data Rows : 127", False),
])
def test_log_errors(line, bad):
    print(line, errors(line))
    assert bool(errors(line)) == bad


def test_missing_kit_stops(monkeypatch, tmp_path):
    run = Run("nfet_01v8_lvt", 0.15, "tt", 27)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TableError, match=run.name) as error:
        simulate(run, tmp_path)
    print(error.value)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(TableError, match=run.name) as error:
        simulate(run, tmp_path)
    print(error.value)


def test_ngspice_error_stops(monkeypatch, tmp_path):
    # a deck that names no model stops ngspice before the kit is read, which keeps the run short
    run = Run("nfet_01v8_lvt", 0.15, "tt", 27)
    monkeypatch.setattr(tables, "deck", lambda run: "broken deck\nxm1 d g 0 0 nokit_fet w=5 l=0.15\n.end\n")
    with pytest.raises(TableError, match=run.name) as error:
        simulate(run, tmp_path)
    print(error.value)


def failing_simulate(run, build):
    if run.name == "pfet_01v8_lvt_l0p5_sf_-40":
        raise OSError("disk full")
    return []


def test_failed_run_stops_the_generator(monkeypatch, tmp_path):
    monkeypatch.setattr(tables, "simulate", failing_simulate)
    with pytest.raises(TableError, match="pfet_01v8_lvt_l0p5_sf_-40") as error:
        tables.generate(2, tmp_path / "runs", tmp_path / "data")
    print(error.value)
    assert not list((tmp_path / "data").glob("*.csv"))


# committed tables

@pytest.mark.parametrize("device, length", [(device, length) for device, (_, lengths) in tables.DEVICES.items()
                                            for length in lengths])
def test_committed_table_grid(device, length):
    path = tables.DATA / f"{tables.stem(device, length)}.csv"
    table = load(device, length)
    size = path.stat().st_size
    print(f"{path.name}: {size / 1000:.0f} kB, {len(table.vgs)} vgs, vds {list(table.vds)}")
    assert size < 300e3
    assert set(table.processes) == set(tables.PROCESSES)
    assert list(table.temps) == list(tables.TEMPS)
    assert list(table.vds) == list(tables.VDS)
    assert list(table.vgs) == [vgs for vgs in vgs_grid() if tables.kept(vgs)]


def run_case(name, folder):
    library = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        pytest.fail(f"kit library {library} is missing")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / name).write_text((CASES / name).read_text().replace("{LIBRARY}", str(library)))
    done = subprocess.run(["ngspice", "-b", name], capture_output=True, text=True, cwd=folder,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not errors(log), log[-2000:]
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", log, re.M)}
    print(f"{len(values)} values from {name}")
    return values


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    return run_case("tables_op.sp", tmp_path_factory.mktemp("tables_op"))


# prefix in the case deck: (device, length, vds, vgs)
CHECKED = {
    "p": ("pfet_01v8_lvt", 0.5, 0.3, 0.55),
    "n": ("nfet_01v8_lvt", 0.15, 0.6, 0.7),
    "v": ("nfet_03v3_nvt", 0.5, 0.6, 0.2),
}


@pytest.mark.parametrize("prefix", CHECKED)
def test_committed_point_against_op(prefix, operating_points):
    device, length, vds, vgs = CHECKED[prefix]
    row = load(device, length).point("tt", 27, vds, vgs)
    op = {name: operating_points[f"{prefix}_{name}"] for name in ("id", "gm", "gds", "cgg", "vth")}
    expected = {
        "id_per_um": op["id"] / tables.WIDTH,
        "gm_id": op["gm"] / op["id"],
        "gds_id": op["gds"] / op["id"],
        "cgg_per_um": op["cgg"] / tables.WIDTH,
        "vth": op["vth"],
    }
    for column, value in expected.items():
        print(f"{device} L = {length}: {column} table {row[column]:.5g}, .op {value:.5g}")
        assert row[column] == pytest.approx(value, rel=0.01)


@pytest.mark.parametrize("prefix", CHECKED)
def test_committed_point_against_terminals(prefix, operating_points):
    # gm and gds in the table are the model's, at the inner nodes. The card's source and drain
    # resistance brings the terminal values down by under 2 % at these points, so 3 % is allowed.
    device, length, vds, vgs = CHECKED[prefix]
    row = load(device, length).point("tt", 27, vds, vgs)
    value = operating_points.get
    current = value(f"{prefix}_id")
    gm = (value(f"{prefix}_gate_up") - value(f"{prefix}_gate_down")) / 2e-3
    gds = (value(f"{prefix}_drain_up") - value(f"{prefix}_drain_down")) / 2e-3
    measured = {
        "gm_id": (gm / current, 0.03),
        "gds_id": (gds / current, 0.03),
        "cgg_per_um": (value(f"{prefix}_cac") / tables.WIDTH, 0.015),
    }
    for column, (found, tolerance) in measured.items():
        print(f"{device} L = {length}: {column} table {row[column]:.5g}, terminals {found:.5g} "
              f"({row[column] / found - 1:+.2%})")
        assert row[column] == pytest.approx(found, rel=tolerance)


@pytest.mark.parametrize("device, length", [("nfet_01v8_lvt", 0.15), ("nfet_01v8_lvt", 0.5),
                                            ("pfet_01v8_lvt", 0.35), ("pfet_01v8_lvt", 0.5),
                                            ("pfet_01v8_lvt", 1.0)])
def test_subthreshold_gm_id_by_hand(device, length):
    # In weak inversion id grows as exp(vgs / (n kT/q)), so gm/ID = 1 / (n kT/q) with n between 1
    # and 2. Near 1 nA/um the slope of the id column over 10 mV must agree with the gm column.
    table = load(device, length)
    thermal = BOLTZMANN_OVER_Q * (27 + 273.15)
    vgs = max(round(table.vgs_at("tt", 27, 0.6, id_per_um=1e-9), 2), 0.01)
    below, above = table.point("tt", 27, 0.6, vgs - 0.01), table.point("tt", 27, 0.6, vgs + 0.01)
    slope = math.log(above["id_per_um"] / below["id_per_um"]) / 0.02
    gm_id = table.point("tt", 27, 0.6, vgs)["gm_id"]
    print(f"{device} L = {length} at {vgs:.2f} V: gm/ID {gm_id:.2f}, id slope {slope:.2f}, "
          f"n {1 / (gm_id * thermal):.2f}")
    assert 1 / (2 * thermal) < gm_id < 1 / thermal
    assert gm_id == pytest.approx(slope, rel=0.05)
