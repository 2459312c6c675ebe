import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# routed design and parasitics
ROUTED = ROOT / 'build' / 'flow' / 'results' / 'ihp-sg13g2' / 'argot_ctrl' / 'base'
NETLIST = ROUTED / '6_final.v'
PARASITICS = ROUTED / '6_final.spef'
STDCELL = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'ihp-sg13g2' / 'libs.ref' / 'sg13g2_stdcell'
LIBERTY = STDCELL / 'lib' / 'sg13g2_stdcell_typ_1p20V_25C.lib'
CELL_MODELS = [STDCELL / 'verilog' / 'sg13g2_stdcell.v', STDCELL / 'verilog' / 'sg13g2_udp.v']
TOP = 'argot_ctrl'
INPUTS = ['clk', 'rst_n', 'tm_raw', 'tm_short', 'dec']
TIME_UNITS = {'s': 1e15, 'ms': 1e12, 'us': 1e9, 'ns': 1e6, 'ps': 1e3, 'fs': 1.0}


class PowerError(Exception):
    pass


def read_record(path):
    # changes as {port: [(time_fs, value)]}, and the end
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PowerError(f'cannot read record {path}: {error}')
    header, separator, body = text.partition('$enddefinitions')
    if not separator:
        raise PowerError(f'{path}: no $enddefinitions, not a VCD')
    scale = re.search(r'\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end', header)
    if not scale:
        raise PowerError(f'{path}: no $timescale')
    unit_fs = int(scale.group(1)) * TIME_UNITS[scale.group(2)]
    codes = {}
    for match in re.finditer(r'\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end', header):
        code, name = match.groups()
        # eprvcd names the nodes xctrl.d_clk and so on
        port = re.sub(r'^d_', '', name.split('.')[-1])
        if port in INPUTS:
            if port in codes.values():
                raise PowerError(f'{path}: port {port} is recorded twice')
            codes[code] = port
    missing = [port for port in INPUTS if port not in codes.values()]
    if missing:
        raise PowerError(f'{path}: ports not recorded: {" ".join(missing)}')
    changes = {port: [] for port in INPUTS}
    time = 0
    seen_time = False
    for token in body.split()[1:]:
        if token.startswith('$'):
            continue
        if token.startswith('#'):
            try:
                time = int(token[1:]) * unit_fs
            except ValueError:
                raise PowerError(f'{path}: bad time {token}')
            seen_time = True
        elif token[0] in '01xXzZ' and len(token) > 1:
            code = token[1:]
            if code in codes:
                changes[codes[code]].append((time, token[0].lower()))
        elif token[0] in 'bBrR':
            continue
        elif len(token) > 1 and token[0] not in '01xXzZ':
            raise PowerError(f'{path}: unreadable token {token[:40]}')
    if not seen_time:
        raise PowerError(f'{path}: no time stamps')
    return changes, time


def clock_period_ns(changes, path):
    # OpenSTA takes clock activity from the clock it is given, not from the VCD
    rises = [time for time, value in changes['clk'] if value == '1']
    if len(rises) < 3:
        raise PowerError(f'{path}: the clock has {len(rises)} rising edges')
    intervals = sorted(later - earlier for earlier, later in zip(rises, rises[1:]))
    period = intervals[len(intervals) // 2]
    if intervals[0] < 0.99 * period or intervals[-1] > 1.01 * period:
        raise PowerError(f'{path}: the clock period varies from {intervals[0] / 1e6:.3f} '
                         f'to {intervals[-1] / 1e6:.3f} ns')
    return period / 1e6


def testbench(changes, end_fs, dump):
    # input changes rounded to ps
    events = sorted((time, port, value) for port, values in changes.items()
                    for time, value in values)
    lines = ['`timescale 1ps/1ps', 'module replay;']
    lines += [f'  reg {port};' for port in INPUTS]
    lines += ['  wire sample, track, comp_en, cal, pre, pump_full, pump_half, pump_third;',
              '  wire done, raw, raw_valid;',
              '  wire [9:0] dac_p, dac_n, dout;',
              f'  {TOP} dut (.clk(clk), .rst_n(rst_n), .tm_raw(tm_raw), .tm_short(tm_short),',
              '    .dec(dec), .sample(sample), .track(track), .dac_p(dac_p), .dac_n(dac_n),',
              '    .comp_en(comp_en), .cal(cal), .pre(pre), .pump_full(pump_full),',
              '    .pump_half(pump_half), .pump_third(pump_third), .dout(dout), .done(done),',
              '    .raw(raw), .raw_valid(raw_valid));',
              '  initial begin',
              f'    $dumpfile("{dump}");',
              '    $dumpvars(0, dut);']
    now = 0
    for time, port, value in events:
        step = round(time / 1e3)
        if step > now:
            lines.append(f'    #{step - now};')
            now = step
        lines.append(f"    {port} = 1'b{value};")
    end = round(end_fs / 1e3)
    if end > now:
        lines.append(f'    #{end - now};')
    lines += ['    $finish;', '  end', 'endmodule', '']
    return '\n'.join(lines)


def run(command, work, what):
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise PowerError(f'{what} failed ({result.returncode}):\n'
                         f'{result.stdout[-3000:]}{result.stderr[-3000:]}')
    return result.stdout + result.stderr


def sta_script(netlist, parasitics, dump, period_ns):
    return f'''
read_liberty {LIBERTY}
read_verilog {netlist}
link_design {TOP}
read_spef {parasitics}
report_parasitic_annotation -report_unannotated
create_clock -name clk -period {period_ns:.6f} [get_ports clk]
set_propagated_clock [get_clocks clk]
read_vcd -scope replay/dut {dump}
report_activity_annotation
report_power -digits 6
exit
'''


def floating(driver, netlist_text):
    # an unconnected port or output pin, such as an unused input or a clock tree's dummy
    # load, has no net to extract
    if '/' in driver:
        instance, pin = driver.rsplit('/', 1)
        cell = re.search(rf'^\s*\w+\s+{re.escape(instance)}\s*\((.*?)\);', netlist_text,
                         re.MULTILINE | re.DOTALL)
        return bool(cell) and f'.{pin}(' not in cell.group(1)
    return not re.search(rf'\.\w+\(\s*{re.escape(driver)}\s*\)', netlist_text)


def parse_power(report, netlist_text):
    parasitics = re.search(r'^Found (\d+) unannotated drivers\.$\n(.*?)^Found (\d+) partially '
                           r'unannotated drivers\.$', report, re.MULTILINE | re.DOTALL)
    if not parasitics:
        raise PowerError('no parasitic annotation report:\n' + report[-3000:])
    drivers = parasitics.group(2).split()
    if len(drivers) != int(parasitics.group(1)) or int(parasitics.group(3)) > 0:
        raise PowerError('OpenSTA left drivers partly without parasitics:\n' + report[-3000:])
    connected = [driver for driver in drivers if not floating(driver, netlist_text)]
    if connected:
        raise PowerError(f'OpenSTA left drivers without parasitics: {" ".join(connected)}')
    annotated = re.search(r'^\s*vcd\s+(\d+)', report, re.MULTILINE)
    if not annotated or int(annotated.group(1)) == 0:
        raise PowerError('OpenSTA annotated no pin from the VCD:\n' + report[-3000:])
    unannotated = re.search(r'^\s*unannotated\s+(\d+)', report, re.MULTILINE)
    if unannotated and int(unannotated.group(1)) > 0:
        raise PowerError('OpenSTA left pins unannotated:\n' + report[-3000:])
    total = re.search(r'^\s*Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)', report, re.MULTILINE)
    if not total:
        raise PowerError('no Total line in the power report:\n' + report[-3000:])
    internal, switching, leakage, power = (float(value) for value in total.groups())
    return {'controller_power_uw': power * 1e6,
            'controller_dynamic_uw': (internal + switching) * 1e6,
            'controller_leakage_uw': leakage * 1e6}


def controller_power(record, netlist=NETLIST, parasitics=PARASITICS, keep=None):
    for path in [netlist, parasitics, LIBERTY] + CELL_MODELS:
        if not Path(path).is_file():
            raise PowerError(f'missing {path}' + (' (run make flow)' if path in (netlist, parasitics) else ''))
    netlist, parasitics = Path(netlist).resolve(), Path(parasitics).resolve()
    changes, end_fs = read_record(record)
    period_ns = clock_period_ns(changes, record)
    with tempfile.TemporaryDirectory(prefix='controller_power_') as scratch:
        work = Path(keep).resolve() if keep else Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        dump = work / 'gates.vcd'
        (work / 'replay.v').write_text(testbench(changes, end_fs, dump))
        run(['iverilog', '-g2012', '-o', str(work / 'replay.vvp'), str(work / 'replay.v'),
             str(netlist)] + [str(path) for path in CELL_MODELS], work, 'iverilog')
        run(['vvp', '-n', str(work / 'replay.vvp')], work, 'vvp')
        if not dump.is_file() or dump.stat().st_size == 0:
            raise PowerError('the gate-level replay wrote no VCD')
        (work / 'power.tcl').write_text(sta_script(netlist, parasitics, dump, period_ns))
        report = run(['sta', '-no_init', '-no_splash', '-exit', str(work / 'power.tcl')],
                     work, 'sta')
        (work / 'power.rpt').write_text(report)
        if re.search(r'^Error', report, re.MULTILINE):
            raise PowerError('OpenSTA reported an error:\n' + report[-3000:])
        figures = parse_power(report, Path(netlist).read_text())
        figures['controller_clock_mhz'] = 1e3 / period_ns
        return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        description='power of argot_ctrl from an eprvcd record of its ports')
    parser.add_argument('record', help='eprvcd record of the controller ports')
    parser.add_argument('--netlist', default=str(NETLIST))
    parser.add_argument('--parasitics', default=str(PARASITICS), help='SPEF of the netlist')
    parser.add_argument('--keep', help='folder for the replay, the gate-level VCD and the report')
    args = parser.parse_args(argv)
    try:
        figures = controller_power(args.record, args.netlist, args.parasitics, args.keep)
    except PowerError as error:
        print(f'controller_power: {error}', file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f'{name} = {value:.4f}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
