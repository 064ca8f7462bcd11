import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import layout_rules as cases  # noqa: E402

NUMBER = r"(-?\d+\.\d+)"
VIOLATION = re.compile(rf"^(.+): (\S+) (\S+) at \({NUMBER}, {NUMBER}\)-\({NUMBER}, {NUMBER}\) um: ", re.M)


def check(*paths):
    # Without the limit numpy's BLAS starts a thread per core in every run, which crowds pytest -n.
    environment = {**os.environ, "OPENBLAS_NUM_THREADS": "1"}
    run = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True, timeout=300,
                         env=environment)
    found = [(Path(path).name, rule, layer, tuple(float(v) for v in box))
             for path, rule, layer, *box in VIOLATION.findall(run.stdout)]
    return run, found


def assert_violations(found, expected):
    """The found violations are the expected ones, each box within 1 nm."""
    assert len(found) == len(expected), found
    for want in expected:
        matches = [have for have in found if have[:3] == want[:3] and have[3] == pytest.approx(want[3], abs=1e-3)]
        assert matches, (want, found)


# LU.b
LATCHUP = [
    (cases.lu_near, []),
    (cases.lu_far, [(26, 0, 27, 1)]),
    (cases.lu_far_end, [(21, 0, 26, 1)]),
    (cases.lu_in_nwell, []),
    (cases.lu_far_beside_pmos, [(26, 0, 27, 1)]),
]


@pytest.mark.parametrize("case, boxes", LATCHUP, ids=[case.__name__ for case, _ in LATCHUP])
def test_tie_reach(tmp_path, case, boxes):
    path = case(tmp_path)
    run, found = check(path)
    assert run.returncode == (1 if boxes else 0), run.stdout + run.stderr
    assert_violations(found, [(path.name, "LU.b", "Activ", box) for box in boxes])
    if not boxes:
        assert f"{path}: {path.stem} clean" in run.stdout


# WIDE-METAL SPACING
# The wide line ends at x = 0 and the other line starts at x = space, both from y = 0.
SPACING = [
    (cases.space_clean, "Metal1", None),
    (cases.space_violation, "Metal1", ("M1.e", 0.21, 3.0)),
    (cases.run_violation, "Metal1", ("M1.e", 0.21, 1.2)),
    (cases.run_clean, "Metal1", None),
    (cases.narrow_pair, "Metal1", None),
    (cases.space_clean, "Metal3", None),
    (cases.space_violation, "Metal3", ("M3.e", 0.23, 3.0)),
    (cases.run_violation, "Metal3", ("M3.e", 0.23, 1.2)),
    (cases.run_clean, "Metal3", None),
    (cases.narrow_pair, "Metal3", None),
    (cases.space_clean, "TopMetal2", None),
    (cases.space_violation, "TopMetal2", ("TM2.bR", 4.9, 150.0)),
    (cases.run_violation, "TopMetal2", ("TM2.bR", 4.9, 60.0)),
    (cases.run_clean, "TopMetal2", None),
    (cases.narrow_pair, "TopMetal2", None),
]


@pytest.mark.parametrize("case, layer, violation", SPACING,
                         ids=[f"{case.__name__}-{layer}" for case, layer, _ in SPACING])
def test_wide_spacing(tmp_path, case, layer, violation):
    path = case(tmp_path, layer)
    run, found = check(path)
    assert run.returncode == (1 if violation else 0), run.stdout + run.stderr
    if violation:
        rule, space, run_length = violation
        assert_violations(found, [(path.name, rule, layer, (0, 0, space, run_length))])
    else:
        assert found == []
        assert f"{path}: {path.stem} clean" in run.stdout


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.f"), ("Metal3", "M3.f")])
def test_very_wide_spacing(tmp_path, layer, rule):
    run, found = check(cases.very_wide(tmp_path, layer, 0.5))
    assert run.returncode == 1, run.stdout + run.stderr
    assert_violations(found, [(f"very_wide_{layer}_0.5.gds", rule, layer, (0, 0, 0.5, 12))])

    run, found = check(cases.very_wide(tmp_path, layer, 0.65))
    assert run.returncode == 0, run.stdout + run.stderr
    assert found == []


def test_notch_of_one_shape(tmp_path):
    run, found = check(cases.notch(tmp_path))
    assert run.returncode == 1, run.stdout + run.stderr
    assert_violations(found, [("notch.gds", "M1.e", "Metal1", (0, 0, 0.21, 3))])


def test_branch_turning_back_over_its_own_strap(tmp_path):
    run, found = check(cases.hook(tmp_path))
    assert run.returncode == 1, run.stdout + run.stderr
    assert_violations(found, [("hook.gds", "M1.e", "Metal1", (0.3, 0, 3, 0.21))])


def test_ring_around_a_line(tmp_path):
    run, found = check(cases.ring(tmp_path))
    assert run.returncode == 1, run.stdout + run.stderr
    assert_violations(found, [("ring.gds", "M2.e", "Metal2", (1, 2, 1.22, 8))])


def test_diagonal_lines(tmp_path):
    # Edges 0.25 and 0.45 um off the centre line y = x, at 0.177 and 0.318 um on the 1 nm grid.
    run, found = check(cases.diagonal(tmp_path, 0.2))
    assert run.returncode == 1, run.stdout + run.stderr
    assert_violations(found, [("diagonal_0.2.gds", "M1.e", "Metal1", (0.177, -0.318, 5.318, 4.823))])

    run, found = check(cases.diagonal(tmp_path, 0.25))
    assert run.returncode == 0, run.stdout + run.stderr


# FILES
@pytest.mark.parametrize("order", ["clean first", "dirty first"])
def test_two_files_name_the_dirty_one(tmp_path, order):
    clean, dirty = cases.lu_near(tmp_path), cases.lu_far(tmp_path)
    paths = [clean, dirty] if order == "clean first" else [dirty, clean]
    run, found = check(*paths)
    assert run.returncode == 1, run.stdout + run.stderr
    assert_violations(found, [("lu_far.gds", "LU.b", "Activ", (26, 0, 27, 1))])
    assert f"{clean}: lu_near clean" in run.stdout
    assert f"{dirty}: lu_far 1 violation" in run.stdout


def unreadable(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    return {
        "missing": tmp_path / "absent.gds",
        "empty": empty,
        "garbled": cases.garbled(tmp_path),
        "two top cells": cases.two_tops(tmp_path),
    }


@pytest.mark.parametrize("kind", ["missing", "empty", "garbled", "two top cells"])
def test_unreadable_file_exits_2(tmp_path, kind):
    path = unreadable(tmp_path)[kind]
    run, _ = check(path)
    assert run.returncode == 2, run.stdout + run.stderr
    assert str(path) in run.stderr

    run, _ = check(cases.lu_near(tmp_path), path)
    assert run.returncode == 2, run.stdout + run.stderr
