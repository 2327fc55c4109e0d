"""Finger merge tests"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import merge_fingers  # noqa: E402

FINGER = "sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0"
END = "sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0"


def devices(text):
    return [line.split() for line in text if line.startswith("X")]


def test_identical_fingers_merge_in_either_orientation():
    lines = [
        ".subckt core x y g vss",
        f"X1 x g y vss {FINGER}",
        f"X2 y g x vss {FINGER}",
        f"X3 x g y vss {FINGER}",
        "C1 x vss 1f",
        ".ends core",
    ]
    text, fingers, count = merge_fingers.merge(lines)
    assert (fingers, count) == (3, 1)
    merged = devices(text)
    assert merged[0][0] == "X1" and "m=3" in merged[0]
    assert "C1 x vss 1f" in text and text[-1] == ".ends core"


def test_other_geometry_nets_or_bulk_stay_apart():
    lines = [
        f"X1 x g y vss {FINGER}",
        f"X2 x g y vss {END}",
        f"X3 x h y vss {FINGER}",
        f"X4 x g y sub {FINGER}",
        f"X5 x g z vss {FINGER}",
    ]
    text, fingers, count = merge_fingers.merge(lines)
    assert (fingers, count) == (5, 5)
    assert all(not token.startswith("m=") for device in devices(text) for token in device)


def test_end_finger_flipped_merges_with_its_twin():
    # ad 0.68p on the x side in both, written once as drain and once as source
    lines = [
        f"X1 x g y vss {END}",
        "X2 y g x vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0",
    ]
    text, fingers, count = merge_fingers.merge(lines)
    assert (fingers, count) == (2, 1)


def test_zero_area_keeps_its_orientation():
    # The kit computes both areas when as is 0, so these two are different devices
    lines = [
        "X1 vss vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.13u pre_layout=0",
        "X2 vss vss vss vss sg13_lv_nmos ad=0 pd=0 as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0",
    ]
    _, fingers, count = merge_fingers.merge(lines)
    assert (fingers, count) == (2, 2)


@pytest.mark.parametrize("line", [
    f"X1 x g y vss {FINGER} m=2",
    "X1 x g y vss sg13_lv_nmos w=2u l=0.13u",
    f"X1 x g y vss {FINGER} stray",
    "X1 x g y vss sg13_lv_nmos ad=0.38q pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u",
])
def test_garbled_device_fails(line):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([line])


def test_command_fails_on_a_file_without_subcircuit(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing here\n")
    result = subprocess.run(
        [sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"), str(source), str(tmp_path / "out.spice")],
        capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
