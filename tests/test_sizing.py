# ------------------------------------------------------------------------------
# test_sizing.py : parsing and arithmetic of the sizing tables
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import sizing  # noqa: E402


# ------------------------------------------------------------------------------
# wrdata
# ------------------------------------------------------------------------------

WRDATA = """ v-sweep  @a[id]  @a[gm]
 0.0  1.0e-6  2.0e-5
 0.1  4.0e-6  3.0e-5
"""


def test_wrdata_columns_by_name():
    table = sizing.parse_wrdata(WRDATA, ["@a[gm]", "@a[id]"])
    assert list(table["v-sweep"]) == [0.0, 0.1]
    assert list(table["@a[id]"]) == [1.0e-6, 4.0e-6]
    assert list(table["@a[gm]"]) == [2.0e-5, 3.0e-5]


def test_wrdata_missing_column_fails():
    with pytest.raises(ValueError, match="lacks"):
        sizing.parse_wrdata(WRDATA, ["@a[gds]"])


def test_wrdata_garbled_number_fails():
    with pytest.raises(ValueError):
        sizing.parse_wrdata(WRDATA.replace("4.0e-6", "4.0e-6x"), ["@a[id]"])


def test_wrdata_short_row_fails():
    with pytest.raises(ValueError):
        sizing.parse_wrdata(WRDATA.replace(" 3.0e-5", ""), ["@a[id]"])


def test_wrdata_empty_fails():
    with pytest.raises(ValueError):
        sizing.parse_wrdata("", ["@a[id]"])


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

LOG = """tphl_42_10          =  1.093700e-10 targ=  1.109e-09 trig=  1.000e-09
tplh_42_10          =  1.532400e-10 targ=  5.115e-08 trig=  5.100e-08
"""


def test_measures_read_by_name():
    values = sizing.parse_measures(LOG, ["tplh_42_10", "tphl_42_10"])
    assert values == {"tplh_42_10": 1.5324e-10, "tphl_42_10": 1.0937e-10}


def test_failed_measure_fails():
    log = LOG.replace("tplh_42_10          =  1.532400e-10", "meas tran tplh_42_10 failed!")
    with pytest.raises(ValueError, match="tplh_42_10"):
        sizing.parse_measures(log, ["tphl_42_10", "tplh_42_10"])


# ------------------------------------------------------------------------------
# gm/ID arithmetic
# ------------------------------------------------------------------------------

def test_square_law_known_answer():
    # ID = k (Vgs - Vt)^2 with k = 1 mA/V^2 and Vt = 0.5 V, so gm/ID = 2 / (Vgs - Vt).
    k, vt, width = 1e-3, 0.5, 2.0
    vgs = [0.6, 0.7, 0.9]
    drain = [k * (v - vt) ** 2 for v in vgs]
    gm = [2 * k * (v - vt) for v in vgs]
    gds = [value / 50 for value in gm]
    cgg = [1e-15] * 3
    rows = sizing.gmid_rows(vgs, drain, gm, gds, cgg, width)
    assert [row[0] for row in rows] == vgs
    assert rows[1][1] == pytest.approx(20.0)            # 40 uA on 2 um
    assert [row[2] for row in rows] == pytest.approx([20.0, 10.0, 5.0])
    assert [row[3] for row in rows] == pytest.approx([50.0] * 3)
    assert rows[1][4] == pytest.approx(0.4e-3 / (2 * math.pi * 1e-15) * 1e-9)


def test_pmos_signs_taken_as_magnitudes():
    rows = sizing.gmid_rows([0.8], [-10e-6], [1e-4], [-2e-6], [2e-15], 1.0)
    assert rows[0][1] == pytest.approx(10.0)
    assert rows[0][2] == pytest.approx(10.0)
    assert rows[0][3] == pytest.approx(50.0)


def test_leakage_points_dropped():
    rows = sizing.gmid_rows([0.0, 0.8], [1e-15, 10e-6], [1e-13, 1e-4], [1e-9, 1e-6], [1e-15, 1e-15], 1.0)
    assert [row[0] for row in rows] == [0.8]


def test_unequal_vectors_fail():
    with pytest.raises(ValueError):
        sizing.gmid_rows([0.7, 0.8], [1e-6], [1e-5, 1e-5], [1e-7, 1e-7], [1e-15, 1e-15], 1.0)


def test_empty_table_fails(tmp_path):
    with pytest.raises(ValueError):
        sizing.write_table(tmp_path / "x.csv", ("a",), [])


def test_table_starts_with_generated_comment(tmp_path):
    path = tmp_path / "x.csv"
    sizing.write_table(path, ("a", "b"), [(1.0, 2.0)])
    lines = path.read_text().split("\n")
    assert lines[0].startswith("#") and "tools/sizing.py" in lines[0]
    assert lines[1:3] == ["a,b", "1,2"]


def test_deck_biases_pmos_negative():
    text = sizing.deck("ss", "sweep.txt")
    assert "vdn dn 0 0.81" in text and "vdp dp 0 -0.81" in text
    assert "egp gp 0 gn 0 -1" in text
    assert ".temp -40" in text
