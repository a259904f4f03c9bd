import re
from collections import defaultdict
from pathlib import Path

import klayout.db as klayout
import pytest

from impadine import diodes

ROOT = Path(__file__).resolve().parent.parent
CONTACTS = re.compile(r"(3\.16\*)?sw_rcn/(\d+)")

DOWN = "'36*(sw_rcn/232 + 3.16*sw_rcn/870 + sw_rdn*0.07/80)'"
UP = "'50.4*(3.16*sw_rcn/464 + sw_rcn/870 + sw_rdp*0.03/80)'"
GROUND = "'18*(sw_rcn/116 + 3.16*sw_rcn/522 + sw_rdn*0.07/40)'"

SCHEMATIC = f"""** sch_path: lna_padcap.sch
**.subckt lna_padcap pad vdd vss sub
XD_down vss pad sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=163.6 rs_int={DOWN}
XD_up pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=50.4 perim=165.04
+ rs_int={UP}
XD_gnd_out sub vss sky130_fd_pr__diode_pw2nd_05v5 area=18 perim=81.8 rs_int={GROUND}
**.ends
"""

EXTRACTED = """* lna_padcap, extracted by Magic
.subckt lna_padcap pad vdd vss sub
X0 pad vdd sky130_fd_pr__diode_pd2nw_05v5 perim=82.52 area=25.2
X1 vss pad sky130_fd_pr__diode_pw2nd_05v5 perim=81.8 area=18
X2 vss pad sky130_fd_pr__diode_pw2nd_05v5 perim=81.8 area=18
X3 pad vdd sky130_fd_pr__diode_pd2nw_05v5 perim=82.52 area=25.2
X4 sub vss sky130_fd_pr__diode_pw2nd_05v5 perim=81.8 area=18
Cw0 pad vss 2.02e-14
.ends lna_padcap
"""


# KNOWN ANSWERS

def test_each_diode_gets_the_rs_int_of_its_kind():
    text = diodes.add_series(EXTRACTED, SCHEMATIC)
    assert f"X1 vss pad sky130_fd_pr__diode_pw2nd_05v5 perim=81.8 area=18 rs_int={DOWN}" in text
    assert f"X3 pad vdd sky130_fd_pr__diode_pd2nw_05v5 perim=82.52 area=25.2 rs_int={UP}" in text
    assert f"X4 sub vss sky130_fd_pr__diode_pw2nd_05v5 perim=81.8 area=18 rs_int={GROUND}" in text
    assert text.count(" rs_int=") == 5


def test_the_rest_of_the_netlist_is_kept():
    text = diodes.add_series(EXTRACTED, SCHEMATIC)
    assert [line for line in text.splitlines() if "diode" not in line] == \
           [line for line in EXTRACTED.splitlines() if "diode" not in line]


# BAD NETLISTS

def test_an_extracted_diode_without_a_schematic_kind_fails():
    with pytest.raises(diodes.DiodeError, match="no match"):
        diodes.add_series(EXTRACTED.replace("X4 sub vss", "X4 vss sub"), SCHEMATIC)


def test_a_schematic_diode_missing_from_the_extraction_fails():
    with pytest.raises(diodes.DiodeError, match="where the schematic has 18 and 81.8"):
        diodes.add_series(EXTRACTED.replace("X4 sub vss sky130_fd_pr__diode_pw2nd_05v5 perim=81.8 area=18\n", ""), SCHEMATIC)


def test_a_stripe_missing_from_the_extraction_fails():
    with pytest.raises(diodes.DiodeError, match="area 18 and perim 81.8 where the schematic has 36"):
        diodes.add_series(EXTRACTED.replace("X2 vss pad sky130_fd_pr__diode_pw2nd_05v5 perim=81.8 area=18\n", ""), SCHEMATIC)


def test_a_schematic_diode_without_rs_int_fails():
    with pytest.raises(diodes.DiodeError, match="no rs_int"):
        diodes.add_series(EXTRACTED, SCHEMATIC.replace(f" rs_int={GROUND}", ""))


def test_two_rs_int_for_one_kind_fail():
    second = f"XD_more vss pad sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4 rs_int={GROUND}\n**.ends"
    with pytest.raises(diodes.DiodeError, match="different rs_int"):
        diodes.add_series(EXTRACTED, SCHEMATIC.replace("**.ends", second))


def test_an_extracted_rs_int_fails():
    with pytest.raises(diodes.DiodeError, match="already"):
        diodes.add_series(EXTRACTED.replace("area=18\nCw0", "area=18 rs_int=3\nCw0"), SCHEMATIC)


def test_a_garbled_size_fails():
    with pytest.raises(diodes.DiodeError, match="no area and perim"):
        diodes.add_series(EXTRACTED.replace("perim=81.8 area=18\nX2", "perim=81.8 area=l8\nX2"), SCHEMATIC)


def test_a_schematic_without_diodes_fails():
    with pytest.raises(diodes.DiodeError, match="no kit diode"):
        diodes.add_series(EXTRACTED, "** sch_path: empty.sch\n**.ends\n")


def test_missing_files_fail(tmp_path, capsys):
    assert diodes.main([str(tmp_path / "a.spice"), str(tmp_path / "b.spice"), str(tmp_path / "c.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_the_output_is_written(tmp_path):
    paths = [tmp_path / name for name in ("extracted.spice", "schematic.spice", "out.spice")]
    paths[0].write_text(EXTRACTED)
    paths[1].write_text(SCHEMATIC)
    assert diodes.main([str(path) for path in paths]) == 0
    assert paths[2].read_text().count(" rs_int=") == 5


# THE DRAWN CONTACTS

def drawn_diodes(gds):
    """{(stripe implant, net, in the deep n-well): (licon cuts in the stripes, licon cuts in the taps beside them)}."""
    layout = klayout.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(pair):
        index = layout.find_layer(*pair)
        return klayout.Region(top.begin_shapes_rec(index)) if index is not None else klayout.Region()

    netlist = klayout.LayoutToNetlist(klayout.RecursiveShapeIterator(layout, top, []))
    names = {"diff": (65, 20), "tap": (65, 44), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
             "m1": (68, 20), "via1": (68, 44), "m2": (69, 20)}
    layers = {name: netlist.make_layer(layout.layer(*pair), name) for name, pair in names.items()}
    labels = netlist.make_text_layer(layout.layer(69, 5), "labels")
    for layer in layers.values():
        netlist.connect(layer)
    for lower, upper in [("diff", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "m1"), ("m1", "via1"), ("via1", "m2")]:
        netlist.connect(layers[lower], layers[upper])
    netlist.connect(layers["m2"], labels)
    netlist.extract_netlist()

    cuts, deep, n_implant, p_implant = region((66, 44)), region((64, 18)), region((93, 44)), region((94, 20))
    stripes = defaultdict(list)
    for stripe in region((65, 20)).each():
        net = netlist.probe_net(layers["diff"], stripe.bbox().center())
        implant = "n" if not (klayout.Region(stripe) & n_implant).is_empty() else "p"
        stripes[implant, net.name if net else None, not (klayout.Region(stripe) & deep).is_empty()].append(stripe)

    found = {}
    for key, shapes in stripes.items():
        own = klayout.Region(shapes)
        band = klayout.Region(own.bbox().enlarged(10000, 0))
        taps = region((65, 44)) & (p_implant if key[0] == "n" else n_implant) & band
        beside = taps.interacting(own.sized(1500, 0))
        found[key] = ((cuts & own).count(), (cuts & beside).count())
    return found


def check_contacts(cell, where):
    """The contact counts in each schematic diode's rs_int against those drawn in its stripes and taps."""
    gds = ROOT / f"build/layout/{cell}.gds"
    netlist = ROOT / f"build/netlist/{cell}.spice"
    for path in (gds, netlist):
        assert path.is_file(), f"{path} is missing; run make layout netlists"
    drawn = drawn_diodes(gds)
    assert set(drawn) == set(where.values())
    lines = {line.split()[0]: line for line in netlist.read_text().splitlines() if diodes.is_diode(line)}
    assert set(lines) == set(where)
    for name, key in where.items():
        _, _, _, rs_int = diodes.parse(lines[name])
        counts = {bool(p_side): int(number) for p_side, number in CONTACTS.findall(rs_int)}
        stripes, taps = drawn[key]
        p_stripes = key[0] == "p"
        assert counts == {p_stripes: stripes, not p_stripes: taps}, f"{name}: {rs_int} against {stripes} and {taps} drawn"


def test_the_schematic_contacts_are_those_drawn():
    check_contacts("lna_padcap", {"XD_down": ("n", "pad", True), "XD_up": ("p", "pad", True),
                                  "XD_gnd_in": ("p", "vss", False), "XD_gnd_out": ("p", "sub", False)})


def test_the_output_tap_contacts_are_those_drawn():
    # out is labelled on metal4, above the layers that drawn_diodes connects, so its stripes have no name
    check_contacts("lna_outmatch", {"XD_down": ("p", "vss", False), "XD_up": ("p", "", False)})
