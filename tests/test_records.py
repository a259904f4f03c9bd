import pytest

from impadine import records

CONFIG = """
[[spec]]
name = "s21"
figure = "sp.s21_band_min_db"
min = 9
unit = "dB"

[[spec]]
name = "nf"
figure = "noise.nf_2g14_db"
max = 4.0
unit = "dB"
"""


def write(tmp_path, name, lines):
    path = tmp_path / name
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "record.toml"
    path.write_text(CONFIG)
    return records.read_limits(path)


def test_cells_are_placed_and_misses_marked(tmp_path, limits):
    sp = write(tmp_path, "sp.csv", ["s21,tt,16.5,dB,schematic", "s21,slow_hot,8.5,dB,schematic"])
    noise = write(tmp_path, "noise.csv", ["nf,slow_hot,4.5,dB,schematic", "nf,tt,1.3,dB,schematic"])
    text, misses = records.table(records.read_values([sp, noise]), limits, ["s21", "nf"])
    lines = text.splitlines()
    assert lines[2] == "| Limit | at least 9 | at most 4 |"
    assert lines[3] == "| tt | 16.5 | 1.3 |"
    assert lines[4] == "| slow_hot | **8.5 (missed)** | **4.5 (missed)** |"
    assert misses == 2


def test_a_case_is_added_to_the_place(tmp_path, limits):
    sp = write(tmp_path, "sp.csv", ["s21,tt,16.5,dB,extracted"])
    values = records.read_values([sp], "r_join=10")
    assert values == [("tt r_join=10", "s21", 16.5, "extracted")]


def test_a_missing_cell_fails(tmp_path, limits):
    sp = write(tmp_path, "sp.csv", ["s21,tt,16.5,dB,schematic", "s21,fast_cold,17,dB,schematic"])
    noise = write(tmp_path, "noise.csv", ["nf,tt,1.3,dB,schematic"])
    with pytest.raises(records.RecordError, match="nf at fast_cold"):
        records.table(records.read_values([sp, noise]), limits, ["s21", "nf"])


def test_a_cell_given_twice_fails(tmp_path, limits):
    sp = write(tmp_path, "sp.csv", ["s21,tt,16.5,dB,schematic", "s21,tt,16.4,dB,schematic"])
    with pytest.raises(records.RecordError, match="twice"):
        records.table(records.read_values([sp]), limits, ["s21"])


def test_a_row_without_a_limit_fails(tmp_path, limits):
    sp = write(tmp_path, "sp.csv", ["s21,tt,16.5,dB,schematic"])
    with pytest.raises(records.RecordError, match="no limit for mu"):
        records.table(records.read_values([sp]), limits, ["s21", "mu"])


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no values file"):
        records.read_values([tmp_path / "absent.csv"])


@pytest.mark.parametrize("text", ["row,where,value\ns21,tt,16.5\n", "row,where,value,unit,netlist\ns21,tt,high,dB,x\n",
                                  "row,where,value,unit,netlist\n", "row,where,value,unit,netlist\ns21,tt,nan,dB,x\n"])
def test_a_garbled_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(records.RecordError):
        records.read_values([path])


def test_the_netlists_line_follows_the_layouts(tmp_path):
    path = tmp_path / "record.toml"
    path.write_text('[library]\ncells = ["a", "b", "c"]\n[[cell]]\nname = "b"\nlayout = "b.gds"\n' + CONFIG)
    assert records.netlists(path) == "Netlists: b extracted from their layouts, a and c as schematics."
