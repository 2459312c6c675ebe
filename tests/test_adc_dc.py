import numpy as np
import pytest

from argot import adc_dc, controller_power, linearity, model
from test_linearity import INPUTS

VDD = 1.2
STEP = 1e-9
FRAME = 1e-6
FIRST_DONE = 2.1333e-6


def write_record(path, codes, inputs=INPUTS, bit_level=1.0):
    time = np.arange(0, FIRST_DONE + len(codes) * FRAME + 0.2e-6, STEP)
    columns = {name: np.zeros_like(time) for name in adc_dc.COLUMNS}
    columns["v(vdd)"][:] = VDD
    for number, code in enumerate(codes):
        done_at = FIRST_DONE + number * FRAME
        frame = (time >= done_at - FRAME) & (time < done_at)
        columns["v(vinp)"][frame] = 0.6 + inputs[number] / 2
        columns["v(vinn)"][frame] = 0.6 - inputs[number] / 2
        columns["v(done)"][(time >= done_at) & (time < done_at + 83e-9)] = VDD
        result = (time >= done_at) & (time < done_at + FRAME)
        for bit in range(10):
            if int(code) >> bit & 1:
                columns["v(dout%d)" % bit][result] = VDD * bit_level
    names = ["time"] + adc_dc.COLUMNS
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in range(len(time)):
            handle.write(" ".join("%.9e" % (time[row] if name == "time" else columns[name][row]) for name in names) + "\n")


def write_power(path, lines=("vdd -30e-6", "vrefp -8e-6", "vrefn 1e-6", "vcm 1e-9")):
    path.write_text("\n".join(lines) + "\n")


def ideal_codes(offset=0.0):
    return np.floor((INPUTS + offset) / linearity.LSB_V + 512).astype(int)


def test_record_gives_codes_and_inputs(tmp_path):
    codes = ideal_codes()
    write_record(tmp_path / "adc_record.txt", codes)
    inputs, found = adc_dc.conversions(adc_dc.read_table(tmp_path / "adc_record.txt"))
    assert list(found) == list(codes)
    assert inputs == pytest.approx(INPUTS, abs=1e-6)


def test_main_prints_figures(tmp_path, capsys):
    write_record(tmp_path / "adc_record.txt", ideal_codes(offset=0.5e-3))
    write_power(tmp_path / "adc_power.txt")
    assert adc_dc.main(str(tmp_path)) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["offset_mv"]) == pytest.approx(0.5, abs=0.05)
    assert float(figures["code_error_lsb"]) < 1.0
    assert float(figures["analog_power_uw"]) == pytest.approx(39.001, abs=1e-3)
    assert "power_uw" not in figures


@pytest.mark.parametrize("offset, offset_mv, code_error", [(0.0, 0.0, 0.80), (-0.5e-3, 0.5, 0.60)])
def test_main_prints_magnitudes(tmp_path, capsys, offset, offset_mv, code_error):
    # endpoint fit: -0.80 LSB ideal, +0.60 at -0.5 mV; printed as magnitudes
    write_record(tmp_path / "adc_record.txt", ideal_codes(offset=offset))
    write_power(tmp_path / "adc_power.txt")
    assert adc_dc.main(str(tmp_path)) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["offset_mv"]) == pytest.approx(offset_mv, abs=0.05)
    assert float(figures["code_error_lsb"]) == pytest.approx(code_error, abs=0.005)


def test_analog_power_sums_every_source(tmp_path, capsys):
    # unequal powers, two negative, so each sign counts
    write_record(tmp_path / "adc_record.txt", ideal_codes())
    write_power(tmp_path / "adc_power.txt", lines=("vdd -30e-6", "vrefp -8e-6", "vrefn 1e-6", "vcm -2e-6"))
    assert adc_dc.main(str(tmp_path)) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["analog_power_uw"]) == pytest.approx(41.0, abs=1e-3)


def test_missing_power_fails(tmp_path):
    write_record(tmp_path / "adc_record.txt", ideal_codes())
    with pytest.raises(OSError):
        adc_dc.main(str(tmp_path))


@pytest.mark.parametrize("lines", [("vdd -30e-6", "vrefp -8e-6", "vrefn x", "vcm 1e-9"),
                                   ("vdd -30e-6 W", "vrefp -8e-6", "vrefn 1e-6", "vcm 1e-9")])
def test_garbled_power_fails(tmp_path, lines):
    write_power(tmp_path / "adc_power.txt", lines=lines)
    with pytest.raises(ValueError):
        adc_dc.read_power(tmp_path / "adc_power.txt")


def test_empty_record_fails(tmp_path):
    path = tmp_path / "adc_record.txt"
    path.write_text("")
    with pytest.raises(ValueError, match="empty record"):
        adc_dc.read_table(path)


def test_record_without_conversions_fails(tmp_path):
    write_record(tmp_path / "adc_record.txt", [])
    write_power(tmp_path / "adc_power.txt")
    with pytest.raises(ValueError, match="0 conversions"):
        adc_dc.main(str(tmp_path))


def test_missing_conversion_fails(tmp_path):
    write_record(tmp_path / "adc_record.txt", ideal_codes()[:15], inputs=INPUTS[:15])
    write_power(tmp_path / "adc_power.txt")
    with pytest.raises(ValueError, match="15 conversions"):
        adc_dc.main(str(tmp_path))


def test_bit_between_rails_fails(tmp_path):
    write_record(tmp_path / "adc_record.txt", ideal_codes(), bit_level=0.5)
    with pytest.raises(ValueError, match="not a logic level"):
        adc_dc.conversions(adc_dc.read_table(tmp_path / "adc_record.txt"))


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        adc_dc.main(str(tmp_path))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "adc_record.txt"
    path.write_text("time v(done)\n0 0\n1e-9 x\n")
    with pytest.raises(ValueError):
        adc_dc.read_table(path)


def test_record_without_a_column_fails(tmp_path):
    path = tmp_path / "adc_record.txt"
    path.write_text("time v(done)\n0 0\n1e-9 0\n")
    with pytest.raises(ValueError, match="missing columns"):
        adc_dc.read_table(path)


def test_power_without_a_source_fails(tmp_path):
    write_power(tmp_path / "adc_power.txt", lines=("vdd -30e-6", "vrefp -8e-6"))
    with pytest.raises(ValueError, match="vrefn"):
        adc_dc.read_power(tmp_path / "adc_power.txt")


def test_power_adds_the_controller(tmp_path, capsys, monkeypatch):
    # fixed stand-in for OpenSTA
    def estimate(record):
        assert record == str(tmp_path / "controller.vcd")
        return {"controller_power_uw": 12.5}
    monkeypatch.setattr(controller_power, "controller_power", estimate)
    write_record(tmp_path / "adc_record.txt", ideal_codes())
    write_power(tmp_path / "adc_power.txt")
    assert adc_dc.main(str(tmp_path)) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["controller_power_uw"]) == pytest.approx(12.5, abs=1e-3)
    assert float(figures["power_uw"]) == pytest.approx(39.001 + 12.5, abs=1e-3)


def agreement_of(tmp_path, monkeypatch, changes):
    """The agreement of the ideal model with a record of its own codes, each change added at its point."""
    monkeypatch.setattr(model, "blocks", lambda folder: (model.Converter(model.ideal_weights(),
                                                                         model.ideal_weights()), {}))
    codes = ideal_codes()
    for point, change in changes.items():
        codes[point] += change
    write_record(tmp_path / "adc_record.txt", codes)
    return adc_dc.agreement(str(tmp_path))


def test_agreement_of_the_model_own_codes(tmp_path, monkeypatch):
    # record inputs are VINP - VINN; each model side takes half
    assert agreement_of(tmp_path, monkeypatch, {}) == 0


# model off in both directions
@pytest.mark.parametrize("changes", [{3: -3, 9: 2}, {3: 3, 9: -2}, {3: 2, 9: -3}, {3: -2, 9: 3}])
def test_agreement_is_the_largest_difference_either_way(tmp_path, monkeypatch, changes):
    assert agreement_of(tmp_path, monkeypatch, changes) == 3
