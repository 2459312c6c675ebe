# KLU loses the converter's operating point at ff_hot

The converter deck (commit 0c7e602, extracted core, `signoff sim signoff/argot.toml adc_dc --corner tt,ss_cold,ff_hot`) was tried with `.options klu` and `set xtrtol=5` together, to cut its CPU. At ff_hot the run stopped before the first time point: dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient fallback then stopped with "Transient op failed, timestep too small" after 67 s of matrix loads and factors (4075 iterations on its last point). The same deck with the sparse solver finds the operating point at ff_hot through the same transient fallback, as the note on the converter's operating point describes.

## Cause

Not investigated further. The operating point of the whole macro is reached only through the transient fallback at every corner, so it is close to failing with either solver; KLU's pivoting reaches a different sequence of iterates, and at ff_hot they did not converge. The design review's 7% saving with KLU was measured on a 3.4 us cut of the deck, not at ff_hot.

## Fix

The converter and modes decks keep the sparse solver. KLU is not used in any deck. The truncation tolerance alone is in the note on the converter's truncation tolerance.

## The oc deck

The oc deck runs .noise, which KLU does not support, so KLU could serve only its transients. One run of the deck with the probe and loop-gain steps of the note on the oc deck's steps (tt, mismatch sample 1, commit 0c7e602, ngspice on a copy of signoff's generated deck) took 51.2 s of CPU with KLU and 50.4 s with the sparse solver, and KLU moved the residual from 37.45 to 35.33 uV. It is not used there either.
