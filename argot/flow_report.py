import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / 'build' / 'flow'
RUN = Path('ihp-sg13g2') / 'argot_ctrl' / 'base'
CORNERS = ('slow', 'fast')


class FlowReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowReportError(f'cannot read {path}: {error}')


def route_violations(log, drc_report):
    # last iteration and antenna check
    counts = list(re.finditer(r'^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$', log, re.MULTILINE))
    if not counts:
        raise FlowReportError('the route log has no DRT-0199 violation count')
    drc = int(counts[-1].group(1))
    listed = len(re.findall(r'^violation type: ', drc_report, re.MULTILINE))
    if listed != drc:
        raise FlowReportError(f'the DRC report lists {listed} violations, the route log {drc}')
    after = log[counts[-1].end():]
    nets = re.findall(r'^\[INFO ANT-0002\] Found (\d+) net violations\.$', after, re.MULTILINE)
    pins = re.findall(r'^\[INFO ANT-0001\] Found (\d+) pin violations\.$', after, re.MULTILINE)
    if not nets or not pins:
        raise FlowReportError('the route log has no antenna check after detailed routing')
    return {'drc_violations': drc,
            'antenna_net_violations': int(nets[-1]),
            'antenna_pin_violations': int(pins[-1])}


def corner_slacks(report):
    # per-corner worst slacks
    headings = list(re.finditer(r'^corner (\S+) (max|min)$', report, re.MULTILINE))
    if not headings:
        raise FlowReportError('the slack report has no corner sections')
    slacks = {}
    for heading, following in zip(headings, headings[1:] + [None]):
        corner, delay = heading.groups()
        if (corner, delay) in slacks:
            raise FlowReportError(f'corner {corner} {delay} is reported twice')
        body = report[heading.end():following.start() if following else len(report)]
        path_corners = re.findall(r'^Corner: (\S+)$', body, re.MULTILINE)
        values = re.findall(r'^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)$', body, re.MULTILINE)
        if not values:
            raise FlowReportError(f'corner {corner} {delay}: no slack')
        if len(path_corners) != len(values) or set(path_corners) != {corner}:
            raise FlowReportError(f'corner {corner} {delay}: paths of corners {sorted(set(path_corners))} '
                                  f'for {len(values)} slacks')
        slacks[corner, delay] = min(float(value) for value in values)
    missing = [f'{corner} {delay}' for corner in CORNERS for delay in ('max', 'min')
               if (corner, delay) not in slacks]
    if missing:
        raise FlowReportError(f'the slack report lacks corner {", ".join(missing)}')
    return slacks


def flow_figures(flow=FLOW):
    flow = Path(flow)
    log = read(flow / 'logs' / RUN / '5_2_route.log')
    drc_report = read(flow / 'reports' / RUN / '5_route_drc.rpt')
    slack_report = read(flow / 'reports' / RUN / '6_corner_slack.rpt')
    counts = route_violations(log, drc_report)
    slacks = corner_slacks(slack_report)
    figures = {'route_violations': counts['drc_violations'] + counts['antenna_net_violations']}
    figures.update(counts)
    figures['setup_slack_ns'] = min(slacks[corner, 'max'] for corner in CORNERS)
    figures['hold_slack_ns'] = min(slacks[corner, 'min'] for corner in CORNERS)
    for corner in CORNERS:
        figures[f'setup_slack_{corner}_ns'] = slacks[corner, 'max']
        figures[f'hold_slack_{corner}_ns'] = slacks[corner, 'min']
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="violations and slack of argot_ctrl's routed design")
    parser.add_argument('flow', nargs='?', default=str(FLOW), help='the flow folder (WORK_HOME)')
    args = parser.parse_args(argv)
    try:
        figures = flow_figures(args.flow)
    except FlowReportError as error:
        print(f'flow_report: {error}', file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f'{name} = {value:.4f}' if isinstance(value, float) else f'{name} = {value}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
