import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases'
RUN = Path('ihp-sg13g2') / 'argot_ctrl' / 'base'


def flow_folder(tmp_path, slack=None, route=None, drc=None):
    """A flow folder holding the report excerpts of tests/cases, or the
    texts given in their place."""
    logs = tmp_path / 'flow' / 'logs' / RUN
    reports = tmp_path / 'flow' / 'reports' / RUN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    texts = {logs / '5_2_route.log': route, reports / '5_route_drc.rpt': drc,
             reports / '6_corner_slack.rpt': slack}
    cases = ['flow_route.log', 'flow_route_drc.rpt', 'flow_corner_slack.rpt']
    for (path, text), case in zip(texts.items(), cases):
        path.write_text((CASES / case).read_text() if text is None else text)
    return tmp_path / 'flow'


def report(flow):
    run = subprocess.run([sys.executable, '-m', 'argot.flow_report', str(flow)],
                         cwd=ROOT, capture_output=True, text=True)
    figures = dict((name, float(value)) for name, value in
                   re.findall(r'^(\w+) = (\S+)$', run.stdout, re.MULTILINE))
    return run.returncode, figures, run.stderr


def sections(text):
    return re.split(r'(?m)^(?=corner )', text)[1:]


def test_known_answer(tmp_path):
    code, figures, errors = report(flow_folder(tmp_path))
    assert code == 0, errors
    # two shorts plus antenna net
    assert figures['route_violations'] == 3
    assert figures['drc_violations'] == 2
    assert figures['antenna_net_violations'] == 1
    assert figures['setup_slack_ns'] == pytest.approx(-0.5123)
    assert figures['hold_slack_ns'] == pytest.approx(0.0812)
    assert figures['setup_slack_fast_ns'] == pytest.approx(9.0742)
    assert figures['hold_slack_slow_ns'] == pytest.approx(0.3859)


def test_corners_in_either_order(tmp_path):
    text = (CASES / 'flow_corner_slack.rpt').read_text()
    reordered = ''.join(sections(text)[2:] + sections(text)[:2])
    code, figures, errors = report(flow_folder(tmp_path, slack=reordered))
    assert code == 0, errors
    assert figures['setup_slack_ns'] == pytest.approx(-0.5123)
    assert figures['hold_slack_ns'] == pytest.approx(0.0812)


def test_worst_from_either_corner(tmp_path):
    # corner names exchanged
    text = (CASES / 'flow_corner_slack.rpt').read_text()
    swapped = text.replace('slow', 'corner_a').replace('fast', 'slow').replace('corner_a', 'fast')
    code, figures, errors = report(flow_folder(tmp_path, slack=swapped))
    assert code == 0, errors
    assert figures['setup_slack_ns'] == pytest.approx(-0.5123)
    assert figures['setup_slack_fast_ns'] == pytest.approx(-0.5123)
    assert figures['setup_slack_slow_ns'] == pytest.approx(9.0742)
    assert figures['hold_slack_ns'] == pytest.approx(0.0812)
    assert figures['hold_slack_slow_ns'] == pytest.approx(0.0812)


def test_clean_route(tmp_path):
    route = (CASES / 'flow_route.log').read_text()
    route = route.replace('violations = 2.', 'violations = 0.').replace('Found 1 ', 'Found 0 ')
    code, figures, errors = report(flow_folder(tmp_path, route=route, drc=''))
    assert code == 0, errors
    assert figures['route_violations'] == 0


@pytest.mark.parametrize('section', [0, 1, 2, 3])
def test_missing_section_fails(tmp_path, section):
    parts = sections((CASES / 'flow_corner_slack.rpt').read_text())
    del parts[section]
    code, figures, errors = report(flow_folder(tmp_path, slack=''.join(parts)))
    assert code != 0 and not figures
    assert 'lacks corner' in errors


@pytest.mark.parametrize('name', ['5_2_route.log', '5_route_drc.rpt', '6_corner_slack.rpt'])
def test_missing_file_fails(tmp_path, name):
    flow = flow_folder(tmp_path)
    for path in flow.rglob(name):
        path.unlink()
    code, figures, errors = report(flow)
    assert code != 0 and not figures
    assert 'cannot read' in errors


def test_garbled_reports_fail(tmp_path):
    slack = (CASES / 'flow_corner_slack.rpt').read_text().replace('0.0812   slack', '0.08.12   slack')
    route = (CASES / 'flow_route.log').read_text()
    cases = [flow_folder(tmp_path / 'slack', slack=slack),
             flow_folder(tmp_path / 'corner', slack=slack.replace('Corner: fast', 'Corner: slow', 1)),
             flow_folder(tmp_path / 'drc', drc=''),
             flow_folder(tmp_path / 'antenna', route=route.replace('ANT-0002', 'ANT-2')),
             flow_folder(tmp_path / 'count', route=route.replace('DRT-0199', 'DRT-199'))]
    for flow in cases:
        code, figures, errors = report(flow)
        assert code != 0 and not figures, flow


def test_empty_folder_fails(tmp_path):
    code, figures, errors = report(tmp_path)
    assert code != 0 and not figures
