import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from impadine import hbm

CASE = Path(__file__).parent / "cases" / "hbm"
ZAP = "hbm_positive_vdd.raw"
RFOUT_ZAP = "hbm_rfout_positive_vdd.raw"
STORED = {"rfin": ZAP, "rfout": RFOUT_ZAP}


@pytest.fixture
def folder(tmp_path, monkeypatch):
    # Each pad's other five zaps repeat its stored one.
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    for zap, pad in hbm.ZAPS.items():
        if not (run / f"hbm_{zap}.raw").exists():
            shutil.copy(run / STORED[pad], run / f"hbm_{zap}.raw")
    monkeypatch.setenv("PDK_ROOT", str(run / "kit"))
    return run


def figures(folder, capsys):
    hbm.main([str(folder)])
    lines = capsys.readouterr().out.splitlines()
    values = {}
    for line in lines:
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return values, lines


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def change_sample(folder, zap, old, new):
    """Changes one sample of a zap's waveforms; the case gives each changed sample a value of its own."""
    replace(folder / f"hbm_{zap}.raw", f"\t{old:.15e}\n", f"\t{new:.15e}\n")


# KNOWN ANSWER

def test_the_case_gives_its_hand_worked_figures(folder, capsys):
    # M2's gate (-9 V) against its source on the core's inner node (1 V) at 2 ns, and D_down reversed by
    # 8.5 - 0.5 V at 1 ns against its 11 V card. The clamp's 50 V gate is bench-side and is not read.
    values, lines = figures(folder, capsys)
    assert values["vgs_positive_vdd"] == pytest.approx(10.0, rel=1e-4)
    assert values["diode_reverse_positive_vdd"] == pytest.approx(8.0, rel=1e-4)
    assert values["diode_reverse_ratio_positive_vdd"] == pytest.approx(8.0 / 11.0, rel=1e-4)
    assert values["diode_reverse_ratio"] == pytest.approx(8.0 / 11.0, rel=1e-4)
    assert "worst oxide in positive_vdd: gate to source of xlna.xcore.xm2 (sky130_fd_pr__nfet_01v8), " \
           "nets xlna.xcore.bias and xlna.xcore.mid" in lines
    assert "worst pad diode in positive_vdd: xlna.xpad.xd_down (sky130_fd_pr__diode_pw2nd_05v5, bv 11 V)" in lines
    assert any("oxides read on 2 MOS" in line and "diode_pd2nw_05v5 10 V" in line for line in lines)


def test_the_rfout_zaps_give_their_hand_worked_figures(folder, capsys):
    # M2's gate (-3 V) against its source (1 V) at 2 ns, and the tap's D_down reversed by 9.5 - 0.5 V at 1 ns
    # against its 11 V card, well above the input pad's diodes (0.75 V at most).
    values, lines = figures(folder, capsys)
    assert values["vgs_rfout_negative_vss_out"] == pytest.approx(4.0, rel=1e-4)
    assert values["diode_reverse_rfout_positive_vdd"] == pytest.approx(9.0, rel=1e-4)
    assert values["diode_reverse_ratio_rfout"] == pytest.approx(9.0 / 11.0, rel=1e-4)
    assert values["diode_reverse_ratio"] == pytest.approx(8.0 / 11.0, rel=1e-4)
    assert "worst oxide in rfout_positive_vdd: gate to source of xlna.xcore.xm2 (sky130_fd_pr__nfet_01v8), " \
           "nets xlna.xcore.bias and xlna.xcore.mid" in lines
    assert "worst pad diode of the rfout zaps: xlna.xout.xd_down (sky130_fd_pr__diode_pw2nd_05v5, bv 11 V) " \
           "in rfout_positive_vdd" in lines
    assert sorted(name for name in values if name.startswith("vgs_")) == sorted(f"vgs_{zap}" for zap in hbm.ZAPS)


def test_the_tap_diodes_are_judged_in_the_rfin_zaps(folder, capsys):
    # out at 10.5 V against vss at 0.5 V puts 10 V on the tap's D_down.
    change_sample(folder, "negative_vss_in", 0.75, 10.5)
    values, lines = figures(folder, capsys)
    assert values["diode_reverse_ratio_negative_vss_in"] == pytest.approx(10.0 / 11.0, rel=1e-4)
    assert values["diode_reverse_ratio"] == pytest.approx(10.0 / 11.0, rel=1e-4)
    assert "worst pad diode of the rfin zaps: xlna.xout.xd_down (sky130_fd_pr__diode_pw2nd_05v5, bv 11 V) " \
           "in negative_vss_in" in lines


def test_the_record_lists_every_pair(folder, capsys):
    figures(folder, capsys)
    rows = (folder / hbm.RECORD).read_text().splitlines()
    assert len(rows) == 1 + 12 * 2 * 3
    assert rows[1] == "positive_vdd,10,xlna.xcore.xm2,sky130_fd_pr__nfet_01v8,gate to source,xlna.xcore.bias," \
                      "xlna.xcore.mid"
    assert "positive_vdd,8,xlna.xcore.xm1,sky130_fd_pr__nfet_01v8,gate to source,pad,vss" in rows
    assert "rfout_negative_vss_out,4,xlna.xcore.xm2,sky130_fd_pr__nfet_01v8,gate to source,xlna.xcore.bias," \
           "xlna.xcore.mid" in rows


def test_the_nets_read_are_kept_and_the_raw_files_go(folder, capsys):
    figures(folder, capsys)
    assert not list(folder.glob("*.raw"))
    with np.load(folder / hbm.WAVEFORMS) as kept:
        assert sorted(kept.files) == sorted(f"{zap}/{name}" for zap in hbm.ZAPS for name in [
            "time", "v(pad)", "v(out)", "v(vdd)", "v(vss)", "v(xlna.xcore.mid)", "v(xlna.xcore.bias)"])
        assert list(kept["positive_vdd/v(xlna.xcore.bias)"]) == [0.0, 0.2, -9.0]
        assert list(kept["rfout_negative_vdd/v(out)"]) == [0.0, 9.5, -2.0]


def test_a_failed_read_keeps_the_raw_files(folder):
    replace(folder / ZAP, "\t-9.000000000000000e+00", "\tnan")
    with pytest.raises(SystemExit):
        hbm.main([str(folder)])
    assert (folder / ZAP).is_file() and not (folder / hbm.WAVEFORMS).exists()


def test_the_breakdown_follows_the_corner_parameter(folder):
    kit_files = []
    lines = hbm.read_lines(folder / "run.sp", (folder / "kit").resolve(), kit_files)
    parameters, subcircuits = hbm.read_kit(lines, kit_files)
    assert hbm.breakdown("sky130_fd_pr__diode_pd2nw_05v5", parameters, subcircuits) == pytest.approx(10.0)
    replace(folder / "run.sp", "corner_factor=1", "corner_factor=0")
    lines = hbm.read_lines(folder / "run.sp", (folder / "kit").resolve(), [])
    parameters, subcircuits = hbm.read_kit(lines, kit_files)
    assert hbm.breakdown("sky130_fd_pr__diode_pd2nw_05v5", parameters, subcircuits) == pytest.approx(12.5)


def test_the_title_line_is_not_read_as_an_instance(folder, capsys):
    replace(folder / "run.sp", "* HBM post-script case", "Xm1 title of the deck")
    values, _ = figures(folder, capsys)
    assert values["vgs_positive_vdd"] == pytest.approx(10.0, rel=1e-4)


# WORST OF SEVERAL

@pytest.mark.parametrize("first", ["XM1", "XM2"])
def test_the_worst_device_wins_in_either_order(folder, capsys, first):
    cells = folder / "cells.spice"
    lines = cells.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("XM1"))
    m1, m2 = lines[start], "\n".join(lines[start + 1:start + 3])
    lines[start:start + 3] = [m1, m2] if first == "XM1" else [m2, m1]
    cells.write_text("\n".join(lines) + "\n")
    values, _ = figures(folder, capsys)
    assert values["vgs_positive_vdd"] == pytest.approx(10.0, rel=1e-4)


@pytest.mark.parametrize("first", ["XD_down", "XD_up"])
def test_the_worst_diode_wins_in_either_order(folder, capsys, first):
    cells = folder / "cells.spice"
    text = cells.read_text()
    down = next(line for line in text.splitlines() if line.startswith("XD_down"))
    up = next(line for line in text.splitlines() if line.startswith("XD_up"))
    text = text.replace(down + "\n" + up, down + "\n" + up if first == "XD_down" else up + "\n" + down)
    cells.write_text(text)
    values, _ = figures(folder, capsys)
    assert values["diode_reverse_ratio_positive_vdd"] == pytest.approx(8.0 / 11.0, rel=1e-4)


@pytest.mark.parametrize("stronger, weaker, pad, old", [
    ("positive_vdd", "negative_vss_out", "rfin", 8.5),
    ("negative_vss_out", "positive_vdd", "rfin", 8.5),
    ("rfout_positive_vdd", "rfout_negative_vss_out", "rfout", 9.5),
    ("rfout_negative_vss_out", "rfout_positive_vdd", "rfout", 9.5),
])
def test_the_worst_zap_sets_its_pad_ratio_in_either_order(folder, capsys, stronger, weaker, pad, old):
    # The first and the last zap of a pad each take a turn as the stronger one, with the zapped pad at 10.5 V
    # against vss at 0.5 V.
    ratio = 10.0 / 11.0
    change_sample(folder, stronger, old, 10.5)
    values, lines = figures(folder, capsys)
    assert values[f"diode_reverse_ratio_{stronger}"] == pytest.approx(ratio, rel=1e-4)
    assert values[f"diode_reverse_ratio_{weaker}"] < ratio
    assert values[hbm.RATIOS[pad]] == pytest.approx(ratio, rel=1e-4)
    assert any(line.startswith(f"worst pad diode of the {pad} zaps") and line.endswith(f" in {stronger}")
               for line in lines)


@pytest.mark.parametrize("raised", ["rfin", "rfout"])
def test_each_pad_ratio_reads_its_own_zaps(folder, capsys, raised):
    # A zap of one pad above every zap of the other leaves the other pad's ratio alone.
    if raised == "rfin":
        change_sample(folder, "negative_vdd", 8.5, 12.5)
    else:
        change_sample(folder, "rfout_positive_vss_in", 9.5, 12.5)
    values, _ = figures(folder, capsys)
    assert values["diode_reverse_ratio"] == pytest.approx(12.0 / 11.0 if raised == "rfin" else 8.0 / 11.0, rel=1e-4)
    assert values["diode_reverse_ratio_rfout"] == pytest.approx(
        12.0 / 11.0 if raised == "rfout" else 9.0 / 11.0, rel=1e-4)


@pytest.mark.parametrize("first", ["lna_padcap", "lna_outmatch"])
@pytest.mark.parametrize("worst", ["lna_padcap", "lna_outmatch"])
def test_the_worst_pad_cell_wins_in_either_order(folder, capsys, first, worst):
    # In the rfout zap the input pad at 11 V against vss at 0.5 V reverses its own D_down by 10.5 V, above
    # the tap's 9 V.
    cells = folder / "cells.spice"
    text = cells.read_text()
    padcap = text[text.index(".subckt lna_padcap"):text.index(".ends", text.index(".subckt lna_padcap")) + 6]
    outmatch = text[text.index(".subckt lna_outmatch"):text.index(".ends", text.index(".subckt lna_outmatch")) + 6]
    text = text.replace(padcap, "PADCAP").replace(outmatch, "OUTMATCH")
    text = text.replace("PADCAP", outmatch if first == "lna_outmatch" else padcap)
    text = text.replace("OUTMATCH", padcap if first == "lna_outmatch" else outmatch)
    cells.write_text(text)
    if worst == "lna_padcap":
        change_sample(folder, "rfout_positive_vdd", 1.25, 11.0)
    values, lines = figures(folder, capsys)
    ratio, diode = (10.5 / 11.0, "xlna.xpad.xd_down") if worst == "lna_padcap" else (9.0 / 11.0, "xlna.xout.xd_down")
    assert values["diode_reverse_ratio_rfout_positive_vdd"] == pytest.approx(ratio, rel=1e-4)
    assert values["diode_reverse_ratio_rfout"] == pytest.approx(ratio, rel=1e-4)
    assert f"worst pad diode in rfout_positive_vdd: {diode} (sky130_fd_pr__diode_pw2nd_05v5, bv 11 V)" in lines


# BINARY RAW

def test_a_binary_raw_reads_as_its_ascii_twin(folder, capsys):
    ascii_vectors = hbm.read_raw(folder / ZAP)
    names = list(ascii_vectors)
    header = (folder / ZAP).read_text().split("Values:")[0] + "Binary:\n"
    table = np.column_stack([ascii_vectors[name] for name in names]).astype("<f8")
    (folder / ZAP).write_bytes(header.encode() + table.tobytes())
    binary_vectors = hbm.read_raw(folder / ZAP)
    assert all(np.array_equal(binary_vectors[name], ascii_vectors[name]) for name in names)
    values, _ = figures(folder, capsys)
    assert values["vgs_positive_vdd"] == pytest.approx(10.0, rel=1e-4)


# FAILURES

@pytest.mark.parametrize("old, new, message", [
    ("\tv(xlna.xcore.bias)\tvoltage", "\tv(xlna.xcore.biasx)\tvoltage", "no vector v\\(xlna.xcore.bias\\)"),
    ("\t-2.000000000000000e+00", "\t-2.0000x0e+00", "not a number"),
    ("No. Points: 3", "No. Points: 4", "fields"),
    ("\t5\tv(xlna.xcore.bias)", "\t7\tv(xlna.xcore.bias)", "garbled variable line"),
    ("\t-2.000000000000000e+00", "\tnan", "not finite"),
])
@pytest.mark.parametrize("zap", [ZAP, RFOUT_ZAP])
def test_a_garbled_raw_fails(folder, capsys, zap, old, new, message):
    replace(folder / zap, old, new)
    with pytest.raises(SystemExit, match=message):
        hbm.main([str(folder)])
    assert "vgs_" not in capsys.readouterr().out


def test_a_truncated_binary_raw_fails(folder):
    header = (folder / ZAP).read_text().split("Values:")[0] + "Binary:\n"
    (folder / ZAP).write_bytes(header.encode() + np.zeros(8 * 3 - 1).tobytes())
    with pytest.raises(SystemExit, match="bytes of data"):
        hbm.main([str(folder)])


@pytest.mark.parametrize("file, old, new, message", [
    ("cells.spice", "XM2 vdd bias mid vss", "XM2 vdd bias mid vss extra", "four terminals"),
    ("run.sp", "xcore pad vdd vss core", "xcore pad vdd core", "2 nodes for the 3 ports of core"),
    ("cells.spice", ".subckt core g vdd vss", ".subckt kernel g vdd vss", "which the netlist does not define"),
    ("cells.spice", "XD_down vss pad sky130_fd_pr__diode_pw2nd_05v5", "XD_down vss pad sky130_fd_pr__diode_pw2nd_11v0",
     "no subcircuit sky130_fd_pr__diode_pw2nd_11v0"),
    ("kit/models.spice", "+ bv = {11/1.0}\n", "", "has no card with a bv"),
    ("kit/parameters.spice", ".param sw_psd_nw_cj", ".param sw_psd_nw_c", "sw_psd_nw_cj is not defined"),
    ("run.sp", "MC_PR_SWITCH=0", "MC_PR_SWITCH=1", "process variation"),
    ("run.sp", ".include cells.spice", ".include cell.spice", "no netlist"),
])
def test_a_broken_netlist_or_card_fails(folder, capsys, file, old, new, message):
    replace(folder / file, old, new)
    with pytest.raises(SystemExit, match=message):
        hbm.main([str(folder)])
    assert "vgs_" not in capsys.readouterr().out


@pytest.mark.parametrize("cell, node", [("lna_padcap", "pad"), ("lna_outmatch", "out")])
def test_a_pad_cell_without_kit_diodes_fails(folder, cell, node):
    replace(folder / "cells.spice", f"XD_down vss {node} sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=163.6\n", "")
    replace(folder / "cells.spice", f"XD_up {node} vdd sky130_fd_pr__diode_pd2nw_05v5 area=50.4 perim=165.04\n", "")
    with pytest.raises(SystemExit, match=f"no kit diode in {cell}"):
        hbm.main([str(folder)])


@pytest.mark.parametrize("line, message", [
    ("xpad pad vdd vss 0 lna_padcap\n", "no instance of lna_padcap under xlna"),
    ("xout vdd out vdd vss lna_outmatch\n", "no instance of lna_outmatch under xlna"),
])
def test_a_missing_pad_cell_fails(folder, capsys, line, message):
    replace(folder / "run.sp", line, "")
    with pytest.raises(SystemExit, match=message):
        hbm.main([str(folder)])
    assert "vgs_" not in capsys.readouterr().out


def test_an_undefined_pad_cell_fails(folder):
    replace(folder / "cells.spice", ".subckt lna_outmatch d out vdd vss", ".subckt lna_tap d out vdd vss")
    with pytest.raises(SystemExit, match="xlna.xout is an instance of lna_outmatch, which the netlist does not"):
        hbm.main([str(folder)])


def test_a_primitive_diode_in_the_tap_fails(folder):
    replace(folder / "cells.spice", "C_tap d out 1p", "D_extra vss out dmodel")
    with pytest.raises(SystemExit, match="D_extra in lna_outmatch is a primitive diode"):
        hbm.main([str(folder)])


def test_no_waveforms_fail(folder):
    for path in folder.glob("hbm_*.raw"):
        path.unlink()
    with pytest.raises(SystemExit, match="no hbm_<zap>.raw"):
        hbm.main([str(folder)])


@pytest.mark.parametrize("zap", ["negative_vss_in", "rfout_negative_vss_out"])
def test_a_missing_zap_fails(folder, capsys, zap):
    (folder / f"hbm_{zap}.raw").unlink()
    with pytest.raises(SystemExit, match=f"lacks the raw files of {zap} and holds those of no other"):
        hbm.main([str(folder)])
    assert "diode_reverse_ratio" not in capsys.readouterr().out
    assert len(list(folder.glob("hbm_*.raw"))) == 11


def test_a_zap_that_stopped_early_fails(folder):
    raw = folder / "hbm_rfout_negative_vdd.raw"
    text = raw.read_text().replace("No. Points: 3", "No. Points: 2")
    raw.write_text(text[:text.index(" 2\t2.000000000000000e-09")])
    with pytest.raises(SystemExit, match="hbm_rfout_negative_vdd.raw ends at 1 ns, before the 2 ns"):
        hbm.main([str(folder)])
    assert raw.is_file()


def test_an_unknown_zap_fails(folder):
    shutil.copy(folder / RFOUT_ZAP, folder / "hbm_rfout_positive_iref.raw")
    with pytest.raises(SystemExit, match="lacks the raw files of no zap and holds those of rfout_positive_iref"):
        hbm.main([str(folder)])


def test_a_missing_deck_fails(folder):
    (folder / "run.sp").unlink()
    with pytest.raises(SystemExit, match="no netlist"):
        hbm.main([str(folder)])


def test_no_kit_root_fails(folder, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SystemExit, match="PDK_ROOT"):
        hbm.main([str(folder)])


# NGSPICE

@pytest.mark.ngspice
def test_ngspice_names_and_writes_nested_nodes_as_read(tmp_path):
    deck = "\n".join([
        "Nested nodes in a binary raw file",
        ".subckt inner a b", "r1 a mid 1k", "r2 mid b 1k", ".ends",
        ".subckt outer a b", "xin a b inner", ".ends",
        "v1 top 0 pwl(0 0 1n 2 2n -4)", "xdut top 0 outer",
        ".control", "set num_threads=1", "set filetype=binary", "tran 0.1n 2n", "write nested.raw", ".endc", ".end"])
    (tmp_path / "nested.sp").write_text(deck + "\n")
    subprocess.run(["ngspice", "-b", "nested.sp"], cwd=tmp_path, check=True, capture_output=True)
    vectors = hbm.read_raw(tmp_path / "nested.raw")
    middle = hbm.voltage(vectors, "xdut.xin.mid", "nested.raw")
    assert np.max(np.abs(middle)) == pytest.approx(2.0, rel=1e-9)
    assert np.allclose(middle, 0.5 * vectors["v(top)"])
