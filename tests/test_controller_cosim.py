import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / 'build' / 'cosim' / 'argot_ctrl_cosim.so'
DECK = ROOT / 'tests' / 'cases' / 'controller_cosim.sp'
PERIOD = 83.333e-9
# d_cosim delay, input bridge delay and half the output ramp
OUTPUT_DELAY = 0.21e-9


def edge(index):
    return PERIOD / 2 + index * PERIOD + OUTPUT_DELAY


def inline_root(text):
    return text.replace('$ROOT', str(ROOT))


@pytest.fixture(scope='module')
def figures(tmp_path_factory):
    assert LIBRARY.is_file(), f'{LIBRARY} is missing: run make cosim'
    work = tmp_path_factory.mktemp('controller_cosim')
    controller = work / 'controller.spice'
    controller.write_text(inline_root((ROOT / 'spice' / 'controller.spice').read_text()))
    deck = inline_root(DECK.read_text()).replace(
        f'.include {ROOT}/spice/controller.spice', f'.include {controller}')
    (work / 'deck.sp').write_text(deck)
    run = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=work,
                         capture_output=True, text=True)
    (work / 'deck.log').write_text(run.stdout + run.stderr)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert 'failed' not in run.stdout, run.stdout[-3000:]
    values = {}
    for line in run.stdout.splitlines():
        match = re.match(r'^\s*(\w+)\s*=\s*([-+0-9.eE]+)', line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def trial_code(code, bit):
    return (code >> (bit + 1) << (bit + 1)) | (1 << bit)


def test_codes(figures):
    # dec held high gives full scale; dec high at even edges gives 0101010101
    assert figures['code_first'] == pytest.approx(1023, abs=0.01)
    assert figures['code_second'] == pytest.approx(341, abs=0.01)


@pytest.mark.parametrize('name, code', [('code_third', 204), ('code_fourth', 240),
                                        ('code_fifth', 768)])
def test_pattern_codes(figures, name, code):
    # dout bits 3 and 1 differ in 204, bits 4 and 3 in 240, bits 9 and 7 in 768
    assert figures[name] == pytest.approx(code, abs=0.01)


def test_trial_model():
    assert [trial_code(204, 9 - trial) for trial in range(10)] == \
        [512, 256, 128, 192, 224, 208, 200, 204, 206, 205]


@pytest.mark.parametrize('trial', range(10))
def test_trials(figures, trial):
    # the third conversion, 204, read in cycle 2 + trial
    want = trial_code(204, 9 - trial)
    assert figures[f'trial{trial}_dac_p'] == pytest.approx(want, abs=0.01)
    assert figures[f'trial{trial}_dac_n'] == pytest.approx(1023 - want, abs=0.01)


def test_done_only_after_conversions(figures):
    assert figures['done_count'] == pytest.approx(2, abs=0.01)
    assert figures['done_count_all'] == pytest.approx(5, abs=0.01)
    assert figures['done_first'] == pytest.approx(edge(28), abs=0.3e-9)
    assert figures['done_second'] == pytest.approx(edge(40), abs=0.3e-9)


def test_refresh_frame(figures):
    # reset released before edge 2, the synchroniser starts the refresh at edge 4
    assert figures['pre_fall'] == pytest.approx(edge(9), abs=0.3e-9)
    assert figures['cal_rise'] == pytest.approx(edge(9), abs=0.3e-9)
    assert figures['cal_fall'] == pytest.approx(edge(15), abs=0.3e-9)
    assert figures['comp_en_rise'] == pytest.approx(edge(9), abs=0.3e-9)
    assert figures['comp_en_fall'] == pytest.approx(edge(15), abs=0.3e-9)
    assert figures['refresh_dac_p'] == pytest.approx(0, abs=0.01)
    assert figures['refresh_dac_n'] == pytest.approx(0, abs=0.01)


def test_pump_steps(figures):
    # 1/2, 1/3 and 1/4 in cycles 8, 9 and 10 of the refresh frame, full again with cal's fall
    assert figures['full_fall'] == pytest.approx(edge(12), abs=0.3e-9)
    assert figures['half_fall'] == pytest.approx(edge(13), abs=0.3e-9)
    assert figures['third_fall'] == pytest.approx(edge(14), abs=0.3e-9)
    for line in ('full', 'half', 'third'):
        assert figures[f'{line}_rise'] == pytest.approx(edge(15), abs=0.3e-9)
    assert figures['reset_full'] == pytest.approx(1.2, abs=0.01)


def test_conversion_frame(figures):
    assert figures['sample_rise'] == pytest.approx(edge(16), abs=0.3e-9)
    assert figures['sample_fall'] == pytest.approx(edge(18), abs=0.3e-9)
    assert figures['track_fall'] == pytest.approx(edge(17) + PERIOD / 2, abs=0.3e-9)
    assert figures['track_rise'] == pytest.approx(edge(28), abs=0.3e-9)
    assert figures['comp_en_second'] == pytest.approx(edge(18), abs=0.3e-9)
    assert figures['msb_dac_p'] == pytest.approx(512, abs=0.01)
    assert figures['msb_dac_n'] == pytest.approx(511, abs=0.01)


def test_reset_and_unused_outputs(figures):
    assert figures['reset_dac_p'] == pytest.approx(0, abs=0.01)
    assert figures['reset_pre'] == pytest.approx(1.2, abs=0.01)
    assert figures['reset_track'] == pytest.approx(1.2, abs=0.01)
    assert figures['raw_max'] == pytest.approx(0, abs=0.01)
    assert figures['raw_valid_max'] == pytest.approx(0, abs=0.01)
