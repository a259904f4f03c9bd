import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from impadine import hbm

CASE = Path(__file__).parent / "cases" / "hbm"
ZAP = "hbm_positive_vdd.raw"


@pytest.fixture
def folder(tmp_path, monkeypatch):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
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


def test_the_record_lists_every_pair(folder, capsys):
    figures(folder, capsys)
    rows = (folder / hbm.RECORD).read_text().splitlines()
    assert len(rows) == 1 + 2 * 3
    assert rows[1] == "positive_vdd,10,xlna.xcore.xm2,sky130_fd_pr__nfet_01v8,gate to source,xlna.xcore.bias," \
                      "xlna.xcore.mid"
    assert "positive_vdd,8,xlna.xcore.xm1,sky130_fd_pr__nfet_01v8,gate to source,pad,vss" in rows


def test_the_nets_read_are_kept_and_the_raw_files_go(folder, capsys):
    figures(folder, capsys)
    assert not list(folder.glob("*.raw"))
    with np.load(folder / hbm.WAVEFORMS) as kept:
        assert sorted(kept.files) == sorted(f"positive_vdd/{name}" for name in [
            "time", "v(pad)", "v(vdd)", "v(vss)", "v(xlna.xcore.mid)", "v(xlna.xcore.bias)"])
        assert list(kept["positive_vdd/v(xlna.xcore.bias)"]) == [0.0, 0.2, -9.0]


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


@pytest.mark.parametrize("names", [("negative_vdd", "positive_vdd"), ("positive_vdd", "negative_vdd")])
def test_the_worst_zap_sets_the_diode_ratio_in_either_order(folder, capsys, names):
    # The second zap has the pad at 10.5 V in place of 8.5 V, so D_down sees 10 V.
    stronger, weaker = names
    raw = (folder / ZAP).read_text()
    (folder / ZAP).unlink()
    (folder / f"hbm_{weaker}.raw").write_text(raw)
    (folder / f"hbm_{stronger}.raw").write_text(raw.replace("\t8.500000000000000e+00", "\t1.050000000000000e+01"))
    values, _ = figures(folder, capsys)
    assert values[f"diode_reverse_ratio_{weaker}"] == pytest.approx(8.0 / 11.0, rel=1e-4)
    assert values[f"diode_reverse_ratio_{stronger}"] == pytest.approx(10.0 / 11.0, rel=1e-4)
    assert values["diode_reverse_ratio"] == pytest.approx(10.0 / 11.0, rel=1e-4)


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
    ("\t-9.000000000000000e+00", "\t-9.0000x0e+00", "not a number"),
    ("No. Points: 3", "No. Points: 4", "fields"),
    ("\t5\tv(xlna.xcore.bias)", "\t7\tv(xlna.xcore.bias)", "garbled variable line"),
    ("\t-9.000000000000000e+00", "\tnan", "not finite"),
])
def test_a_garbled_raw_fails(folder, capsys, old, new, message):
    replace(folder / ZAP, old, new)
    with pytest.raises(SystemExit, match=message):
        hbm.main([str(folder)])
    assert "vgs_" not in capsys.readouterr().out


def test_a_truncated_binary_raw_fails(folder):
    header = (folder / ZAP).read_text().split("Values:")[0] + "Binary:\n"
    (folder / ZAP).write_bytes(header.encode() + np.zeros(7 * 3 - 1).tobytes())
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


def test_a_netlist_without_pad_diodes_fails(folder):
    replace(folder / "cells.spice", "XD_down vss pad sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=163.6\n", "")
    replace(folder / "cells.spice", "XD_up pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=50.4 perim=165.04\n", "")
    with pytest.raises(SystemExit, match="no kit diode in lna_padcap"):
        hbm.main([str(folder)])


def test_no_waveforms_fail(folder):
    (folder / ZAP).unlink()
    with pytest.raises(SystemExit, match="no hbm_<zap>.raw"):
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
