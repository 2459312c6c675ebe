controller in d_cosim: reset, refresh frame, two conversions
.include $ROOT/spice/controller.spice

.param vdd=1.2
.param period=83.333n

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
vrst rst_n 0 pwl(0 0 150n 0 150.1n {vdd})
vtm tm 0 0

* dec held high in the first conversion, then toggled a quarter period
* before each rising edge, high at even edges
vtoggle toggle 0 pulse(0 {vdd} {period/4} 100p 100p {period-100p} {2*period})
bdec dec 0 v = time < 2.3u ? {vdd} : v(toggle)

xctrl clk rst_n tm tm dec sample track
+ p9 p8 p7 p6 p5 p4 p3 p2 p1 p0
+ n9 n8 n7 n6 n5 n4 n3 n2 n1 n0
+ comp_en cal pre d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ done raw raw_valid vdd vss controller

* codes as voltages, bench only
bdout dout_code 0 v = (512*v(d9)+256*v(d8)+128*v(d7)+64*v(d6)+32*v(d5)
+ +16*v(d4)+8*v(d3)+4*v(d2)+2*v(d1)+v(d0))/{vdd}
bdac_p dac_p_code 0 v = (512*v(p9)+256*v(p8)+128*v(p7)+64*v(p6)+32*v(p5)
+ +16*v(p4)+8*v(p3)+4*v(p2)+2*v(p1)+v(p0))/{vdd}
bdac_n dac_n_code 0 v = (512*v(n9)+256*v(n8)+128*v(n7)+64*v(n6)+32*v(n5)
+ +16*v(n4)+8*v(n3)+4*v(n2)+2*v(n1)+v(n0))/{vdd}

.control
set num_threads=1
save done sample track pre cal comp_en raw raw_valid
+ dout_code dac_p_code dac_n_code
tran 50p 3.6u
* port record for the power estimate, written to the working folder
eprvcd xctrl.d_clk xctrl.d_rst_n xctrl.d_tm_raw xctrl.d_tm_short xctrl.d_dec > controller.vcd
* dout changes with done, so it is read when done falls
meas tran code_first find v(dout_code) when v(done)=0.6 fall=1
meas tran code_second find v(dout_code) when v(done)=0.6 fall=2
meas tran done_first when v(done)=0.6 rise=1
meas tran done_second when v(done)=0.6 rise=2
meas tran done_area integ v(done) from=0 to=3.6u
let done_count = done_area/(1.2*83.333n)
print done_count
meas tran pre_fall when v(pre)=0.6 fall=1
meas tran cal_rise when v(cal)=0.6 rise=1
meas tran cal_fall when v(cal)=0.6 fall=1
meas tran comp_en_rise when v(comp_en)=0.6 rise=1
meas tran comp_en_fall when v(comp_en)=0.6 fall=1
meas tran comp_en_second when v(comp_en)=0.6 rise=2
meas tran sample_rise when v(sample)=0.6 rise=1
meas tran sample_fall when v(sample)=0.6 fall=1
meas tran track_fall when v(track)=0.6 fall=1
meas tran track_rise when v(track)=0.6 rise=2
meas tran raw_max max v(raw)
meas tran raw_valid_max max v(raw_valid)
meas tran reset_dac_p find v(dac_p_code) at=100n
meas tran reset_pre find v(pre) at=100n
meas tran reset_track find v(track) at=100n
meas tran refresh_dac_p find v(dac_p_code) at=1u
meas tran refresh_dac_n find v(dac_n_code) at=1u
meas tran msb_dac_p find v(dac_p_code) at=1.6u
meas tran msb_dac_n find v(dac_n_code) at=1.6u
.endc
.end
