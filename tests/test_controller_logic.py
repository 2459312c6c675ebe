import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / 'tests' / 'cases' / 'argot_ctrl_tb.sv'
COUNT_BENCH = ROOT / 'tests' / 'cases' / 'argot_ctrl_count_tb.sv'
HAZARD = ROOT / 'tests' / 'cases' / 'argot_ctrl_hazard.sv'
STDCELL = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'ihp-sg13g2' / 'libs.ref' / 'sg13g2_stdcell' / 'verilog'
DESIGNS = {
    'rtl': [HAZARD, ROOT / 'rtl' / 'argot_ctrl.sv'],
    'gates': [ROOT / 'build' / 'synth' / 'argot_ctrl.v',
              STDCELL / 'sg13g2_stdcell.v', STDCELL / 'sg13g2_udp.v'],
}


def run_bench(tmp_path, sources, bench=BENCH):
    for path in sources:
        assert path.is_file(), f'{path} is missing (make synth builds the netlist)'
    program = tmp_path / 'bench.vvp'
    subprocess.run(['iverilog', '-g2012', '-o', str(program), str(bench)]
                   + [str(path) for path in sources],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(['vvp', '-n', str(program)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout, dict((name, int(value)) for name, value in
                            re.findall(r'^(\w+) = (-?\d+)$', run.stdout, re.MULTILINE))


# sign-off judges the failures and reset_unknown figures of the RTL bench
@pytest.mark.parametrize('design', sorted(DESIGNS))
def test_logic_bench(tmp_path, design):
    output, figures = run_bench(tmp_path, DESIGNS[design])
    # two refresh periods, a reset in the middle of a frame, the twelve mode
    # changes in each of the twelve cycles, three changes into a 205-frame
    # dwell, a reset with both pins high and two changes after it
    assert figures['mode_changes'] == 144 + 3 + 2
    # one refresh frame each: the three of the first part, every change, a
    # periodic one in each dwell and the second reset
    assert figures['refresh_frames'] == 3 + 149 + 3 + 1
    assert figures['short_frames'] == 571
    assert figures['precharge_frames'] == 77
    assert figures['conversions'] == 565
    assert figures['valid_decisions'] == 6774
    if design == 'gates':
        assert figures['reset_unknown'] == 0, output[-2000:]
        assert figures['failures'] == 0, output[-2000:]
    else:
        # convert changes at every edge into or out of a conversion frame, never with the code
        assert figures['convert_edges'] == 153
        assert figures['hazards'] == 0


def test_hazard_counts_as_failure(tmp_path):
    # without the hold where a conversion ends into another frame, the code
    # clears at the edge where convert falls; the outputs still match
    rtl = (ROOT / 'rtl' / 'argot_ctrl.sv').read_text()
    hold = 'if (!convert_next && convert) code_next = code;'
    assert rtl.count(hold) == 1
    unheld = tmp_path / 'argot_ctrl.sv'
    unheld.write_text(rtl.replace(hold, ''))
    output, figures = run_bench(tmp_path, [HAZARD, unheld])
    assert figures['convert_edges'] == 153
    # every conversion that ends into a refresh frame: two periodic ones,
    # the six changes out of modes 00 and 10 in each of the twelve cycles,
    # and the change into the first dwell
    assert figures['hazards'] == 2 + 6 * 12 + 1, output[-2000:]
    assert figures['failures'] == figures['hazards'], output[-2000:]


# one refresh frame and 199 short frames a period: cycle 0 of the first short
# frame shows nothing and the decision of cycle 11 of the last is dropped, so
# 11 + 198 x 12 valid cycles
@pytest.mark.parametrize('design', sorted(DESIGNS))
def test_valid_decisions_of_short_frames(tmp_path, design):
    sources = [path for path in DESIGNS[design] if path != HAZARD]
    output, figures = run_bench(tmp_path, sources, COUNT_BENCH)
    assert [figures.get('valid_after_%d_frames' % frames) for frames in (200, 400, 600)] \
        == [2387, 4774, 7161], output[-2000:]
    assert figures['unknown'] == 0
    assert figures['raw_without_valid'] == 0
