import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "rules.py"

sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import rules_cases as cases  # noqa: E402

FIGURE = re.compile(r"^(\S+) (\S+) worst_\w+_um = (\S+) limit = (\S+)$")


def run(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                            cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            block, rule, value, limit = match.groups()
            assert (block, rule) not in figures, f"{rule} printed twice for {block}"
            figures[(block, rule)] = (float(value), float(limit))
    return result, figures


def printed(figures):
    return {rule for _, rule in figures}


def figure(figures, rule):
    values = [value for (_, name), value in figures.items() if name == rule]
    assert len(values) == 1, f"{rule} printed {len(values)} times"
    return values[0]


# latch-up

def test_lu_b_strip_at_19_um_passes(tmp_path):
    result, figures = run(cases.lu_strip(tmp_path / "strip.gds", 19.0))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(figures, "LU.b") == (pytest.approx(19.0, abs=0.1), 20.0)


def test_lu_b_strip_at_21_um_fails(tmp_path):
    result, figures = run(cases.lu_strip(tmp_path / "strip.gds", 21.0))
    assert result.returncode == 1
    assert figure(figures, "LU.b")[0] == pytest.approx(21.0, abs=0.1)
    assert "LU.b violation" in result.stdout


@pytest.mark.parametrize("reverse", [False, True])
def test_lu_b_worst_of_two_strips(tmp_path, reverse):
    result, figures = run(cases.lu_two_strips(tmp_path / "two.gds", reverse))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(figures, "LU.b")[0] == pytest.approx(19.0, abs=0.1)


@pytest.mark.parametrize("far_corner, code", [(19.0, 0), (21.0, 1)])
def test_lu_b_distance_is_euclidean(tmp_path, far_corner, code):
    result, figures = run(cases.lu_diagonal(tmp_path / "diagonal.gds", far_corner))
    assert result.returncode == code, result.stdout
    assert figure(figures, "LU.b")[0] == pytest.approx(far_corner, abs=0.1)


def test_lu_b_uncontacted_tie_does_not_count(tmp_path):
    result, _ = run(cases.lu_strip(tmp_path / "strip.gds", 5.0, contacted=False))
    assert result.returncode == 1
    assert "no contacted substrate tie" in result.stdout


def test_lu_b_n_plus_without_tie_fails(tmp_path):
    result, figures = run(cases.lu_no_tie(tmp_path / "bare.gds"))
    assert result.returncode == 1
    assert figure(figures, "LU.b")[0] == float("inf")


# wide-metal spacing

@pytest.mark.parametrize("space, code", [(0.21, 1), (0.23, 0)])
def test_metal1_beside_wide_line(tmp_path, space, code):
    result, figures = run(cases.line_pair(tmp_path / "m1.gds", cases.METAL1, 0.4, space, 5.0))
    assert result.returncode == code, result.stdout
    assert figure(figures, "M1.e") == (pytest.approx(space, abs=0.001), 0.22)


@pytest.mark.parametrize("space, code", [(0.23, 1), (0.25, 0)])
def test_metal2_beside_wide_line(tmp_path, space, code):
    result, figures = run(cases.line_pair(tmp_path / "m2.gds", cases.METAL2, 0.5, space, 5.0))
    assert result.returncode == code, result.stdout
    assert figure(figures, "M2.e") == (pytest.approx(space, abs=0.001), 0.24)


@pytest.mark.parametrize("space, code", [(0.23, 1), (0.55, 0)])
def test_metal2_wide_beside_wide(tmp_path, space, code):
    result, figures = run(cases.line_pair(tmp_path / "m2.gds", cases.METAL2, 0.8, space, 40.0,
                                          neighbour_width=0.8))
    assert result.returncode == code, result.stdout
    assert figure(figures, "M2.e") == (pytest.approx(space, abs=0.001), 0.24)


def test_metal2_between_narrow_lines_passes(tmp_path):
    result, figures = run(cases.line_pair(tmp_path / "m2.gds", cases.METAL2, 0.3, 0.23, 5.0))
    assert result.returncode == 0, result.stdout
    assert not figures
    assert "M2.e not applicable" in result.stdout


@pytest.mark.parametrize("run_length, code", [(0.9, 0), (1.1, 1)])
def test_metal2_parallel_run(tmp_path, run_length, code):
    result, figures = run(cases.line_pair(tmp_path / "m2.gds", cases.METAL2, 0.5, 0.23, run_length))
    assert result.returncode == code, result.stdout
    assert ("M2.e" in printed(figures)) == bool(code)


@pytest.mark.parametrize("reverse", [False, True])
def test_metal2_worst_of_two_spaces(tmp_path, reverse):
    result, figures = run(cases.line_between(tmp_path / "between.gds", reverse))
    assert result.returncode == 0, result.stdout
    assert figure(figures, "M2.e")[0] == pytest.approx(0.26, abs=0.001)


@pytest.mark.parametrize("space, run_length, code", [(0.5, 12.0, 1), (0.7, 12.0, 0), (0.5, 9.0, 0)])
def test_metal3_very_wide_line(tmp_path, space, run_length, code):
    path = cases.line_pair(tmp_path / "m3.gds", cases.METAL3, 12.0, space, run_length)
    result, figures = run(path)
    assert result.returncode == code, result.stdout
    assert figure(figures, "M3.e")[0] == pytest.approx(space, abs=0.001)
    if run_length > 10.0:
        assert figure(figures, "M3.f") == (pytest.approx(space, abs=0.001), 0.6)
    else:
        assert "M3.f" not in printed(figures)


@pytest.mark.parametrize("space, code", [(4.0, 1), (6.0, 0)])
def test_topmetal2_beside_wide_line(tmp_path, space, code):
    path = cases.line_pair(tmp_path / "tm2.gds", cases.TOPMETAL2, 6.0, space, 60.0, 2.0)
    result, figures = run(path)
    assert result.returncode == code, result.stdout
    assert figure(figures, "TM2.bR") == (pytest.approx(space, abs=0.001), 5.0)


def test_topmetal2_inductor_is_exempt(tmp_path):
    path = cases.line_pair(tmp_path / "tm2.gds", cases.TOPMETAL2, 6.0, 4.0, 60.0, 2.0, inductor=True)
    result, _ = run(path)
    assert result.returncode == 0, result.stdout


# unusable inputs

def test_missing_file_fails(tmp_path):
    result, _ = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a layout\n" * 20)
    result, _ = run(path)
    assert result.returncode != 0
    assert "not a readable layout" in result.stderr


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    result, _ = run(path)
    assert result.returncode != 0


@pytest.mark.parametrize("case, message", [
    (cases.no_shapes, "holds no shapes"),
    (cases.other_layer_only, "no shapes on Activ"),
    (cases.two_tops, "several top cells"),
])
def test_unusable_layout_fails(tmp_path, case, message):
    result, _ = run(case(tmp_path / "bad.gds"))
    assert result.returncode != 0
    assert message in result.stderr


def test_one_bad_file_fails_the_run(tmp_path):
    good = cases.line_pair(tmp_path / "good.gds", cases.METAL2, 0.5, 0.25, 5.0)
    result, figures = run(good, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert ("good", "M2.e") in figures


def test_no_arguments_fails():
    result, _ = run()
    assert result.returncode != 0
