# Bias crossing table tests

import pytest

from surfbaseband.block import bias_crossings as table


@pytest.mark.parametrize("name, value, missed", [
    ("vds_margin_mv", 49.9, True), ("vds_margin_mv", 50.1, False),
    ("out_cm_worst_mv", 20.1, True), ("out_cm_worst_mv", -20.1, True),
    ("out_cm_worst_mv", 19.9, False), ("shot_us", 1.01, True), ("shot_us", 0.99, False),
    ("settle_us", 2.01, True), ("boost_vg_ua", 49.9, True), ("vcm_v", 9.0, False),
])
def test_limits_mark_misses(name, value, missed):
    print(f"{name} = {value}: miss {table.miss(name, value)}")
    assert table.miss(name, value) is missed


def test_cells_show_failures_and_missing_figures():
    found = [table.cell("vds_margin_mv", None),
             table.cell("vds_margin_mv", {"failure": "spurious", "figures": {}}),
             table.cell("vds_margin_mv", {"failure": None, "figures": {}}),
             table.cell("vds_margin_mv", {"failure": None, "figures": {"vds_margin_mv": 12.0}})]
    print(found)
    assert found == ["run failed", "run failed", "missing", "**12 miss**"]
