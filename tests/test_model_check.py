"""Two-tone and model check tests"""

import os
import subprocess
import sys

import pytest

from figduo import raw, spectrum, two_tone
from model import model_check

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import two_tone_cases as cases  # noqa: E402

WINDOW = 100e-9
WINDOWS = 10
STEP = 10e-9


def measure(folder, tone_dbm=-20.0, spacing=cases.SPACING, window=WINDOW, count=WINDOWS):
    plot = raw.read_one(os.path.join(folder, "two_tone.raw"))
    return two_tone.measure(
        plot["time"], plot["v(loadp)"], plot["v(loadn)"], tone_dbm, cases.F_LOW, cases.F_LOW + spacing, window, count, STEP, cases.LOAD
    )


def post(folder, *arguments):
    command = [sys.executable, "-m", "figduo.post", "--dir", folder, "two_tone", "--raw", "two_tone.raw", *arguments]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_intercept_of_known_two_tone(tmp_path):
    folder = cases.write(str(tmp_path))
    found = measure(folder)
    expected = cases.levels(-20.0)
    print(f"IIP3 {found['iip3']:.4f} dBm, expected {cases.IIP3_DBM} dBm")
    assert found["iip3"] == pytest.approx(cases.IIP3_DBM, abs=0.01)
    assert found["fundamental"] == pytest.approx(expected["fundamental"], abs=0.01)
    assert found["im3"] == pytest.approx(expected["im3"], abs=0.02)
    assert found["floor"] < expected["im3"] - 40
    assert found["gain_settle"] < 0.001
    assert found["iip3_settle"] < 0.01


def test_average_cancels_the_leakage_of_a_drift(tmp_path):
    # 0.3% per 100 ns, about the drift of a slow_hot run at 150 ns
    folder = cases.write(str(tmp_path), drift=3e-3)
    single = measure(folder, count=1)
    averaged = measure(folder)
    print(f"IIP3 from one window {single['iip3']:.3f} dBm, from ten {averaged['iip3']:.3f} dBm")
    assert abs(single["iip3"] - cases.IIP3_DBM) > 0.1
    assert averaged["iip3"] == pytest.approx(cases.IIP3_DBM, abs=0.02)


def test_post_prints_the_known_intercept(tmp_path):
    folder = cases.write(str(tmp_path), tone_dbm=-15.0)
    result = post(folder, "--tone-dbm", "-15")
    assert result.returncode == 0, result.stderr
    values = {name: float(value) for name, _, value in (line.partition(" = ") for line in result.stdout.splitlines())}
    assert values["iip3_dbm"] == pytest.approx(cases.IIP3_DBM, abs=0.01)


def test_slope_between_two_levels_is_three(tmp_path):
    found = {}
    for level in (-20.0, -15.0):
        found[level] = measure(cases.write(str(tmp_path / f"level_{level:g}"), tone_dbm=level), level)
    im3_slope = two_tone.slope(-20.0, -15.0, found[-20.0]["im3"], found[-15.0]["im3"])
    fundamental_slope = two_tone.slope(-20.0, -15.0, found[-20.0]["fundamental"], found[-15.0]["fundamental"])
    assert im3_slope == pytest.approx(3.0, abs=0.01)
    assert fundamental_slope == pytest.approx(1.0, abs=0.01)


def test_window_of_partial_periods_fails(tmp_path):
    folder = cases.write(str(tmp_path))
    with pytest.raises(spectrum.WindowError, match="not a whole number"):
        measure(folder, window=95e-9)
    result = post(folder, "--tone-dbm", "-20", "--window", "95e-9")
    assert result.returncode == 1
    assert "not a whole number" in result.stderr


def test_spacing_without_whole_periods_fails(tmp_path):
    # 7 MHz apart, the upper tone has 10.7 periods in 100 ns
    folder = cases.write(str(tmp_path), spacing=7e6)
    with pytest.raises(spectrum.WindowError, match="not a whole number"):
        measure(folder, spacing=7e6)


def test_run_that_stopped_early_fails(tmp_path):
    folder = cases.write(str(tmp_path), stop=250e-9)
    with pytest.raises(model_check.CheckError, match="ends at 250"):
        model_check.read_run(folder, "two_tone.raw", cases.STOP)


def test_cut_raw_file_fails(tmp_path):
    folder = cases.write(str(tmp_path), truncate=100)
    with pytest.raises(raw.RawError, match="truncated"):
        model_check.read_run(folder, "two_tone.raw", cases.STOP)


def test_missing_raw_file_fails(tmp_path):
    folder = cases.write(str(tmp_path))
    os.remove(os.path.join(folder, "two_tone.raw"))
    with pytest.raises(raw.RawError, match="missing"):
        model_check.read_run(folder, "two_tone.raw", cases.STOP)


@pytest.mark.parametrize("line", ["Error: no such vector loadq", "doAnalyses: TRAN:  Timestep too small; time = 3.1e-08"])
def test_ngspice_failure_in_the_log_fails(line, tmp_path):
    folder = cases.write(str(tmp_path), log=f"Circuit: FIGDUO subharmonic two-tone test\n{line}\n")
    with pytest.raises(model_check.CheckError, match="ngspice failed"):
        model_check.read_run(folder, "two_tone.raw", cases.STOP)


def test_run_folder_found_by_value(tmp_path, monkeypatch):
    for name in ("typical_ptone_-20.0", "typical_ptone_-15.0", "slow_hot_ptone_-20.0"):
        os.makedirs(tmp_path / name)
    monkeypatch.setattr(model_check, "runs_folder", lambda bench: str(tmp_path))
    assert model_check.run_folder("two_tone", "typical", "ptone", -15.0).endswith("typical_ptone_-15.0")
    with pytest.raises(model_check.CheckError, match="no two_tone run at slow_cold"):
        model_check.run_folder("two_tone", "slow_cold", "ptone", -20.0)


def test_doubtful_readings_are_flagged():
    reading = {"im3_slope": 2.4, "floor_margin": 12.0, "gain_settle": 0.3, "settle": 0.5}
    found = model_check.problems(reading)
    assert len(found) == 4
    assert model_check.problems({"im3_slope": 2.95, "floor_margin": 40.0, "gain_settle": 0.01, "settle": 0.05}) == []


def test_only_runs_that_printed_figures_count_as_finished():
    lines = [
        "two_tone typical ptone=-20.0: fundamental_dbm=-18.2574, im3_dbm=-65.0599, iip3_dbm=3.40125",
        "two_tone typical ptone=-15.0: the post of bench two_tone exited with 1: error: window of 9.5e-08 s",
        "two_tone slow_hot ptone=-20.0: no line 'name = number' was printed",
        "model typical: shm_gain_db=1.6584, shm_iip3_dbm=5.029",
        "row model_agreement, missed on the schematic: 1.44031 dB (at most 1) at slow_cold",
    ]
    assert model_check.finished_runs("two_tone", lines) == {("typical", -20.0)}
    assert model_check.finished_runs("model", lines) == {("typical", None)}


def write_samples(folder, values):
    for sample, value in enumerate(values, start=1):
        run = folder / f"typical_sample_{sample}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"  progress line\nrf_dbm = {value}\n")


def test_leakage_samples_in_order_and_a_missing_one_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_check, "runs_folder", lambda bench: str(tmp_path))
    write_samples(tmp_path, [-60.0, -55.5, -70.25])
    assert model_check.leakage_samples("typical", 3) == [-60.0, -55.5, -70.25]
    with pytest.raises(model_check.CheckError, match="typical_sample_4"):
        model_check.leakage_samples("typical", 4)
    (tmp_path / "typical_sample_2" / "post.log").write_text("rf_dbm = -55\nrf_dbm = -56\n")
    with pytest.raises(model_check.CheckError, match="2 rf_dbm figures"):
        model_check.leakage_samples("typical", 3)


def test_mismatch_comparison_of_known_samples_in_both_orders():
    samples = [-70.0, -54.0, -66.0, -62.0]
    for order in (samples, samples[::-1]):
        result = model_check.mismatch_comparison(order, -63.0, -56.0)
        assert result["measured"] == {"median": -64.0, "worst": -54.0}
        assert result["difference"]["median"] == pytest.approx(1.0)
        assert result["difference"]["worst"] == pytest.approx(-2.0)
        assert result["agrees"]
    # A prediction 3.5 dB below the worst sample does not agree
    assert not model_check.mismatch_comparison(samples, -64.0, -57.5)["agrees"]
