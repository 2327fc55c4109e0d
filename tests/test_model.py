"""FIGDUO model tests with known answers"""

import copy
import json
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))

from model import characterise, figduo_model  # noqa: E402
import make_cases  # noqa: E402
import model_cases  # noqa: E402

R = 50.0


def expected_gain_db(current):
    voltage = model_cases.TRANSIMPEDANCE * abs(current)
    return 10 * math.log10((voltage ** 2 / (4 * R)) / (1 / (8 * R)))


def power_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (8 * R) / 1e-3)


def test_subharmonic_gain_of_ideal_mixer():
    model = figduo_model.Model(model_cases.ideal())
    assert model.gain_db("shm") == pytest.approx(expected_gain_db(model_cases.BOTTOM_GAIN / 4), abs=0.02)


def test_fundamental_gain_of_ideal_mixer():
    model = figduo_model.Model(model_cases.ideal())
    assert model.gain_db("fm") == pytest.approx(expected_gain_db(model_cases.BOTTOM_GAIN / 2), abs=0.02)


def test_xy_node_is_taken_at_the_intermediate_frequency():
    # The x/y current of the subharmonic mode crosses the node at 12.1 GHz, not at 24.1 GHz
    tau = 8e-12
    model = figduo_model.Model(model_cases.ideal(tau=tau))
    loss = abs(1 / (1 + 2j * math.pi * 12.1e9 * tau))
    assert model.gain_db("shm") == pytest.approx(expected_gain_db(model_cases.BOTTOM_GAIN / 4 * loss), abs=0.05)


def square_ish(angle):
    return np.tanh(4 * np.cos(angle))


def square_ish_top(angle):
    return np.tanh(4 * np.sin(angle))


def test_square_ish_commutation_reads_its_converged_gain():
    # Its harmonics reach past the ninth, which twelve phases alias
    tau = 8e-12
    expected = expected_gain_db(model_cases.converged_current(square_ish, square_ish_top, tau))
    model = figduo_model.Model(model_cases.ideal(tau=tau, bottom=square_ish, top=square_ish_top))
    assert model.gain_db("shm") == pytest.approx(expected, abs=0.05)


def test_twelve_phases_cannot_carry_the_square_ish_commutation():
    tau = 8e-12
    expected = expected_gain_db(model_cases.converged_current(square_ish, square_ish_top, tau))
    parameters = model_cases.ideal(tau=tau, bottom=square_ish, top=square_ish_top, phases=12)
    with pytest.raises(figduo_model.ModelError, match="resolve"):
        figduo_model.Model(parameters, harmonics=9)
    coarse = figduo_model.Model(parameters, harmonics=2)
    assert abs(coarse.gain_db("shm") - expected) > 0.5


def test_more_harmonics_than_the_phases_resolve_fail():
    parameters = model_cases.ideal()
    highest = figduo_model.resolved_order(model_cases.PHASES) // 2
    figduo_model.Model(parameters, harmonics=highest)
    with pytest.raises(figduo_model.ModelError, match="resolve"):
        figduo_model.Model(parameters, harmonics=highest + 1)


def test_frozen_points_that_miss_the_steady_state_read_their_miss():
    # rfp's static current 20 % high against the 1 mA pin current of the steady state
    parameters = model_cases.ideal()
    op = np.asarray(parameters["shm_frozen"]["op"])
    op[:, figduo_model.PORTS.index("rfp")] *= 1.2
    parameters["shm_frozen"]["op"] = op.tolist()
    assert figduo_model.Model(parameters).steady_error("shm") == pytest.approx(0.2, rel=1e-6)


def test_displacement_current_counts_in_the_steady_state_check():
    # 1 fF from x to outp with x moving 0.1 V at the LO: the op alone misses its current
    parameters = model_cases.ideal()
    block = parameters["shm_frozen"]
    admittance = np.asarray(block["admittance_imag"])
    frequencies = np.asarray(block["frequency"])
    outp, x = figduo_model.PORTS.index("outp"), figduo_model.PORTS.index("x")
    admittance[:, :, outp, x] += 2 * np.pi * frequencies * 1e-15
    block["admittance_imag"] = admittance.tolist()
    theta = 2 * np.pi * np.arange(model_cases.SAMPLES) / model_cases.SAMPLES
    state = parameters["shm_state"]
    state["voltages"]["x"] = (0.1 * np.cos(theta)).tolist()
    state["currents"]["outp"] = [0.0] * model_cases.SAMPLES
    missed = 2 * np.pi * model_cases.F_LO * 1e-16 / abs(model_cases.REST_CURRENT)
    assert figduo_model.Model(parameters).steady_error("shm") == pytest.approx(missed, rel=1e-3)
    state["currents"]["outp"] = (-2 * np.pi * model_cases.F_LO * 1e-16 * np.sin(theta)).tolist()
    assert figduo_model.Model(parameters).steady_error("shm") < 1e-6


def test_known_cubic_in_the_core_gives_its_intercept():
    cubic = -2.0
    model = figduo_model.Model(model_cases.ideal(core_cubic=cubic))
    amplitude = figduo_model.cubic_iip3_amplitude(1.0, cubic)
    assert model.iip3_dbm() == pytest.approx(power_dbm(amplitude), abs=0.1)


def test_known_cubic_in_the_buffer_gives_its_intercept():
    cubic = -4e4
    model = figduo_model.Model(model_cases.ideal(buffer_cubic=cubic))
    current = figduo_model.cubic_iip3_amplitude(1.0, cubic)
    source = current / abs(model.if_voltage("shm", 24.1e9) / model.transimpedance("shm", 100e6))
    assert model.iip3_dbm() == pytest.approx(power_dbm(source), abs=0.1)


def test_two_tone_reads_a_pure_cubic():
    linear, cubic = 3.0, -0.5

    def envelope(drive):
        return linear * drive + cubic * figduo_model.first_zone(3) * np.abs(drive) ** 2 * drive

    amplitude = 0.01
    fundamental, third = figduo_model.two_tone(envelope, lambda current: current, amplitude)
    assert fundamental == pytest.approx(linear * amplitude, rel=1e-3)
    assert third == pytest.approx(0.75 * abs(cubic) * amplitude ** 3, rel=1e-2)


def test_missing_parameter_fails():
    parameters = model_cases.ideal()
    del parameters["core_sweep"]
    with pytest.raises(figduo_model.ModelError, match="core_sweep"):
        figduo_model.Model(parameters)


def test_missing_parameter_entry_fails():
    parameters = copy.deepcopy(model_cases.ideal())
    del parameters["shm_frozen"]["admittance_real"]
    with pytest.raises(figduo_model.ModelError, match="admittance_real"):
        figduo_model.Model(parameters)


def test_frozen_core_short_of_a_phase_fails():
    parameters = model_cases.ideal()
    block = parameters["shm_frozen"]
    for name in ("op", "admittance_real", "admittance_imag"):
        block[name] = block[name][:-1]
    with pytest.raises(figduo_model.ModelError, match="phases"):
        figduo_model.Model(parameters)


def test_truncated_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    text = json.dumps(model_cases.ideal())
    path.write_text(text[: len(text) // 2])
    with pytest.raises(figduo_model.ModelError, match="not complete"):
        figduo_model.load(str(path))


def test_truncated_raw_file_fails(tmp_path):
    time = np.linspace(0, 1e-9, 101)
    make_cases.write_raw(str(tmp_path), "block.raw", {"time": time, "v(out)": np.sin(time)}, truncate=40)
    with pytest.raises(characterise.SimulationError, match="block.raw"):
        characterise.read_results(str(tmp_path), ["block.raw"])


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(characterise.SimulationError, match="block.raw"):
        characterise.read_results(str(tmp_path), ["block.raw"])


def test_feedthrough_of_known_output_current():
    # 10 uA of LO out of the p output alone reaches its own load through 400 ohm
    parameters = model_cases.ideal(op_extra={"outp": lambda theta: -1e-5 * np.cos(theta)})
    model = figduo_model.Model(parameters)
    expected = 10 * math.log10((model_cases.TRANSIMPEDANCE / 2 * 1e-5) ** 2 / (2 * R) / 1e-3)
    assert model.feedthrough_if_dbm("shm", 1) == pytest.approx(expected, abs=0.01)


def test_feedthrough_of_known_source_current():
    # 20 uA of 2LO out of rfp into 1 S gives 10 uV at the RF port
    parameters = model_cases.ideal(op_extra={"rfp": lambda theta: -2e-5 * np.cos(2 * theta)})
    model = figduo_model.Model(parameters)
    expected = 10 * math.log10((0.5 * 2e-5) ** 2 / (2 * R) / 1e-3)
    assert model.feedthrough_rf_dbm("shm", 2) == pytest.approx(expected, abs=0.01)


def test_zero_feedthrough_fails_instead_of_printing_a_floor():
    model = figduo_model.Model(model_cases.ideal())
    with pytest.raises(figduo_model.ModelError, match="no level"):
        model.feedthrough_if_dbm("fm", 2)


def mismatch_entry(slopes, sigma=1e-3):
    """bottom_mismatch of instances on given pins whose RF current moves by slope(theta) per volt of delvto."""
    theta = 2 * np.pi * np.arange(model_cases.PHASES) / model_cases.PHASES
    base = np.zeros((model_cases.PHASES, len(slopes)))
    stepped = np.column_stack([1e-3 * slope(theta) for _, slope in slopes])
    return {
        "devices": [{"name": f"x{index}", "pin": pin, "sigma": {"delvto": sigma}} for index, (pin, _) in enumerate(slopes)],
        "steps": {"delvto": 1e-3},
        "base": base.tolist(),
        "stepped": {"delvto": stepped.tolist()},
    }


def test_mismatch_prediction_of_known_sensitivity():
    # 20 mA/V of 2LO slope on rfp and 1 mV of sigma give 20 uA, so 10 uV per sigma at the port
    from scipy import stats

    parameters = model_cases.ideal()
    parameters["bottom_mismatch"] = mismatch_entry([("rfp", lambda theta: 0.02 * np.cos(2 * theta))])
    model = figduo_model.Model(parameters)
    assert abs(model.rf_port_tone("shm", 2, model.norton("shm", figduo_model.RF_GROUP, 2))) < 1e-12
    median, worst = model.mismatch_lo2_at_rf_dbm(samples=20)
    per_sigma = 10 * math.log10((1e-5) ** 2 / (2 * R) / 1e-3)
    assert median == pytest.approx(per_sigma + 10 * math.log10(stats.chi2.ppf(0.5, 1)), abs=0.15)
    assert worst == pytest.approx(per_sigma + 10 * math.log10(stats.chi2.ppf(0.5 ** (1 / 20), 1)), abs=0.15)


def test_mismatch_prediction_adds_both_pins_in_power():
    # Equal slopes on rfp and rfn, drawn apart: twice the power of one, not zero and not four times
    one = model_cases.ideal()
    one["bottom_mismatch"] = mismatch_entry([("rfp", lambda theta: 0.02 * np.cos(2 * theta))])
    both = model_cases.ideal()
    both["bottom_mismatch"] = mismatch_entry([("rfp", lambda theta: 0.02 * np.cos(2 * theta)), ("rfn", lambda theta: 0.02 * np.cos(2 * theta))])
    single = figduo_model.Model(one).mismatch_sensitivities()
    pair = figduo_model.Model(both).mismatch_sensitivities()
    assert np.sum(np.abs(pair) ** 2) == pytest.approx(2 * np.sum(np.abs(single) ** 2), rel=1e-9)


def test_mismatch_prediction_without_its_runs_fails():
    model = figduo_model.Model(model_cases.ideal())
    with pytest.raises(figduo_model.ModelError, match="bottom_mismatch"):
        model.mismatch_lo2_at_rf_dbm()
    short = model_cases.ideal()
    short["bottom_mismatch"] = mismatch_entry([("rfp", np.cos)])
    short["bottom_mismatch"]["base"] = short["bottom_mismatch"]["base"][:-1]
    with pytest.raises(figduo_model.ModelError, match="phases"):
        figduo_model.Model(short).mismatch_lo2_at_rf_dbm()


def test_kit_mismatch_scales_from_the_kit_file(tmp_path):
    folder = tmp_path.joinpath(*characterise.MISMATCH_LIB[:-1])
    folder.mkdir(parents=True)
    lines = [
        ".param sg13g2_lv_nmos_delvto_mm  = 0.0039",
        ".param sg13g2_lv_nmos_factuo_mm  = 0.005",
        ".param sg13g2_lv_nmos_dw_mm      = 4e-9",
        ".param sg13g2_lv_nmos_dl_mm      = 2n",
    ]
    (folder / characterise.MISMATCH_LIB[-1]).write_text("\n".join(lines) + "\n")
    scales = characterise.kit_mismatch(str(tmp_path))
    assert scales == pytest.approx({"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9})
    (folder / characterise.MISMATCH_LIB[-1]).write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(characterise.SimulationError, match="dl_mm"):
        characterise.kit_mismatch(str(tmp_path))
    with pytest.raises(OSError):
        characterise.kit_mismatch(str(tmp_path / "nokit"))


def test_bottom_instances_of_a_written_core(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(
        ".subckt figduo_tia a b\nX1 rfp a b vss sg13_lv_nmos w=2u l=0.13u\n.ends\n"
        ".subckt figduo_core vdd vss rfp rfn loip loin x y\n"
        "X2 rfn loip y vss sg13_lv_nmos ad=0.38p l=0.13u w=2u m=8\n"
        "X3 x loin rfp vss sg13_lv_nmos w=20u\n+ l=0.13u ng=10\n"
        "X4 outp loqp x vss sg13_lv_nmos w=2u l=0.13u m=5\n"
        ".ends\n"
    )
    devices = characterise.bottom_instances(str(netlist))
    assert [(device["name"], device["pin"], device["m"]) for device in devices] == [("X2", "rfn", 8.0), ("X3", "rfp", 1.0)]
    assert devices[1]["w"] == pytest.approx(20e-6) and devices[1]["l"] == pytest.approx(0.13e-6)
    netlist.write_text(".subckt figduo_core rfp rfn\nX3 x loin rfp vss sg13_lv_nmos w=20u l=0.13u\n.ends\n")
    with pytest.raises(characterise.SimulationError, match="each RF pin"):
        characterise.bottom_instances(str(netlist))


def test_gain_error_is_a_magnitude_in_both_orders():
    from model import bench

    # A model 3 dB below the transistors must read 3 dB and fail a 1 dB row, as must one above
    assert bench.gain_error_db(-1.0, 2.0) == pytest.approx(3.0)
    assert bench.gain_error_db(2.0, -1.0) == pytest.approx(3.0)


def drifting_loads(late_mv, early_mv):
    """IF loads of 70 ns with late_mv per side over the last 10 ns and early_mv before."""
    time = np.linspace(0, 70e-9, 70001)
    amplitude = 1e-3 * np.where(time < 60e-9, early_mv, late_mv)
    tone = amplitude * np.cos(2 * np.pi * 100e6 * time + 0.4)
    return {"time": time.tolist(), "loadp": (0.5 + tone).tolist(), "loadn": (0.5 - tone).tolist()}


def test_transistor_gain_of_known_tone_at_the_specified_rf_level():
    from model import bench

    # 10 mV per side in the last window against -40 dBm available, whatever came before it
    expected = 10 * math.log10(2 * 0.010 ** 2 / (2 * R) / 1e-7)
    assert bench.transistor_gain_db(drifting_loads(10.0, 10.0)) == pytest.approx(expected, abs=0.02)
    assert bench.transistor_gain_db(drifting_loads(10.0, 5.0)) == pytest.approx(expected, abs=0.02)


def test_noise_figure_of_a_resistor_matched_to_both_sidebands():
    # A resistor of R_L times the gain at the output makes F = 2, counting signal and image once each
    parameters = model_cases.ideal()
    model = figduo_model.Model(parameters)
    gains = [10 ** (model.gain_db("shm", 100e6, 24e9 + sign * 100e6) / 10) for sign in (1, -1)]
    assert gains[0] == pytest.approx(gains[1], rel=1e-3)
    resistance = R * gains[0]
    parameters["shm_noise"] = {"noise_v2": [4 * figduo_model.K_BOLTZMANN * figduo_model.T_0 * resistance] * model_cases.PHASES}
    assert figduo_model.Model(parameters).nf_dsb_db() == pytest.approx(10 * math.log10(2), abs=0.01)


def test_steady_tone_of_known_amplitude():
    # 20 mV of 2LO on the RF port in 50 ohm
    parameters = model_cases.ideal()
    theta = 2 * np.pi * np.arange(model_cases.SAMPLES) / model_cases.SAMPLES
    parameters["shm_state"]["rf"] = (0.003 + 0.02 * np.cos(2 * theta + 0.5) + 0.01 * np.cos(theta)).tolist()
    model = figduo_model.Model(parameters)
    assert model.steady_tone_dbm("shm", "rf", 2, 50.0) == pytest.approx(10 * math.log10(0.02 ** 2 / 100 / 1e-3), abs=1e-6)
    assert model.steady_tone_dbm("shm", "rf", 1, 50.0) == pytest.approx(10 * math.log10(0.01 ** 2 / 100 / 1e-3), abs=1e-6)
