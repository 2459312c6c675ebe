import gzip
import statistics
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from argot import estimator

ROOT = Path(__file__).resolve().parents[1]
CYCLES = 12
REFRESH_PERIOD = 200


def synthetic_record(path, offset, noise=1.0, seed=1, frames=360, phase=37, garbage=1, decisions=None):
    """A TM_SHORT record as the controller writes it: a refresh frame every 200 frames, the
    first at frame phase; each decision of a short frame is shown in the next cycle, so cycle 0
    after a refresh frame and the refresh frame itself carry no valid decision. Decisions in the
    invalid cycles are garbage (all garbage). Given decisions are used first, in order, and
    drawn ones after them."""
    generator = np.random.default_rng(seed)
    given = iter([] if decisions is None else decisions)
    kinds = ['refresh' if (frame - phase) % REFRESH_PERIOD == 0 else 'short'
             for frame in range(frames)]
    lines = ['# synthetic, offset %g noise %g seed %d' % (offset, noise, seed),
             'raw raw_valid']
    previous = 'refresh'
    for frame, kind in enumerate(kinds):
        for cycle in range(CYCLES):
            shown_from = previous if cycle == 0 else kind
            if kind == 'short' and shown_from == 'short':
                drawn = offset + noise * generator.standard_normal() > 0
                lines.append('%d 1' % next(given, drawn))
            else:
                lines.append('%d 0' % garbage)
        previous = kind
    path.write_text('\n'.join(lines) + '\n')
    return path


def exact_record(path, ones, seed=11):
    """A record whose first 4096 valid decisions hold exactly this many ones, in seeded order."""
    decisions = np.zeros(estimator.DECISIONS, dtype=int)
    decisions[:ones] = 1
    np.random.default_rng(seed).shuffle(decisions)
    return synthetic_record(path, 0.0, seed=seed, decisions=decisions)


def run(*arguments):
    result = subprocess.run([sys.executable, '-m', 'argot.estimator', *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(' = ')
        figures[name] = value if name == 'result' else float(value)
    assert 'Traceback' not in result.stderr, result.stderr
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
    assert code == estimator.ESTIMATE, errors
    assert figures['result'] == 'estimate'
    assert figures['decisions'] == estimator.DECISIONS
    assert figures['offset_sigma'] == pytest.approx(offset, abs=0.2)


@pytest.mark.parametrize('offset', [-3.0, -2.5, 2.5, 3.0])
def test_sign_only_beyond_two_sigma(tmp_path, offset):
    code, figures, errors = run(synthetic_record(tmp_path / 'record.txt', offset))
    assert code == estimator.SIGN_ONLY, errors
    assert figures['result'] == 'sign'
    assert 'offset_sigma' not in figures
    assert figures['offset_sign'] == np.sign(offset)
    assert 'beyond 2 sigma' in errors


def test_positive_offset_gives_ones(tmp_path):
    # positive offset gives more ones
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
    # invalid cycles hold garbage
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
    assert code == estimator.SIGN_ONLY, errors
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
    # the record ends at line 4596, after the header and 4595 cycles
    assert 'record.txt:4596: truncated record: 4095 valid decisions' in errors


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
    assert 'record.txt:%d:' % (2 if damage == 'raw_valid raw' else 1001) in errors


def test_wrong_command_line_fails(tmp_path):
    assert run()[0] == 2
    record = synthetic_record(tmp_path / 'record.txt', 0.5)
    assert run(record, '--noise-mv')[0] == 2
    assert run(record, record)[0] == 2


@pytest.mark.parametrize('noise', ['inf', '-inf', 'nan', '1e400', '0', '0.0', '-0.35', 'x'])
def test_noise_not_finite_and_positive_fails(tmp_path, noise):
    record = synthetic_record(tmp_path / 'record.txt', 0.5)
    # argparse reads a value after a space that starts with - as an option
    code, figures, errors = run(record, '--noise-mv=' + noise)
    assert code == 2 and not figures
    assert 'finite positive' in errors and repr(noise) in errors


def test_result_line_and_exit_status(tmp_path):
    code, figures, errors = run(synthetic_record(tmp_path / 'near.txt', 0.5), '--noise-mv', 0.24)
    assert (code, figures['result']) == (0, 'estimate'), errors
    assert 'offset_mv' in figures
    code, figures, errors = run(synthetic_record(tmp_path / 'far.txt', -3.0), '--noise-mv', 0.24)
    assert (code, figures['result']) == (3, 'sign'), errors
    assert figures['offset_sign'] == -1
    assert 'offset_sigma' not in figures and 'offset_mv' not in figures


def ones_at(sigma):
    """The ones count whose fraction of 4096 lies nearest the given offset, and its exact offset."""
    ones = round(estimator.DECISIONS * statistics.NormalDist().cdf(sigma))
    return ones, statistics.NormalDist().inv_cdf(ones / estimator.DECISIONS)


# just inside 2 sigma and above 1.95, just outside and below 2.2, in both signs
@pytest.mark.parametrize('sigma', [1.97, -1.97, 2.1, -2.1])
def test_range_boundary(tmp_path, sigma):
    ones, exact = ones_at(sigma)
    inside = abs(sigma) < 2
    assert (1.95 < abs(exact) < 2.0) if inside else (2.0 < abs(exact) < 2.2)
    code, figures, errors = run(exact_record(tmp_path / 'record.txt', ones))
    assert figures['ones'] == ones
    assert figures['offset_sign'] == np.sign(sigma)
    if inside:
        assert (code, figures['result']) == (0, 'estimate'), errors
        assert figures['offset_sigma'] == pytest.approx(exact, abs=1e-4)
    else:
        assert (code, figures['result']) == (3, 'sign'), errors
        assert 'offset_sigma' not in figures


def test_trailing_white_space_accepted(tmp_path):
    record = synthetic_record(tmp_path / 'record.txt', 0.7, seed=21)
    clean = run(record)
    lines = record.read_text().splitlines()
    record.write_text(''.join(line + ' \t' * (index % 3) + '\r' * (index % 2) + '\n'
                              for index, line in enumerate(lines)) + '\n  \n\t\n\n')
    code, figures, errors = run(record)
    assert code == 0, errors
    assert figures == clean[1]


def test_blank_line_inside_fails(tmp_path):
    record = synthetic_record(tmp_path / 'record.txt', 0.7, seed=21)
    lines = record.read_text().splitlines()
    record.write_text('\n'.join(lines[:500] + ['   '] + lines[500:]) + '\n\n')
    code, figures, errors = run(record)
    assert code == 1 and not figures
    assert 'record.txt:501:' in errors


def test_binary_record_fails(tmp_path):
    record = tmp_path / 'record.bin'
    record.write_bytes(np.random.default_rng(31).bytes(4096))
    code, figures, errors = run(record)
    assert code == 1 and not figures
    assert 'record.bin:' in errors and 'not' in errors


def test_gzipped_record_fails(tmp_path):
    record = synthetic_record(tmp_path / 'record.txt', 0.5)
    packed = tmp_path / 'record.txt.gz'
    packed.write_bytes(gzip.compress(record.read_bytes()))
    code, figures, errors = run(packed)
    assert code == 1 and not figures
    assert 'record.txt.gz:1: gzip-compressed' in errors


def test_non_utf8_record_fails(tmp_path):
    record = synthetic_record(tmp_path / 'record.txt', 0.5)
    lines = record.read_bytes().split(b'\n')
    lines.insert(700, '# mesur\xe9 \xe0 27 C'.encode('latin-1'))
    record.write_bytes(b'\n'.join(lines))
    code, figures, errors = run(record)
    assert code == 1 and not figures
    assert 'record.txt:701: byte 0xe9 is not UTF-8 text' in errors


@pytest.mark.parametrize('where', ['comment', 'field', 'line'])
def test_nul_bytes_fail(tmp_path, where):
    record = synthetic_record(tmp_path / 'record.txt', 0.5)
    lines = record.read_text().split('\n')
    if where == 'comment':
        lines[0] += '\0'
    elif where == 'field':
        lines[900] = lines[900].replace(' ', '\0 ')
    else:
        lines.insert(900, '\0' * 8)
    record.write_text('\n'.join(lines))
    code, figures, errors = run(record)
    assert code == 1 and not figures
    assert 'record.txt:%d: control character 0x00' % (1 if where == 'comment' else 901) in errors
