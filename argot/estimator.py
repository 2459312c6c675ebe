"""Comparator offset from a TM_SHORT record, in units of the comparator's noise.

A record is a text file with one line per CLK cycle. Lines that start with # are
comments. The first other line is the header "raw raw_valid"; every line after it
holds two fields, RAW and RAW_VALID as sampled in that cycle, each 0 or 1. Only
cycles with RAW_VALID = 1 carry a decision; RAW in the others is ignored.

The first 4096 valid decisions give the ones fraction p, and the offset is
Phi^-1(p) in units of the comparator's rms noise. A positive offset acts as a
positive input VINP - VINN and gives more ones. Within plus and minus 2 sigma
the offset is printed; beyond, only its sign. --noise-mv also prints the offset
in mV for a known noise.

Trailing blank lines and white space at line ends are accepted. The line
"result = estimate" or "result = sign" says which was given.

Exit codes: 0 for an estimate, 3 for its sign only, 1 for a record that is
missing, not UTF-8 text, holding a control character such as NUL, empty,
truncated (fewer than 4096 valid decisions) or garbled, 2 for a wrong command
line, such as a noise that is not a finite positive number.
"""
import argparse
import math
import re
import statistics
import sys

DECISIONS = 4096
RANGE_SIGMA = 2.0
HEADER = ["raw", "raw_valid"]
GZIP_MAGIC = b"\x1f\x8b"
# disallowed control characters
CONTROL = re.compile(r"[\x00-\x08\x0b-\x0c\x0e-\x1f\x7f]")
# exit codes; argparse exits 2 on a wrong command line
ESTIMATE = 0
BAD_RECORD = 1
SIGN_ONLY = 3


class RecordError(ValueError):
    pass


def text_lines(path):
    """The lines of a record, less any blank lines at its end; anything but UTF-8 text is an error."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RecordError("cannot read %s: %s" % (path, error.strerror)) from None
    if data.startswith(GZIP_MAGIC):
        raise RecordError("%s:1: gzip-compressed, not a text record" % path)
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise RecordError("%s:%d: byte 0x%02x is not UTF-8 text" % (
            path, data.count(b"\n", 0, error.start) + 1, data[error.start])) from None
    control = CONTROL.search(text)
    if control:
        raise RecordError("%s:%d: control character 0x%02x, not a text record" % (
            path, text.count("\n", 0, control.start()) + 1, ord(control[0])))
    lines = text.split("\n")
    while lines and not lines[-1].strip():
        lines.pop()
    return lines


def read_decisions(path):
    """The valid decisions of a record, in order, and the number of its last line."""
    decisions = []
    header = False
    lines = text_lines(path)
    for number, line in enumerate(lines, start=1):
        if line.startswith("#"):
            continue
        fields = line.split()
        if not header:
            if fields != HEADER:
                raise RecordError("%s:%d: header is %r, not %r" % (path, number, line, " ".join(HEADER)))
            header = True
            continue
        if len(fields) != 2 or any(field not in ("0", "1") for field in fields):
            raise RecordError("%s:%d: %r is not two fields of 0 or 1" % (path, number, line))
        if fields[1] == "1":
            decisions.append(int(fields[0]))
    if not header:
        raise RecordError("%s: empty record" % path)
    return decisions, len(lines)


def read_record(path):
    """The valid decisions of a record, in order."""
    return read_decisions(path)[0]


def write_record(path, samples):
    """A record from (raw, raw_valid) pairs, one per cycle."""
    with open(path, "w") as handle:
        handle.write(" ".join(HEADER) + "\n")
        for raw, valid in samples:
            handle.write("%d %d\n" % (raw, valid))


def estimate(decisions):
    if len(decisions) < DECISIONS:
        raise RecordError("truncated record: %d valid decisions, %d needed" % (len(decisions), DECISIONS))
    ones = sum(decisions[:DECISIONS])
    fraction = ones / DECISIONS
    result = {"decisions": DECISIONS, "ones": ones, "ones_fraction": fraction}
    if ones == 0 or ones == DECISIONS:
        offset = float("inf") if ones else float("-inf")
    else:
        offset = statistics.NormalDist().inv_cdf(fraction)
    result["offset_sign"] = (offset > 0) - (offset < 0)
    if abs(offset) <= RANGE_SIGMA:
        result["offset_sigma"] = offset
    return result


def noise_mv(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError("must be a finite positive number of mV, not %r" % text)
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m argot.estimator",
        description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("record", help="TM_SHORT record, one line of RAW and RAW_VALID per cycle")
    parser.add_argument("--noise-mv", type=noise_mv, help="comparator rms noise, to print the offset in mV")
    args = parser.parse_args(argv)
    where = ""
    try:
        decisions, last_line = read_decisions(args.record)
        # truncation reported at last line
        where = "%s:%d: " % (args.record, last_line)
        result = estimate(decisions)
    except RecordError as error:
        print("estimator: %s%s" % (where, error), file=sys.stderr)
        return BAD_RECORD
    print("result = %s" % ("estimate" if "offset_sigma" in result else "sign"))
    print("decisions = %d" % result["decisions"])
    print("ones = %d" % result["ones"])
    print("ones_fraction = %.6f" % result["ones_fraction"])
    print("offset_sign = %d" % result["offset_sign"])
    if "offset_sigma" not in result:
        print("estimator: the offset lies beyond %.0f sigma; only its sign is given" % RANGE_SIGMA,
              file=sys.stderr)
        return SIGN_ONLY
    print("offset_sigma = %.4f" % result["offset_sigma"])
    if args.noise_mv is not None:
        print("offset_mv = %.4f" % (result["offset_sigma"] * args.noise_mv))
    return ESTIMATE


if __name__ == "__main__":
    sys.exit(main())
