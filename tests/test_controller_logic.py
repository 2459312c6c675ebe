import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / 'tests' / 'cases' / 'argot_ctrl_tb.sv'
HAZARD = ROOT / 'tests' / 'cases' / 'argot_ctrl_hazard.sv'
STDCELL = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'ihp-sg13g2' / 'libs.ref' / 'sg13g2_stdcell' / 'verilog'
DESIGNS = {
    'rtl': [HAZARD, ROOT / 'rtl' / 'argot_ctrl.sv'],
    'gates': [ROOT / 'build' / 'synth' / 'argot_ctrl.v',
              STDCELL / 'sg13g2_stdcell.v', STDCELL / 'sg13g2_udp.v'],
}


def run_bench(tmp_path, sources):
    for path in sources:
        assert path.is_file(), f'{path} is missing (make synth builds the netlist)'
    program = tmp_path / 'bench.vvp'
    subprocess.run(['iverilog', '-g2012', '-o', str(program), str(BENCH)]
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
    # two refresh periods and a reset in the middle of a frame
    assert figures['conversions'] == 204
    assert figures['refresh_frames'] == 3
    if design == 'gates':
        assert figures['reset_unknown'] == 0, output[-2000:]
        assert figures['failures'] == 0, output[-2000:]
    else:
        # the refresh flag changes at four edges, never with the code
        assert figures['convert_edges'] == 4
        assert figures['hazards'] == 0


def test_hazard_counts_as_failure(tmp_path):
    # without the hold where a conversion ends into a refresh frame, the
    # code clears at the edge where convert falls; the outputs still match
    rtl = (ROOT / 'rtl' / 'argot_ctrl.sv').read_text()
    hold = 'if (refresh_next && !refresh) code_next = code;'
    assert rtl.count(hold) == 1
    unheld = tmp_path / 'argot_ctrl.sv'
    unheld.write_text(rtl.replace(hold, ''))
    output, figures = run_bench(tmp_path, [HAZARD, unheld])
    assert figures['convert_edges'] == 4
    assert figures['hazards'] == 1, output[-2000:]
    assert figures['failures'] == 1, output[-2000:]
