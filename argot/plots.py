import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from argot import linearity

CORNERS = ["tt", "ss_cold", "ff_hot"]
CYCLES = 6
POINT = re.compile(r"^point (\d+): vin (\S+) V code (\d+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class PlotError(Exception):
    pass


def figures(path):
    """Every `name = number` line of a bench log, the last value of each name."""
    found = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError("%s: %s" % (path, error.strerror)) from error
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise PlotError("%s: unreadable figure %r" % (path, line)) from error
    return found


def dc_points(path):
    """Input voltages and codes of the converter bench's point lines."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError("%s: %s" % (path, error.strerror)) from error
    points = {}
    for line in lines:
        if line.startswith("point "):
            match = POINT.match(line.strip())
            if not match:
                raise PlotError("%s: unreadable point line %r" % (path, line))
            points[int(match.group(1))] = (float(match.group(2)), int(match.group(3)))
    if sorted(points) != list(range(16)):
        raise PlotError("%s: %d point lines, 16 expected" % (path, len(points)))
    inputs = np.array([points[number][0] for number in range(16)])
    codes = np.array([points[number][1] for number in range(16)])
    return inputs, codes


def endpoint_errors_lsb(inputs, codes):
    """Code error of each point against the endpoint line, in the order of rising input."""
    order = np.argsort(inputs)
    x, y = np.asarray(inputs, dtype=float)[order], np.asarray(codes, dtype=float)[order]
    linearity.endpoint_error_lsb(x, y)
    line = y[0] + (y[-1] - y[0]) * (x - x[0]) / (x[-1] - x[0])
    return x, y - line


def sample_values(values_csv, row):
    """Each corner's per-sample values of one row of the sign-off table."""
    by_corner = {}
    try:
        with open(values_csv, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise PlotError("%s: no row, where and value columns" % values_csv)
            for entry in reader:
                if entry["row"] != row:
                    continue
                match = re.fullmatch(r"(\w+) sample (\d+)", entry["where"])
                if not match:
                    raise PlotError("%s: %s row at %r is not a sample" % (values_csv, row, entry["where"]))
                try:
                    value = float(entry["value"])
                except ValueError as error:
                    raise PlotError("%s: unreadable value %r" % (values_csv, entry["value"])) from error
                by_corner.setdefault(match.group(1), {})[int(match.group(2))] = value
    except OSError as error:
        raise PlotError("%s: %s" % (values_csv, error.strerror)) from error
    if not by_corner:
        raise PlotError("%s: no samples of row %s" % (values_csv, row))
    return {corner: [samples[number] for number in sorted(samples)] for corner, samples in by_corner.items()}


def delays_ps(run_log):
    """The six cancellation cycles' delay differences of one oc run."""
    found = figures(run_log)
    names = ["dt%d_ps" % cycle for cycle in range(1, CYCLES + 1)]
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError("%s: no %s" % (run_log, " ".join(missing)))
    return np.array([found[name] for name in names])


def spectrum(path):
    """Frequency in units of the sample rate and power in dBFS of the model bench's spectrum table, DC left out."""
    try:
        table = np.loadtxt(path, ndmin=2, skiprows=1)
        header = Path(path).read_text().split("\n", 1)[0].split()
    except (OSError, ValueError) as error:
        raise PlotError("%s: %s" % (path, error)) from error
    if header != ["bin", "frequency_khz", "power_dbfs"] or table.shape[1] != 3 or len(table) < 16:
        raise PlotError("%s: expected the columns bin, frequency_khz and power_dbfs, at least 16 rows" % path)
    # model at 1 MS/s, so f over fs is kHz over 1000
    return table[1:, 1] / 1000, table[1:, 2]


def sample_folders(bench_folder, corner):
    folders = [path for path in Path(bench_folder).glob("%s_sample_*" % corner)]
    if not folders:
        raise PlotError("%s: no samples at %s" % (bench_folder, corner))
    return sorted(folders, key=lambda path: int(path.name.rsplit("_", 1)[1]))


def log_of(folder):
    """The log that holds a bench's printed figures: post.log where a post script ran."""
    for name in ["command.log", "post.log", "run.log"]:
        path = Path(folder) / name
        if path.is_file() and "point 0:" in path.read_text():
            return path
    raise PlotError("%s: no log with point lines" % folder)


def draw(spec, output, spectrum_file):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    output.mkdir(parents=True, exist_ok=True)
    style = {"figsize": (5.2, 3.2), "dpi": 110}

    figure, axes = pyplot.subplots(**style)
    for corner, marker in zip(CORNERS, "os^"):
        inputs, codes = dc_points(log_of(spec / "adc_dc" / corner))
        x, error = endpoint_errors_lsb(inputs, codes)
        axes.plot(x, error, marker=marker, markersize=4, fillstyle="none", label=corner)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("code error (LSB)")
    axes.axhline(2, color="grey", linestyle=":")
    axes.axhline(-2, color="grey", linestyle=":")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output / "dc_code_error.png")

    figure, axes = pyplot.subplots(**style)
    values = sample_values(spec / "values.csv", "residual_offset")
    for corner in CORNERS:
        if corner not in values:
            raise PlotError("no residual_offset samples at %s" % corner)
        axes.plot(range(1, len(values[corner]) + 1), values[corner], marker="o", markersize=3,
                  linestyle="none", label=corner)
    axes.axhline(1, color="grey", linestyle=":")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("residual offset with frozen noise (mV)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output / "residual_offset.png")

    figure, axes = pyplot.subplots(ncols=3, sharey=True, figsize=(7.2, 2.8), dpi=110)
    for panel, corner in zip(axes, CORNERS):
        for folder in sample_folders(spec / "oc", corner):
            panel.plot(range(1, CYCLES + 1), np.abs(delays_ps(folder / "run.log")), color="tab:blue",
                       alpha=0.35, linewidth=0.8)
        panel.set_yscale("log")
        panel.set_title(corner, fontsize=9)
        panel.set_xlabel("cancellation cycle")
    axes[0].set_ylabel("|delay difference| (ps)")
    figure.tight_layout()
    figure.savefig(output / "convergence.png")

    frequency, power = spectrum(spectrum_file)
    figure, axes = pyplot.subplots(**style)
    axes.plot(frequency, power, linewidth=0.6)
    axes.set_xlabel("frequency / sample rate")
    axes.set_ylabel("power (dBFS)")
    figure.tight_layout()
    figure.savefig(output / "spectrum.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run of signoff/argot.toml")
    parser.add_argument("run", help="the run's folder, such as build/signoff/argot")
    parser.add_argument("--spectrum", help="the model's spectrum table (default: the model bench at tt, sample 1)")
    parser.add_argument("--output", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    spec = Path(args.run) / "spec"
    spectrum_file = Path(args.spectrum) if args.spectrum else spec / "model" / "tt_sample_1" / "model_spectrum.txt"
    try:
        draw(spec, Path(args.output), spectrum_file)
    except PlotError as error:
        print("plots: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
