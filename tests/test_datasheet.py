import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from impadine import datasheet

CASES = Path(__file__).resolve().parent / "cases"
MODEL_CASE = CASES / "datasheet_model"
TWO_TONE_CASE = CASES / "datasheet_two_tone.csv"
SP_CASE = CASES / "datasheet_curves_sp.dat"


def write_curves(path, names, rows):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def noise_rows(offset):
    return [[f, offset + (f - 1.8e9) / 1e9] for f in np.linspace(1.8e9, 2.5e9, 8)]


# CURVES

def test_the_curve_case_reads_back():
    curves = datasheet.read_curves(SP_CASE, datasheet.SP_COLUMNS)
    at = list(curves["frequency"]).index(2.14e9)
    assert curves["s21_db"][at] == pytest.approx(15.825)
    assert curves["s11_db"][at] == pytest.approx(-16.355)
    assert curves["s12_db"][at] == pytest.approx(-24.634)
    assert curves["s22_db"][at] == pytest.approx(-14.526)


def test_the_band_worst_is_taken_inside_the_band():
    curves = datasheet.read_curves(SP_CASE, datasheet.SP_COLUMNS)
    # The case's S21 is lower at 2.10 and 2.18 GHz, outside the band, than anywhere inside.
    assert datasheet.band_worst(curves, "s21_db", "min") == pytest.approx((15.71, 2.17e9))
    assert datasheet.band_worst(curves, "s11_db", "max") == pytest.approx((-15.47, 2.17e9))


@pytest.mark.parametrize("order", [1, -1])
def test_the_band_worst_does_not_depend_on_the_order(order):
    frequency = np.linspace(2.11e9, 2.17e9, 7)
    values = np.array([15.0, 15.4, 15.8, 16.0, 15.9, 15.6, 15.2])[::order]
    curves = {"frequency": frequency, "s21_db": values, "s11_db": -values}
    low = 2.11e9 if order == 1 else 2.17e9
    assert datasheet.band_worst(curves, "s21_db", "min") == pytest.approx((15.0, low))
    assert datasheet.band_worst(curves, "s11_db", "max") == pytest.approx((-15.0, low))
    assert datasheet.band_worst(curves, "s21_db", "max") == pytest.approx((16.0, 2.14e9))


def test_a_band_without_points_fails():
    curves = {"frequency": np.array([1e9, 3e9]), "s21_db": np.array([1.0, 2.0])}
    with pytest.raises(datasheet.DatasheetError, match="in the band"):
        datasheet.band_worst(curves, "s21_db", "min")


def test_a_missing_curve_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no curve file"):
        datasheet.read_curves(tmp_path / "absent.dat", datasheet.NOISE_COLUMNS)


@pytest.mark.parametrize("text", [
    "",
    " frequency nf_db\n 1.8e9 1.2\n",
    " time nf_db\n 1.8e9 1.2\n 1.9e9 1.3\n",
    " frequency s21_db\n 1.8e9 1.2\n 1.9e9 1.3\n",
    " frequency nf_db\n 1.8e9 1.2\n 1.9e9\n",
    " frequency nf_db\n 1.8e9 1.2\n 1.9e9 high\n",
    " frequency nf_db\n 1.8e9 1.2\n 1.9e9 nan\n",
    " frequency nf_db\n 1.9e9 1.2\n 1.8e9 1.3\n",
])
def test_a_garbled_curve_file_fails(tmp_path, text):
    path = tmp_path / "curves.dat"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_curves(path, datasheet.NOISE_COLUMNS)


def test_a_missing_corner_fails(tmp_path):
    for corner in ("tt", "slow_hot", "slow_cold"):
        write_curves(tmp_path / corner / datasheet.NOISE_FILE, ("frequency", "nf_db"), noise_rows(1.0))
    with pytest.raises(datasheet.DatasheetError, match="fast_cold"):
        datasheet.read_corners(tmp_path, datasheet.NOISE_FILE, datasheet.NOISE_COLUMNS)


# MODEL RECORD

def test_the_model_case_reads_back():
    model = datasheet.read_model(MODEL_CASE / "tt" / "model.json", "tt")
    assert model["figures"]["iip3_dbm"] == -6.0
    assert model["figures"]["transistor_p1db_in_dbm"] == pytest.approx(-16.038)
    transistor = model["sweeps"]["transistor"]
    assert transistor["p_available_dbm"][0] == -40.0
    assert transistor["gain_db"][0] == pytest.approx(15.6161)
    assert model["sweeps"]["model"]["gain_db"][0] == pytest.approx(15.7965)


def garble(tmp_path, change):
    record = json.loads((MODEL_CASE / "tt" / "model.json").read_text())
    change(record)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(record))
    return path


@pytest.mark.parametrize("change", [
    lambda record: record.update(corner="slow_hot"),
    lambda record: record["figures"].pop("iip3_dbm"),
    lambda record: record["figures"].update(iip3_dbm="-6"),
    lambda record: record["figures"].update(p1db_in_dbm=float("nan")),
    lambda record: record["sweeps"].pop("model"),
    lambda record: record["sweeps"]["transistor"]["gain_db"].pop(),
    lambda record: record["sweeps"]["model"]["p_available_dbm"].reverse(),
    lambda record: record["sweeps"]["model"].update(gain_db=[15.8, 15.7]),
])
def test_a_garbled_model_record_fails(tmp_path, change):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_model(garble(tmp_path, change), "tt")


def test_a_model_record_that_is_not_json_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"corner": "tt", "figures": {')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_model(path, "tt")


def test_a_missing_model_corner_fails():
    with pytest.raises(datasheet.DatasheetError, match="no model record"):
        datasheet.read_models(MODEL_CASE, ["tt", "slow_hot"])


# TWO TONES

def test_the_two_tone_case_reads_back():
    points = datasheet.read_two_tone(TWO_TONE_CASE)
    assert points["p_tone_dbm"][0] == -40
    assert points["fundamental_dbm"][0] == pytest.approx(-24.38)
    assert points["im3_dbm"][0] == pytest.approx(-91.38)
    assert datasheet.tone_intercepts(points) == pytest.approx(np.full(9, -6.5))


def test_the_model_lines_cross_at_the_intercept():
    fundamental, im3 = datasheet.model_tone_lines([-30.0, -6.0], 15.0, -6.0)
    assert fundamental == pytest.approx([-15.0, 9.0])
    assert im3 == pytest.approx([-63.0, 9.0])


def test_an_intercept_reads_the_gap_between_the_lines():
    points = {"p_tone_dbm": np.array([-30.0]), "fundamental_dbm": np.array([-15.0]), "im3_dbm": np.array([-63.0])}
    assert datasheet.tone_intercepts(points) == pytest.approx([-6.0])


@pytest.mark.parametrize("text", [
    "p_tone_dbm,im3_dbm,fundamental_dbm\n-40,-91,-24\n-38,-85,-22\n",
    "p_tone_dbm,fundamental_dbm,im3_dbm\n-40,-24,-91\n",
    "p_tone_dbm,fundamental_dbm,im3_dbm\n-40,-24,-91\n-38,-22\n",
    "p_tone_dbm,fundamental_dbm,im3_dbm\n-40,-24,-91\n-38,-22,low\n",
    "p_tone_dbm,fundamental_dbm,im3_dbm\n-40,-24,-91\n-38,-22,inf\n",
    "p_tone_dbm,fundamental_dbm,im3_dbm\n-38,-22,-85\n-40,-24,-91\n",
])
def test_a_garbled_two_tone_record_fails(tmp_path, text):
    path = tmp_path / "two_tone.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_two_tone(path)


def test_a_missing_two_tone_record_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no two-tone record"):
        datasheet.read_two_tone(tmp_path / "two_tone.csv")


# DRAWN CELLS

def write_gds(path, cell_name):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 10000, 20000))
    cell.shapes(layout.layer(68, 20)).insert(db.Box(5000, 0, 15000, 4000))
    cell.shapes(layout.layer(68, 5)).insert(db.Text("vdd", db.Trans(db.Point(2000, 18000))))
    layout.write(str(path))
    return path


def test_a_drawn_cell_reads_back(tmp_path):
    cell = datasheet.read_cell(write_gds(tmp_path / "block.gds", "block"), "block")
    assert datasheet.cell_size(cell) == pytest.approx((15.0, 20.0, 300.0))
    assert list(cell["layers"]) == ["met1"]
    assert len(cell["layers"]["met1"]) == 1
    assert cell["labels"] == [("vdd", 2.0, 18.0)]


def test_a_missing_cell_or_layout_fails(tmp_path):
    path = write_gds(tmp_path / "block.gds", "block")
    with pytest.raises(datasheet.DatasheetError, match="no cell"):
        datasheet.read_cell(path, "lna_core")
    with pytest.raises(datasheet.DatasheetError, match="no layout"):
        datasheet.read_cell(tmp_path / "absent.gds", "block")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_cell(garbled, "block")


# PLOTS

def test_every_plot_is_made_from_the_cases(tmp_path, capsys):
    sp, noise, layout = tmp_path / "sp", tmp_path / "noise", tmp_path / "layout"
    for offset, corner in enumerate(datasheet.CORNERS):
        (sp / corner).mkdir(parents=True)
        shutil.copy(SP_CASE, sp / corner / datasheet.SP_FILE)
        write_curves(noise / corner / datasheet.NOISE_FILE, ("frequency", "nf_db"), noise_rows(1.0 + offset / 2))
    layout.mkdir()
    for name in datasheet.CELLS:
        write_gds(layout / f"{name}.gds", name)
    out = tmp_path / "plots"
    datasheet.main(["--out", str(out), "--sp", str(sp), "--noise", str(noise), "--model", str(MODEL_CASE),
                    "--two-tone", str(TWO_TONE_CASE), "--layout", str(layout)])
    names = sorted(path.name for path in out.iterdir())
    assert names == ["compression.png", "lna_bias.png", "lna_core.png", "lna_outmatch.png", "lna_padcap.png",
                     "noise_figure.png", "s_parameters.png", "two_tone.png"]
    assert all(0 < (out / name).stat().st_size < 150_000 for name in names)
    assert "tt: S21 lowest in band 15.71 dB at 2.170 GHz" in capsys.readouterr().out


def test_a_plot_whose_input_is_missing_fails(tmp_path):
    with pytest.raises(SystemExit, match="no model record"):
        datasheet.main(["--out", str(tmp_path), "--plots", "compression", "--model", str(tmp_path)])
    with pytest.raises(SystemExit, match="unknown plot"):
        datasheet.main(["--out", str(tmp_path), "--plots", "smith"])
