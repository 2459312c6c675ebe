argot modes: TM_SHORT decisions with TM_RAW from reset, then TM_RAW released
.include $ROOT/spice/argot.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/controller.spice

* supplies through 50 ohm
vsup vdd 0 {vdd}
vrp vrefp_src 0 {vrefp}
rrp vrefp_src vrefp 50
vrn vrefn_src 0 {vrefn}
rrn vrefn_src vrefn 50
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 50

* 12 MHz clock; reset released while clk is low, frame f starts at 0.3 + f us
vclk clk_src 0 pulse(0 {vdd} 50n 100p 100p 41.5667n 83.3333n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 100n 0 100.1n {vdd})
rrst rst_src rst_n 50
* TM_RAW released in cycle 6 of frame 1: frame 0 only precharges, frame 1 shows the raw
* offset, frame 2 cancels and frame 3 shows the cancelled offset
vshort short_src 0 {vdd}
rshort short_src tm_short 50
vraw raw_src 0 pwl(0 {vdd} 1.8u {vdd} 1.8001u 0)
rraw raw_src tm_raw 50

* inputs at mid scale; sampling switches stay off in short frames
vinp vinp_src 0 0.6
rinp vinp_src vinp 50
vinn vinn_src 0 0.6
rinn vinn_src vinn 50

xargot vdd 0 vinp vinn vrefp vrefn vcm clk rst_n tm_raw tm_short
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done raw raw_valid argot

* one input and route each
craw raw 0 5f
craw_valid raw_valid 0 5f

* top plates float until the first controller edge, so the operating point needs a shunt;
* 1 Tohm draws at most 1.3 pA from any node, far below junction leakage
.options rshunt=1e12

.save v(clk) v(rst_n) v(tm_raw) v(tm_short) v(raw) v(raw_valid) v(vdd)
.save v(xargot.bp) v(xargot.bn) v(xargot.pre) v(xargot.cal)
* runs to the falling edge in cycle 0 of frame 4, which shows cycle 11's decision
.tran 1n 4.35u 0 5n

.control
* the d_cosim device drops trtol to 1 for the whole circuit; as in the converter bench
set xtrtol=4
run
set wr_singlescale
set wr_vecnames
linearize v(clk) v(rst_n) v(tm_raw) v(tm_short) v(raw) v(raw_valid) v(vdd) v(xargot.bp) v(xargot.bn) v(xargot.pre) v(xargot.cal)
wrdata modes_record.txt v(clk) v(rst_n) v(tm_raw) v(tm_short) v(raw) v(raw_valid) v(vdd) v(xargot.bp) v(xargot.bn) v(xargot.pre) v(xargot.cal)
.endc
.end
