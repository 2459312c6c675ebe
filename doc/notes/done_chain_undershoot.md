# Undershoot in the done delay chain

The comparator's done delay was three inverters of 0.15/1 um with only the next gates as load. doneb falls in about 0.1 ns, both when the latch regenerates and when cal falls while the outputs are still low from the last cal evaluation. The gate-drain charge of the first long inverter then kicked late1 to -0.40 V at ff_hot, which put 1.72 V across the gate and source of XDL3 for about 1.4 ns in every refresh (1.70 V at ss, 1.32 V, -40 C), above the kit's 1.6 V for every sg13_lv terminal pair. Decisions in conversion kicked late1 to -0.27 V.

It is the failure of the charge pump's kick chain (Overshoot in the kick delay chain) again, and it has the same fix. The first inverter is now 0.15/0.5 um and drives a 1.5 by 1.5 um cap_cmim on late1. The shorter gate couples half the charge into about twice the capacitance, and the cap takes the delay the shorter gate gave up.

Figures from the oc bench's main frame on the schematic, without mismatch:

| Corner | late1 low, before | late1 low, after | done delay, before | done delay, after |
|---|---|---|---|---|
| tt | -0.34 V | -0.08 V | 1.18 ns | 1.13 ns |
| ss_cold | -0.29 V | -0.06 V | 1.28 ns | 1.38 ns |
| ff_hot | -0.40 V | -0.10 V | 1.20 ns | 1.09 ns |
| ss, 1.32 V, -40 C | -0.38 V | -0.09 V | 0.91 ns | 0.88 ns |

The done delay is taken from doneb falling to done rising in conversion.

The largest pair in the chain and the gates it drives is now 1.53 V, across XDL5 and the stop latch's XRA1 at ss, 1.32 V, -40 C, where done undershoots to -0.21 V as cal falls. At ff_hot it is 1.49 V.
