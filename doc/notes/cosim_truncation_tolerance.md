# Converter run stops with timestep too small

A d_cosim device makes ngspice drop the truncation tolerance trtol from 7 to 1 for the whole circuit, which slows the adc_dc run about 1.2 times. With `set xtrtol=7` the run at tt stopped with "Timestep too small, cause unrecorded": at 4.97 us with an earlier core and at 5.18 us with the present one, both inside a conversion frame. The two mismatch samples of the same run finished.

The same deck cut at 6 us passed 5.18 us with trtol 1 (8.1 minutes) and with trtol 2 (6.8 minutes). The bench keeps ngspice's own choice of 1, since one pass at 2 shows too little to rely on.

Trtol 7 also cost accuracy. In the second mismatch sample, points 3 and 4 came out 12 LSB high (241 for 229 and 304 for 292), each from a wrong decision at bit 4 with 11 LSB of residue. The same sample cut at 5.4 us with trtol 1 gave 229 for point 3, and its bodies held within 20 uV from the end of the refresh frame to 5.4 us.

The bench now sets xtrtol to 3. Five full converter runs on the extracted core (two earlier working states with the same circuit, whose commits were lost when their machine was shut down) were made with trtol 3 and with ngspice's default of 1: tt with no mismatch, tt mismatch samples 1 and 2, ss_cold and ff_hot. Each pair gave the same 16 codes, and power within 0.11%:

| Run | Codes, both tolerances | Power, trtol 1 | Power, trtol 3 |
|---|---|---|---|
| ss_cold | 40 103 166 229 292 355 418 481 543 606 669 732 795 858 921 984 | 35.190 uW | 35.159 uW |
| ff_hot | 41 103 167 229 292 355 418 481 543 606 669 732 795 858 920 983 | 46.843 uW | 46.806 uW |
| tt, samples 0 to 2 | alike in each run | 37.465 uW at sample 0 | 37.425 uW at sample 0 |

The wall times of the two sets are no measure of the saving, since the machine's load differed: the ss_cold and ff_hot runs with trtol 3 took 29 minutes together, and with trtol 1 45 and 39 minutes beside six other runs. On a 6 us cut of the deck, measured for the design review, trtol 3 used 27 to 30% less CPU.

## Truncation tolerance 5

On a 3.4 us cut of the deck at tt, measured for the design review, xtrtol 5 took 11% fewer iterations than 3 with the same decisions. The five full converter runs were then started with xtrtol 5 (commit 0c7e602 with only that line changed, `signoff sim signoff/argot.toml adc_dc --corner ss_cold,ff_hot --samples 0`). At ss_cold the run stopped at 3.19 us, inside the second conversion frame: "Timestep too small, timestep = 6.25e-21: trouble with xargot.xwell_p", the n-well junction that stands in for the body well. The other four runs were stopped there.

## Truncation tolerance 4

The five runs were then made with xtrtol 4 and, for the comparison, with 3, on the extracted core at commit 0c7e602 with only that line changed and `rusage all` after the run: `signoff sim signoff/argot.toml adc_dc --corner tt -j 3` (no mismatch and samples 1 and 2) and `--corner ss_cold,ff_hot --samples 0 -j 2`, all ten runs at once on the eight cores. Each pair gave the same 16 codes, the same code error and model agreement, and analog power within 0.07%. The bench now sets xtrtol 4, and the modes bench with it.

| Run | Codes, both tolerances | Analog power, 3 and 4 | Iterations, 3 and 4 |
|---|---|---|---|
| tt | 40 103 166 229 292 355 418 481 543 606 669 732 795 858 921 984 | 19.500 and 19.487 uW | 316804 and 298244 |
| tt, sample 1 | 40 103 167 229 292 355 418 481 543 607 669 732 795 858 921 984 | 19.460 and 19.446 uW | 325003 and 303863 |
| tt, sample 2 | 40 103 166 229 292 355 418 481 543 607 669 732 795 858 921 984 | 19.489 and 19.477 uW | 320612 and 301884 |
| ss_cold | 40 103 166 229 292 355 418 481 543 606 669 732 795 858 921 984 | 17.207 and 17.196 uW | 346120 and 319382 |
| ff_hot | 41 103 167 229 292 355 418 481 543 606 669 732 795 858 920 983 | 28.875 and 28.860 uW | 305531 and 280233 |

The iterations fell by 6 to 8%. The CPU of the three tt runs was 85.3 and 80.8 core-minutes with 3 and 4, and of the two corner runs 58.3 and 53.6, each command's user time with the model's block decks after the converter; the machine was loaded by all ten runs, so a run took 27 to 29 minutes of CPU instead of about 25 on an idle core.
