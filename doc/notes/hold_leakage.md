# Hold drift at the fast corner

The precharge switches' gate (boost) is driven above VDD while they are off, and the comparator's first stage cuts its own tail once the latch has decided. With both, the hold drift at ff_hot was 0.31 mV in either stopped state on the schematic core with no mismatch (hold bench, commit d3b684e), against the specification's 0.4 mV.

## Failure

The hold testbench cancels a 15 mV injected offset, which leaves the bodies about 92 mV apart, and measures the trip point before and after 200 us. The first cut drifted 0.74 mV with the comparator stopped in reset and 2.66 mV with it stopped after evaluation at ff_hot (1.32 V, 105 C).

Two leakage paths were differential. The precharge switches, two PMOS of 0.3/0.5 um in series for each body with their gate at VDD, carried about 150 pA of the difference with the bodies 150 mV apart, because only the lowered body has a voltage across its switch. In the evaluated state the input pair's sources sat at VDD, so the source junction of the device on the lowered body was forward biased and added about 140 pA. The budget is 40 pA.

## Precharge gate boost

The four precharge PMOS share one gate node, boost. It is grounded during pre through a cascode. When pre falls, an NMOS follower (BU) lifts it to about a threshold below VDD, and a few ns later CB, kicked by a NOR of pre and its delayed copy, takes it above VDD. CL sets the kick with CB and holds the node against a few pA of junction leakage. The kick falls with the rising edge of pre, before the cascode grounds boost, so boost never goes more than 13 mV below ground.

| Corner | boost after the kick | boost above VDD |
|---|---|---|
| ss_cold | 1.12 V | 0.04 V |
| tt | 1.36 V | 0.16 V |
| ff_hot | 1.59 V | 0.27 V |

At ff_hot boost falls by about 40 mV over the 200 us hold, so it stays about 0.22 V above VDD. One 0.3/0.5 um switch with 0.15 V across it leaks 300 pA at zero gate voltage and 1.9 pA with its gate 0.3 V above VDD. Every NMOS on boost has its gate at VCM while boost is lifted, for the reason in the note on the boost's NMOS leakage.

No gate or channel pair of the new devices exceeds the 1.32 V supply in steady state at ff_hot, and none comes near the kit's 1.6 V rating. The largest transient peaks, from 0.1 ns edges on pre, are 1.38 V from the cascode's source node to VDD, 1.37 V across the cascode's gate and source, and 1.37 V across the kick delay's second inverter. The existing precharge inverter reaches 1.35 V in the same run. The drain junctions of BU and the cascode to the substrate are reverse biased by boost itself, 1.60 V at ff_hot and 1.36 V at tt.

## First-stage stop

With the latch closed (cal low), either second-stage output falling sets a stop latch after a delay of about 1.2 ns, three slow inverters. The stop drives rst, the NAND of eval and the latch's clear output, which turns the tail off and grounds the first-stage outputs as in reset. The SR latch keeps the decision until the next evaluation. The stop latch is cleared while eval is low. The input pair's sources then settle near 0.37 V at ff_hot, well below the bodies, so the evaluated state holds exactly like the reset state. During cal the stop does not act (see the note on the stop during cancellation).

## Results

Hold bench on the schematic core with no mismatch, commit d3b684e.


| Corner | State | Drift | Split change | Common droop |
|---|---|---|---|---|
| ff_hot | reset | 0.312 mV | 2.72 mV | 26.0 mV |
| ff_hot | evaluated | 0.312 mV | 2.72 mV | 26.0 mV |
| tt | reset | 0.0077 mV | 0.05 mV | 0.28 mV |
| tt | evaluated | 0.0077 mV | 0.05 mV | 0.28 mV |

Each corner's run (both states) takes about 2.7 minutes on one thread. The two states agree to every printed digit, since a stopped evaluation leaves the first stage exactly as in reset.

The split change at ff_hot is a leakage difference of about 27 pA. Most of it is the junction leakage of the input pair itself, about 0.21 nA from each body, which grows by about 0.2 pA per mV of reverse bias, so the higher body loses more. The pump's steering drains add about 5 pA. The margin to 0.4 mV is about 22%.

That margin holds only with no mismatch. On the extracted core at ff_hot with fixed-seed mismatch, seed 4 drifts 0.64 mV (design review of the drawn core, the model, the tester and the flow, commit 0c7e602), and the hold row now runs six samples; the row stands on the pending list.
