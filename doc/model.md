# Model of errors and noise

The model (argot/model.py) converts with conventional switching of the two binary-weighted arrays, bit by bit, from charge conservation on each top plate, and adds the comparator's static residual, its noise at each decision, the noise frozen into the bodies at each refresh, and kT/C. Every parameter comes from two block decks run at the same corner and mismatch sample as the model: the core's cancellation and noise deck (benches/oc_model.sp: the oc row's circuit, search and noise runs, saving only the nodes it reads) and the cdac weights deck (benches/cdac_weights.sp). The model bench runs both decks and then the model on a -1 dBFS sine; the adc_dc bench runs both decks after the converter deck and converts the same 16 DC inputs with the noise left out. Both benches take the same cells, so at a corner and sample that both run the decks are identical; the second to reach them reads the first one's logs, kept in build/deck_logs under a digest of the deck, its header and its cells, and runs no ngspice.

## Equations

After bottom-plate sampling each top plate is

    V_top = VCM + q + sum_i w_i (V_bottom,i - V_in) + n_kTC

over the groups 512 to 1 and the dummy, where w_i is the group's top-plate step over its bottom-plate step (so the top-plate parasitics are inside it) and q the sampling error of that side. A P group sits on VREFP when its bit is 1 and the N group on the other reference; the P dummy sits on VREFN and the N dummy on VREFP. Bit k is set, and kept where

    V_top,N - V_top,P + n_comparator > V_trip + e_frozen

since the comparator's inp is the N-side top plate. The code is dout, offset binary. With cycle gains g_k = G s_k over the six cancellation cycles (s = 1, 1, 1, 1/2, 1/3, 1/4 from the stepped pump), a raw offset converges to

    V_raw prod_k (1 - g_k)

and the error frozen at a refresh has the sigma

    sigma_frozen = sigma_n sqrt(sum_k (g_k prod_{j>k} (1 - g_j))^2)

which is sigma_n sqrt(G/(2-G)) for a constant pump over many cycles. A new frozen error is drawn every 200 conversions. kT/C is sqrt(kT/C_top) on each side.

## Parameters

| Parameter | Deck | Figure |
|---|---|---|
| comparator noise sigma_n, input-referred rms | oc | noise_mv (.noise estimate) |
| static residual V_trip, signed | oc | trip_mv (trip point after six cycles) |
| loop gain G | oc | gain (two injections of 10 mV, either sign) |
| raw offset V_raw | oc | raw_offset_mv (first delay over the delay per volt of the two injections) |
| weights w_i, each side | cdac | weight_p_512 to weight_n_dummy (top-plate step of each group alone, floating top plate, less half the slot's drift) |
| sampling error q, each side | cdac | top_p_hold and top_n_hold against charge conservation at code 511, VIN 0.6 V |
| top-plate capacitance C_top, each side | cdac | ctop_p_ff and ctop_n_ff (impedance at 1 MHz in the hold) |

The sine is coherent on the conversion count (251 cycles in 8192 conversions), as from a source locked to DONE; the refresh frames are not in the record. SNDR is the signal bin over every other bin but DC, with no window. The model bench prints sndr_db with the parameters above (noise_mv, loop_gain, residual_mv, converged_mv, frozen_sigma_mv, attenuation, msb_error_lsb, injection_mv, ktc_uv), and writes the spectrum in dBFS to model_spectrum.txt in its run folder.

## Limits of the model

Transient devices are silent in ngspice, so noise enters only through the model. The comparator's decision is ideal apart from its trip point and noise; its speed, metastability and memory are not modelled, nor the DAC's settling, reference droop, the top plates' leakage through a conversion, or a sampling error that depends on the input. The cdac deck loads each top plate with the estimate of the dac bench (20 fF and a 4 um PMOS gate), not the core itself. With a seed, the cdac deck and the oc deck each draw their own mismatch, and a converter run draws another: the model of a mismatch sample is of the same statistics as that sample's converter, not of the same devices.
