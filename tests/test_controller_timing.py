import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / 'build' / 'synth' / 'argot_ctrl.v'
LIBRARY = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'ihp-sg13g2' / 'libs.ref' / 'sg13g2_stdcell' / 'lib'
CORNERS = ['slow_1p08V_125C', 'fast_1p32V_m40C']
GATES = ['frame_gate', 'phase_gate', 'upper_gate', 'middle_gate', 'lower_gate', 'raw_gate']

# before placement the only clock latency is the clock gates' delay; dec is
# assumed to settle within 30 ns of the falling edge that starts evaluation
SCRIPT = '''
read_liberty {liberty}
read_verilog {netlist}
link_design argot_ctrl
create_clock -name clk -period 83.333 [get_ports clk]
set_clock_transition 0.2 [get_clocks clk]
set_propagated_clock [get_clocks clk]
set_input_delay -clock clk -clock_fall -max 30 [get_ports dec]
set_input_delay -clock clk -clock_fall -min 0 [get_ports dec]
set_false_path -from [get_ports rst_n]
# the test pins enter registers a cycle before the frame registers read them
set_false_path -from [get_ports {{tm_raw tm_short}}]
set_load 0.02 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay min_max -to [get_pins -hierarchical *_gate.gate/GATE] -format end -group_path_count 20
puts "setup_slack_ns = [expr {{[sta::worst_slack_cmd max] * 1e9}}]"
puts "hold_slack_ns = [expr {{[sta::worst_slack_cmd min] * 1e9}}]"
exit
'''


@pytest.mark.parametrize('corner', CORNERS)
def test_slack(tmp_path, corner):
    assert NETLIST.is_file(), f'{NETLIST} is missing: run make synth'
    liberty = LIBRARY / f'sg13g2_stdcell_{corner}.lib'
    assert liberty.is_file(), liberty
    script = tmp_path / 'timing.tcl'
    script.write_text(SCRIPT.format(liberty=liberty, netlist=NETLIST))
    run = subprocess.run(['sta', '-no_init', '-no_splash', '-exit', str(script)],
                         capture_output=True, text=True)
    report = run.stdout + run.stderr
    assert run.returncode == 0, report[-3000:]
    assert not re.search(r'^Error', report, re.MULTILINE), report[-3000:]
    figures = dict((name, float(value)) for name, value in
                   re.findall(r'^(\w+_slack_ns) = (\S+)$', report, re.MULTILINE))
    assert figures['setup_slack_ns'] > 0, report[-3000:]
    assert figures['hold_slack_ns'] > 0, report[-3000:]
    # every gate enable timed
    for gate in GATES:
        assert len(re.findall(rf'^{gate}\.gate/GATE .*\(MET\)$', report, re.MULTILINE)) == 2, \
            report[-3000:]
