"""Measurement code tests"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from figduo import gain, iq, loop, raw, spectrum

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import make_cases  # noqa: E402

F_IF = 100e6


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    make_cases.write_all(str(folder))
    return str(folder)


def post(cases, *arguments):
    command = [sys.executable, "-m", "figduo.post", "--dir", cases, *arguments]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


@pytest.mark.parametrize("name", ["tone_known.raw", "tone_known_ascii.raw"])
def test_tone_of_known_amplitude(name, cases):
    plot = raw.read_one(os.path.join(cases, name))
    time = plot["time"]
    amplitude = spectrum.tone(time, plot["v(loadp)"], F_IF, 10e-9, 20e-9)
    assert abs(abs(amplitude) - 0.010) < 0.0002
    assert abs(np.angle(amplitude) - 0.3) < 0.02


def test_gain_of_known_tone(cases):
    # 10 mV per side differential in 50 ohm against -40 dBm available
    expected = 10 * math.log10(2 * 0.010 ** 2 / (2 * 50) / 1e-7)
    result = post(cases, "conversion", "--f-rf", "24.1e9", "--raw", "tone_known.raw")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert abs(values["gain_db"] - expected) < 0.05
    assert abs(values["buffer_offset_mv"] - 50.0) < 0.5
    assert values["settle_db"] < 0.01


@pytest.mark.parametrize(
    "name, f_rf, rf_db, lo_db",
    [
        # |Gamma| 1/3 and 0.5; the reverse order 1/3 at 180 deg and 0.2; FM 0.25 and 0.1
        ("tone_known.raw", "24.1e9", 9.5424, 6.0206),
        ("tone_reversed.raw", "24.1e9", 9.5424, 13.9794),
        ("ports_fm.raw", "12.1e9", 12.0412, 20.0),
    ],
)
def test_return_loss_of_known_ports(name, f_rf, rf_db, lo_db, cases):
    result = post(cases, "conversion", "--f-rf", f_rf, "--raw", name)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert abs(values["rf_return_loss_db"] - rf_db) < 0.05
    assert abs(values["lo_return_loss_db"] - lo_db) < 0.05


def test_reflection_sign_and_factor_of_two():
    source = 0.4 * np.exp(0.7j)
    # An open port doubles the incident wave, a short takes the port to zero
    assert abs(gain.reflection(source, source) - 1) < 1e-12
    assert abs(gain.reflection(source, 0) + 1) < 1e-12
    assert abs(gain.reflection(source, source / 2)) < 1e-12
    with pytest.raises(ValueError):
        gain.return_loss_db(0)
    with pytest.raises(ValueError):
        gain.reflection(0, source)


def test_conversion_without_a_port_vector_fails(cases):
    result = post(cases, "conversion", "--f-rf", "24.1e9", "--raw", "ports_missing.raw")
    assert failed(result), result.stdout
    assert "v(losrc)" in result.stderr


def test_settling_of_a_drifting_if_tone(cases):
    # 9 mV then 10 mV per side: the last window reads 10 mV and the two differ by 20 log(10/9)
    result = post(cases, "conversion", "--f-rf", "24.1e9", "--raw", "if_drift.raw")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert abs(values["settle_db"] - 20 * math.log10(10 / 9)) < 0.02
    assert abs(values["gain_db"] - 10 * math.log10(2 * 0.010 ** 2 / (2 * 50) / 1e-7)) < 0.05


def test_swapped_side_reads_as_common_mode(cases):
    plot = raw.read_one(os.path.join(cases, "if_swapped.raw"))
    time = plot["time"]
    tone_p = spectrum.tone(time, plot["v(loadp)"], F_IF, 10e-9, 20e-9)
    tone_n = spectrum.tone(time, plot["v(loadn)"], F_IF, 10e-9, 20e-9)
    assert gain.differential_power(tone_p, tone_n, 50.0) < 1e-6 * gain.common_power(tone_p, tone_n, 50.0)
    with pytest.raises(ValueError, match="differential IF tone"):
        gain.conversion_gain_db(tone_p, tone_n, 50.0, -40.0)


def test_buffer_offset_takes_the_worse_side_in_both_orders(cases):
    # 20 mV and 50 mV offsets, n side worse in one case and p side in the other
    for name in ("tone_known.raw", "tone_reversed.raw"):
        result = post(cases, "conversion", "--f-rf", "24.1e9", "--raw", name)
        assert result.returncode == 0, result.stderr
        assert abs(figures(result.stdout)["buffer_offset_mv"] - 50.0) < 0.5


def test_lo_and_2lo_take_the_worse_load_in_both_orders(cases):
    # 4 mV of LO on both loads, 2LO 6 mV on one load and 3 mV on the other
    lo_dbm = 10 * math.log10(0.004 ** 2 / (2 * 50) / 1e-3)
    lo2_dbm = 10 * math.log10(0.006 ** 2 / (2 * 50) / 1e-3)
    for name in ("tone_known.raw", "tone_reversed.raw"):
        result = post(cases, "conversion", "--f-rf", "24.1e9", "--raw", name)
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert abs(values["lo_at_if_dbm"] - lo_dbm) < 0.2
        assert abs(values["lo2_at_if_dbm"] - lo2_dbm) < 0.2


def test_standby_takes_the_larger_current_in_both_orders(cases):
    for order in (["standby_low.raw", "standby_high.raw"], ["standby_high.raw", "standby_low.raw"]):
        result = post(cases, "standby", "--raw", *order)
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert abs(values["vdd_ua"] - 7.0) < 0.05
        assert abs(values["ibias_ua"] - 50.0) < 0.05


def test_standby_with_a_missing_run_fails(cases):
    result = post(cases, "standby", "--raw", "standby_low.raw", "no_such_file.raw")
    assert result.returncode != 0
    assert "vdd_ua" not in result.stdout


def test_window_of_partial_periods_fails(cases):
    plot = raw.read_one(os.path.join(cases, "tone_known.raw"))
    with pytest.raises(spectrum.WindowError):
        spectrum.tone(plot["time"], plot["v(loadp)"], F_IF, 9.5e-9, 20e-9)


def test_window_outside_waveform_fails(cases):
    plot = raw.read_one(os.path.join(cases, "tone_known.raw"))
    with pytest.raises(spectrum.WindowError):
        spectrum.tone(plot["time"], plot["v(loadp)"], F_IF, 15e-9, 25e-9)


def test_truncated_raw_file_fails(cases):
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read_one(os.path.join(cases, "truncated.raw"))
    result = post(cases, "conversion", "--f-rf", "24.1e9", "--raw", "truncated.raw")
    assert result.returncode != 0
    assert "gain_db" not in result.stdout


def test_missing_raw_file_fails(cases):
    with pytest.raises(raw.RawError, match="missing"):
        raw.read_one(os.path.join(cases, "no_such_file.raw"))
    result = post(cases, "startup", "--raw", "no_such_file.raw")
    assert result.returncode != 0
    assert "settle_ns" not in result.stdout


def test_garbled_header_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nPlotname: Transient\nNo. Variables: two\n")
    with pytest.raises((raw.RawError, ValueError)):
        raw.read(str(garbled))


def test_settling_of_exponential_under_ripple(cases):
    # 100 mV step decaying with 30 ns, 20 mV of 24 GHz ripple, 10 mV band
    plot = raw.read_one(os.path.join(cases, "settle_exponential.raw"))
    settle = gain.settle_time(plot["time"], plot["v(if_p)"], 1e-9, 10e-3, 100e-9)
    expected = 30e-9 * math.log(10)
    assert abs(settle - expected) < 2e-9


def test_ripple_alone_is_settled(cases):
    plot = raw.read_one(os.path.join(cases, "settle_ripple.raw"))
    assert gain.settle_time(plot["time"], plot["v(if_p)"], 1e-9, 10e-3, 100e-9) < 1e-9


def test_startup_figure_from_file(cases):
    result = post(cases, "startup", "--raw", "settle_exponential.raw")
    assert result.returncode == 0, result.stderr
    assert abs(figures(result.stdout)["settle_ns"] - 69.1) < 2.0


def test_startup_offset_takes_the_worse_side_in_both_orders(cases):
    # 20 mV on one side and 50 mV on the other, in both orders
    for name in ("settle_exponential.raw", "settle_ripple.raw"):
        result = post(cases, "startup", "--raw", name)
        assert result.returncode == 0, result.stderr
        assert abs(figures(result.stdout)["buffer_offset_mv"] - 50.0) < 0.5


def test_double_injection_recovers_known_loop():
    # Amplifier of gain 10 into Zi = 2 kOhm from Zo = 1 kOhm: T = 10 * 2/3
    gain_factor, load, source = 10.0, 2000.0, 1000.0
    tv = gain_factor + source / load
    ti = (gain_factor + 1.0) * load / source
    assert abs(loop.middlebrook(tv, ti) - gain_factor * load / (load + source)) < 1e-9
    # The same with the values of the two impedances swapped
    tv = gain_factor + load / source
    ti = (gain_factor + 1.0) * source / load
    assert abs(loop.middlebrook(tv, ti) - gain_factor * source / (load + source)) < 1e-9


def test_phase_margin_of_two_pole_loop():
    # T = 100 / ((1 + s/1 MHz)(1 + s/50 MHz)), margin from the exact crossover
    frequency = np.logspace(3, 10, 701)
    s = 1j * frequency
    loop_gain = 100.0 / ((1 + s / 1e6) * (1 + s / 50e6))
    magnitude = lambda f: 100.0 / abs((1 + 1j * f / 1e6) * (1 + 1j * f / 50e6))
    low, high = 1e6, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    expected = 180.0 - math.degrees(math.atan(low / 1e6) + math.atan(low / 50e6))
    assert abs(loop.phase_margin(frequency, loop_gain) - expected) < 0.5
    # An inverted break reads as a failure, not a margin
    with pytest.raises(loop.LoopError):
        loop.phase_margin(frequency, -loop_gain)


def test_loop_without_crossing_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(loop.LoopError):
        loop.phase_margin(frequency, np.full(31, 0.5 + 0j))
    with pytest.raises(loop.LoopError):
        loop.phase_margin(frequency, np.full(31, 50.0 + 0j))


def test_margin_taken_at_last_crossing():
    # Gain 0.8 at low frequency, held back by a slower loop, 2 above 2.5 MHz, pole at 300 MHz
    response = lambda f: 0.8 * (1 + 1j * f / 1e6) / ((1 + 1j * f / 2.5e6) * (1 + 1j * f / 3e8))
    frequency = np.logspace(4, 11, 281)
    unity, _ = loop.crossover(frequency, response(frequency))
    fine = np.logspace(8, 10, 200001)
    exact = fine[np.argmin(np.abs(np.abs(response(fine)) - 1.0))]
    assert abs(unity / exact - 1.0) < 0.02
    expected = 180.0 + np.degrees(np.angle(response(exact)))
    assert abs(loop.phase_margin(frequency, response(frequency)) - expected) < 0.5


def test_loop_gain_at_the_intermediate_frequency():
    # One pole at 50 MHz under a gain of 4 reads 4/sqrt(5) at 100 MHz
    frequency = np.logspace(4, 11, 141)
    loop_gain = 4.0 / (1 + 1j * frequency / 50e6)
    assert abs(loop.magnitude_at(frequency, loop_gain, F_IF) - 4.0 / math.sqrt(5.0)) < 0.01
    with pytest.raises(loop.LoopError):
        loop.magnitude_at(frequency, loop_gain, 1e12)


def mode_change_gain(amplitude):
    # Tone of the given peak amplitude per side, in antiphase, against -40 dBm available
    return 10 * math.log10(amplitude ** 2 / 50 / 1e-7)


def test_mode_change_gains_and_steps_of_known_size(cases):
    # FM 10 mV before, SHM 5 mV after its change and 6 mV late, FM 11 mV after its change and 12 mV late
    result = post(cases, "mode_change", "--raw", "mode_change_shm_worse.raw", "--delay", "2e-9")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert abs(values["fm_first_db"] - mode_change_gain(0.010)) < 0.02
    assert abs(values["fm_after_db"] - mode_change_gain(0.011)) < 0.02
    assert abs(values["fm_steady_db"] - mode_change_gain(0.012)) < 0.02
    assert abs(values["shm_after_db"] - mode_change_gain(0.005)) < 0.02
    assert abs(values["shm_steady_db"] - mode_change_gain(0.006)) < 0.02
    assert abs(values["shm_step_db"] - 20 * math.log10(6 / 5)) < 0.02
    assert abs(values["fm_step_db"] - 20 * math.log10(12 / 11)) < 0.02
    assert values["shm_settle_db"] < 0.01
    assert values["fm_settle_db"] < 0.01


def test_mode_change_takes_the_worse_step_in_both_orders(cases):
    for name, expected in (
        ("mode_change_shm_worse.raw", 20 * math.log10(6 / 5)),
        ("mode_change_fm_worse.raw", 20 * math.log10(16 / 12)),
    ):
        result = post(cases, "mode_change", "--raw", name, "--delay", "2e-9")
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert abs(values["step_db"] - expected) < 0.02
        assert values["step_db"] == max(values["shm_step_db"], values["fm_step_db"])


def test_mode_change_with_too_short_a_dwell_fails(cases):
    result = post(cases, "mode_change", "--raw", "mode_change_short.raw", "--delay", "2e-9")
    assert result.returncode != 0
    assert "too short" in result.stderr
    assert "step_db" not in result.stdout


def test_mode_change_with_truncated_or_missing_raw_fails(cases):
    for name in ("mode_change_truncated.raw", "no_such_file.raw"):
        result = post(cases, "mode_change", "--raw", name)
        assert result.returncode != 0
        assert result.stdout == ""


def test_wake_up_times_of_known_size(cases):
    result = post(cases, "mode_change", "--raw", "wake_up.raw", "--delay", "2e-9", "--wake-up")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # A window across a step reads a mix of both levels, so it may enter the band up to 3 ns early
    assert 47.0 <= values["fm_wake_ns"] <= 50.5
    assert 227.0 <= values["shm_wake_ns"] <= 230.5
    assert abs(values["fm_first_error_db"] - 20 * math.log10(12 / 11.5)) < 0.02
    # The wake-up leaves the figures of the mode change as they were
    assert abs(values["shm_step_db"] - 20 * math.log10(6 / 5)) < 0.02


def test_wake_up_counts_from_the_last_window_outside_the_band(cases):
    result = post(cases, "mode_change", "--raw", "wake_up_relapse.raw", "--delay", "2e-9", "--wake-up")
    assert result.returncode == 0, result.stderr
    assert 72.0 <= figures(result.stdout)["fm_wake_ns"] <= 75.5


def test_settled_from_takes_both_signs_of_the_error():
    from figduo import mode_change

    ends = np.arange(1.0, 7.0)
    assert mode_change.settled_from(ends, [-np.inf, 0.1, -0.6, 0.2, 0.1, 0.0], 0.0, 0.5, "FM") == 4.0
    assert mode_change.settled_from(ends, [-np.inf, 0.1, 0.2, 0.6, -0.1, 0.0], 0.0, 0.5, "FM") == 5.0
    assert mode_change.settled_from(ends, [0.4, 0.1, 0.2, 0.3, -0.1, 0.0], 0.0, 0.5, "FM") == 1.0
    with pytest.raises(mode_change.SequenceError):
        mode_change.settled_from(ends, [0.0, 0.0, 0.0, 0.0, 0.0, 0.7], 0.0, 0.5, "FM")


def test_wake_up_not_settled_or_not_seen_fails(cases):
    unsettled = post(cases, "mode_change", "--raw", "wake_up_unsettled.raw", "--delay", "2e-9", "--wake-up")
    assert failed(unsettled)
    assert "FM gain" in unsettled.stderr
    # A run saved from after bias_en, or without it, has no wake-up to time
    unseen = post(cases, "mode_change", "--raw", "mode_change_shm_worse.raw", "--delay", "2e-9", "--wake-up")
    assert failed(unseen)


def test_pair_of_known_amplitude_and_phase(cases):
    # Q is 0.9 of I and lags by 87 deg, so -0.915 dB and +3 deg
    result = post(cases, "iq", "--raw", "pair_known.raw")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert abs(values["amplitude_db"] - 20 * math.log10(0.9)) < 0.02
    assert abs(values["phase_error_deg"] - 3.0) < 0.1
    expected_i = 10 * math.log10(2 * 0.010 ** 2 / (2 * 50) / 1e-7)
    assert abs(values["gain_i_db"] - expected_i) < 0.05
    assert abs(values["gain_q_db"] - (expected_i + 20 * math.log10(0.9))) < 0.05
    assert abs(values["lo_swing_i_v"] - 0.8) < 0.01
    assert abs(values["lo_swing_q_v"] - 0.6) < 0.01
    assert abs(values["supply_mw"] - 16.2) < 0.05


def test_pair_quadrature_sign_and_factor_of_two():
    tone_i = 0.01 * np.exp(0.3j)
    assert abs(iq.quadrature(tone_i, tone_i * np.exp(-0.5j * np.pi))[1]) < 1e-9
    # Q leading by 90 deg is half a turn from the design
    assert abs(abs(iq.quadrature(tone_i, tone_i * np.exp(0.5j * np.pi))[1]) - 180.0) < 1e-9
    amplitude, _ = iq.quadrature(tone_i, 2 * tone_i * np.exp(-0.5j * np.pi))
    assert abs(amplitude - 6.0206) < 1e-3


def test_pair_with_one_q_side_swapped_reads_no_quadrature(cases):
    # Both Q loads in phase carry no differential tone
    result = post(cases, "iq", "--raw", "pair_q_swapped.raw")
    assert result.returncode != 0 or figures(result.stdout)["amplitude_db"] < -40


def test_pair_with_truncated_raw_fails(cases):
    result = post(cases, "iq", "--raw", "pair_truncated.raw")
    assert result.returncode != 0
    assert "error" in result.stderr


def test_mode_change_of_named_loads_with_prefix(cases):
    plain = post(cases, "mode_change", "--raw", "mode_change_shm_worse.raw")
    named = post(
        cases, "mode_change", "--raw", "mode_change_shm_worse.raw", "--loads", "v(loadp)", "v(loadn)", "--prefix", "i_"
    )
    assert plain.returncode == 0 and named.returncode == 0, named.stderr
    assert figures(named.stdout)["i_shm_step_db"] == figures(plain.stdout)["shm_step_db"]
    missing = post(cases, "mode_change", "--raw", "mode_change_shm_worse.raw", "--loads", "v(loadip)", "v(loadin)")
    assert missing.returncode != 0


def failed(result):
    return result.returncode != 0 and result.stdout == "" and "error" in result.stderr


def test_if_tone_of_zero_power_fails_the_conversion_post(cases):
    # LO and 2LO on both loads but no IF, then one side's sign swapped so that the IF is common mode
    for name in ("if_dead.raw", "if_swapped.raw"):
        result = post(cases, "conversion", "--f-rf", "24.1e9", "--raw", name)
        assert failed(result), result.stdout
        assert "differential IF tone" in result.stderr


def test_flat_if_fails_the_conversion_post(cases):
    result = post(cases, "conversion", "--f-rf", "24.1e9", "--raw", "if_flat.raw")
    assert failed(result), result.stdout
    assert "flat" in result.stderr


def test_dead_or_flat_channel_fails_the_pair_post(cases):
    for name, reason in (("pair_dead.raw", "differential IF tone"), ("pair_flat.raw", "flat")):
        result = post(cases, "iq", "--raw", name)
        assert failed(result), result.stdout
        assert reason in result.stderr


def test_zero_power_has_no_level():
    for function in (gain.dbm, gain.db):
        with pytest.raises(ValueError):
            function(0.0)
    assert abs(gain.dbm(1e-3)) < 1e-12
    assert abs(gain.db(0.5) + 3.0103) < 1e-4


def exact_margin(forward_gain, second_pole):
    """Phase margin of a synthetic loop from its last unity crossing, found by bisection."""
    frequency = np.logspace(6, 11, 5001)
    magnitude = np.abs(make_cases.loop_gain(frequency, forward_gain, second_pole))
    index = np.nonzero((magnitude[:-1] > 1.0) & (magnitude[1:] <= 1.0))[0][-1]
    low, high = frequency[index], frequency[index + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(make_cases.loop_gain(middle, forward_gain, second_pole)) > 1.0 else (low, middle)
    return 180.0 + math.degrees(np.angle(make_cases.loop_gain(low, forward_gain, second_pole)))


LOOP_SETS = [
    ("loop_first", make_cases.LOOP_FIRST_WORST, ["--driver", "fbp", "--load", "outp", "--zt"]),
    ("loop_last", make_cases.LOOP_LAST_WORST, ["--driver", "vcma", "--load", "vcm"]),
]


@pytest.mark.parametrize("prefix, states, options", LOOP_SETS)
def test_loop_of_known_margin_takes_the_worst_state(prefix, states, options, cases):
    # Driver 1 kohm into 3 kohm and 0.2 pF, so the loaded loop gain is not the voltage ratio alone
    result = post(cases, "loop", "--prefix", prefix, *options)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    margins = [exact_margin(forward_gain, pole) for forward_gain, pole, _, _ in states]
    assert len(set(round(margin) for margin in margins)) > 4
    assert abs(values["pm_deg"] - min(margins)) < 0.2
    shm_45 = make_cases.LOOP_STATES.index(("shm", "45"))
    assert abs(values["core_ma"] - states[shm_45][2]) < 1e-6
    if "--zt" in options:
        assert abs(values["zt_ohm"] - min(state[3] for state in states)) < 0.01
        at_if = [abs(make_cases.loop_gain(F_IF, forward_gain, pole)) for forward_gain, pole, _, _ in states]
        assert abs(values["loop_gain_if"] - min(at_if)) < 1e-3
    else:
        assert "zt_ohm" not in values and "loop_gain_if" not in values


def test_loop_with_a_missing_state_fails(cases, tmp_path):
    for mode, phase in make_cases.LOOP_STATES:
        if (mode, phase) != ("fm", "90"):
            name = f"loop_first_{mode}_{phase}.raw"
            (tmp_path / name).write_bytes(open(os.path.join(cases, name), "rb").read())
    result = post(str(tmp_path), "loop", "--prefix", "loop_first", "--driver", "fbp", "--load", "outp", "--zt")
    assert failed(result), result.stdout
    assert "missing" in result.stderr


@pytest.mark.parametrize("prefix, reason", [
    ("loop_truncated", "truncated"), ("loop_short", "3 plots"), ("loop_novector", "v(outp)"), ("loop_none", "missing"),
])
def test_loop_with_a_bad_run_fails(prefix, reason, cases):
    result = post(cases, "loop", "--prefix", prefix, "--driver", "fbp", "--load", "outp", "--zt")
    assert failed(result), result.stdout
    assert reason in result.stderr


def test_loop_with_nodes_swapped_fails_or_reads_another_margin(cases):
    result = post(cases, "loop", "--prefix", "loop_first", "--driver", "outp", "--load", "fbp", "--zt")
    if result.returncode == 0:
        assert abs(figures(result.stdout)["pm_deg"] - exact_margin(*make_cases.LOOP_FIRST_WORST[0][:2])) > 5


@pytest.mark.parametrize("order", [["power_high.raw", "power_low.raw"], ["power_low.raw", "power_high.raw"]])
def test_supply_takes_the_larger_power_in_both_orders(order, cases):
    # 5.80 mA and 4.60 mA at 1.2 V, less the 50 uA reference branch
    result = post(cases, "supply", "--raw", *order)
    assert result.returncode == 0, result.stderr
    assert abs(figures(result.stdout)["supply_mw"] - 1.2 * (5.80 - 0.05)) < 0.002


@pytest.mark.parametrize("order", [
    ["power_high.raw", "no_such_file.raw"], ["power_low.raw", "power_truncated.raw"], ["power_novector.raw", "power_low.raw"],
])
def test_supply_with_a_bad_run_fails(order, cases):
    assert failed(post(cases, "supply", "--raw", *order))


def test_leakage_of_known_tone(cases):
    # 0.8 mV of 24 GHz across the source resistor, under a 2 mV 24 GHz tone on both of its nodes
    result = post(cases, "leakage", "--raw", "leak_known.raw")
    assert result.returncode == 0, result.stderr
    assert abs(figures(result.stdout)["rf_dbm"] - 10 * math.log10(0.8e-3 ** 2 / (2 * 50) / 1e-3)) < 0.02
    result = post(cases, "leakage", "--raw", "leak_known.raw", "--rs", "100")
    assert result.returncode == 0, result.stderr
    assert abs(figures(result.stdout)["rf_dbm"] - 10 * math.log10(0.8e-3 ** 2 / (2 * 100) / 1e-3)) < 0.02


@pytest.mark.parametrize("name", ["leak_truncated.raw", "leak_novector.raw", "no_such_file.raw"])
def test_leakage_with_a_bad_run_fails(name, cases):
    assert failed(post(cases, "leakage", "--raw", name))


@pytest.mark.parametrize("name", ["op_y_lower.raw", "op_x_lower.raw"])
def test_operating_point_of_known_levels_in_both_orders(name, cases):
    # The first nanosecond is unsettled: vg2 30 mV high, x at 0.15 V and loqn 0.2 V high
    result = post(cases, "op", "--raw", name)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert abs(values["vg1_v"] - 0.62) < 1e-4
    assert abs(values["vg2_v"] - 0.95) < 1e-4
    assert abs(values["headroom_v"] - (1.2 - 0.954)) < 1e-4
    assert abs(values["xy_min_v"] - 0.21) < 1e-3
    assert abs(values["gate_peak_v"] - 1.25) < 1e-3


@pytest.mark.parametrize("name", ["op_truncated.raw", "op_novector.raw", "no_such_file.raw"])
def test_operating_point_with_a_bad_run_fails(name, cases):
    assert failed(post(cases, "op", "--raw", name))


def passives_run(cases, balun="balun_known.raw", windings="windings_known.raw", swing="swing_known.raw",
                 port_fm="port_fm_known.raw", bcs="swing_high.raw", wcs="swing_low.raw"):
    return post(cases, "passives", "--balun", balun, "--windings", windings, "--swing", swing,
                "--port-fm", port_fm, "--swing-bcs", bcs, "--swing-wcs", wcs)


def test_passives_of_known_loss_and_swing(cases):
    # Differential output under a common-mode part, into 280 ohm, from 1 V behind 50 ohm
    result = passives_run(cases)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for label, loss in zip(("11g", "12g1", "24g1", "25g"), (1.2, 0.8, 1.5, 1.9)):
        assert abs(values[f"balun_loss_{label}_db"] - loss) < 0.01
    assert abs(values["lo_swing_i_v"] - 0.92) < 2e-3
    assert abs(values["lo_swing_q_v"] - 0.71) < 2e-3


@pytest.mark.parametrize("balun, swing", [
    ("balun_short.raw", "swing_known.raw"), ("balun_moved.raw", "swing_known.raw"),
    ("balun_truncated.raw", "swing_known.raw"), ("balun_novector.raw", "swing_known.raw"),
    ("no_such_file.raw", "swing_known.raw"), ("balun_known.raw", "swing_truncated.raw"),
    ("balun_known.raw", "no_such_file.raw"),
])
def test_passives_with_a_bad_run_fails(balun, swing, cases):
    assert failed(passives_run(cases, balun=balun, swing=swing))


def test_lo_port_and_cap_corners_of_known_runs(cases):
    # 0.5 in SHM and 0.5j in FM, LO-Q 1.0 V at bcs and 0.9 V at wcs
    values = figures(passives_run(cases).stdout)
    assert abs(values["lo_return_loss_shm_db"] - 6.0206) < 0.01
    assert abs(values["lo_return_loss_fm_db"] - 6.0206) < 0.01
    assert abs(values["lo_swing_q_bcs_v"] - 1.0) < 2e-3
    assert abs(values["lo_swing_q_wcs_v"] - 0.9) < 2e-3
    assert abs(values["lo_swing_q_cap_pct"] - 10.0) < 0.2


def test_cap_change_is_the_same_in_both_orders(cases):
    values = figures(passives_run(cases, bcs="swing_low.raw", wcs="swing_high.raw").stdout)
    assert abs(values["lo_swing_q_cap_pct"] - 10.0) < 0.2


def test_lo_port_reflection_keeps_its_sign():
    # 150 ohm and 16.7 ohm both reflect 0.5; a swapped current would read 2 or 0.5 of the wrong sign
    time = np.arange(0, 2e-9, 0.5e-12)
    plot = raw.Plot("", "tran", "real", {"time": time, **make_cases.port_run(time, -0.5)})
    from figduo import post as post_module
    reflection = post_module.port_reflection(plot, 12e9, 1e-9, 2e-9, 50.0)
    assert abs(reflection - (-0.5)) < 1e-3


@pytest.mark.parametrize("port_fm", ["port_matched.raw", "port_nosource.raw", "no_such_file.raw", "swing_truncated.raw"])
def test_lo_port_without_a_figure_fails(port_fm, cases):
    assert failed(passives_run(cases, port_fm=port_fm))


@pytest.mark.parametrize("corner", ["bcs", "wcs"])
def test_missing_cap_corner_run_fails(corner, cases):
    assert failed(passives_run(cases, **{corner: "no_such_file.raw"}))


def passives(cases, windings):
    return passives_run(cases, windings=windings)


def test_passives_of_known_winding_q(cases):
    result = passives(cases, "windings_known.raw")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert abs(values["balun_q_11g"] - 10.4) < 1e-9
    assert abs(values["balun_q_17g"] - 10.4) < 1e-9
    assert abs(values["balun_q_25g"] - 10.1) < 1e-9
    assert abs(values["balun_q_min"] - 10.1) < 1e-9
    assert abs(values["balun_q_max"] - 10.8) < 1e-9
    assert abs(values["lohybrid_q_min"] - 10.4) < 1e-9
    assert abs(values["rfquad_q_12g1"] - 10.4) < 1e-9
    assert abs(values["rfquad_q_max"] - 10.6) < 1e-9


@pytest.mark.parametrize("name", ["windings_no_17g.raw", "windings_truncated.raw", "windings_negative.raw", "no_such_file.raw"])
def test_passives_with_missing_or_garbled_windings_fail(cases, name):
    result = passives(cases, name)
    assert result.returncode != 0
    assert result.stdout == ""


def spread_table(folder, name, rows):
    path = os.path.join(folder, name)
    with open(path, "w") as stream:
        stream.write("row,where,value,unit,netlist\n")
        for row, where, value in rows:
            stream.write(f"{row},{where},{value},dB,schematic\n")
    return path


def spread(*arguments):
    command = [sys.executable, "-m", "figduo.spread", *arguments]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_spread_over_two_tables_in_both_orders(tmp_path):
    # 1.5 dB at typical, -2.5 dB at a crossing, 3.0 dB at another: 5.5 dB either way round
    first = spread_table(str(tmp_path), "a.csv", [("shm_gain", "typical", 1.5), ("other", "typical", 9.0)])
    second = spread_table(str(tmp_path), "b.csv", [("shm_gain", "slow_hot_bcs", -2.5), ("shm_gain", "fast_cold_wcs", 3.0)])
    for cases in ("typical,slow_hot_bcs,fast_cold_wcs", "fast_cold_wcs,slow_hot_bcs,typical"):
        result = spread("--values", first, second, "--row", "shm_gain", "--cases", cases)
        assert result.returncode == 0, result.stderr
        assert abs(figures(result.stdout)["shm_gain_spread"] - 5.5) < 1e-9


def test_spread_with_a_missing_or_doubled_case_fails(tmp_path):
    first = spread_table(str(tmp_path), "a.csv", [("shm_gain", "typical", 1.5)])
    doubled = spread_table(str(tmp_path), "b.csv", [("shm_gain", "typical", 1.0)])
    for arguments in (
        ("--values", first, "--row", "shm_gain", "--cases", "typical,slow_hot"),
        ("--values", first, doubled, "--row", "shm_gain", "--cases", "typical"),
        ("--values", os.path.join(str(tmp_path), "none.csv"), "--row", "shm_gain", "--cases", "typical"),
    ):
        result = spread(*arguments)
        assert result.returncode != 0 and result.stdout == "" and "error" in result.stderr
