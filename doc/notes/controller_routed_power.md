# Controller power after routing

On the routed netlist with its SPEF the controller drew 29.7 uW on the adc_dc record at tt, where the synthesised netlist had drawn 18.1 uW on the same record, against its 20 uW budget.

The stock flow builds a clock tree of at least three buffers on every clock net, even one with three sinks, and it chose sg13g2_buf_4: 24 buffers for 45 flip-flops and five gates, seven of them on the ungated clock. The tree drew 8.5 uW, the placement and port buffers 1.6 uW, and the wires' capacitance about 2.3 uW.

The tree is now built from sg13g2_buf_1 (CTS_BUF_LIST), which brought the record to 26.1 uW with both corners' slack still positive. The rest of the gap lies in the flip-flops (11.9 uW) and the logic (6.3 uW), so the budget is still missed and the row stays on the pending list.
