import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from argot import kit_rules

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def draw(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TOP")
    for layer, left, bottom, right, top in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return str(path)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "argot.kit_rules", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def figure(output, name):
    match = re.search(r"^%s = (\S+)$" % name, output, re.M)
    assert match, output
    return float(match.group(1))


def tie(left, bottom, right, top):
    return [(kit_rules.ACTIVE, left, bottom, right, top), (kit_rules.PSD, left, bottom, right, top)]


def n_plus(left, bottom, right, top):
    return [(kit_rules.ACTIVE, left, bottom, right, top)]


def pair(layer, width, space, run_length, other_width=None):
    """Two parallel vertical lines, the first of the given width."""
    other_width = width if other_width is None else other_width
    return [(layer, 0.0, 0.0, width, run_length),
            (layer, width + space, 0.0, width + space + other_width, run_length)]


# latch-up

def test_n_plus_15_um_from_tie_passes(tmp_path):
    path = draw(tmp_path / "near.gds", tie(0, 0, 2, 2) + n_plus(17, 0, 18, 2))
    result = run(path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "lu_b_violations") == 0
    assert figure(result.stdout, "lu_b_worst_distance_um") == pytest.approx(16.0, abs=0.1)


def test_n_plus_25_um_from_tie_fails_with_distance(tmp_path):
    path = draw(tmp_path / "far.gds", tie(0, 0, 2, 2) + n_plus(27, 0, 28, 2))
    result = run(path)
    assert result.returncode == 1
    assert figure(result.stdout, "lu_b_violations") == 1
    lines = [line for line in result.stdout.splitlines() if line.startswith("LU.b")]
    assert len(lines) == 1
    distance = float(re.search(r"N\+ active (\S+) um", lines[0]).group(1))
    assert distance == pytest.approx(26.0, abs=0.1)
    assert figure(result.stdout, "lu_b_worst_distance_um") == pytest.approx(26.0, abs=0.1)


def test_diagonal_distance_is_euclidean(tmp_path):
    path = draw(tmp_path / "diagonal.gds", tie(0, 0, 1, 1) + n_plus(16, 16, 17, 17))
    result = run(path)
    assert result.returncode == 1
    assert figure(result.stdout, "lu_b_worst_distance_um") == pytest.approx(16 * 2 ** 0.5, abs=0.1)


def test_n_plus_in_nwell_is_not_counted(tmp_path):
    boxes = tie(0, 0, 2, 2) + n_plus(52, 0, 53, 2) + [(kit_rules.NWELL, 50, -2, 55, 4)]
    result = run(draw(tmp_path / "nwell.gds", boxes))
    assert result.returncode == 0, result.stdout
    assert figure(result.stdout, "lu_b_violations") == 0


def test_p_plus_in_nwell_is_not_a_tie(tmp_path):
    boxes = (tie(0, 0, 2, 2) + n_plus(27, 0, 28, 2)
             + tie(30, 0, 32, 2) + [(kit_rules.NWELL, 29, -1, 33, 3)])
    result = run(draw(tmp_path / "ntie.gds", boxes))
    assert result.returncode == 1
    assert figure(result.stdout, "lu_b_violations") == 1


def test_n_plus_without_any_tie_fails(tmp_path):
    result = run(draw(tmp_path / "untied.gds", n_plus(0, 0, 1, 1)))
    assert result.returncode == 1
    assert figure(result.stdout, "lu_b_violations") == 1


# wide metal

WIDE_CASES = [
    # layer, width, minimum space, run
    ("M1.e", kit_rules.METAL1, 0.32, 0.22, 1.2),
    ("M3.e", kit_rules.METAL3, 0.41, 0.24, 1.2),
    ("M2.f", kit_rules.METAL2, 10.2, 0.60, 10.5),
    ("TM2.bR", kit_rules.TOPMETAL2, 5.2, 5.0, 52.0),
]


@pytest.mark.parametrize("rule, layer, width, space, run_length", WIDE_CASES)
def test_wide_pair_at_minimum_passes(tmp_path, rule, layer, width, space, run_length):
    result = run(draw(tmp_path / "pass.gds", pair(layer, width, space, run_length)))
    assert result.returncode == 0, result.stdout
    assert figure(result.stdout, "wide_metal_violations") == 0


@pytest.mark.parametrize("rule, layer, width, space, run_length", WIDE_CASES)
def test_wide_pair_below_minimum_fails(tmp_path, rule, layer, width, space, run_length):
    short = round(space - 0.01, 3)
    result = run(draw(tmp_path / "fail.gds", pair(layer, width, short, run_length)))
    assert result.returncode == 1
    assert figure(result.stdout, "wide_metal_violations") == 1
    line = [line for line in result.stdout.splitlines() if line.startswith(rule + ":")]
    assert len(line) == 1, result.stdout
    assert float(re.search(r"space (\S+) um", line[0]).group(1)) == pytest.approx(short, abs=0.001)
    assert float(re.search(r"run (\S+) um", line[0]).group(1)) == pytest.approx(run_length, abs=0.001)


def test_one_wide_line_is_enough(tmp_path):
    boxes = pair(kit_rules.METAL1, 0.32, 0.21, 2.0, other_width=0.16)
    result = run(draw(tmp_path / "one.gds", boxes))
    assert result.returncode == 1
    assert figure(result.stdout, "wide_metal_violations") == 1


def test_metal1_width_does_not_make_metal3_wide(tmp_path):
    boxes = pair(kit_rules.METAL3, 0.35, 0.22, 2.0)
    result = run(draw(tmp_path / "between.gds", boxes))
    assert result.returncode == 0, result.stdout
    boxes = pair(kit_rules.METAL1, 0.35, 0.21, 2.0)
    result = run(draw(tmp_path / "between_m1.gds", boxes))
    assert result.returncode == 1


def test_metal3_needs_more_than_metal1(tmp_path):
    result = run(draw(tmp_path / "m3.gds", pair(kit_rules.METAL3, 0.5, 0.23, 2.0)))
    assert result.returncode == 1
    assert figure(result.stdout, "wide_metal_violations") == 1
    result = run(draw(tmp_path / "m1.gds", pair(kit_rules.METAL1, 0.5, 0.23, 2.0)))
    assert result.returncode == 0, result.stdout


def test_narrow_lines_at_small_space_pass(tmp_path):
    result = run(draw(tmp_path / "narrow.gds", pair(kit_rules.METAL1, 0.3, 0.2, 5.0)))
    assert result.returncode == 0, result.stdout
    assert figure(result.stdout, "wide_metal_violations") == 0


def test_short_run_passes(tmp_path):
    result = run(draw(tmp_path / "short.gds", pair(kit_rules.METAL1, 0.5, 0.2, 0.9)))
    assert result.returncode == 0, result.stdout
    assert figure(result.stdout, "wide_metal_violations") == 0


def test_run_below_10_um_keeps_the_small_space(tmp_path):
    result = run(draw(tmp_path / "run9.gds", pair(kit_rules.METAL2, 10.2, 0.5, 9.5)))
    assert result.returncode == 0, result.stdout


def test_topmetal2_short_run_passes(tmp_path):
    result = run(draw(tmp_path / "tm2.gds", pair(kit_rules.TOPMETAL2, 5.2, 4.9, 45.0)))
    assert result.returncode == 0, result.stdout


def test_topmetal2_inside_inductor_is_skipped(tmp_path):
    boxes = pair(kit_rules.TOPMETAL2, 5.2, 4.9, 52.0) + [(kit_rules.INDUCTOR, -1, -1, 17, 53)]
    result = run(draw(tmp_path / "ind.gds", boxes))
    assert result.returncode == 0, result.stdout


# unreadable input

def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "absent.gds"))
    assert result.returncode == 2
    assert "lu_b_violations" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result = run(str(path))
    assert result.returncode == 2
    assert "wide_metal_violations" not in result.stdout


def test_truncated_file_fails(tmp_path):
    path = draw(tmp_path / "whole.gds", tie(0, 0, 2, 2))
    data = open(path, "rb").read()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(data[: len(data) // 2])
    result = run(str(truncated))
    assert result.returncode == 2


def test_missing_cell_fails(tmp_path):
    result = run(draw(tmp_path / "cell.gds", tie(0, 0, 2, 2)), "--cell", "ABSENT")
    assert result.returncode == 2


def test_layer_name_against_number_fails(tmp_path):
    # the stream writer gives a layer that has only a name the next free number
    layout = db.Layout()
    cell = layout.create_cell("TOP")
    cell.shapes(layout.layer(db.LayerInfo("Metal1"))).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "named.oas"
    layout.write(str(path))
    result = run(str(path))
    assert result.returncode == 2
    assert "the kit puts it on 8/0" in result.stderr
    assert "lu_b_violations" not in result.stdout
