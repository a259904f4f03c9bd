import pytest

from impadine import esdscale

NETLIST = """.subckt lna_padcap pad vdd vss sub
XD_down vss pad sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=163.6 rs_int='36*(sw_rcn/232 + 3.16*sw_rcn/870)'
XD_up pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=50.4
+ perim=165.04 rs_int='50.4*(3.16*sw_rcn/464)'
C_other pad vss 1f
.ends
"""


def test_area_and_perimeter_scale_and_rs_int_stays():
    text = esdscale.scale(NETLIST, 2.0)
    assert "area=72 perim=327.2 rs_int='36*(sw_rcn/232 + 3.16*sw_rcn/870)'" in text
    assert "area=100.8 perim=330.08 rs_int='50.4*(3.16*sw_rcn/464)'" in text
    assert "C_other pad vss 1f" in text


def test_a_quarter():
    text = esdscale.scale(NETLIST, 0.25)
    assert "area=9 perim=40.9 " in text and "area=12.6 perim=41.26 " in text


@pytest.mark.parametrize("factor", [0.0, -1.0])
def test_a_factor_that_is_not_positive_fails(factor):
    with pytest.raises(esdscale.ScaleError, match="not positive"):
        esdscale.scale(NETLIST, factor)


def test_a_netlist_without_diodes_fails():
    with pytest.raises(esdscale.ScaleError, match="no kit diode"):
        esdscale.scale(".subckt x a b\nC1 a b 1f\n.ends\n", 2.0)


def test_a_garbled_size_fails():
    with pytest.raises(esdscale.ScaleError, match="not a number"):
        esdscale.scale(NETLIST.replace("area=36", "area=3x6"), 2.0)


def test_a_diode_without_perimeter_fails():
    with pytest.raises(esdscale.ScaleError, match="no area and perim"):
        esdscale.scale(NETLIST.replace(" perim=163.6", ""), 2.0)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="no netlist"):
        esdscale.main([str(tmp_path / "none.spice"), "2", str(tmp_path / "out.spice")])
