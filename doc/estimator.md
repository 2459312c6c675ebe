# Offset estimator

argot/estimator.py turns a TM_SHORT record into the comparator's offset in units of its rms noise. With both comparator inputs on VCM, a decision is 1 with probability p = Phi(Vos / sigma), so the ones fraction p of 4096 valid decisions gives Vos / sigma = Phi^-1(p), through the standard library's inverse normal.

## Record

A record is a text file with one line per CLK cycle, sampled while CLK is low, after RAW and RAW_VALID have settled.

| Line | Content |
|---|---|
| starting with # | comment, anywhere |
| first other line | the header `raw raw_valid` |
| every line after it | RAW and RAW_VALID of one cycle, each 0 or 1, separated by white space |

A blank line, a third field or any other value is an error. Only cycles with RAW_VALID = 1 count; RAW in the others, such as the refresh frames, is ignored. The first 4096 valid decisions are used and any after them are not.

## Command

    python3 -m argot.estimator RECORD [--noise-mv NOISE]

--noise-mv gives the comparator's rms noise in mV, so that the offset is also printed in mV.

## Output

Each figure is printed as `name = value` on standard output.

| Figure | Meaning |
|---|---|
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
| 0 | an estimate, within the range or its sign only |
| 1 | a missing, empty, truncated (fewer than 4096 valid decisions) or garbled record |
| 2 | a wrong command line |

## Tests

tests/test_estimator.py makes records with a seeded generator that follows the controller: a refresh frame every 200 frames with RAW_VALID low and RAW held at garbage, and no valid decision in cycle 0 after it. Offsets of both signs from 0 to 1.9 sigma read back within 0.2 sigma, 2.5 and 3 sigma give the sign alone, and 0.3 mV against 0.35 mV of noise reads back 0.857 sigma. Empty, truncated and garbled records, and a wrong command line, fail.
