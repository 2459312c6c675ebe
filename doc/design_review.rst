Design review
=============

The plan was reviewed before circuit work against the specification and the locked limits, and a
second review added three cases. Rows 13 to 19 come from the review of the first landing, read from
its netlists, benches and waveforms on the schematic. Rows 20 to 30 come from the review of the drawn
core, the model, the tester and the flow, run on the extracted core at commit 0c7e602. Row 31 comes
from a review run of the converter at tt (schematic sampling switches and cdac around the extracted
core) with 5 and 10 kohm in series with each input, a case the project's benches have not run. Each
row gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it. A row whose test belongs to later work says "not yet run".

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The phase detector read the first-stage outputs, so the second stage's input pair and the
       detector's thresholds (about 1.4 to 1.9 mV sigma input-referred at tt) stayed outside the loop.
     - blocker
     - The detector reads the second-stage outputs with only the cross-coupling opened, so both
       stages are inside the loop.
     - oc bench, residual_offset row (10 samples at every corner)
   * - 2
     - At ff_hot only the lowered body has a voltage across its precharge switch, so that switch's
       whole off-current (0.3 to 0.9 nA) pulls the correction back, giving 3 to 4 mV of drift in
       200 us. The nominal hold bench had equal bodies and saw none of it.
     - blocker
     - The hold bench cancels an injected 15 mV offset and keeps it through both trip points, in
       the reset and the evaluated state. The precharge switch is built for low leakage, and every
       device on the bodies is budgeted to a 40 pA difference.
     - hold bench, hold_drift row at ff_hot
   * - 3
     - At the loop-gain row's bounds (0.4, 1.6) six cycles leave 4.7% of a 20 mV raw offset, and
       overshoot takes a body 0.33 to 0.48 V below VDD.
     - major
     - G is designed to 0.85 to 1.0 at tt and 0.75 to 1.25 everywhere, the raw-offset target is
       3 mV sigma, and the body range of 150 mV allows overshoot at 1.25.
     - loop_gain row, and the gain printed by the oc bench for each sample
   * - 4
     - A one-to-one replica gives G near 0.01, and a switched 200 uA tail has edges of 20 to 60 ps
       against pulse-width differences of about 10 ps, so charge is not width times current.
     - major
     - The pump is a current-steering pair whose tail stays on through the cycle, at about 100
       times the replica of the first-stage branch.
     - pump bench: the charge per picosecond of pulse-width difference at 5 ps is 1.026 to 1.030
       times that at 50 ps at tt, ss_cold and ff_hot (signoff sim, schematic, 2026-12-24);
       signoff run does not run it, as no row uses its figures
   * - 5
     - The corners hide the loop gain's spread, since gm/Id rises in the cold and no replica
       cancels it (G about 1.57 at ss, 1.32 V, -40 C, about 0.65 at ff, 1.08 V, 105 C).
     - major
     - The replica copies the whole first-stage branch, and each block's shortest bench runs once
       at the crossings. With 4.8 pF stores the extracted core's loop gain is 1.11 at ss, 1.32 V,
       -40 C and 0.77 at ff, 1.08 V, 105 C.
     - `make crossings` commands at commit 90d240e, outside CI (README, Crossings)
   * - 6
     - Releasing TM_RAW mid-run converts with the raw offset for up to 199 frames, TM_SHORT in a
       cancellation cycle enables the latch while the pump runs, and a mid-frame release raises
       DONE on an untracked sample.
     - major
     - The test pins are sampled at frame boundaries, and every change of either pin is followed
       by a refresh frame.
     - logic bench (logic_bench row): the controller testbench changes the pins in each of the
       twelve cycles of a frame for each of the twelve changes between the four modes, 144 changes,
       and checks every output after each edge against its reference model (clean-clone CI run of
       commit 7138d96); the planted fault mode_no_refresh, which drops the refresh frame after a
       mode change, fails that row
   * - 7
     - A TM_SHORT record of 4096 decisions always spans a refresh frame, whose decisions bias the
       estimate by 0.11 sigma at 2 sigma.
     - minor
     - RAW_VALID marks each valid decision and is low in refresh frames, and the estimator counts
       only valid decisions.
     - estimator tests (tests/test_estimator.py, in the clean-clone CI run of commit 7138d96):
       seeded records with a refresh frame every 200 frames, RAW held at random values there,
       read back within 0.2 sigma for offsets of both signs from 0 to 1.9 sigma
   * - 8
     - Transient devices are silent, so codes are exact integers and an endpoint intercept moves
       in 0.78 mV steps, and endpoints at plus and minus 0.8 V clip.
     - major
     - The 16 DC points lie short of clipping at 16 different fractions of an LSB, the offset
       comes from the least-squares line and the code error from the endpoint fit.
     - tests of the offset fit with plus and minus 0.5 mV shifts; converter_offset row
   * - 9
     - Nine converter runs of 15 to 30 minutes can pass the default 30-minute time-out, and
       faults rerunning rows at every corner add to the wall time.
     - major
     - The converter runs come first and have a 45-minute time-out, and faults rerun only short
       rows.
     - converter run time and CI wall time, recorded in the README
   * - 10
     - Each refresh freezes the comparator's noise into the bodies: with noise s and loop gain G
       the stored error is s times sqrt(G/(2-G)), 0.35 to 0.45 mV rms at the planned 0.35 mV,
       held for 200 us. No row counts it, because transient devices are silent.
     - major
     - Fixed. The residual row judges the static residual plus 3 sigma of the frozen noise, which
       the oc bench estimates in the same run from .noise and the measured loop gains, and the
       pump steps to 1/2, 1/3 and 1/4 in the last three cancellation cycles (row 14).
     - oc bench, residual_offset row on residual_total_mv (clean-clone CI run of commit 7138d96)
   * - 11
     - The refresh frame defined only the top plates. Reusing the track state leaves the bottom
       plates on a moving input, which drives about 2.8 mV through the top-plate switches at the
       slew of a full-scale 100 kHz sine, and the loop cancels it as offset.
     - major
     - In a refresh frame the sampling switches are off and every bottom plate sits on a
       reference (VREFN, and the N-side dummy unit on VREFP).
     - adc_dc bench, whose input ramps at 0.22 V/us a side (0.275 V in 1.27 us) through reset and
       the refresh frame; converter_offset row
   * - 12
     - TM_RAW forbade the refresh frames that reset and mode changes demand, so a tester could read
       a cancelled offset as raw.
     - major
     - Rule for the test modes: while the sampled TM_RAW is high the precharge switches stay on
       and the pump stays off in every frame, and the frame after reset or a mode change is then
       precharge only, with DONE and RAW_VALID suppressed.
     - logic bench, with a reset with both pins high and TM_RAW released after it; the modes
       bench on transistors at tt, two fixed-seed samples of the whole macro (modes_raw_sign and
       modes_refresh_valid rows, clean-clone CI run of commit 7138d96)
   * - 13
     - The phase detector's minimum-size input gates set the residual: the second-stage outputs
       fall at only 0.6 to 0.8 V/ns in cancellation, so their threshold mismatch is 15 to 25 ps,
       and the loop settles at 19 to 58 ps instead of zero. Residual sigma is 0.33 to 0.36 mV, and
       seed 11 at ff_hot gives 0.708 mV, which ten samples hid.
     - blocker
     - Partly fixed. The detector's input devices are 1.6 um by 0.39 um, 11 times the first cut's
       gate area, and the latch devices four times their area. On the schematic at ff_hot over 30
       samples the static residual is 0.24 mV rms and 0.47 mV worst, against targets of 0.2 and
       0.45 mV (signoff sim of an earlier working state, whose commit was lost when its machine
       was shut down). On the extracted core, with the comparator's mirrored nets routed to
       couple alike, it is 0.21 mV rms and 0.49 mV worst at ff_hot, and
       0.02 to 0.04 mV with no mismatch.
     - residual_offset row, 30 samples at every corner on the extracted core (clean-clone CI run
       of commit 7138d96); on the pending list (static_residual)
   * - 14
     - Frozen noise with the stepped pump is about s/2, so the first cut's worst residual plus 3
       sigma of it comes to 0.94 to 1.09 mV.
     - blocker
     - Fixed in the circuit. The pump's tails are twelve units a side, cut to 1/2, 1/3 and 1/4 in
       cycles 8 to 10 by three controller lines, and the oc bench weighs each cycle's noise with
       the measured loop gain times the pump's share. Frozen-noise sigma is 0.10 to 0.14 mV on the
       extracted core (0.25 to 0.27 mV with the constant pump).
     - residual_offset row on residual_total_mv (clean-clone CI run of commit 7138d96);
       controller co-simulation test of the pump lines
   * - 15
     - At ff_hot 90% of the 26 mV common droop is the input pair's own junction leakage, and the
       margin of the drift row is only a 3.3% leakage difference, which the kit cannot mismatch.
     - major
     - Fixed. The stores were made 4 pF each and the pump's current path doubled with them; the
       steering switches stay small, since their drain junctions leak into the bodies. On the
       schematic at ff_hot the drift was then 0.174 mV and the common droop 14.4 mV, with the
       wells' junction stand-ins in place; a 10% leakage difference would add 0.23 mV. The stores
       are now 4.8 pF, which set the extracted loop gain in the plan's range.
     - hold bench at ff_hot, drift_mv and leak_difference_mv; hold_drift row, 0.18 mV on the
       extracted core (clean-clone CI run of commit 7138d96)
   * - 16
     - The done chain undershoots to -0.40 V (1.72 V gate-source) and the detector's stack node
       reaches 1.70 V, above the kit's 1.6 V terminal limit.
     - major
     - Fixed at the three corners. The done chain's first stage is half as long and loaded with
       3.6 fF, and four switches hold the detector's inner stack nodes while their rail device is
       off. Every core bench prints the largest terminal-pair voltage of any core transistor
       (argot.stress); on the extracted core it is 1.34, 1.25 and 1.48 V at tt, ss_cold and
       ff_hot through the refresh frame and trip search, and 1.35, 1.26 and 1.48 V through the
       hold (clean-clone CI run of commit 7138d96). At the crossing ss, 1.32 V, -40 C three
       stacked-gate nodes of the comparator reach 1.60 to 1.64 V on the schematic and 1.51 V on
       the extracted core. Not fixed outside the core: with every node of the macro read, the
       bootstrapped gate line sits 2.10 V above the VSS bodies of the cdac's VIN switches and the
       sample switch's cascode at ff_hot, past VGB_MAX and VDB_MAX (pending:
       sampling_switch_stress).
     - stress_cancellation and stress_hold rows of the project's configuration; the crossing by
       `make crossings` commands at commit 90d240e, outside CI; the whole macro by argot.stress on
       the converter deck at ff_hot cut to 5.5 us, commit 7138d96, outside CI
   * - 17
     - The oc bench's gain 1 - dt2/dt1 assumes settling at zero delay, and the noise bench's
       first-stage gain came from a 1 mV probe that a sample's offset swamps.
     - major
     - Fixed. The oc bench takes the loop gain from plus and minus 10 mV injections, so the
       sample's own offset cancels, and the first-stage gain from probes of plus and minus 20 mV.
       The noise row reads the same deck.
     - oc and noise benches in every mismatch sample (clean-clone CI run of commit 7138d96)
   * - 18
     - A converter run takes 28 minutes, because the XSPICE devices force trtol to 1.
     - major
     - Fixed in the bench. The converter deck sets xtrtol 3, after five full converter runs with
       trtol 1 and 3 gave the same 16 codes and power within 0.11% (tt with two mismatch samples,
       ss_cold and ff_hot; note on the truncation tolerance).
     - converter run time, 22 to 26 minutes a run in the clean-clone CI run of commit 35dcf54,
       whose signoff run of the project's configuration took 34 minutes; 55 minutes a run, with
       oc samples about twice as long, on the machine of the clean-clone CI run of commit 7138d96,
       whose sign-off took 1 hour 48 minutes (pending list: ci_run_time)
   * - 19
     - The d_cosim bit order was tested only with codes 1023 and 341 and the DAC lines only at the
       MSB trial, so swapping dout[3] and dout[1], or dac_p[3] and dac_p[1], passed.
     - major
     - Fixed. The test deck also converts 204, 240 and 768 and reads the DAC code after each of
       the ten trials.
     - controller co-simulation tests (tests/test_controller_cosim.py)
   * - 20
     - On unseen seeds 31 to 60 at ff_hot the static residual is 0.28 mV rms and 0.61 mV worst, and
       one sample's residual plus 3 sigma of frozen noise is 1.024 mV, over the 1 mV limit. The
       phase detector's input thresholds against slow edges set the residual.
     - blocker
     - Not fixed yet: a chopper ahead of the detector is the next step of the plan's work order.
     - residual_offset row, samples 1 to 30 at every corner; seeds 31 to 60 are not yet run in
       the project
   * - 21
     - At ff_hot, mismatch seeds 1 to 6 drift 0.31, 0.10, 0.37, 0.64, 0.12 and 0.30 mV through
       the hold, seed 4 over the 0.4 mV limit; one body rises while the other falls.
     - blocker
     - Not fixed yet: guarded precharge switches are the next step of the plan's work order. The
       locked hold_drift row takes the six samples and stands on the pending list.
     - hold_drift row, 6 samples at ff_hot, in the project's configuration (pending:
       hold_drift)
   * - 22
     - The sample switch's cascode and the cdac's VIN switches see 2.10 V to their VSS bodies at
       ff_hot, over the kit's 1.6 V, and no row reads the sampling switches or the cdac.
     - major
     - Not fixed yet: bodies off VSS and a stress row over the sampling switches and the cdac are
       the next step of the plan's work order.
     - pending: sampling_switch_stress; no row yet
   * - 23
     - The dac and cdac-weights decks load each top plate with a small PMOS and 20 fF instead of
       the comparator's input device and its extracted wire, 10 to 22 fF a side short.
     - major
     - Not fixed yet: loading both decks with the extracted core's input belongs to the next step.
     - not yet run
   * - 24
     - The model's block decks and the converter draw their own mismatch, so one seed is three
       different parts.
     - minor
     - Not fixed yet; belongs to the next step.
     - not yet run
   * - 25
     - The drawn charge pump is not mirrored; its extracted tail nets differ by 2.8 to 14%.
     - minor
     - Not fixed yet: mirroring the pump's tails and routing its step lines twice belongs to the
       next step.
     - not yet run
   * - 26
     - On a fresh clone `make test` fails without pytest and the flow's output, and `make convert`
       reruns the whole flow and two mismatch samples.
     - major
     - Fixed. One requirements file; `make test` and `make convert` set up the packages, the
       build and the flow's outputs, each only when out of date; `make convert` runs the nominal
       converter alone.
     - the README's two commands on a fresh clone with an empty HOME (README, Set-up)
   * - 27
     - One CI run costs about 310 core-minutes on idle cores and took 6746 s of its 7200 s limit.
     - blocker
     - Cut within the plan's CPU section: the planted cdac fault reruns one model run at tt; the
       noise row runs its own deck; the oc deck's probe and loop-gain runs and the quiet hold take
       longer steps, each after a recorded comparison; the model's block decks reuse an identical
       deck's log; raw files are deleted once read; the converter and modes decks step with xtrtol
       4 after five converter runs gave the same codes. Not adopted: a shorter trip search (over
       2 uV in 14 of 30 samples) and xtrtol 5 (the converter stopped at ss_cold). Whether one CI run
       is within 240 core-minutes is in the README's CPU table.
     - CPU table of the README, from the clean-clone CI run it names
   * - 28
     - The estimator crashes on a binary record, accepts an infinite noise, rejects a trailing
       blank line and exits 0 for an estimate and for a sign alone.
     - major
     - Fixed. A message with file and line and a non-zero status for every bad record and
       argument, trailing white space accepted, a result line, and distinct statuses for an
       estimate and a sign (estimator document). A test mode that steps the comparator's offset
       is later work.
     - estimator tests (tests/test_estimator.py)
   * - 29
     - Mutants of the stress pair loop, the converter's power sum and agreement, linearity's
       acceptance, the estimator's range and noise, and the model's N-side kT/C passed every
       test; the modes post typed in a residual bound from one run.
     - major
     - Fixed for the mutants: a known-answer test for each, in both orders where a worst is
       picked. The modes bound is not fixed: the modes run has no figure that sizes the residual,
       and a trip search on the whole macro is not built (pending: modes_residual_bound).
     - `make test`
   * - 30
     - 200 TM_SHORT frames hold 2387 valid decisions, not 2386; three notes judged stress against
       1.32 V instead of the kit's 1.6 V; two notes gave figures without their run; few comments
       were bare labels.
     - minor
     - Fixed. A counting bench, corrected notes with their runs, comments as labels.
     - counting bench in the controller tests; reading
   * - 31
     - The datasheet gave no source impedance for VINP and VINN; at tt a 5 kohm source gives 10 LSB
       of code error and 10 kohm 54 to 58 LSB.
     - minor
     - Fixed. Operating conditions give 50 ohm and the array's charge per conversion.
     - reading; converter bench at 50 ohm
