controller in d_cosim: reset, refresh frame, five conversions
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
* then codes 204, 240 and 768, each bit set a quarter period before its
* decision edge, from edge 43 on
vpattern pattern 0 pwl(0.000n 0 3770.818n 0 3770.918n {vdd} 3937.484n {vdd}
+ 3937.584n 0 4104.150n 0 4104.250n {vdd} 4270.816n {vdd} 4270.916n 0
+ 4770.814n 0 4770.914n {vdd} 5104.146n {vdd} 5104.246n 0 5604.144n 0
+ 5604.244n {vdd} 5770.810n {vdd} 5770.910n 0)
bdec dec 0 v = time < 2.3u ? {vdd} : time < 3.42u ? v(toggle) : v(pattern)

xctrl clk rst_n tm tm dec sample track
+ p9 p8 p7 p6 p5 p4 p3 p2 p1 p0
+ n9 n8 n7 n6 n5 n4 n3 n2 n1 n0
+ comp_en cal pre pump_full pump_half pump_third d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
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
save done sample track pre cal comp_en raw raw_valid pump_full pump_half pump_third
+ dout_code dac_p_code dac_n_code
tran 50p 6.5u
* port record for the power estimate, written to the working folder
eprvcd xctrl.d_clk xctrl.d_rst_n xctrl.d_tm_raw xctrl.d_tm_short xctrl.d_dec > controller.vcd
* dout changes with done, so it is read when done falls
meas tran code_first find v(dout_code) when v(done)=0.6 fall=1
meas tran code_second find v(dout_code) when v(done)=0.6 fall=2
meas tran code_third find v(dout_code) when v(done)=0.6 fall=3
meas tran code_fourth find v(dout_code) when v(done)=0.6 fall=4
meas tran code_fifth find v(dout_code) when v(done)=0.6 fall=5
meas tran done_first when v(done)=0.6 rise=1
meas tran done_second when v(done)=0.6 rise=2
meas tran done_area integ v(done) from=0 to=3.6u
let done_count = done_area/(1.2*83.333n)
print done_count
meas tran done_area_all integ v(done) from=0 to=6.5u
let done_count_all = done_area_all/(1.2*83.333n)
print done_count_all
meas tran pre_fall when v(pre)=0.6 fall=1
meas tran cal_rise when v(cal)=0.6 rise=1
meas tran cal_fall when v(cal)=0.6 fall=1
meas tran full_fall when v(pump_full)=0.6 fall=1
meas tran full_rise when v(pump_full)=0.6 rise=1 td=1u
meas tran half_fall when v(pump_half)=0.6 fall=1
meas tran half_rise when v(pump_half)=0.6 rise=1 td=1u
meas tran third_fall when v(pump_third)=0.6 fall=1
meas tran third_rise when v(pump_third)=0.6 rise=1 td=1u
meas tran reset_full find v(pump_full) at=100n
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
* trials of the third conversion, read where clk falls in cycles 2 to 11
meas tran trial0_dac_p find v(dac_p_code) at=3583.319n
meas tran trial0_dac_n find v(dac_n_code) at=3583.319n
meas tran trial1_dac_p find v(dac_p_code) at=3666.652n
meas tran trial1_dac_n find v(dac_n_code) at=3666.652n
meas tran trial2_dac_p find v(dac_p_code) at=3749.985n
meas tran trial2_dac_n find v(dac_n_code) at=3749.985n
meas tran trial3_dac_p find v(dac_p_code) at=3833.318n
meas tran trial3_dac_n find v(dac_n_code) at=3833.318n
meas tran trial4_dac_p find v(dac_p_code) at=3916.651n
meas tran trial4_dac_n find v(dac_n_code) at=3916.651n
meas tran trial5_dac_p find v(dac_p_code) at=3999.984n
meas tran trial5_dac_n find v(dac_n_code) at=3999.984n
meas tran trial6_dac_p find v(dac_p_code) at=4083.317n
meas tran trial6_dac_n find v(dac_n_code) at=4083.317n
meas tran trial7_dac_p find v(dac_p_code) at=4166.650n
meas tran trial7_dac_n find v(dac_n_code) at=4166.650n
meas tran trial8_dac_p find v(dac_p_code) at=4249.983n
meas tran trial8_dac_n find v(dac_n_code) at=4249.983n
meas tran trial9_dac_p find v(dac_p_code) at=4333.316n
meas tran trial9_dac_n find v(dac_n_code) at=4333.316n
.endc
.end
