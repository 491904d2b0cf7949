# Amplifier crossing study: reading signoff's lines and judging them

import pytest

from surfbaseband.block import crossings

PRINTED = """\
ota_loop tt: g0=30.518..30.519, f3=7.0014e+05..1.3076e+06, trim_code=3, dm_pm_deg=73.411, cm_pm_deg=69.787
ota_loop fs_hot: the post of bench ota_loop exited with 1: loop gain is below unity at 1000 Hz
row ota_dm_phase_margin, met on the schematic: 64.7519 deg (at least 60) at ff_hot
Not a sign-off. Schematic of tia_network, ota
"""


def test_figures_and_failures_are_read():
    results = crossings.parse(PRINTED, "ota_loop")
    print(results)
    assert results["tt"]["figures"] == {"trim_code": 3.0, "dm_pm_deg": 73.411,
                                        "cm_pm_deg": 69.787}
    assert results["tt"]["failure"] is None
    assert "below unity" in results["fs_hot"]["failure"]
    assert results["fs_hot"]["figures"] == {}


def test_no_result_line_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse("SIGNOFF ERROR: nothing\n", "ota_loop")


def test_other_bench_lines_are_left_out():
    with pytest.raises(crossings.CrossingError):
        crossings.parse(PRINTED, "ota_op")


@pytest.mark.parametrize("value, expected", [(60.0, True), (59.99, False), (80.0, True)])
def test_lower_limit_just_past(value, expected):
    assert crossings.judge(value, {"min": 60}, "tt") is expected


@pytest.mark.parametrize("value, expected", [(20.0, True), (20.01, False), (-20.01, False),
                                             (-19.99, True)])
def test_window_just_past_both_edges(value, expected):
    assert crossings.judge(value, {"min": -20, "max": 20}, "ss_hot") is expected


def test_row_of_named_corners_judges_nothing_elsewhere():
    row = {"min": 0.92, "max": 1.08, "corners": ["tt"]}
    assert crossings.judge(0.5, row, "ff_hot") is None
    assert crossings.judge(0.5, row, "tt") is False


def test_missing_value_is_a_miss():
    assert crossings.judge(None, {"min": 60}, "tt") is False
    assert crossings.judge(float("nan"), {"min": 60}, "tt") is False


def test_misses_listed_in_the_guide():
    limits = {("ota_loop", "dm_pm_deg"): [{"min": 60, "unit": "deg"}]}
    results = {bench: {} for bench in crossings.BENCHES}
    results["ota_loop"] = crossings.parse(PRINTED, "ota_loop")
    text = crossings.render(results, limits, "test stamp")
    print(text.split("## Misses")[1])
    assert "ota_loop.dm_pm_deg at fs_hot: run failed" in text
    assert "ota_loop.dm_pm_deg at tt" not in text.split("## Misses")[1]


def test_rows_of_the_amplifier_are_found():
    found = crossings.rows()
    print(sorted(found))
    assert ("ota_loop", "dm_pm_deg") in found and ("ota_op", "vds_margin_mv") in found
    assert all(row["cell"] == "ota" for bound in found.values() for row in bound)


MISMATCH = """\
ota_op tt: vcm_v=0.42202, out_cm_error_mv=-10.651, supply_ua=217, vds_margin_mv=68.838, devices=40
ota_op tt mismatch: vcm_v=0.40224..0.4409(sigma 0.00945), out_cm_error_mv=-92.756..68.11(sigma 29.2), supply_ua=205.4..227.83(sigma 5.1), vds_margin_mv=25.518..113.02(sigma 19.9), devices=40
"""


def test_mismatch_spread_is_read():
    found = crossings.parse_mismatch(MISMATCH, "ota_op")
    print(found)
    assert found["out_cm_error_mv"] == (-92.756, 68.11, 29.2)
    assert found["vds_margin_mv"][0] == 25.518


def test_failed_samples_fail():
    text = "ota_op tt mismatch: 1 of 40 runs failed: ngspice: Error: out of range\n"
    with pytest.raises(crossings.CrossingError, match="runs failed"):
        crossings.parse_mismatch(text, "ota_op")


def test_missing_mismatch_line_fails():
    with pytest.raises(crossings.CrossingError, match="no mismatch line"):
        crossings.parse_mismatch(MISMATCH.splitlines()[0], "ota_op")
