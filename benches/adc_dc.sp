argot adc_dc: 16 dc conversions after a refresh frame
.include $ROOT/spice/argot.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/controller.spice

* point i is a code plus (7i mod 16 + 0.5)/16 lsb, so the fractions are shuffled
.param lsb=1.5625m
.param vd0={(40+0.03125-512)*lsb}
.param vd1={(103+0.46875-512)*lsb}
.param vd2={(166+0.90625-512)*lsb}
.param vd3={(229+0.34375-512)*lsb}
.param vd4={(292+0.78125-512)*lsb}
.param vd5={(355+0.21875-512)*lsb}
.param vd6={(418+0.65625-512)*lsb}
.param vd7={(481+0.09375-512)*lsb}
.param vd8={(543+0.53125-512)*lsb}
.param vd9={(606+0.96875-512)*lsb}
.param vd10={(669+0.40625-512)*lsb}
.param vd11={(732+0.84375-512)*lsb}
.param vd12={(795+0.28125-512)*lsb}
.param vd13={(858+0.71875-512)*lsb}
.param vd14={(921+0.15625-512)*lsb}
.param vd15={(984+0.59375-512)*lsb}

* supplies through 50 ohm
vsup vdd 0 {vdd}
vrp vrefp_src 0 {vrefp}
rrp vrefp_src vrefp 50
vrn vrefn_src 0 {vrefn}
rrn vrefn_src vrefn 50
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 50

* 12 MHz clock; reset released while clk is low, refresh frame from the third rising edge, 300 ns
vclk clk_src 0 pulse(0 {vdd} 50n 100p 100p 41.5667n 83.3333n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 100n 0 100.1n {vdd})
rrst rst_src rst_n 50
rraw tm_raw 0 50
rshort tm_short 0 50

* the input ramps through reset and refresh so the cancellation sees a moving input; dc steps
* then come mid-frame, after sampling
vinp vinp_src 0 pwl(0 0.4625 1.27u 0.7375 1.272u {0.6+vd0/2}
+ 1.8u {0.6+vd0/2} 1.802u {0.6+vd1/2}
+ 2.8u {0.6+vd1/2} 2.802u {0.6+vd2/2}
+ 3.8u {0.6+vd2/2} 3.802u {0.6+vd3/2}
+ 4.8u {0.6+vd3/2} 4.802u {0.6+vd4/2}
+ 5.8u {0.6+vd4/2} 5.802u {0.6+vd5/2}
+ 6.8u {0.6+vd5/2} 6.802u {0.6+vd6/2}
+ 7.8u {0.6+vd6/2} 7.802u {0.6+vd7/2}
+ 8.8u {0.6+vd7/2} 8.802u {0.6+vd8/2}
+ 9.8u {0.6+vd8/2} 9.802u {0.6+vd9/2}
+ 10.8u {0.6+vd9/2} 10.802u {0.6+vd10/2}
+ 11.8u {0.6+vd10/2} 11.802u {0.6+vd11/2}
+ 12.8u {0.6+vd11/2} 12.802u {0.6+vd12/2}
+ 13.8u {0.6+vd12/2} 13.802u {0.6+vd13/2}
+ 14.8u {0.6+vd13/2} 14.802u {0.6+vd14/2}
+ 15.8u {0.6+vd14/2} 15.802u {0.6+vd15/2})
rinp vinp_src vinp 50
vinn vinn_src 0 pwl(0 0.7375 1.27u 0.4625 1.272u {0.6-vd0/2}
+ 1.8u {0.6-vd0/2} 1.802u {0.6-vd1/2}
+ 2.8u {0.6-vd1/2} 2.802u {0.6-vd2/2}
+ 3.8u {0.6-vd2/2} 3.802u {0.6-vd3/2}
+ 4.8u {0.6-vd3/2} 4.802u {0.6-vd4/2}
+ 5.8u {0.6-vd4/2} 5.802u {0.6-vd5/2}
+ 6.8u {0.6-vd5/2} 6.802u {0.6-vd6/2}
+ 7.8u {0.6-vd6/2} 7.802u {0.6-vd7/2}
+ 8.8u {0.6-vd7/2} 8.802u {0.6-vd8/2}
+ 9.8u {0.6-vd8/2} 9.802u {0.6-vd9/2}
+ 10.8u {0.6-vd9/2} 10.802u {0.6-vd10/2}
+ 11.8u {0.6-vd10/2} 11.802u {0.6-vd11/2}
+ 12.8u {0.6-vd11/2} 12.802u {0.6-vd12/2}
+ 13.8u {0.6-vd12/2} 13.802u {0.6-vd13/2}
+ 14.8u {0.6-vd13/2} 14.802u {0.6-vd14/2}
+ 15.8u {0.6-vd14/2} 15.802u {0.6-vd15/2})
rinn vinn_src vinn 50

xargot vdd 0 vinp vinn vrefp vrefn vcm clk rst_n tm_raw tm_short
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done raw raw_valid argot

* one input and route each
cd9 dout9 0 5f
cd8 dout8 0 5f
cd7 dout7 0 5f
cd6 dout6 0 5f
cd5 dout5 0 5f
cd4 dout4 0 5f
cd3 dout3 0 5f
cd2 dout2 0 5f
cd1 dout1 0 5f
cd0 dout0 0 5f
cdone done 0 5f

* top plates float until the first controller edge, so the operating point needs a shunt;
* 1 Tohm draws at most 1.3 pA from any node, far below junction leakage
.options rshunt=1e12

.save v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.save v(vinp) v(vinn) v(vdd) v(vrefp) v(vrefn) v(vcm) i(vsup) i(vrp) i(vrn) i(vcm)
.tran 1n 17.45u 0 5n

.control
* the d_cosim device drops trtol to 1 for the whole circuit; 4 gave the same 16 codes and power
* within 0.1% as 3 and 1 in five full runs, while 5 and 7 stopped with timestep too small
set xtrtol=4
run

* power over 16 conversions
let p_vdd = -v(vdd)*i(vsup)
let p_vrefp = -v(vrefp)*i(vrp)
let p_vrefn = -v(vrefn)*i(vrn)
let p_vcm = -v(vcm)*i(vcm)
meas tran e_vdd avg p_vdd from=1.3u to=17.3u
meas tran e_vrefp avg p_vrefp from=1.3u to=17.3u
meas tran e_vrefn avg p_vrefn from=1.3u to=17.3u
meas tran e_vcm avg p_vcm from=1.3u to=17.3u
echo "vdd $&e_vdd" > adc_power.txt
echo "vrefp $&e_vrefp" >> adc_power.txt
echo "vrefn $&e_vrefn" >> adc_power.txt
echo "vcm $&e_vcm" >> adc_power.txt

* controller ports for OpenSTA
eprvcd xargot.xctrl.d_clk xargot.xctrl.d_rst_n xargot.xctrl.d_tm_raw xargot.xctrl.d_tm_short xargot.xctrl.d_dec > controller.vcd

* record for linearity fits
set wr_singlescale
set wr_vecnames
linearize v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vinp) v(vinn) v(vdd)
wrdata adc_record.txt v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vinp) v(vinn) v(vdd)
.endc
.end
