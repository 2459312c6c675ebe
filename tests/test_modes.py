import numpy as np
import pytest

from argot import estimator, modes

PERIOD = 83.3333e-9
VDD = 1.2
FIRST_EDGE = 50e-9
RELEASE = 100e-9
# frame 0 at third edge
FRAME_EDGE = 3
END = 4.35e-6


def edge(frame, cycle):
    return FIRST_EDGE + (FRAME_EDGE + 12 * frame + cycle) * PERIOD


def write_table(path, before=1, after=0, step_mv=-20.0, refresh_valid=None, cal_raw=None,
                mid_level=None, end=END):
    """A record as the bench writes it, 1 ns apart: frames refresh, short, refresh, short,
    short; before and after are the decisions of frames 1 and 3, a value or a list of 12."""
    time = np.arange(0, end, 1e-9)
    phase = (time - FIRST_EDGE) % PERIOD
    columns = {
        'v(clk)': np.where((time >= FIRST_EDGE) & (phase < PERIOD / 2), VDD, 0.0),
        'v(rst_n)': np.where(time > RELEASE, VDD, 0.0),
        'v(tm_raw)': np.where(time < 1.8e-6, VDD, 0.0),
        'v(tm_short)': np.full_like(time, VDD),
        'v(raw)': np.zeros_like(time),
        'v(raw_valid)': np.zeros_like(time),
        'v(vdd)': np.full_like(time, VDD),
        'v(xargot.bp)': np.full_like(time, VDD),
        'v(xargot.bn)': np.full_like(time, VDD),
        'v(xargot.pre)': np.zeros_like(time),
        'v(xargot.cal)': np.zeros_like(time),
    }
    decided = {1: before, 3: after, 4: after}
    kinds = modes.FRAMES
    for frame, kind in enumerate(kinds):
        for cycle in range(12):
            inside = (time > edge(frame, cycle) + 0.5e-9) & (time <= edge(frame, cycle + 1) + 0.5e-9)
            # the decision of the previous cycle, shown where both cycles lie in short frames
            previous = kinds[frame - 1] if cycle == 0 else kind
            if kind == 'short' and previous == 'short' and frame > 0:
                source = frame - 1 if cycle == 0 else frame
                value = decided[source]
                bit = value[(cycle - 1) % 12] if isinstance(value, list) else value
                columns['v(raw_valid)'][inside] = VDD
                columns['v(raw)'][inside] = VDD * bit
            if frame < 2 or (frame == 2 and cycle < 5):
                columns['v(xargot.pre)'][inside] = VDD
            if frame == 2 and 5 <= cycle <= 10:
                columns['v(xargot.cal)'][inside] = VDD
    # the pump's first pulse, late in cycle 5 of frame 2, with a common droop
    pulse = time > edge(2, 5) + 60e-9
    columns['v(xargot.bp)'][pulse] -= 0.05 - min(step_mv, 0) * 1e-3
    columns['v(xargot.bn)'][pulse] -= 0.05 + max(step_mv, 0) * 1e-3
    if refresh_valid is not None:
        frame, cycle = refresh_valid
        inside = (time > edge(frame, cycle) + 20e-9) & (time < edge(frame, cycle) + 25e-9)
        columns['v(raw_valid)'][inside] = VDD
    if cal_raw is not None:
        inside = (time > edge(1, cal_raw)) & (time < edge(1, cal_raw + 1))
        columns['v(xargot.cal)'][inside] = VDD
    if mid_level is not None:
        inside = (time > edge(1, mid_level)) & (time < edge(1, mid_level + 1))
        columns['v(raw)'][inside] = VDD / 2
    names = ['time'] + list(columns)
    data = np.column_stack([time] + [columns[name] for name in columns])
    with open(path, 'w') as handle:
        handle.write(' '.join(names) + '\n')
        for row in data:
            handle.write(' '.join('%.6e' % value for value in row) + '\n')
    return path


def figures_of(tmp_path, **options):
    return modes.figures(modes.read_table(write_table(tmp_path / 'modes_record.txt', **options)))[0]


def test_known_answer(tmp_path):
    # ones before the release, bp lowered by the first step: a positive raw offset
    figures = figures_of(tmp_path, before=1, after=0, step_mv=-20.0)
    assert figures['raw_decisions_before'] == 11
    assert figures['raw_decisions_after'] == 12
    assert figures['raw_ones_before'] == 1.0
    assert figures['raw_ones_after'] == 0.0
    assert figures['first_step_mv'] == pytest.approx(-20.0, abs=0.01)
    assert figures['first_step_offset_mv'] == pytest.approx(20.0 / 6.02, abs=0.01)
    assert figures['raw_offset_sign'] == 1
    assert figures['raw_sign_match'] == 1
    assert figures['refresh_valid_count'] == 0
    assert figures['raw_frames_cal_cycles'] == 0
    assert figures['raw_frames_pre_low_cycles'] == 0


# a first step beyond the residual's bound gives the sign whatever the decisions after it
@pytest.mark.parametrize('before, after, step_mv, sign, match', [
    (1, 0, -20.0, 1, 1), (0, 1, 20.0, -1, 1), (1, 1, 20.0, -1, 0), (0, 0, -20.0, 1, 0)])
def test_sign_in_both_orders(tmp_path, before, after, step_mv, sign, match):
    figures = figures_of(tmp_path, before=before, after=after, step_mv=step_mv)
    assert figures['raw_offset_sign'] == sign
    assert figures['raw_sign_match'] == match


# within the bound, 0.1 mV of first step, the residual must share its sign
@pytest.mark.parametrize('after, step_mv, sign', [
    (1, -0.6, 1), (0, 0.6, -1), (0, -0.6, 0), (1, 0.6, 0)])
def test_small_step_needs_the_residual(tmp_path, after, step_mv, sign):
    figures = figures_of(tmp_path, before=1, after=after, step_mv=step_mv)
    assert figures.get('raw_offset_sign', 0) == sign


def test_bound_of_the_residual():
    assert modes.raw_offset_sign(0.51, 0.0) == 1
    assert modes.raw_offset_sign(-0.51, 1.0) == -1
    assert modes.raw_offset_sign(0.49, 0.0) == 0
    assert modes.raw_offset_sign(-0.49, 1.0) == 0
    assert modes.raw_offset_sign(0.2, 0.5) == 0


def test_ones_fraction_counts_each_decision(tmp_path):
    pattern = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0]
    figures = figures_of(tmp_path, before=pattern, after=pattern)
    # frame 1 shows the decisions of its cycles 0 to 10, frame 3 all twelve
    assert figures['raw_ones_before'] == pytest.approx(7 / 11)
    assert figures['raw_ones_after'] == pytest.approx(7 / 12)


@pytest.mark.parametrize('frame, cycle', [(0, 4), (2, 0), (2, 11)])
def test_valid_in_refresh_frame_counts(tmp_path, frame, cycle):
    figures = figures_of(tmp_path, refresh_valid=(frame, cycle))
    assert figures['refresh_valid_count'] == 1


def test_cal_in_raw_frame_counts(tmp_path):
    figures = figures_of(tmp_path, cal_raw=6)
    assert figures['raw_frames_cal_cycles'] == 1


def test_unknown_sign_fails(tmp_path, capsys):
    write_table(tmp_path / 'modes_record.txt', before=1, after=0, step_mv=-0.6)
    assert modes.main(str(tmp_path)) == 1
    output = capsys.readouterr()
    assert 'raw_sign_match' not in output.out
    assert 'not known' in output.err


def test_main_writes_the_estimator_record(tmp_path, capsys):
    write_table(tmp_path / 'modes_record.txt', before=1, after=0)
    assert modes.main(str(tmp_path)) == 0
    assert 'raw_sign_match = 1' in capsys.readouterr().out
    assert estimator.read_record(tmp_path / 'raw_record.txt') == [1] * 11 + [0] * 12


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        modes.main(str(tmp_path))


def test_mid_level_fails(tmp_path):
    with pytest.raises(ValueError, match='not a logic level'):
        figures_of(tmp_path, mid_level=4)


def test_truncated_record_fails(tmp_path):
    with pytest.raises(ValueError, match='clock cycles'):
        figures_of(tmp_path, end=2.9e-6)


def test_garbled_record_fails(tmp_path):
    path = write_table(tmp_path / 'modes_record.txt')
    lines = path.read_text().splitlines()
    lines[500] = lines[500] + ' 1.0'
    path.write_text('\n'.join(lines) + '\n')
    with pytest.raises(ValueError, match='fields'):
        modes.read_table(path)


def test_missing_column_fails(tmp_path):
    path = write_table(tmp_path / 'modes_record.txt')
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace('v(xargot.bp)', 'v(xargot.bx)')
    path.write_text('\n'.join(lines) + '\n')
    with pytest.raises(ValueError, match='missing columns'):
        modes.read_table(path)
