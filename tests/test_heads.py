import re
from pathlib import Path

import klayout.db as klayout
import pytest

from impadine import heads

ROOT = Path(__file__).resolve().parent.parent
HEAD_FORMULA = re.compile(r"'2\*\(sw_rcp1/(\d+) \+ sw_rp1\*([\d.]+)/([\d.]+)\)'")

SCHEMATIC = """** sch_path: lna_core.sch
**.subckt lna_core g s d vdd vss_in vss_out
XR_cas_damp g2_bypass g2 sky130_fd_pr__res_generic_po W=4 L=2.3 r='2*(sw_rcp1/11 + sw_rp1*1.9/4)' m=1
XR_dec vss_out vdec sky130_fd_pr__res_generic_po W=44 L=1.65 r='2*(sw_rcp1/129 + sw_rp1*1.9/44)'
+ m=1
XR_gnd vss_out vss_in sky130_fd_pr__res_generic_po W=4 L=2.3 r='2*(sw_rcp1/11 + sw_rp1*1.9/4)' m=1
XR_cas g2 vdd vss_out sky130_fd_pr__res_high_po W=0.35 L=21 mult=1 m=1
**.ends
"""

EXTRACTED = """* lna_core, extracted by Magic
.subckt lna_core g s d vdd vss_in vss_out
X52 vss_in vss_out sky130_fd_pr__res_generic_po w=4 l=2.3
X66 g2 g2_bypass sky130_fd_pr__res_generic_po w=4 l=2.3
X171 vss_out vdec sky130_fd_pr__res_generic_po w=44 l=1.65
X267 g2 vdd vss_out sky130_fd_pr__res_high_po_0p35 l=21
Cw0 d d1 5.9e-14
.ends
"""


# KNOWN ANSWERS

def test_each_resistor_gets_the_heads_of_its_size():
    text = heads.add_heads(EXTRACTED, SCHEMATIC)
    assert "X52 vss_in vss_out sky130_fd_pr__res_generic_po w=4 l=2.3 r='2*(sw_rcp1/11 + sw_rp1*1.9/4)'" in text
    assert "X171 vss_out vdec sky130_fd_pr__res_generic_po w=44 l=1.65 r='2*(sw_rcp1/129 + sw_rp1*1.9/44)'" in text
    assert "X267 g2 vdd vss_out sky130_fd_pr__res_high_po_0p35 l=21\n" in text
    assert text.count(" r=") == 3


def test_the_rest_of_the_netlist_is_kept():
    text = heads.add_heads(EXTRACTED, SCHEMATIC)
    assert [line for line in text.splitlines() if "res_generic_po" not in line] == \
           [line for line in EXTRACTED.splitlines() if "res_generic_po" not in line]


# BAD NETLISTS

def test_a_size_missing_from_the_schematic_fails():
    with pytest.raises(heads.HeadError, match="no match"):
        heads.add_heads(EXTRACTED.replace("w=44 l=1.65", "w=22 l=1.65"), SCHEMATIC)


def test_a_resistor_missing_from_the_extraction_fails():
    with pytest.raises(heads.HeadError, match="where the schematic has"):
        heads.add_heads(EXTRACTED.replace("X66 g2 g2_bypass sky130_fd_pr__res_generic_po w=4 l=2.3\n", ""), SCHEMATIC)


def test_a_schematic_resistor_without_heads_fails():
    with pytest.raises(heads.HeadError, match="no r"):
        heads.add_heads(EXTRACTED, SCHEMATIC.replace(" r='2*(sw_rcp1/129 + sw_rp1*1.9/44)'", ""))


def test_two_heads_for_one_size_fail():
    with pytest.raises(heads.HeadError, match="different heads"):
        heads.add_heads(EXTRACTED, SCHEMATIC.replace("sw_rcp1/11 + sw_rp1*1.9/4)' m=1\nXR_dec", "sw_rcp1/12 + sw_rp1*1.9/4)' m=1\nXR_dec"))


def test_an_extracted_r_fails():
    with pytest.raises(heads.HeadError, match="already"):
        heads.add_heads(EXTRACTED.replace("w=44 l=1.65", "w=44 l=1.65 r=3"), SCHEMATIC)


def test_a_garbled_size_fails():
    with pytest.raises(heads.HeadError, match="no w and l"):
        heads.add_heads(EXTRACTED.replace("w=44 l=1.65", "w=44 length=1.65"), SCHEMATIC)


def test_missing_files_fail(tmp_path, capsys):
    assert heads.main([str(tmp_path / "a.spice"), str(tmp_path / "b.spice"), str(tmp_path / "c.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err


# THE DRAWN HEADS

def drawn_resistors(gds):
    """{(w, l): (contacts at each end, poly from the body to the first contact)} of the res_generic_po cells."""
    layout = klayout.Layout()
    layout.read(str(gds))
    unit = layout.dbu
    marker, rpm, contact = (layout.find_layer(*pair) for pair in ((66, 13), (86, 20), (66, 44)))
    found = {}
    for cell in layout.each_cell():
        body = klayout.Region(cell.begin_shapes_rec(marker)).merged() if marker is not None else klayout.Region()
        if body.count() != 1 or (rpm is not None and not klayout.Region(cell.begin_shapes_rec(rpm)).is_empty()):
            continue
        box = body.bbox()
        cuts = [shape.bbox() for shape in klayout.Region(cell.begin_shapes_rec(contact)).merged().each()]
        upper = [cut for cut in cuts if cut.bottom >= box.top]
        lower = [cut for cut in cuts if cut.top <= box.bottom]
        assert len(upper) == len(lower) and len(upper) + len(lower) == len(cuts), f"{cell.name}: contacts off the heads"
        gaps = {cut.bottom - box.top for cut in upper} | {box.bottom - cut.top for cut in lower}
        assert len(gaps) == 1, f"{cell.name}: contacts at several distances from the body"
        found[round(box.width() * unit, 4), round(box.height() * unit, 4)] = (len(upper), gaps.pop() * unit)
    return found


def test_the_schematic_heads_are_those_drawn():
    gds = ROOT / "build/layout/lna_core.gds"
    netlist = ROOT / "build/netlist/lna_core.spice"
    for path in (gds, netlist):
        assert path.is_file(), f"{path} is missing; run make layout netlists"
    drawn = drawn_resistors(gds)
    schematic, counts = heads.schematic_heads(netlist.read_text())
    assert set(schematic) == set(drawn)
    for (width, length), formula in schematic.items():
        terms = HEAD_FORMULA.fullmatch(formula)
        assert terms, f"{formula} is not 2*(sw_rcp1/N + sw_rp1*H/W)"
        contacts, head, formula_width = int(terms[1]), float(terms[2]), float(terms[3])
        assert formula_width == width
        assert drawn[width, length] == (contacts, pytest.approx(head, abs=0.005))
