# Defect patches of the test-mode screen

import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("screen", ROOT / "benches" / "screen.py")
screen = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(screen)
PATCHES = sorted((ROOT / "tests" / "screen").glob("*.patch"))


def test_at_least_eight_defects():
    assert len(PATCHES) >= 8


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_defect_says_it_is_deliberate_and_applies(patch):
    assert patch.read_text().startswith("Deliberate test defect")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--forward", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_count_read_from_a_cosim_log():
    found = screen.read_start("count_1 = 86\npg_us_1 = 8.512\ncount_2 = 85\n")
    assert found == {"count": 86, "pg_us": 8.512, "note": ""}
    assert screen.verdict({"count": screen.WIN_HI + 1, "pg_us": 1.0, "note": ""}) == "FAIL"


def test_power_good_that_never_rose_fails():
    found = screen.read_start(" meas tran t_pg when v(pg)=0.9 rise=1 td=1e-06 failed!\n")
    assert found["count"] is None and screen.verdict(found) == "FAIL"
    assert screen.read_start("nothing here\n") is None
