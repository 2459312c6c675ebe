# Offset estimator

argot/estimator.py turns a TM_SHORT record into the comparator's offset in units of its rms noise. With both comparator inputs on VCM, a decision is 1 with probability p = Phi(Vos / sigma), so the ones fraction p of 4096 valid decisions gives Vos / sigma = Phi^-1(p), through the standard library's inverse normal.

## Record

A record is a text file with one line per CLK cycle, sampled while CLK is low, after RAW and RAW_VALID have settled.

| Line | Content |
|---|---|
| starting with # | comment, anywhere |
| first other line | the header `raw raw_valid` |
| every line after it | RAW and RAW_VALID of one cycle, each 0 or 1, separated by white space |

The record is plain UTF-8 text; white space at the end of a line and blank lines at the end of the record are accepted. A blank line before the end, a third field, any other value, a byte that is not UTF-8 and a control character other than tab and carriage return, such as a NUL byte, are errors, so a binary or gzip-compressed file is refused. Only cycles with RAW_VALID = 1 count; RAW in the others, such as the refresh frames, is ignored. The first 4096 valid decisions are used and any after them are not.

## Command

    python3 -m argot.estimator RECORD [--noise-mv NOISE]

--noise-mv gives the comparator's rms noise in mV, so that the offset is also printed in mV. It must be a finite positive number; zero, a negative value, inf and nan are refused.

## Output

Each figure is printed as `name = value` on standard output.

| Figure | Meaning |
|---|---|
| result | `estimate` where offset_sigma is printed, `sign` where only offset_sign is |
| decisions | valid decisions used, 4096 |
| ones | ones among them |
| ones_fraction | p |
| offset_sign | 1, 0 or -1 |
| offset_sigma | Phi^-1(p), printed only within plus and minus 2 |
| offset_mv | offset_sigma times NOISE, only with --noise-mv and within the range |

Beyond 2 sigma only the sign is printed, and standard error says so: the estimate's range is plus and minus 2 sigma, and at 0 or 4096 ones p gives no offset at all.

A positive offset acts as a positive input VINP - VINN and gives more ones, since RAW = 1 is the decision that the input lies above the trial level. The modes bench shows the same convention on transistors: the first cancellation step lowers BP against BN for an offset that gives ones, as it does for a positive input in the loop-gain deck.

## Exit codes

| Code | Meaning |
|---|---|
| 0 | an estimate: result = estimate |
| 3 | the sign only: result = sign |
| 1 | a bad record: missing, not UTF-8 text, holding a control character such as NUL, empty, truncated (fewer than 4096 valid decisions) or garbled |
| 2 | a wrong command line, such as a noise that is not finite and positive |

Each status differs, so a screening script needs no text to tell an estimate from a sign: 0 is the only status of a figure in range, 1 and 2 keep their usual meanings of a failed run and of argparse's usage error, and 3 marks a part whose offset lies beyond the range. A bad record or command line prints nothing on standard output. The message of a bad record, on standard error, names the file and the line at fault; a truncated record's line is its last.

## Tests

tests/test_estimator.py makes records with a seeded generator that follows the controller: a refresh frame every 200 frames with RAW_VALID low and RAW held at garbage, and no valid decision in cycle 0 after it. Offsets of both signs from 0 to 1.9 sigma read back within 0.2 sigma, 2.5 and 3 sigma give the sign alone, and 0.3 mV against 0.35 mV of noise reads back 0.857 sigma. At the edge of the range, records with exactly 3996 and 100 ones (plus and minus 1.970 sigma) give an estimate, and 4023 and 73 ones (plus and minus 2.101 sigma) the sign alone, so a range moved to 1.95 or 2.2 sigma fails. Trailing white space and blank lines read as the clean record does. Empty, truncated, garbled, binary, gzip-compressed and non-UTF-8 records, NUL bytes, a blank line inside the record, a noise of zero, a negative noise, inf or nan, and a wrong command line fail with their status.
