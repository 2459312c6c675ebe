import subprocess
import sys
from pathlib import Path

import pytest

from argot.controller_power import floating

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / 'tests' / 'cases' / 'controller_cosim.sp'
ROUTED = ROOT / 'build' / 'flow' / 'results' / 'ihp-sg13g2' / 'argot_ctrl' / 'base'
PERIOD_FS = 83_333_000
PORTS = ['clk', 'rst_n', 'tm_raw', 'tm_short', 'dec']
# architecture power budget row
BUDGET_UW = 20.0


def write_record(path, period_fs=PERIOD_FS, cycles=300, release=True,
                 dec=lambda edge: edge % 2 == 0):
    """A record in eprvcd's form: reset released in cycle 1, dec set a
    quarter period before each rising edge."""
    codes = '!"#$%'
    lines = ['$timescale 1 fs $end']
    lines += [f'$var wire 1 {code} xctrl.d_{port} $end' for code, port in zip(codes, PORTS)]
    lines += ['$enddefinitions $end', '$dumpvars'] + [f'0{code}' for code in codes] + ['$end']
    events = []
    for edge in range(cycles):
        rise = period_fs // 2 + edge * period_fs
        events += [(rise, '1!'), (rise + period_fs // 2, '0!'),
                   (rise - period_fs // 4, ('1' if dec(edge) else '0') + '%')]
    if release:
        events.append((int(1.8 * period_fs), '1"'))
    last = None
    for time, change in sorted(events):
        if time != last:
            lines.append(f'#{time}')
            last = time
        lines.append(change)
    lines.append(f'#{cycles * period_fs}')
    path.write_text('\n'.join(lines) + '\n')
    return path


def estimate(record, parasitics=None):
    command = [sys.executable, '-m', 'argot.controller_power', str(record)]
    if parasitics:
        command += ['--parasitics', str(parasitics)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(' = ')
        if value:
            figures[name] = float(value)
    return run.returncode, figures, run.stderr


def converted(record, parasitics=None):
    code, figures, errors = estimate(record, parasitics)
    assert code == 0, errors
    assert 'controller_power_uw' in figures
    return figures


def scaled_parasitics(path, factor):
    """The routed design's SPEF with every capacitance scaled."""
    lines = []
    capacitances = False
    for line in (ROUTED / '6_final.spef').read_text().splitlines():
        if line.startswith('*CAP'):
            capacitances = True
        elif line.startswith(('*RES', '*END')):
            capacitances = False
        elif (capacitances and line.strip()) or line.startswith('*D_NET'):
            fields = line.split()
            line = ' '.join(fields[:-1] + [repr(float(fields[-1]) * factor)])
        lines.append(line)
    path.write_text('\n'.join(lines) + '\n')
    return path


def test_routed_design_present():
    for name in ['6_final.v', '6_final.spef']:
        assert (ROUTED / name).is_file(), 'run make flow'


def test_known_answer(tmp_path):
    # routed netlist at the typical corner: 52 flops, 47 of them behind
    # clock gates, and the clock trees behind each gate
    figures = converted(write_record(tmp_path / 'converting.vcd'))
    assert figures['controller_clock_mhz'] == pytest.approx(12.0, rel=1e-3)
    assert figures['controller_power_uw'] == pytest.approx(29.0, rel=0.15)


# pending list entry controller_power_budget
@pytest.mark.xfail(strict=True, reason='the routed controller draws 29.0 uW against its 20 uW budget')
def test_within_budget(tmp_path):
    figures = converted(write_record(tmp_path / 'converting.vcd'))
    assert figures['controller_power_uw'] <= BUDGET_UW


def test_parasitics_counted_once(tmp_path):
    # the wires' share scales with their capacitance, so the SPEF is read in
    # its own unit and adds to the pins' load exactly once
    record = write_record(tmp_path / 'converting.vcd')
    power = [converted(record, scaled_parasitics(tmp_path / f'wires_{factor}.spef', factor))
             ['controller_dynamic_uw'] for factor in (0, 1, 2)]
    assert power[1] - power[0] > 1.0
    assert (power[2] - power[1]) / (power[1] - power[0]) == pytest.approx(1.0, abs=0.2)


def test_unannotated_net_fails(tmp_path):
    text = (ROUTED / '6_final.spef').read_text()
    first = text.index('*D_NET')
    second = text.index('*D_NET', first + 1)
    spef = tmp_path / 'partial.spef'
    spef.write_text(text[:first] + text[second:])
    code, figures, errors = estimate(write_record(tmp_path / 'converting.vcd'), spef)
    assert code != 0 and not figures
    assert 'without parasitics' in errors


def test_missing_parasitics_fail(tmp_path):
    code, figures, errors = estimate(write_record(tmp_path / 'converting.vcd'),
                                     tmp_path / 'absent.spef')
    assert code != 0 and not figures
    assert 'missing' in errors


def test_floating_drivers():
    netlist = '''module top (a, unused, y);
 input a;
 input unused;
 output y;
 sg13g2_inv_1 load (.A(a));
 sg13g2_buf_1 drive (.A(a),
    .X(y));
endmodule
'''
    assert floating('unused', netlist)
    assert floating('load/Y', netlist)
    assert not floating('a', netlist)
    assert not floating('drive/X', netlist)
    assert not floating('absent/X', netlist)


def test_half_rate_halves_dynamic_power(tmp_path):
    full = converted(write_record(tmp_path / 'full.vcd'))
    half = converted(write_record(tmp_path / 'half.vcd', period_fs=2 * PERIOD_FS))
    ratio = half['controller_dynamic_uw'] / full['controller_dynamic_uw']
    assert 0.45 < ratio < 0.55


def test_clock_only_below_converting(tmp_path):
    converting = converted(write_record(tmp_path / 'converting.vcd'))
    clock_only = converted(write_record(tmp_path / 'clock.vcd', release=False,
                                        dec=lambda edge: False))
    assert clock_only['controller_dynamic_uw'] < 0.9 * converting['controller_dynamic_uw']


def test_cosim_record(tmp_path):
    # cosimulation deck's eprvcd record
    library = ROOT / 'build' / 'cosim' / 'argot_ctrl_cosim.so'
    assert library.is_file(), 'run make cosim'
    controller = tmp_path / 'controller.spice'
    controller.write_text((ROOT / 'spice' / 'controller.spice').read_text()
                          .replace('$ROOT', str(ROOT)))
    deck = DECK.read_text().replace('$ROOT/spice/controller.spice', str(controller))
    (tmp_path / 'deck.sp').write_text(deck)
    run = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr[-2000:]
    figures = converted(tmp_path / 'controller.vcd')
    assert figures['controller_clock_mhz'] == pytest.approx(12.0, rel=1e-3)
    assert figures['controller_power_uw'] == pytest.approx(27.7, rel=0.15)


def test_missing_record_fails(tmp_path):
    code, figures, errors = estimate(tmp_path / 'absent.vcd')
    assert code != 0 and not figures
    assert 'cannot read' in errors


@pytest.mark.parametrize('damage', ['truncated', 'no_clock', 'garbage', 'missing_port'])
def test_damaged_record_fails(tmp_path, damage):
    record = write_record(tmp_path / 'record.vcd')
    text = record.read_text()
    if damage == 'truncated':
        text = text[:text.index('$enddefinitions')]
    elif damage == 'no_clock':
        text = '\n'.join(line for line in text.splitlines() if line not in ('1!', '0!'))
    elif damage == 'garbage':
        text = text.replace('#4', '#4?x', 1)
    else:
        text = text.replace('xctrl.d_dec', 'xctrl.d_other')
    record.write_text(text)
    code, figures, errors = estimate(record)
    assert code != 0, errors
    assert not figures
