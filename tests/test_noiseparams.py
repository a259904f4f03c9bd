import math
from pathlib import Path

import numpy as np
import pytest

from impadine import noiseparams, twoport
from impadine.noiseparams import MeasurementError

CASES = Path(__file__).parent / "cases"
RECORDED_LOG = CASES / "noiseparams_measure_tt.log"
RUN_FOLDER = CASES / "noiseparams_run"
OMEGA = noiseparams.OMEGA
ZERO = np.zeros((2, 2), dtype=complex)
CORE = (1.2, 45.0, complex(3.0e-3, -4.5e-3))  # Fmin, Rn (ohm), Yopt (S)


def corner(celsius=27.0, pad_scale=1.0):
    return noiseparams.Corner("tt", Path("header.spice"), Path("cells.spice"), Path("."), celsius, pad_scale)


def recorded_text(replace=None, by=None):
    text = RECORDED_LOG.read_text()
    if replace is not None:
        assert replace in text
        text = text.replace(replace, by)
    return text


def recorded_figures(text=None):
    names = noiseparams.sweep_names(noiseparams.CORE_SOURCES) + noiseparams.MEASURED_NAMES
    return noiseparams.read_figures(text or recorded_text(), names)


# ENVIRONMENT

@pytest.mark.parametrize("missing", noiseparams.ENVIRONMENT)
def test_missing_environment_fails(missing):
    environment = {name: "1" for name in noiseparams.ENVIRONMENT}
    del environment[missing]
    with pytest.raises(MeasurementError, match=missing):
        noiseparams.corner_from_environment(environment)


def test_garbled_temperature_fails():
    environment = {name: "1" for name in noiseparams.ENVIRONMENT} | {"SIGNOFF_TEMP": "27C"}
    with pytest.raises(MeasurementError, match="SIGNOFF_TEMP"):
        noiseparams.corner_from_environment(environment)


def test_corner_from_run_folder():
    found = noiseparams.corner_from_run(RUN_FOLDER)
    assert (found.celsius, found.pad_scale) == (85.0, 1.15)
    assert found.folder == RUN_FOLDER.resolve() / "design"
    with pytest.raises(MeasurementError, match="header.spice"):
        noiseparams.corner_from_run(CASES)


# DECKS

def test_bench_deck_is_the_noise_bench_behind_header_and_netlist():
    run = noiseparams.corner_from_run(RUN_FOLDER)
    lines = noiseparams.bench_deck(run).splitlines()
    bench = noiseparams.NOISE_BENCH.read_text().splitlines()
    assert bench[0] not in lines
    assert lines[1:3] == [f'.include "{run.header}"', f'.include "{run.netlist}"']
    includes = [line.split('"')[1] for line in lines if line.lower().startswith(".include")]
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in includes[2:])
    assert str(noiseparams.PROJECT_SPICE[0]) in includes
    last_include = max(i for i, line in enumerate(lines) if line.lower().startswith(".include"))
    assert lines.index(".param pad_scale=1.15") > last_include
    assert "print pad_dc" in lines and lines[-1] == ".end"
    assert sum(line.strip().lower() == ".end" for line in lines) == 1


def test_measurement_deck_gives_the_corner_after_the_top_level():
    run = noiseparams.corner_from_run(RUN_FOLDER)
    lines = noiseparams.measurement_deck(run, 0.79).splitlines()
    assert lines.index(".param pad_scale=1.15") > lines.index(f'.include "{noiseparams.PROJECT_SPICE[0]}"')
    assert "set num_threads=1" in lines
    assert sum(line.startswith("noise v(core_out)") for line in lines) == len(noiseparams.CORE_SOURCES)
    assert "vcore_feed core_feed 0 0.79" in lines


@pytest.mark.parametrize("impedance", [complex(25, 0), complex(75, 400), complex(40, -120)])
def test_source_elements_make_the_impedance(impedance):
    resistance, inductance, capacitance = noiseparams.source_elements(impedance)
    assert inductance > 0 and capacitance > 0
    assert noiseparams.source_impedance(resistance, inductance, capacitance) == pytest.approx(impedance, abs=1e-9)


def test_source_without_resistance_fails():
    with pytest.raises(MeasurementError):
        noiseparams.source_elements(complex(0, 50))


# LOG

def test_recorded_log_parses():
    figures = recorded_figures()
    assert figures["core_inoise_3"] == 1.3931119213e-09
    assert figures["lg_value"] == 1.3e-08


@pytest.mark.parametrize("garbled", ["core_inoise_3 = 1.3931119213e-09x", "core_inoise_3 = nan",
                                     "core_inoise_3 = 1.3931119213e-09,0.0000000000e+00", "core_inoise_3 = ",
                                     "core_inoise_3 = 1.39311Warning: singular matrix\n19213e-09",
                                     "core_inoise_3 = 1.3931119213e-09\ncore_inoise_3 = 1.3931119213e-09",
                                     "core_inoise = 1.3931119213e-09", ""])
def test_garbled_or_missing_log_line_fails(garbled):
    with pytest.raises(MeasurementError):
        recorded_figures(recorded_text("core_inoise_3 = 1.3931119213e-09", garbled))


def test_wrong_but_readable_point_fails_the_fit():
    text = recorded_text("core_inoise_3 = 1.3931119213e-09", "core_inoise_3 = 1.4431119213e-09")
    with pytest.raises(twoport.NoiseFitError):
        noiseparams.interpret(recorded_figures(text), corner())


@pytest.mark.parametrize("line", ["Error: unknown subckt: xlna.xamp.xcore g s d vdd vss_in vss_out lna_core",
                                  "    Simulation interrupted due to error!", "doAnalyses: Timestep too small",
                                  "run simulation(s) aborted", "Error: no such vector core_inoise_9"])
def test_ngspice_failure_lines_are_caught(line):
    noiseparams.check_log(recorded_text(), "measure.sp")
    with pytest.raises(MeasurementError):
        noiseparams.check_log(recorded_text() + line + "\n", "measure.sp")


# MEASUREMENT

def synthetic_figures(sources, celsius=27.0, pad_scale=1.0):
    """What the measurement run would print for known networks, from the probes' voltage dividers."""
    measured = twoport.behind((twoport.shunt(1 / noiseparams.FEED_OHM), ZERO), twoport.matrix_from_parameters(*CORE))
    figures = {}
    for name, impedance in zip(noiseparams.sweep_names(sources), sources):
        impedance = noiseparams.source_impedance(*noiseparams.source_elements(impedance))
        factor = twoport.noise_factor(measured, 1 / impedance)
        figures[name] = math.sqrt(factor * noiseparams.NOISE_POWER * impedance.real)

    probe = noiseparams.PROBE_OHM
    shunt, shunt_noise = 2e-5 + 1.6e-3j, 3e-5
    transfer = (1 / probe) / (1 / probe + shunt)
    figures |= {"shunt_real": transfer.real, "shunt_imag": transfer.imag,
                "shunt_onoise": math.sqrt(shunt_noise * noiseparams.NOISE_POWER) / abs(shunt + 1 / probe)}
    core_input = 4e-4 + 2.6e-3j
    transfer = (1 / probe) / (1 / probe + core_input)
    figures |= {"core_input_real": transfer.real, "core_input_imag": transfer.imag}
    board = complex(5.8, 175.0)
    transfer = board / (board + probe)
    board_noise = board.real * (celsius + 273.15) / twoport.T0
    figures |= {"board_real": transfer.real, "board_imag": transfer.imag,
                "board_onoise": math.sqrt(board_noise * noiseparams.NOISE_POWER) * probe / abs(board + probe)}

    area, offset = 2e-15, 0.15
    figures |= {f"mim_{size}_imag": OMEGA * area * (side + offset) ** 2
                for size, side in zip(("small", "large"), noiseparams.MIM_SIDES)}
    figures |= {"padcap_imag": OMEGA * 40e-15, "pad_estimate": 75e-15 * pad_scale,
                "lg_value": 13e-9, "lg_resistance": 5.8}
    return figures


def test_interpret_known_networks():
    found = noiseparams.interpret(synthetic_figures(noiseparams.CORE_SOURCES), corner())
    assert twoport.parameters(found.core_noise) == pytest.approx(CORE, rel=1e-7)
    assert found.shunt_admittance == pytest.approx(2e-5 + 1.6e-3j, rel=1e-9)
    assert found.shunt_noise_conductance == pytest.approx(3e-5, rel=1e-9)
    assert found.board_impedance == pytest.approx(complex(5.8, 175.0), rel=1e-9)
    assert found.core_admittance == pytest.approx(4e-4 + 2.6e-3j, rel=1e-9)
    assert found.cell_present == pytest.approx(40e-15, rel=1e-9)
    assert (found.mim_area_root ** 2, found.mim_offset) == pytest.approx((2e-15, 0.15), rel=1e-9)


def test_interpret_does_not_depend_on_source_order():
    sources = noiseparams.CORE_SOURCES
    reference = noiseparams.interpret(synthetic_figures(sources), corner()).core_noise
    for order in (sources[::-1], sources[3:] + sources[:3]):
        found = noiseparams.interpret(synthetic_figures(order), corner(), order).core_noise
        assert found == pytest.approx(reference, rel=1e-9)


def test_recorded_run_known_answer():
    # Recorded at tt on the schematic with a 47 fF pad MIM and Lg of 13 nH, where the noise bench gave 1.3183 dB.
    measurement = noiseparams.interpret(recorded_figures(), corner())
    found = noiseparams.figures(measurement, 1.3183)
    assert found["fmin_db"] == pytest.approx(0.73867, abs=1e-4)
    assert found["rn_core_ohm"] == pytest.approx(39.631, abs=1e-2)
    assert found["rn_in_ohm"] == pytest.approx(11.073, abs=1e-2)
    assert found["nf_predicted_db"] == pytest.approx(1.2769, abs=1e-4)
    assert (found["zopt_in_real_ohm"], found["zopt_in_imag_ohm"]) == pytest.approx((84.345, -17.635), abs=1e-2)
    assert found["s11_predicted_db"] == pytest.approx(-28.78, abs=1e-2)


@pytest.mark.parametrize("celsius, pad_scale", [(85.0, 1.0), (27.0, 1.15)])
def test_recorded_run_at_the_wrong_corner_fails(celsius, pad_scale):
    with pytest.raises(MeasurementError):
        noiseparams.interpret(recorded_figures(), corner(celsius, pad_scale))


# DESIGN

def measurement(loss=1.0, yopt=CORE[2]):
    """A measured input with the board's and the shunt's losses scaled by loss."""
    board = complex(5.8 * loss, OMEGA * 13e-9 - 1 / (OMEGA * 22e-12))
    return noiseparams.Measurement(
        twoport.matrix_from_parameters(CORE[0], CORE[1], yopt), 7e-6 * loss + 1j * OMEGA * 130e-15, 7e-6 * loss,
        board, board.real * 300.15 / twoport.T0, 13e-9, 5.8 * loss, 40e-15, math.sqrt(2e-15), 0.15,
        1 / complex(90, -320))


def test_design_puts_yopt_at_50_ohm():
    found = measurement()
    added, lg = noiseparams.design(found)
    _, rn, yopt = twoport.parameters(noiseparams.input_noise(found, added, lg))
    assert yopt == pytest.approx(0.02, abs=1e-10)
    assert rn < CORE[1]


def test_lossless_design_scales_rn_by_d():
    # Pienkowski, "CMOS Low-Noise Amplifier Design for Reconfigurable Mobile Terminals", (6.30) and (6.32):
    # Rn' = d Rn and Gopt' = Gopt / d, so Rn' / Rn = Gopt / 20 mS.
    found = measurement(loss=1e-9)
    added, lg = noiseparams.design(found)
    rn = twoport.parameters(noiseparams.input_noise(found, added, lg))[1]
    assert rn / CORE[1] == pytest.approx(CORE[2].real / 0.02, rel=1e-6)


def test_design_refuses_gopt_above_20_ms():
    with pytest.raises(MeasurementError, match="Gopt"):
        noiseparams.design(measurement(yopt=complex(30e-3, -4.5e-3)))


def test_power_match_gives_50_ohm():
    found = measurement()
    added, lg = noiseparams.power_match(found)
    assert noiseparams.input_impedance(found, added, lg) == pytest.approx(50, abs=1e-8)
    assert lg > 0


def test_power_match_known_answer():
    # Lossless board and shunt in front of a core of 1 / (90 - j320) ohm: the pad needs G / (G^2 + B^2) = 50 ohm,
    # so B = sqrt(G / 50 - G^2), and Lg cancels the remaining reactance less the 22 pF DC block's.
    found = measurement(loss=1e-12)
    added, lg = noiseparams.power_match(found)
    core = 1 / complex(90, -320)
    susceptance = math.sqrt(core.real / 50 - core.real ** 2)
    assert 130e-15 + added == pytest.approx((susceptance - core.imag) / OMEGA, rel=1e-6)
    reactance = (1 / complex(core.real, susceptance)).imag
    assert OMEGA * lg - 1 / (OMEGA * 22e-12) == pytest.approx(-reactance, rel=1e-6)


def test_lg_match_cancels_the_reactance_of_the_present_pad():
    # Lossless board and shunt: with the pad fixed, |S11| is least where Lg, the 22 pF DC block and the pad's
    # reactance sum to zero, whatever the real part.
    found = measurement(loss=1e-12)
    pad = 1 / (1j * OMEGA * 130e-15 + 1 / complex(90, -320))
    lg = noiseparams.lg_match(found)
    assert OMEGA * lg - 1 / (OMEGA * 22e-12) + pad.imag == pytest.approx(0, abs=1e-3)
    assert lg == pytest.approx((1 / (OMEGA * 22e-12) - pad.imag) / OMEGA, rel=1e-6)


def test_design_mim_size():
    found = noiseparams.design_figures(measurement(), corner())
    side, mim = found["design_mim_side_um"], found["design_mim_ff"] * 1e-15
    assert 2e-15 * (side + 0.15) ** 2 == pytest.approx(mim, rel=1e-9)
    total = found["pad_estimate_ff"] + found["bias_capacitance_ff"] + found["cell_capacitance_ff"] + found["design_mim_ff"]
    assert total == pytest.approx(
        found["design_pad_capacitance_ff"], rel=1e-9)


# NGSPICE

@pytest.mark.ngspice
def test_sweep_on_a_resistor_network(tmp_path):
    # Series R1 and shunt R2 at 60 C in front of a noiseless amplifier. The source itself must stay at 290 K.
    r1, g2, ratio = 10.0, 1e-3, 333.15 / twoport.T0
    sources = noiseparams.CORE_SOURCES
    deck = "\n".join([
        "Sweep of the source impedance on a resistor network", ".temp 60",
        "vcore_source core_source_open 0 dc 0 ac 1", "rcore_source core_source_open core_source 50",
        "lcore_source core_source core_tune 1n", "ccore_source core_tune input 1u",
        f"r1 input middle {r1}", f"r2 middle 0 {1 / g2}", "e1 core_out 0 middle 0 10",
        "rload core_out 0 50 noisy=0", ".control", "set num_threads=1", "set numdgt=10", "op",
        *noiseparams.sweep_lines(sources), ".endc", ".end"]) + "\n"
    text = noiseparams.simulate(deck, tmp_path / "sweep.sp")
    noise = noiseparams.sweep_noise(noiseparams.read_figures(text, noiseparams.sweep_names(sources)), sources)
    expected = twoport.behind(twoport.cascade(twoport.series_element(r1, r1 * ratio),
                                              twoport.shunt_element(g2, g2 * ratio)), ZERO)
    assert twoport.parameters(noise) == pytest.approx(twoport.parameters(expected), rel=1e-6)
