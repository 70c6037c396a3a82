import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
FAULTS = ROOT / "tests/faults"
PATCHES = sorted(FAULTS.glob("*.patch"))


def generator():
    spec = importlib.util.spec_from_file_location("make_wrong_turns_ratio", FAULTS / "make_wrong_turns_ratio.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_every_fault_has_a_patch():
    assert {path.stem for path in PATCHES} >= {"no_guard_ring", "tap_off", "wrong_turns_ratio", "long_tap_return"}


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(path):
    assert path.read_text().startswith("Deliberate test bug")


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_the_tree(path):
    done = subprocess.run([shutil.which("patch") or "patch", "--dry-run", "-p1", "-i", str(path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_wrong_turns_ratio_patch_is_up_to_date():
    assert (FAULTS / "wrong_turns_ratio.patch").read_text() == generator().patch_text()


def test_garbled_patch_does_not_apply(tmp_path):
    garbled = tmp_path / "garbled.patch"
    garbled.write_text((FAULTS / "tap_off.patch").read_text().replace("tap_q=table", "tap_q=nokit", 1))
    done = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(garbled)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
