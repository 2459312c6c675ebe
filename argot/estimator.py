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

Exit codes: 0 for an estimate, 1 for a record that is missing, empty, truncated
(fewer than 4096 valid decisions) or garbled, 2 for a wrong command line.
"""
import argparse
import statistics
import sys

DECISIONS = 4096
RANGE_SIGMA = 2.0
HEADER = ["raw", "raw_valid"]


class RecordError(ValueError):
    pass


def read_record(path):
    """The valid decisions of a record, in order."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError("cannot read %s: %s" % (path, error.strerror)) from None
    decisions = []
    header = False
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
    return decisions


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


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m argot.estimator",
        description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("record", help="TM_SHORT record, one line of RAW and RAW_VALID per cycle")
    parser.add_argument("--noise-mv", type=float, help="comparator rms noise, to print the offset in mV")
    args = parser.parse_args(argv)
    if args.noise_mv is not None and not args.noise_mv > 0:
        parser.error("--noise-mv must be positive")
    try:
        result = estimate(read_record(args.record))
    except RecordError as error:
        print("estimator: %s" % error, file=sys.stderr)
        return 1
    print("decisions = %d" % result["decisions"])
    print("ones = %d" % result["ones"])
    print("ones_fraction = %.6f" % result["ones_fraction"])
    print("offset_sign = %d" % result["offset_sign"])
    if "offset_sigma" in result:
        print("offset_sigma = %.4f" % result["offset_sigma"])
        if args.noise_mv is not None:
            print("offset_mv = %.4f" % (result["offset_sigma"] * args.noise_mv))
    else:
        print("estimator: the offset lies beyond %.0f sigma; only its sign is given" % RANGE_SIGMA,
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
