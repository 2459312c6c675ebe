* argot: 10-bit 1 MS/s differential SAR ADC macro

.subckt argot vdd vss vinp vinn vrefp vrefn vcm clk rst_n tm_raw tm_short
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done raw raw_valid

* controller in d_cosim, digital outputs bridged to full-swing nets
xctrl clk_buf rst_n tm_raw tm_short dec
+ sample_d track_d
+ dac_p9_d dac_p8_d dac_p7_d dac_p6_d dac_p5_d dac_p4_d dac_p3_d dac_p2_d dac_p1_d dac_p0_d
+ dac_n9_d dac_n8_d dac_n7_d dac_n6_d dac_n5_d dac_n4_d dac_n3_d dac_n2_d dac_n1_d dac_n0_d
+ comp_en_d cal_d pre_d
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done raw raw_valid
+ vdd vss controller

* clock input buffer
xclk_in clk clk_buf vdd vss port_buffer

* port buffers
xb_sample sample_d sample vdd vss port_buffer
xb_track track_d track vdd vss port_buffer
xb_cal cal_d cal vdd vss port_buffer
xb_pre pre_d pre vdd vss port_buffer
xb_p9 dac_p9_d p9 vdd vss port_buffer
xb_p8 dac_p8_d p8 vdd vss port_buffer
xb_p7 dac_p7_d p7 vdd vss port_buffer
xb_p6 dac_p6_d p6 vdd vss port_buffer
xb_p5 dac_p5_d p5 vdd vss port_buffer
xb_p4 dac_p4_d p4 vdd vss port_buffer
xb_p3 dac_p3_d p3 vdd vss port_buffer
xb_p2 dac_p2_d p2 vdd vss port_buffer
xb_p1 dac_p1_d p1 vdd vss port_buffer
xb_p0 dac_p0_d p0 vdd vss port_buffer
xb_n9 dac_n9_d n9 vdd vss port_buffer
xb_n8 dac_n8_d n8 vdd vss port_buffer
xb_n7 dac_n7_d n7 vdd vss port_buffer
xb_n6 dac_n6_d n6 vdd vss port_buffer
xb_n5 dac_n5_d n5 vdd vss port_buffer
xb_n4 dac_n4_d n4 vdd vss port_buffer
xb_n3 dac_n3_d n3 vdd vss port_buffer
xb_n2 dac_n2_d n2 vdd vss port_buffer
xb_n1 dac_n1_d n1 vdd vss port_buffer
xb_n0 dac_n0_d n0 vdd vss port_buffer

* comparator clock: eval = comp_en and not clk
* comp_en moves only just after a rising clk edge, while clk is high, so eval cannot glitch
xgate clk_buf comp_en_d eval vdd vss clock_gate

* sampling front end, one side each
xss_p vinp sample gate_p vdd vss sample_switch
xss_n vinn sample gate_n vdd vss sample_switch
xdac_p top_p vinp gate_p sample track p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 vss vcm vrefp vrefn vdd vss cdac
xdac_n top_n vinn gate_n sample track n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 vdd vcm vrefp vrefn vdd vss cdac

* comparator and cancellation loop
* inp is the N-side top plate, so dec = 1 when the input lies above the trial level
xcore top_n top_p vcm eval cal pre dec vdd vss core
.ends argot

.subckt port_buffer in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn1 mid in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* second stage drives up to two block inputs and the route
xp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* estimated route to the block, about 100 um of Metal2
cwire out vss 10f
.ends port_buffer

.subckt clock_gate clk enable eval vdd vss
xpe enable_b enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xne enable_b enable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* eval_raw = nor(clk, enable_b); series pmos doubled for equal edges
xpa norb clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xpb eval_raw enable_b norb vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xna eval_raw clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnb eval_raw enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xout eval_raw eval vdd vss port_buffer
.ends clock_gate
