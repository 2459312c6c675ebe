import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from argot import estimator

ROOT = Path(__file__).resolve().parents[1]
CYCLES = 12
REFRESH_PERIOD = 200


def synthetic_record(path, offset, noise=1.0, seed=1, frames=360, phase=37, garbage=1):
    """A TM_SHORT record as the controller writes it: a refresh frame every 200 frames, the
    first at frame phase; each decision of a short frame is shown in the next cycle, so cycle 0
    after a refresh frame and the refresh frame itself carry no valid decision. Decisions in the
    invalid cycles are garbage (all garbage)."""
    generator = np.random.default_rng(seed)
    kinds = ['refresh' if (frame - phase) % REFRESH_PERIOD == 0 else 'short'
             for frame in range(frames)]
    lines = ['# synthetic, offset %g noise %g seed %d' % (offset, noise, seed),
             'raw raw_valid']
    previous = 'refresh'
    for frame, kind in enumerate(kinds):
        for cycle in range(CYCLES):
            shown_from = previous if cycle == 0 else kind
            if kind == 'short' and shown_from == 'short':
                lines.append('%d 1' % (offset + noise * generator.standard_normal() > 0))
            else:
                lines.append('%d 0' % garbage)
        previous = kind
    path.write_text('\n'.join(lines) + '\n')
    return path


def run(*arguments):
    result = subprocess.run([sys.executable, '-m', 'argot.estimator', *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(' = ')
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_generator_holds_refresh_frames(tmp_path):
    record = synthetic_record(tmp_path / 'record.txt', 0.0)
    lines = record.read_text().splitlines()[2:]
    valid = [line.split()[1] == '1' for line in lines]
    # two refresh frames of twelve invalid cycles, each followed by one more, and
    # cycle 0 of the first frame
    assert len(valid) - sum(valid) == 2 * (CYCLES + 1) + 1
    assert sum(valid) >= estimator.DECISIONS


@pytest.mark.parametrize('offset', [-1.9, -1.5, -1.0, -0.5, -0.2, 0.0, 0.2, 0.5, 1.0, 1.5, 1.9])
def test_offset_within_two_sigma(tmp_path, offset):
    code, figures, errors = run(synthetic_record(tmp_path / 'record.txt', offset,
                                                 seed=int(100 + 10 * offset)))
    assert code == 0, errors
    assert figures['decisions'] == estimator.DECISIONS
    assert figures['offset_sigma'] == pytest.approx(offset, abs=0.2)


@pytest.mark.parametrize('offset', [-3.0, -2.5, 2.5, 3.0])
def test_sign_only_beyond_two_sigma(tmp_path, offset):
    code, figures, errors = run(synthetic_record(tmp_path / 'record.txt', offset))
    assert code == 0, errors
    assert 'offset_sigma' not in figures
    assert figures['offset_sign'] == np.sign(offset)
    assert 'beyond 2 sigma' in errors


def test_positive_offset_gives_ones(tmp_path):
    # a positive offset acts as a positive input and gives more ones
    code, figures, errors = run(synthetic_record(tmp_path / 'record.txt', 1.0))
    assert code == 0, errors
    assert figures['ones_fraction'] > 0.8
    assert figures['offset_sign'] == 1


def test_known_offset_and_noise_in_mv(tmp_path):
    # 0.3 mV of offset against 0.35 mV rms of noise reads back 0.857 sigma
    record = synthetic_record(tmp_path / 'record.txt', 0.3e-3, noise=0.35e-3, seed=7)
    code, figures, errors = run(record, '--noise-mv', 0.35)
    assert code == 0, errors
    assert figures['offset_sigma'] == pytest.approx(0.3 / 0.35, abs=0.2)
    assert figures['offset_mv'] == pytest.approx(0.3, abs=0.2 * 0.35)


def test_half_the_offset_reads_half(tmp_path):
    full = run(synthetic_record(tmp_path / 'full.txt', 1.2, seed=3))[1]['offset_sigma']
    half = run(synthetic_record(tmp_path / 'half.txt', 0.6, seed=4))[1]['offset_sigma']
    assert half == pytest.approx(full / 2, abs=0.15)


@pytest.mark.parametrize('garbage', [0, 1])
def test_invalid_cycles_do_not_count(tmp_path, garbage):
    # every other cycle marked invalid and held at garbage: only valid decisions count
    record = synthetic_record(tmp_path / 'record.txt', -1.0, seed=5, frames=720, garbage=garbage)
    lines = record.read_text().splitlines()
    for index in range(2, len(lines), 2):
        if lines[index].endswith(' 1'):
            lines[index] = '%d 0' % garbage
    record.write_text('\n'.join(lines) + '\n')
    code, figures, errors = run(record)
    assert code == 0, errors
    assert figures['offset_sigma'] == pytest.approx(-1.0, abs=0.2)


def test_first_4096_decisions_only(tmp_path):
    record = tmp_path / 'record.txt'
    estimator.write_record(record, [(0, 1)] * 4096 + [(1, 1)] * 4096)
    code, figures, errors = run(record)
    assert code == 0, errors
    assert figures['ones'] == 0
    assert figures['offset_sign'] == -1


def test_exactly_4096_decisions(tmp_path):
    record = tmp_path / 'record.txt'
    estimator.write_record(record, [(index % 2, 1) for index in range(4096)] + [(1, 0)] * 50)
    code, figures, errors = run(record)
    assert code == 0, errors
    assert figures['ones_fraction'] == 0.5
    assert figures['offset_sigma'] == 0


def test_write_and_read_back(tmp_path):
    samples = [(1, 1), (0, 0), (0, 1), (1, 0), (1, 1)]
    estimator.write_record(tmp_path / 'record.txt', samples)
    assert estimator.read_record(tmp_path / 'record.txt') == [1, 0, 1]


def test_missing_record_fails(tmp_path):
    code, figures, errors = run(tmp_path / 'absent.txt')
    assert code == 1 and not figures
    assert 'cannot read' in errors


@pytest.mark.parametrize('text', ['', '# only a comment\n', 'raw raw_valid\n'])
def test_empty_record_fails(tmp_path, text):
    record = tmp_path / 'record.txt'
    record.write_text(text)
    code, figures, errors = run(record)
    assert code == 1 and not figures
    assert 'empty' in errors or 'truncated' in errors


def test_truncated_record_fails(tmp_path):
    record = tmp_path / 'record.txt'
    estimator.write_record(record, [(1, 1)] * 4095 + [(1, 0)] * 500)
    code, figures, errors = run(record)
    assert code == 1 and not figures
    assert '4095 valid decisions' in errors


@pytest.mark.parametrize('damage', ['2 1', '1', '1 1 0', 'x 1', '1 0.5', '', 'raw_valid raw'])
def test_garbled_record_fails(tmp_path, damage):
    record = synthetic_record(tmp_path / 'record.txt', 0.5)
    lines = record.read_text().splitlines()
    if damage == 'raw_valid raw':
        lines[1] = damage
    else:
        lines.insert(1000, damage)
    record.write_text('\n'.join(lines) + '\n')
    code, figures, errors = run(record)
    assert code == 1 and not figures
    assert 'estimator:' in errors


def test_wrong_command_line_fails(tmp_path):
    assert run()[0] == 2
    record = synthetic_record(tmp_path / 'record.txt', 0.5)
    assert run(record, '--noise-mv', -1)[0] == 2
