import numpy as np
import pytest

from argot import plots


def point_lines(codes, lsb=1.5625e-3, inputs=None):
    if inputs is None:
        inputs = [(code - 511.5) * lsb for code in codes]
    return "".join("point %d: vin %.6f V code %d\n" % (number, vin, code)
                   for number, (vin, code) in enumerate(zip(inputs, codes)))


def test_points_of_an_ideal_converter_lie_on_the_endpoint_line(tmp_path):
    codes = [40 + 63 * number for number in range(16)]
    log = tmp_path / "post.log"
    log.write_text("code_error_lsb = 0\n" + point_lines(codes))
    inputs, read = plots.dc_points(log)
    assert list(read) == codes
    x, error = plots.endpoint_errors_lsb(inputs, read)
    assert np.all(np.diff(x) > 0)
    assert np.max(np.abs(error)) < 1e-3


def test_one_code_high_gives_its_error_at_its_input(tmp_path):
    codes = [40 + 63 * number for number in range(16)]
    inputs = [(code - 511.5) * 1.5625e-3 for code in codes]
    codes[5] += 2
    codes.reverse()
    inputs.reverse()
    log = tmp_path / "post.log"
    log.write_text(point_lines(codes, inputs=inputs))
    x, error = plots.endpoint_errors_lsb(*plots.dc_points(log))
    assert error[5] == pytest.approx(2, abs=0.01)
    assert np.sum(np.abs(error) > 0.5) == 1


def test_missing_or_garbled_points_fail(tmp_path):
    log = tmp_path / "post.log"
    log.write_text(point_lines(list(range(15))))
    with pytest.raises(plots.PlotError, match="15 point lines"):
        plots.dc_points(log)
    log.write_text(point_lines(list(range(16))).replace("code 3", "code three"))
    with pytest.raises(plots.PlotError, match="unreadable point"):
        plots.dc_points(log)
    with pytest.raises(plots.PlotError):
        plots.dc_points(tmp_path / "absent.log")


def test_samples_come_back_in_sample_order_at_each_corner(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\n"
                     "residual_offset,tt sample 2,0.5,mV,extracted\n"
                     "residual_offset,ff_hot sample 1,0.9,mV,extracted\n"
                     "residual_offset,tt sample 1,0.7,mV,extracted\n"
                     "loop_gain,tt,0.96,,extracted\n")
    values = plots.sample_values(table, "residual_offset")
    assert values == {"tt": [0.7, 0.5], "ff_hot": [0.9]}
    with pytest.raises(plots.PlotError, match="no samples"):
        plots.sample_values(table, "sndr")


def test_delays_need_all_six_cycles(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("".join("dt%d_ps = %g\n" % (cycle, 100.0 / 4 ** cycle) for cycle in range(1, 7)))
    assert plots.delays_ps(log)[0] == pytest.approx(25)
    assert plots.delays_ps(log)[5] == pytest.approx(100.0 / 4 ** 6, rel=1e-4)
    log.write_text("dt1_ps = 3\ndt2_ps = 2\n")
    with pytest.raises(plots.PlotError, match="dt3_ps"):
        plots.delays_ps(log)


def test_spectrum_table_columns(tmp_path):
    table = tmp_path / "model_spectrum.txt"
    rows = "".join("%d %.4f %.2f\n" % (index, 1e3 * index / 64, -90.0) for index in range(33))
    table.write_text("bin frequency_khz power_dbfs\n" + rows)
    frequency, power = plots.spectrum(table)
    assert len(frequency) == 32 and power[0] == -90
    assert frequency[-1] == pytest.approx(0.5)
    table.write_text("bin frequency power\n" + rows)
    with pytest.raises(plots.PlotError):
        plots.spectrum(table)
    table.write_text("bin frequency_khz power_dbfs\n" + "1 0.1 -90\n" * 8)
    with pytest.raises(plots.PlotError):
        plots.spectrum(table)

def test_plots_from_a_run_folder(tmp_path):
    spec = tmp_path / "run" / "spec"
    rows = ["row,where,value"]
    for corner in plots.CORNERS:
        folder = spec / "adc_dc" / corner
        folder.mkdir(parents=True)
        inputs = np.linspace(-0.7, 0.7, 16)
        folder.joinpath("command.log").write_text("".join(
            "point %d: vin %.6f V code %d\nmodel point %d: code %d\n"
            % (number, vin, round(512 + vin / 1.6 * 1024), number, round(512 + vin / 1.6 * 1024))
            for number, vin in enumerate(inputs)))
        for sample in range(1, 4):
            folder = spec / "oc" / ("%s_sample_%d" % (corner, sample))
            folder.mkdir(parents=True)
            folder.joinpath("run.log").write_text("".join(
                "dt%d_ps = %g\n" % (cycle, 100.0 / 4 ** cycle) for cycle in range(1, 7)))
            rows.append("residual_offset,%s sample %d,%g" % (corner, sample, 0.1 * sample))
    spec.joinpath("values.csv").write_text("\n".join(rows) + "\n")
    folder = spec / "model" / "tt_sample_1"
    folder.mkdir(parents=True)
    folder.joinpath("model_spectrum.txt").write_text("bin frequency_khz power_dbfs\n" + "".join(
        "%d %.4f %.2f\n" % (index, 1e3 * index / 64, -90.0 + (index == 5) * 89) for index in range(33)))
    assert plots.main([str(tmp_path / "run"), "--output", str(tmp_path / "doc")]) == 0
    for name in ["dc_code_error", "residual_offset", "convergence", "spectrum"]:
        assert (tmp_path / "doc" / (name + ".png")).stat().st_size > 1000
    folder.joinpath("model_spectrum.txt").unlink()
    assert plots.main([str(tmp_path / "run"), "--output", str(tmp_path / "doc")]) == 1
