import math

import pytest

from impadine import noiseshare

SCHEMATIC = """.subckt lna_bias iref en vg vdd vss sub
XM_rep vrep vrep vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=26 nf=13
XC_filt vrep vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XR_bias vg vrep sub sky130_fd_pr__res_high_po W=0.35 L=160 mult=1 m=1
.ends
.subckt lna_amp pad rfout vdd vss_in vss_out
XR_leak vss out vss sky130_fd_pr__res_high_po w=2 l=4 mult=1 m=1
.ends
"""

EXTRACTED = """.subckt lna_bias iref en vg vdd vss sub
X43 net_4 net_46 sub sky130_fd_pr__res_high_po_0p35 l=40
X45 net_4 vrep sub sky130_fd_pr__res_high_po_0p35 l=40
X58 net_2 vg sub sky130_fd_pr__res_high_po_0p35 l=40
X72 net_2 net_46 sub sky130_fd_pr__res_high_po_0p35 l=40
Cw0 vrep vss 5e-14
.ends
"""


def raw(densities):
    """A one-point ASCII raw file as ngspice's write makes it for the noise1 plot."""
    names = ["frequency"] + list(densities)
    lines = ["Title: case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{2.14e9:.15e}"] + [f"\t{value:.15e}" for value in densities.values()]
    return "\n".join(lines) + "\n"


def write(tmp_path, densities):
    path = tmp_path / noiseshare.RECORD
    path.write_text(raw(densities))
    return path


def bias(name="xr_bias", body=3e-9, head=4e-9, wrapper=""):
    prefix = f"onoise_r.xlna.xbias.{name}{wrapper}."
    return {prefix + "rbody": body, prefix + "rhead": head, prefix + "rbody_thermal": body}


# THE RESISTOR

def test_the_schematic_resistor_is_found():
    assert noiseshare.bias_resistors(SCHEMATIC) == ["xr_bias"]


def test_extracted_segments_are_found_as_one_chain():
    assert noiseshare.bias_resistors(EXTRACTED) == ["x43", "x45", "x58", "x72"]


def test_a_second_resistor_beside_the_chain_fails():
    netlist = EXTRACTED.replace("Cw0", "X99 vrep vss sub sky130_fd_pr__res_high_po_0p35 l=10\nCw0")
    with pytest.raises(noiseshare.ShareError, match="not one chain"):
        noiseshare.bias_resistors(netlist)


def test_a_chain_that_misses_vg_fails():
    with pytest.raises(noiseshare.ShareError, match="not one chain"):
        noiseshare.bias_resistors(EXTRACTED.replace("net_2 vg sub", "net_2 net_9 sub"))


def test_a_netlist_without_the_cell_or_resistor_fails():
    with pytest.raises(noiseshare.ShareError, match="no subcircuit"):
        noiseshare.bias_resistors(SCHEMATIC.replace("lna_bias", "lna_other"))
    with pytest.raises(noiseshare.ShareError, match="no res_high_po"):
        noiseshare.bias_resistors(SCHEMATIC.replace("XR_bias vg vrep sub sky130_fd_pr__res_high_po", "XR_bias vg vrep sub other"))


def test_a_cell_defined_twice_fails():
    with pytest.raises(noiseshare.ShareError, match="twice"):
        noiseshare.bias_resistors(SCHEMATIC + EXTRACTED)


def test_the_run_deck_gives_the_project_netlists(tmp_path):
    (tmp_path / "bias.spice").write_text(EXTRACTED)
    (tmp_path / "cells.spice").write_text(SCHEMATIC.replace("lna_bias", "lna_other"))
    deck = tmp_path / noiseshare.DECK
    deck.write_text(f"* run\n.include /nonexistent/libs.tech/combined/models_fet.spice\n"
                    f'.include "{tmp_path / "bias.spice"}"\n.include cells.spice\n')
    assert noiseshare.bias_resistors(noiseshare.run_netlist(deck)) == ["x43", "x45", "x58", "x72"]


def test_a_missing_include_fails(tmp_path):
    deck = tmp_path / noiseshare.DECK
    deck.write_text(".include cells.spice\n")
    with pytest.raises(noiseshare.ShareError, match="missing"):
        noiseshare.run_netlist(deck)


# KNOWN ANSWERS

def test_a_quarter_of_the_noise_power_is_1_25_db(tmp_path):
    densities = bias() | {"onoise_r.xlna.xamp.xcore.xr_gnd": 2e-9, "onoise_spectrum": 1e-8}
    share = noiseshare.rbias_share_db(noiseshare.read_raw(write(tmp_path, densities)), ["xr_bias"])
    assert share == pytest.approx(-10 * math.log10(0.75), rel=1e-9)  # 1.249 dB


def test_segments_add_their_noise_power():
    densities = bias("x43", 1e-9, 1e-9, ".x0") | bias("x45", 2e-9, 1e-9, ".x0") | {"onoise_spectrum": 1e-8}
    share = noiseshare.rbias_share_db(densities, ["x43", "x45"])
    assert share == pytest.approx(-10 * math.log10(1 - 0.07), rel=1e-9)


def test_the_head_counts_as_much_as_the_body():
    one = noiseshare.rbias_share_db(bias(body=3e-9, head=4e-9) | {"onoise_spectrum": 1e-8}, ["xr_bias"])
    other = noiseshare.rbias_share_db(bias(body=4e-9, head=3e-9) | {"onoise_spectrum": 1e-8}, ["xr_bias"])
    assert one == pytest.approx(other, rel=1e-12)


# BAD RECORDS

def test_a_missing_density_fails():
    with pytest.raises(noiseshare.ShareError, match="rhead of xlna.xbias.x1"):
        noiseshare.rbias_share_db({"onoise_r.xlna.xbias.x1.rbody": 1e-9, "onoise_spectrum": 1e-8}, ["x1"])


def test_a_share_above_the_total_fails():
    with pytest.raises(noiseshare.ShareError, match="of the output noise"):
        noiseshare.rbias_share_db(bias(body=1e-8, head=1e-8) | {"onoise_spectrum": 1e-8}, ["xr_bias"])


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(noiseshare.ShareError, match="no noise record"):
        noiseshare.read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("damage", ["cut", "word", "binary"])
def test_a_garbled_record_fails(tmp_path, damage):
    text = raw(bias() | {"onoise_spectrum": 1e-8})
    if damage == "cut":
        text = text[: text.rindex("\t")]
    elif damage == "word":
        text = text.replace("4.000000000000000e-09", "nan-ish")
    else:
        text = text.replace("Values:", "Binary:")
    path = tmp_path / noiseshare.RECORD
    path.write_text(text)
    with pytest.raises(noiseshare.ShareError):
        noiseshare.read_raw(path)


def test_the_command_fails_on_a_bad_record(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    path = tmp_path / noiseshare.RECORD
    path.write_text("Title: nothing\n")
    assert noiseshare.main([str(path), str(netlist)]) == 1
    assert "not an ASCII raw file" in capsys.readouterr().err


def test_the_command_fails_without_its_netlist(tmp_path, capsys):
    path = write(tmp_path, bias() | {"onoise_spectrum": 1e-8})
    assert noiseshare.main([str(path), str(tmp_path / "absent.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err
