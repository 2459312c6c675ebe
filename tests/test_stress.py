import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]

CELLS = """* cells
.subckt inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
.subckt pair in out vdd vss
x1 in mid vdd vss inverter
x2 mid out vdd
+ vss inverter
xc out vss cap_cmim w=5u l=5u m=1
.ends
"""

DECK = """title
.include cells.spice
vdd vdd 0 1.2
xdut in out vdd 0 pair
.end
"""


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ['Title: test', 'Plotname: Transient Analysis', 'Flags: real',
              f'No. Variables: {len(names)}', f'No. Points: {points}', 'Variables:']
    header += [f'\t{index}\t{name}\tvoltage' for index, name in enumerate(names)]
    table = numpy.column_stack([numpy.asarray(vectors[name], dtype='<f8') for name in names])
    path.write_bytes(('\n'.join(header) + '\nBinary:\n').encode() + table.tobytes())


def run(folder):
    return subprocess.run([sys.executable, '-m', 'argot.stress', 'xdut'], cwd=ROOT,
                          env={'SIGNOFF_DIR': str(folder), 'PATH': '/usr/bin:/bin'},
                          capture_output=True, text=True)


@pytest.fixture
def folder(tmp_path):
    (tmp_path / 'cells.spice').write_text(CELLS)
    (tmp_path / 'run.sp').write_text(DECK)
    return tmp_path


def test_worst_pair_inside_the_hierarchy(folder):
    # the inner node dips to -0.5 V once: 1.7 V from x1's pmos drain to its source at vdd
    write_raw(folder / 'stress.raw', {
        'time': [0, 1e-9, 2e-9],
        'v(in)': [0, 0.6, 0],
        'v(vdd)': [1.2, 1.2, 1.2],
        'v(xdut.mid)': [1.2, -0.5, 1.2],
        'v(out)': [0, 1.2, 0],
    })
    result = run(folder)
    assert result.returncode == 0, result.stderr
    assert 'stress_v = 1.7000' in result.stdout
    assert 'xdut.x1.xp drain-source' in result.stdout
    assert '4 transistors' in result.stdout
    assert not (folder / 'stress.raw').exists()


def test_ground_node_reads_zero(folder):
    write_raw(folder / 'stress.raw', {
        'time': [0, 1e-9],
        'v(in)': [0.0, 0.0],
        'v(vdd)': [1.0, 1.0],
        'v(xdut.mid)': [1.0, 1.0],
        'v(out)': [0.0, 1.3],
    })
    result = run(folder)
    assert result.returncode == 0, result.stderr
    assert 'stress_v = 1.3000' in result.stdout


def test_missing_node_fails(folder):
    write_raw(folder / 'stress.raw', {
        'time': [0, 1e-9],
        'v(in)': [0, 1.2],
        'v(vdd)': [1.2, 1.2],
        'v(out)': [0, 1.2],
    })
    result = run(folder)
    assert result.returncode == 1
    assert 'xdut.mid' in result.stderr
    assert 'stress_v' not in result.stdout
    assert not (folder / 'stress.raw').exists()


def test_missing_raw_fails(folder):
    result = run(folder)
    assert result.returncode == 1
    assert 'stress_v' not in result.stdout


def test_truncated_raw_fails(folder):
    write_raw(folder / 'stress.raw', {
        'time': [0, 1e-9],
        'v(in)': [0, 1.2],
        'v(vdd)': [1.2, 1.2],
        'v(xdut.mid)': [1.2, 0],
        'v(out)': [0, 1.2],
    })
    data = (folder / 'stress.raw').read_bytes()
    (folder / 'stress.raw').write_bytes(data[:-8])
    result = run(folder)
    assert result.returncode == 1
    assert 'stress_v' not in result.stdout


def test_wrong_port_count_fails(folder):
    (folder / 'run.sp').write_text(DECK.replace('xdut in out vdd 0 pair', 'xdut in out vdd pair'))
    write_raw(folder / 'stress.raw', {'time': [0.0], 'v(in)': [0.0]})
    result = run(folder)
    assert result.returncode == 1
    assert 'ports' in result.stderr


ONE_DEVICE = """* one transistor
.subckt single d g s b
xm d g s b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""

TERMINAL_NODES = {'drain': 'nd', 'gate': 'ng', 'source': 'ns', 'body': 'nb'}


def one_device(folder, vectors, nodes='nd ng ns nb', cells=ONE_DEVICE):
    (folder / 'cells.spice').write_text(cells)
    (folder / 'run.sp').write_text(f'title\n.include cells.spice\nxdut {nodes} single\n.end\n')
    write_raw(folder / 'stress.raw', {'time': [0, 1e-9, 2e-9]} | vectors)
    return run(folder)


# the pair's two terminals reach 1.1 V and -0.4 V at one time, either way round, while the
# other two stay between them, so that pair alone is worst, at 1.5 V
@pytest.mark.parametrize('sign', [1, -1])
@pytest.mark.parametrize('pair', ['drain-gate', 'drain-source', 'drain-body', 'gate-source',
                                  'gate-body', 'source-body'])
def test_each_pair_worst_in_turn(tmp_path, pair, sign):
    first, second = pair.split('-')
    waves = {name: [0.2, 0.3 + 0.05 * index, 0.1] for index, name in enumerate(TERMINAL_NODES)}
    waves[first] = [0.2, 0.35 + sign * 0.75, 0.2]
    waves[second] = [0.2, 0.35 - sign * 0.75, 0.2]
    result = one_device(tmp_path, {f'v({TERMINAL_NODES[name]})': wave for name, wave in waves.items()})
    assert result.returncode == 0, result.stderr
    assert 'worst xdut.xm ' + pair in result.stdout
    assert 'stress_v = 1.5000' in result.stdout


def test_node_named_gnd_reads_zero(tmp_path):
    # gnd has no vector of its own; the drain sits 1.45 V above the body on it
    result = one_device(tmp_path, {'v(nd)': [0.0, 1.45, 0.0], 'v(ng)': [0.6, 0.6, 0.6],
                                   'v(ns)': [0.3, 0.3, 0.3]}, nodes='nd ng ns gnd')
    assert result.returncode == 0, result.stderr
    assert 'worst xdut.xm drain-body' in result.stdout
    assert 'stress_v = 1.4500' in result.stdout


def test_dollar_comment_adds_no_node(tmp_path):
    # read with its comment, the transistor's line has seven nodes and the model after $
    cells = ONE_DEVICE.replace('m=1\n', 'm=1 $ was sg13_lv_pmos\n')
    result = one_device(tmp_path, {'v(nd)': [0.0, 1.2, 0.0], 'v(ng)': [0.0, 0.0, 0.0],
                                   'v(ns)': [0.0, 0.0, 0.0], 'v(nb)': [0.0, 0.0, 0.0]}, cells=cells)
    assert result.returncode == 0, result.stderr
    assert '1 transistors' in result.stdout
    assert 'stress_v = 1.2000' in result.stdout
