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


def test_known_cubic_in_the_core_gives_its_intercept():
    cubic = -2.0
    model = figduo_model.Model(model_cases.ideal(core_cubic=cubic))
    amplitude = figduo_model.cubic_iip3_amplitude(1.0, cubic)
    assert model.iip3_dbm() == pytest.approx(power_dbm(amplitude), abs=0.1)


def test_known_cubic_in_the_buffer_gives_its_intercept():
    cubic = -4e4
    model = figduo_model.Model(model_cases.ideal(buffer_cubic=cubic))
    current = figduo_model.cubic_iip3_amplitude(1.0, cubic)
    source = current / abs(model.if_current("shm", 24.1e9))
    assert model.iip3_dbm() == pytest.approx(power_dbm(source), abs=0.1)


def test_two_tone_reads_a_pure_cubic():
    linear, cubic = 3.0, -0.5

    def envelope(drive):
        return linear * drive + cubic * figduo_model.first_zone(3) * np.abs(drive) ** 2 * drive

    amplitude = 0.01
    fundamental, third = figduo_model.two_tone(envelope, lambda current: current, amplitude)
    assert fundamental == pytest.approx(linear * amplitude, rel=1e-3)
    assert third == pytest.approx(0.75 * abs(cubic) * amplitude ** 3, rel=1e-2)


@pytest.mark.parametrize("order", [("slow_hot", "fast_cold"), ("fast_cold", "slow_hot")])
def test_worst_corner_in_both_orders(order):
    figures = {"slow_hot": {"shm_iip3_dbm": -1.5}, "fast_cold": {"shm_iip3_dbm": 4.0}}
    table = {corner: figures[corner] for corner in order}
    assert figduo_model.worst(table, "shm_iip3_dbm") == ("slow_hot", -1.5)
    assert figduo_model.worst(table, "shm_iip3_dbm", lowest=False) == ("fast_cold", 4.0)


def test_missing_parameter_fails():
    parameters = model_cases.ideal()
    del parameters["core_sweep"]
    with pytest.raises(figduo_model.ModelError, match="core_sweep"):
        figduo_model.Model(parameters)


def test_missing_parameter_entry_fails():
    parameters = copy.deepcopy(model_cases.ideal())
    del parameters["shm_commutation"]["node_real"]
    with pytest.raises(figduo_model.ModelError, match="node_real"):
        figduo_model.Model(parameters)


def test_short_commutation_grid_fails():
    parameters = model_cases.ideal()
    block = parameters["shm_commutation"]
    for name in list(block):
        if isinstance(block[name], list) and len(block[name]) == model_cases.PHASES ** 2:
            block[name] = block[name][:-1]
    with pytest.raises(figduo_model.ModelError):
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
    # 10 uA of LO on the p output alone reaches both loads through 800 ohm
    parameters = copy.deepcopy(model_cases.ideal())
    block = parameters["shm_commutation"]
    block["out_p"] = [1e-5 * math.cos(2 * math.pi * i / model_cases.PHASES) if i == j else 0.0 for i, j in block["points"]]
    model = figduo_model.Model(parameters)
    expected = 10 * math.log10((model_cases.TRANSIMPEDANCE * 1e-5) ** 2 / (2 * R) / 1e-3)
    assert model.feedthrough_if_dbm("shm", 1) == pytest.approx(expected, abs=0.01)


def test_zero_feedthrough_fails_instead_of_printing_a_floor():
    model = figduo_model.Model(model_cases.ideal())
    with pytest.raises(figduo_model.ModelError, match="no level"):
        model.feedthrough_if_dbm("fm", 2)
