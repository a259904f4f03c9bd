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


# GROUND PAIR

PAIR = NETLIST.replace("C_other pad vss 1f\n", """XD_gnd_out sub vss sky130_fd_pr__diode_pd2nw_05v5 area=12.6 perim=41.26 rs_int='12.6*(3.16*sw_rcn/116)'
XD_gnd_in vss sub sky130_fd_pr__diode_pd2nw_05v5 area=12.6 perim=41.26 rs_int='12.6*(3.16*sw_rcn/116)'
C_other pad vss 1f
""")


def test_the_pair_alone_scales():
    text = esdscale.scale(PAIR, 8.0, pair=True)
    assert text.count("area=100.8 perim=330.08 rs_int='12.6*(3.16*sw_rcn/116)'") == 2
    assert "area=36 perim=163.6 " in text and "area=50.4\n+ perim=165.04" not in text
    assert "XD_up pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=50.4 perim=165.04 " in text


def test_the_pair_is_found_by_its_nets_in_an_extracted_netlist():
    extracted = ".subckt lna_padcap pad vdd vss sub\n" \
                "X0 vss pad sky130_fd_pr__diode_pw2nd_05v5 perim=40.9 area=9\n" \
                "X2 vss sub sky130_fd_pr__diode_pd2nw_05v5 perim=41.26 area=12.6\n" \
                "X6 sub vss sky130_fd_pr__diode_pd2nw_05v5 perim=41.26 area=12.6\n.ends\n"
    text = esdscale.scale(extracted, 2.0, pair=True)
    assert "X0 vss pad sky130_fd_pr__diode_pw2nd_05v5 perim=40.9 area=9\n" in text
    assert text.count("perim=82.52 area=25.2") == 2


def test_a_netlist_without_a_pair_fails():
    with pytest.raises(esdscale.ScaleError, match="between vss and sub"):
        esdscale.scale(NETLIST, 2.0, pair=True)


def test_the_command_line_scales_the_pair(tmp_path):
    source = tmp_path / "lna_padcap.spice"
    source.write_text(PAIR)
    esdscale.main(["--pair", str(source), "16", str(tmp_path / "out.spice")])
    text = (tmp_path / "out.spice").read_text()
    assert text.startswith("* lna_padcap.spice with its ground pair scaled by 16")
    assert text.count("area=201.6 perim=660.16") == 2 and "area=36 perim=163.6 " in text


def test_series_resistance_is_added_per_area():
    text = esdscale.add_series(NETLIST, {"xd_down": "24", "xd_up": "sw_rnw*0.00625"})
    assert "rs_int='36*(sw_rcn/232 + 3.16*sw_rcn/870) + 36*(24)'" in text
    assert "rs_int='50.4*(3.16*sw_rcn/464) + 50.4*(sw_rnw*0.00625)'" in text


def test_series_on_a_missing_diode_fails():
    with pytest.raises(esdscale.ScaleError, match="no kit diode named xd_gnd"):
        esdscale.add_series(NETLIST, {"xd_gnd": "10"})


@pytest.mark.parametrize("entry", ["xd_down", "=10", "xd_down="])
def test_a_garbled_series_entry_fails(entry):
    with pytest.raises(esdscale.ScaleError, match="NAME=OHMS"):
        esdscale.parse_series([entry])
