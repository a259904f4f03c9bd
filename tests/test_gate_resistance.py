import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
PARAMETERS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/combined/continuous")


def estimate(res_corner, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    parameters = PARAMETERS / f"parameters_res_{res_corner}.spice"
    assert parameters.exists(), f"missing {parameters}"
    deck = (HERE / "cases/gate_resistance.sp").read_text()
    deck = deck.replace("{parameters}", str(parameters)).replace("{lna}", str(HERE.parent / "spice/lna.spice"))
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.search(r"^resistance = (\S+)$", done.stdout, re.M)
    assert done.returncode == 0 and found, done.stdout[-2000:] + done.stderr[-2000:]
    return float(found[1])


# Hand figures: poly 48.2 ohm/sq times 2/0.15 squares over 3 times 40 fingers, each contacted at one end, plus
# one 145 ohm contact a finger, all 40 in parallel. The high corner takes 55.6 ohm/sq and 229 ohm.
@pytest.mark.parametrize("res_corner, expected", [("nom", 48.2 * 2 / 0.15 / 120 + 145 / 40), ("high", 55.6 * 2 / 0.15 / 120 + 229 / 40)])
def test_estimate_on_a_known_geometry(res_corner, expected, tmp_path):
    assert estimate(res_corner, tmp_path) == pytest.approx(expected, rel=1e-3)


def test_estimate_follows_the_res_corner(tmp_path):
    (tmp_path / "high").mkdir()
    (tmp_path / "low").mkdir()
    assert estimate("high", tmp_path / "high") > estimate("low", tmp_path / "low")
