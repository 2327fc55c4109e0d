"""Datasheet results table tests"""

import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "doc", "results.py")

specification = importlib.util.spec_from_file_location("results", SCRIPT)
results = importlib.util.module_from_spec(specification)
specification.loader.exec_module(results)

MIN_ONLY = {"name": "gain", "figure": "conv.gain_db", "min": -8, "unit": "dB"}
MAX_ONLY = {"name": "leak", "figure": "leak.rf_dbm", "max": -38, "unit": "dBm"}
TWO_SIDED = {"name": "phase", "figure": "iq.phase_deg", "min": -5, "max": 5, "unit": "deg"}


def test_min_only_row_takes_the_lowest_sample():
    assert results.worst([3.0, -7.5, 1.0], MIN_ONLY) == -7.5
    assert results.worst([-7.5, 1.0, 3.0], MIN_ONLY) == -7.5


def test_max_only_row_takes_the_highest_sample():
    assert results.worst([-60.0, -41.0, -55.0], MAX_ONLY) == -41.0
    assert results.worst([-41.0, -55.0, -60.0], MAX_ONLY) == -41.0


@pytest.mark.parametrize("order", [1, -1])
def test_two_sided_row_takes_the_sample_nearest_either_bound(order):
    # 4.5 lies 0.5 from the max and -4.0 lies 1.0 from the min
    assert results.worst([-4.0, 1.0, 4.5][::order], TWO_SIDED) == 4.5
    # -4.8 lies 0.2 from the min and 4.5 lies 0.5 from the max
    assert results.worst([4.5, 0.0, -4.8][::order], TWO_SIDED) == -4.8


@pytest.mark.parametrize("order", [1, -1])
def test_two_sided_margin_is_absolute_in_the_row_unit(order):
    # 9.0 lies 1.0 from the max of 10 and 1.5 lies 1.5 from the min of 0
    row = {"name": "level", "figure": "op.level_v", "min": 0, "max": 10, "unit": "V"}
    assert results.worst([1.5, 9.0][::order], row) == 9.0


@pytest.mark.parametrize("order", [1, -1])
def test_two_sided_row_takes_the_sample_furthest_outside(order):
    assert results.worst([6.0, -5.5, 0.0][::order], TWO_SIDED) == 6.0


def test_row_without_a_bound_fails():
    with pytest.raises(results.ResultsError):
        results.worst([1.0], {"name": "free", "figure": "x.y"})


def test_row_missed_at_one_corner_is_missed_and_shows_that_value():
    values = {
        "phase": {
            "typical": [0.1],
            "slow_cold": [-1.7],
            "slow_hot": [-5.6],
            "fast_cold": [1.5],
            "fast_hot": [4.9],
        }
    }
    text = results.table([TWO_SIDED], values, "run 0")
    line = next(line for line in text.splitlines() if line.startswith("| phase"))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[3:8] == ["0.1", "-1.7", "-5.6", "1.5", "4.9"]
    assert cells[8] == "missed"


def test_row_met_at_every_corner_keeps_a_dash_where_not_run():
    values = {"gain": {"typical": [1.87], "slow_hot": [-0.83]}}
    text = results.table([MIN_ONLY], values, "run 0")
    line = next(line for line in text.splitlines() if line.startswith("| gain"))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[3:8] == ["1.87", "-", "-0.83", "-", "-"]
    assert cells[8] == "met"


GAINS = {"typical": [1.87], "slow_cold": [0.236], "slow_hot": [-0.831], "fast_cold": [1.878], "fast_hot": [0.112]}
SHM_GAIN = {"name": "shm_gain", "figure": "conv_shm.gain_db", "min": -8, "unit": "dB"}
SHM_GAIN_HIGH = {"name": "shm_gain_high", "figure": "conv_shm.gain_db", "max": 20, "unit": "dB", "stretch": True}
SPREAD = [
    {"figure": "shm_gain_spread_db", "value": "spec.shm_gain_high - spec.shm_gain", "max": 4},
    {"figure": "shm_gain_spread_db"},
]


def test_spread_row_replaces_its_helper_row():
    values = {"shm_gain": GAINS, "shm_gain_high": GAINS}
    text = results.table([SHM_GAIN, SHM_GAIN_HIGH], values, "run 0", SPREAD)
    assert "shm_gain_high" not in text
    line = next(line for line in text.splitlines() if line.startswith("| Subharmonic gain spread"))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[1] == "at most 4 dB, stretch at most 2.5 dB"
    assert cells[3:8] == ["1.87", "0.236", "-0.831", "1.88", "0.112"]
    # 1.878 - (-0.831)
    assert cells[8] == "met at 2.71 dB, stretch missed"


def test_spread_row_without_its_goal_fails():
    values = {"shm_gain": GAINS, "shm_gain_high": GAINS}
    with pytest.raises(results.ResultsError):
        results.table([SHM_GAIN, SHM_GAIN_HIGH], values, "run 0", [])


def write_pair_logs(folder, skip=None):
    """Post logs of the pair's conversion benches at every corner; slow_hot carries known figures."""
    for index, corner in enumerate(results.CORNERS):
        for bench, figures in (
            ("conv_iq_shm", {"gain_i_db": -5.2498 + index, "gain_q_db": -4.6847, "lo_swing_i_v": 0.78563, "lo_swing_q_v": 0.77163, "supply_mw": 9.7342}),
            ("conv_iq_fm", {"gain_i_db": 4.091, "gain_q_db": 3.9075}),
        ):
            if (bench, corner) == skip:
                continue
            if corner == "slow_hot":
                figures["gain_i_db"] = -5.2498 if bench == "conv_iq_shm" else 4.091
            run = folder / bench / corner
            run.mkdir(parents=True)
            lines = ["  progress: I channel"] + [f"{name} = {value}" for name, value in figures.items()]
            (run / "post.log").write_text("\n".join(lines) + "\n")
    return folder


def test_pair_table_fails_on_a_missing_or_doubled_figure(tmp_path):
    runs = write_pair_logs(tmp_path / "runs", skip=("conv_iq_fm", "fast_cold"))
    with pytest.raises(results.ResultsError, match="missing"):
        results.pair_table(str(runs), "run 0")
    log = runs / "conv_iq_shm" / "typical" / "post.log"
    log.write_text(log.read_text() + "gain_i_db = 1\n")
    with pytest.raises(results.ResultsError, match="twice"):
        results.pair_table(str(runs), "run 0")


def test_script_writes_the_table_between_the_markers(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(
        '[[spec]]\nname = "phase"\nfigure = "iq.phase_deg"\nmin = -5\nmax = 5\nunit = "deg"\n'
        'about = "Phase of Q against I plus 90 deg"\n'
    )
    values = tmp_path / "values.csv"
    values.write_text(
        "row,where,value,unit,netlist\n"
        "phase,typical,0.5,deg,schematic\n"
        "phase,slow_cold sample 1,-4.5,deg,schematic\n"
        "phase,slow_cold sample 2,4.8,deg,schematic\n"
    )
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text(
        f"# Datasheet\n\n{results.BEGIN}\nstale table\n{results.END}\n\n"
        f"Pair.\n\n{results.PAIR_BEGIN}\nstale pair\n{results.PAIR_END}\n\nText after.\n"
    )
    runs = write_pair_logs(tmp_path / "runs")
    command = [sys.executable, SCRIPT, "--values", str(values), "--config", str(config), "--run", "run 0", "--datasheet", str(datasheet), "--runs", str(runs)]
    finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert finished.returncode == 0, finished.stderr
    page = datasheet.read_text()
    assert "stale table" not in page and "stale pair" not in page and page.endswith("Text after.\n")
    assert "| slow_hot | -5.25 / -4.68 | 4.09 / 3.91 | 0.786 / 0.772 | 9.7 |" in page
    assert "| Phase of Q against I plus 90 deg | at least -5 deg, at most 5 deg | extracted core | 0.5 | 4.8 | - | - | - | met |" in page


def test_script_fails_on_a_missing_values_file(tmp_path):
    command = [sys.executable, SCRIPT, "--values", str(tmp_path / "none.csv"), "--run", "run 0", "--datasheet", str(tmp_path / "d.md")]
    finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert finished.returncode == 1
    assert "missing" in finished.stderr
