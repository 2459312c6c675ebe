.subckt argot vdd vss vinp vinn vrefp vrefn vcm clk rst_n tm_raw tm_short
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done raw raw_valid

* controller in d_cosim
xctrl clk_buf rst_n tm_raw tm_short dec
+ sample_d track_d
+ dac_p9_d dac_p8_d dac_p7_d dac_p6_d dac_p5_d dac_p4_d dac_p3_d dac_p2_d dac_p1_d dac_p0_d
+ dac_n9_d dac_n8_d dac_n7_d dac_n6_d dac_n5_d dac_n4_d dac_n3_d dac_n2_d dac_n1_d dac_n0_d
+ comp_en_d cal_d pre_d pump_full_d pump_half_d pump_third_d
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done raw raw_valid
+ vdd vss controller

* clock input buffer
xclk_in clk clk_buf vdd vss port_buffer

* port buffers; none on the bit lines, each cdac group has its own inverter
xb_sample sample_d sample vdd vss port_buffer
xb_track track_d track vdd vss port_buffer
xb_cal cal_d cal vdd vss port_buffer
xb_pre pre_d pre vdd vss port_buffer
xb_pump_full pump_full_d pump_full vdd vss port_buffer
xb_pump_half pump_half_d pump_half vdd vss port_buffer
xb_pump_third pump_third_d pump_third vdd vss port_buffer

* eval = comp_en and not clk, glitch free: comp_en moves just after a rising clk edge
xgate clk_buf comp_en_d eval vdd vss clock_gate

* sampling front end
xss_p vinp sample gate_p vdd vss sample_switch
xss_n vinn sample gate_n vdd vss sample_switch
xdac_p top_p vinp gate_p sample track
+ dac_p9_d dac_p8_d dac_p7_d dac_p6_d dac_p5_d dac_p4_d dac_p3_d dac_p2_d dac_p1_d dac_p0_d vss vcm vrefp vrefn vdd vss cdac
xdac_n top_n vinn gate_n sample track
+ dac_n9_d dac_n8_d dac_n7_d dac_n6_d dac_n5_d dac_n4_d dac_n3_d dac_n2_d dac_n1_d dac_n0_d vdd vcm vrefp vrefn vdd vss cdac

* comparator and cancellation loop
* inp is the N-side top plate, so dec = 1 when the input lies above the trial level
xcore top_n top_p vcm eval cal pre pump_full pump_half pump_third dec bp bn vdd vss core
* each body's well junction, as ddnwpsub of the drawn 7.64 x 3.78 um well; the kit has no
* plain n-well diode
xwell_p bp vss ddnwpsub w=7.64u l=3.78u
xwell_n bn vss ddnwpsub w=7.64u l=3.78u
.ends argot

.subckt port_buffer in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn1 mid in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* sized for two block inputs and the route
xp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* about 100 um of Metal2
cwire out vss 10f
.ends port_buffer

.subckt clock_gate clk enable eval vdd vss
xpe enable_b enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xne enable_b enable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* nor(clk, enable_b), series pmos doubled for equal edges
xpa norb clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xpb eval_raw enable_b norb vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xna eval_raw clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnb eval_raw enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xout eval_raw eval vdd vss port_buffer
.ends clock_gate
