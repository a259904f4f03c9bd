import math
import subprocess
import sys
from pathlib import Path

import pytest

from impadine import budget
from impadine.budget import Stage

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "budget"
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")


def stage(gain_db, nf_db, iip3_dbm=math.inf):
    return Stage("stage", gain_db, nf_db, iip3_dbm, "test")


# CASCADE BY HAND

def test_friis_of_two_stages():
    # F = 1.585 + (10 - 1) / 10 = 2.485
    gain, nf, _ = budget.cascade([stage(10, 2), stage(10, 10)])
    assert gain == pytest.approx(20)
    assert nf == pytest.approx(3.953, abs=0.002)


def test_the_quiet_stage_first_wins():
    # F = 10 + (1.585 - 1) / 10 = 10.058
    _, nf, _ = budget.cascade([stage(10, 10), stage(10, 2)])
    assert nf == pytest.approx(10.025, abs=0.002)


def test_intercepts_of_two_stages():
    # 1/IIP3 = 1/1 mW + 100/100 mW, so the cascade loses 3 dB
    _, _, iip3 = budget.cascade([stage(20, 1, 0), stage(10, 10, 20)])
    assert iip3 == pytest.approx(-3.010, abs=0.002)


def test_intercepts_of_three_stages_carry_the_gain_product():
    # 1/IIP3 = 1/10 + 10 * 0.5 / 1 = 5.1 per mW
    _, _, iip3 = budget.cascade([stage(10, 1, 10), stage(-3.0103, 3.0103), stage(10, 10, 0)])
    assert iip3 == pytest.approx(-7.076, abs=0.002)


def test_passive_filter_has_its_loss_as_noise_figure():
    filter_stage = budget.passive("filter", 2.0, "test")
    assert (filter_stage.gain_db, filter_stage.nf_db, filter_stage.iip3_dbm) == (-2.0, 2.0, math.inf)
    gain, nf, iip3 = budget.cascade([filter_stage])
    assert (gain, nf, iip3) == (pytest.approx(-2.0), pytest.approx(2.0), math.inf)


def test_losses_ahead_of_an_amplifier_add_to_its_noise_figure():
    chain = [budget.passive("filter", 2.0, "test"), budget.passive("cable", 1.0, "test"), stage(15, 3, 0)]
    gain, nf, iip3 = budget.cascade(chain)
    assert gain == pytest.approx(12)
    assert nf == pytest.approx(6.0, abs=1e-9)
    assert iip3 == pytest.approx(3.0, abs=1e-9)


def test_empty_chain_fails():
    with pytest.raises(budget.BudgetError, match="no stages"):
        budget.cascade([])


# WORST CORNER

@pytest.mark.parametrize("order", [("tt", "slow_hot"), ("slow_hot", "tt")])
def test_worst_corner_in_either_order(order):
    figures = {"tt": {"nf_db": 3.2, "iip3_dbm": -9.0}, "slow_hot": {"nf_db": 4.1, "iip3_dbm": -10.5}}
    results = {corner: figures[corner] for corner in order}
    assert budget.worst(results, "nf_db", highest=True) == "slow_hot"
    assert budget.worst(results, "iip3_dbm", highest=False) == "slow_hot"
    figures["tt"]["iip3_dbm"] = -11.0
    assert budget.worst(results, "iip3_dbm", highest=False) == "tt"


# INPUTS

def test_model_figures_are_read():
    corner, lna, bench_nf = budget.read_model(CASES / "model_tt.json")
    assert corner == "tt"
    assert (lna.gain_db, lna.nf_db, lna.iip3_dbm) == (15.7, 1.65, -3.0)
    assert bench_nf == 1.72


def test_receiver_at_typical_by_hand():
    stages, target = budget.read_chain(CASES / "stages.toml")
    results = budget.budget([budget.read_model(CASES / "model_tt.json")], stages)
    # F = 1.462 + 0.585 / 37.15 + 14.85 / (37.15 * 0.631), 1/IIP3 = 1/0.501 + 37.15 * 0.631 / 3.162 per mW
    assert results["tt"]["gain_db"] == pytest.approx(23.7)
    assert results["tt"]["nf_db"] == pytest.approx(3.246, abs=0.002)
    assert results["tt"]["iip3_dbm"] == pytest.approx(-9.735, abs=0.002)
    assert target == {"nf_db": (9.0, "test case"), "iip3_dbm": (-16.9, "test case")}


@pytest.mark.parametrize("case, message", [
    ("model_never_written.json", "no model figures"),
    ("model_no_nf.json", "has no nf_db$"),
    ("model_no_bench_nf.json", "has no nf_bench_db$"),
    ("model_text_gain.json", "gain_db is '15.7'"),
    ("model_null_iip3.json", "iip3_dbm is None"),
    ("model_no_corner.json", "no corner"),
    ("model_cut_short.json", "not JSON"),
])
def test_bad_model_figures_fail(case, message):
    with pytest.raises(budget.BudgetError, match=message):
        budget.read_model(CASES / case)


def test_corner_given_twice_fails():
    stages, _ = budget.read_chain(CASES / "stages.toml")
    model = budget.read_model(CASES / "model_tt.json")
    with pytest.raises(budget.BudgetError, match="twice"):
        budget.budget([model, model], stages)


@pytest.mark.parametrize("case, message", [
    ("stages_never_written.toml", "no assumptions file"),
    ("stages_no_mixer.toml", "not band_filter, mixer"),
    ("stages_mixer_without_iip3.toml", "loss_db alone or exactly"),
    ("stages_without_source.toml", "band_filter has no source"),
])
def test_bad_assumptions_fail(case, message):
    with pytest.raises(budget.BudgetError, match=message):
        budget.read_chain(CASES / case)


def test_project_assumptions_read_with_their_sources():
    stages, target = budget.read_chain(ROOT / "records" / "budget.toml")
    assert [item.name for item in stages] == list(budget.CHAIN)
    assert all(item.source for item in stages)
    assert all(source for _, source in target.values())


# COMMAND

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "impadine.budget", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_writes_the_table_with_its_title(tmp_path):
    output = tmp_path / "budget.md"
    done = run(CASES / "stages.toml", *(CASES / f"model_{corner}.json" for corner in CORNERS),
               "--title", "Written by a test.", "--output", output)
    assert done.returncode == 0, done.stderr
    lines = output.read_text().splitlines()
    assert lines[0] == "Written by a test."
    assert sum(line.startswith(f"| {corner} |") for corner in CORNERS for line in lines) == 4
    # model and noise bench side by side, then the cascade on the model's figure
    assert "| tt | 15.70 | 1.65 | 1.72 | -3.00 | 23.70 | 3.25 | -9.74 |" in lines
    assert output.read_text() == done.stdout


def test_command_fails_on_a_missing_corner_and_writes_nothing(tmp_path):
    output = tmp_path / "budget.md"
    done = run(CASES / "stages.toml", CASES / "model_tt.json", CASES / "model_never_written.json", "--output", output)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    assert not output.exists()
