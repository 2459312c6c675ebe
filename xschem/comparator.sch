v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=bp}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=bn}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=eval}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=cal}
C {opin.sym} -400 -60 0 0 {name=p7 lab=outp}
C {opin.sym} -400 -20 0 0 {name=p8 lab=outn}
C {opin.sym} -400 20 0 0 {name=p9 lab=dec}
C {iopin.sym} -400 60 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 100 0 0 {name=p11 lab=vss}
T {clock inverter, clears the stop latch} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=IE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=evalb}
C {lab_pin.sym} -20 240 0 0 {name=l2 sig_type=std_logic lab=eval}
C {lab_pin.sym} 20 210 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 240 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {minimum length, twice the nmos width for equal edges} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=IE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 0 {name=l5 sig_type=std_logic lab=evalb}
C {lab_pin.sym} 500 240 0 0 {name=l6 sig_type=std_logic lab=eval}
C {lab_pin.sym} 540 270 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 240 0 0 {name=l8 sig_type=std_logic lab=vss}
T {minimum length} 580 280 0 0 0.2 0.2 {}
T {first stage} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=TAIL l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 420 0 0 {name=l10 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 390 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 420 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {long and narrow: limits the tail to about 5 uA for gain and noise} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 420 0 0 {name=IN1 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l13 sig_type=std_logic lab=xp}
C {lab_pin.sym} 500 420 0 0 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 540 390 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 420 0 0 {name=l16 sig_type=std_logic lab=bp}
T {4 um2 keeps the raw offset sigma near 2 mV} 580 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 420 0 0 {name=IN2 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 0 {name=l17 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1020 420 0 0 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1060 390 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 420 0 0 {name=l20 sig_type=std_logic lab=bn}
T {own n-well, body on bn} 1100 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=RS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l21 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 580 0 0 {name=l22 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 610 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 580 0 0 {name=l24 sig_type=std_logic lab=vss}
T {reset only, kept small to load xp little} 60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 580 0 0 {name=RS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 550 0 0 {name=l25 sig_type=std_logic lab=xn}
C {lab_pin.sym} 500 580 0 0 {name=l26 sig_type=std_logic lab=rst}
C {lab_pin.sym} 540 610 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 580 0 0 {name=l28 sig_type=std_logic lab=vss}
T {reset only} 580 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 580 0 0 {name=CX1 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 550 0 0 {name=l29 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1040 610 0 0 {name=l30 sig_type=std_logic lab=vss}
T {integration cap, 20 fF: sets gain, delay gain for the loop, and noise} 1100 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 740 0 0 {name=CX2 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {lab_pin.sym} 0 710 0 0 {name=l31 sig_type=std_logic lab=xn}
C {lab_pin.sym} 0 770 0 0 {name=l32 sig_type=std_logic lab=vss}
T {integration cap} 60 780 0 0 0.2 0.2 {}
T {second stage, outp driven by xp} 0 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=PR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 0 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 920 0 0 {name=l34 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 890 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 920 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {reset pull-up, off once xp rises} 60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 920 0 0 {name=PR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 950 0 0 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 920 0 0 {name=l38 sig_type=std_logic lab=xn}
C {lab_pin.sym} 540 890 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 920 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {reset pull-up} 580 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 920 0 0 {name=NI1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 890 0 0 {name=l41 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1020 920 0 0 {name=l42 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1060 950 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 920 0 0 {name=l44 sig_type=std_logic lab=vss}
T {input device, 0.5 um2 for matching; inside the loop during cal} 1100 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=NI2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 0 {name=l45 sig_type=std_logic lab=sn}
C {lab_pin.sym} -20 1080 0 0 {name=l46 sig_type=std_logic lab=xn}
C {lab_pin.sym} 20 1110 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1080 0 0 {name=l48 sig_type=std_logic lab=vss}
T {input device} 60 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1080 0 0 {name=NL1 l=0.6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1050 0 0 {name=l49 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 1080 0 0 {name=l50 sig_type=std_logic lab=outn}
C {lab_pin.sym} 540 1110 0 0 {name=l51 sig_type=std_logic lab=sp}
C {lab_pin.sym} 540 1080 0 0 {name=l52 sig_type=std_logic lab=vss}
T {latch nmos, outside the loop: 1.2 um2 halves its 7 mV threshold sigma, which set most of the latch's residual} 580 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1080 0 0 {name=NL2 l=0.6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1050 0 0 {name=l53 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 1080 0 0 {name=l54 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1060 1110 0 0 {name=l55 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1060 1080 0 0 {name=l56 sig_type=std_logic lab=vss}
T {latch nmos, 1.2 um2} 1100 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1240 0 0 {name=NB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1210 0 0 {name=l57 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 1240 0 0 {name=l58 sig_type=std_logic lab=cal}
C {lab_pin.sym} 20 1270 0 0 {name=l59 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 1240 0 0 {name=l60 sig_type=std_logic lab=vss}
T {shorts the latch nmos during cal; twice as wide, so the latch nmos carries less of the cal current} 60 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1240 0 0 {name=NB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1210 0 0 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 1240 0 0 {name=l62 sig_type=std_logic lab=cal}
C {lab_pin.sym} 540 1270 0 0 {name=l63 sig_type=std_logic lab=sn}
C {lab_pin.sym} 540 1240 0 0 {name=l64 sig_type=std_logic lab=vss}
T {shorts the latch nmos during cal, twice as wide} 580 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1240 0 0 {name=PL1 l=0.6u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 0 {name=l65 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1020 1240 0 0 {name=l66 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1060 1210 0 0 {name=l67 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1060 1240 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {latch pmos, outside the loop: 0.72 um2 for matching, same w/l} 1100 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=PL2 l=0.6u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l69 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 1400 0 0 {name=l70 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 1370 0 0 {name=l71 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 1400 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {latch pmos, 0.72 um2} 60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1400 0 0 {name=PS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1430 0 0 {name=l73 sig_type=std_logic lab=cp}
C {lab_pin.sym} 500 1400 0 0 {name=l74 sig_type=std_logic lab=cal}
C {lab_pin.sym} 540 1370 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1400 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {opens the latch pmos during cal} 580 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1400 0 0 {name=PS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1430 0 0 {name=l77 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1020 1400 0 0 {name=l78 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1060 1370 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1400 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {opens the latch pmos during cal} 1100 1440 0 0 0.2 0.2 {}
T {latch input buffers: the latch state must not load outp and outn, or decisions stick} 0 1620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1740 0 0 {name=G1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l81 sig_type=std_logic lab=rn}
C {lab_pin.sym} -20 1740 0 0 {name=l82 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 1710 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1740 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {minimum, equal load on both outputs} 60 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1740 0 0 {name=G2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1710 0 0 {name=l85 sig_type=std_logic lab=rn}
C {lab_pin.sym} 500 1740 0 0 {name=l86 sig_type=std_logic lab=outn}
C {lab_pin.sym} 540 1770 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1740 0 0 {name=l88 sig_type=std_logic lab=vss}
T {minimum} 580 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1740 0 0 {name=G3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 0 {name=l89 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1020 1740 0 0 {name=l90 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1060 1710 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1740 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {minimum, equal load on both outputs} 1100 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=G4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l93 sig_type=std_logic lab=rp}
C {lab_pin.sym} -20 1900 0 0 {name=l94 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 1930 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1900 0 0 {name=l96 sig_type=std_logic lab=vss}
T {minimum} 60 1940 0 0 0.2 0.2 {}
T {sr latch, set when outn falls} 0 1960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=A1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l97 sig_type=std_logic lab=q1}
C {lab_pin.sym} -20 2080 0 0 {name=l98 sig_type=std_logic lab=rp}
C {lab_pin.sym} 20 2050 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2080 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {stacked nor} 60 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2080 0 0 {name=A2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2110 0 0 {name=l101 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 2080 0 0 {name=l102 sig_type=std_logic lab=qb}
C {lab_pin.sym} 540 2050 0 0 {name=l103 sig_type=std_logic lab=q1}
C {lab_pin.sym} 540 2080 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {stacked nor} 580 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2080 0 0 {name=A3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2050 0 0 {name=l105 sig_type=std_logic lab=q}
C {lab_pin.sym} 1020 2080 0 0 {name=l106 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1060 2110 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2080 0 0 {name=l108 sig_type=std_logic lab=vss}
T {minimum nor} 1100 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=A4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2210 0 0 {name=l109 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 2240 0 0 {name=l110 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 2270 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2240 0 0 {name=l112 sig_type=std_logic lab=vss}
T {minimum nor} 60 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2240 0 0 {name=B1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2270 0 0 {name=l113 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 500 2240 0 0 {name=l114 sig_type=std_logic lab=rn}
C {lab_pin.sym} 540 2210 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2240 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {stacked nor} 580 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2240 0 0 {name=B2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2270 0 0 {name=l117 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1020 2240 0 0 {name=l118 sig_type=std_logic lab=q}
C {lab_pin.sym} 1060 2210 0 0 {name=l119 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1060 2240 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {stacked nor} 1100 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=B3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l121 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 2400 0 0 {name=l122 sig_type=std_logic lab=rn}
C {lab_pin.sym} 20 2430 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l124 sig_type=std_logic lab=vss}
T {minimum nor} 60 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2400 0 0 {name=B4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l125 sig_type=std_logic lab=qb}
C {lab_pin.sym} 500 2400 0 0 {name=l126 sig_type=std_logic lab=q}
C {lab_pin.sym} 540 2430 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2400 0 0 {name=l128 sig_type=std_logic lab=vss}
T {minimum nor} 580 2440 0 0 0.2 0.2 {}
T {output buffer} 0 2460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2580 0 0 {name=O1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 0 {name=l129 sig_type=std_logic lab=dec}
C {lab_pin.sym} -20 2580 0 0 {name=l130 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 2550 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2580 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {drives the controller's input buffer} 60 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2580 0 0 {name=O2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2550 0 0 {name=l133 sig_type=std_logic lab=dec}
C {lab_pin.sym} 500 2580 0 0 {name=l134 sig_type=std_logic lab=qb}
C {lab_pin.sym} 540 2610 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2580 0 0 {name=l136 sig_type=std_logic lab=vss}
T {drives the controller's input buffer} 580 2620 0 0 0.2 0.2 {}
T {first-stage stop: once decided, the tail is cut and the first stage reset until eval falls} 0 2820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2940 0 0 {name=CI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l145 sig_type=std_logic lab=calb}
C {lab_pin.sym} -20 2940 0 0 {name=l146 sig_type=std_logic lab=cal}
C {lab_pin.sym} 20 2910 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2940 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {minimum} 60 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2940 0 0 {name=CI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2910 0 0 {name=l149 sig_type=std_logic lab=calb}
C {lab_pin.sym} 500 2940 0 0 {name=l150 sig_type=std_logic lab=cal}
C {lab_pin.sym} 540 2970 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2940 0 0 {name=l152 sig_type=std_logic lab=vss}
T {minimum} 580 2980 0 0 0.2 0.2 {}
T {decided: either output fell with the latch closed; never during cal, where the detector must keep its state until eval falls} 0 2980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3100 0 0 {name=DN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3070 0 0 {name=l161 sig_type=std_logic lab=doneb}
C {lab_pin.sym} 1020 3100 0 0 {name=l162 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1060 3130 0 0 {name=l163 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 1060 3100 0 0 {name=l164 sig_type=std_logic lab=vss}
T {minimum} 1100 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3260 0 0 {name=DN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3230 0 0 {name=l165 sig_type=std_logic lab=dn2}
C {lab_pin.sym} -20 3260 0 0 {name=l166 sig_type=std_logic lab=rp}
C {lab_pin.sym} 20 3290 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3260 0 0 {name=l168 sig_type=std_logic lab=vss}
T {minimum} 60 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3260 0 0 {name=DN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3230 0 0 {name=l169 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 500 3260 0 0 {name=l170 sig_type=std_logic lab=rn}
C {lab_pin.sym} 540 3290 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3260 0 0 {name=l172 sig_type=std_logic lab=vss}
T {minimum} 580 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3420 0 0 {name=DP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3450 0 0 {name=l181 sig_type=std_logic lab=doneb}
C {lab_pin.sym} 500 3420 0 0 {name=l182 sig_type=std_logic lab=calb}
C {lab_pin.sym} 540 3390 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 3420 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {minimum} 580 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3420 0 0 {name=DP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3450 0 0 {name=l185 sig_type=std_logic lab=dp2}
C {lab_pin.sym} 1020 3420 0 0 {name=l186 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1060 3390 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 3420 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {minimum} 1100 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3580 0 0 {name=DP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l189 sig_type=std_logic lab=doneb}
C {lab_pin.sym} -20 3580 0 0 {name=l190 sig_type=std_logic lab=rn}
C {lab_pin.sym} 20 3550 0 0 {name=l191 sig_type=std_logic lab=dp2}
C {lab_pin.sym} 20 3580 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {minimum} 60 3620 0 0 0.2 0.2 {}
T {delay, so the latch settles before the outputs reset} 0 3620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3740 0 0 {name=DL1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3770 0 0 {name=l193 sig_type=std_logic lab=late1}
C {lab_pin.sym} -20 3740 0 0 {name=l194 sig_type=std_logic lab=doneb}
C {lab_pin.sym} 20 3710 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3740 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {half length with CD1: same delay, less gate-drain charge} 60 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3740 0 0 {name=DL2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3710 0 0 {name=l197 sig_type=std_logic lab=late1}
C {lab_pin.sym} 500 3740 0 0 {name=l198 sig_type=std_logic lab=doneb}
C {lab_pin.sym} 540 3770 0 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3740 0 0 {name=l200 sig_type=std_logic lab=vss}
T {half length with CD1} 580 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3740 0 0 {name=DL3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3770 0 0 {name=l201 sig_type=std_logic lab=late2}
C {lab_pin.sym} 1020 3740 0 0 {name=l202 sig_type=std_logic lab=late1}
C {lab_pin.sym} 1060 3710 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 3740 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {long: delay} 1100 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=DL4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 0 {name=l205 sig_type=std_logic lab=late2}
C {lab_pin.sym} -20 3900 0 0 {name=l206 sig_type=std_logic lab=late1}
C {lab_pin.sym} 20 3930 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3900 0 0 {name=l208 sig_type=std_logic lab=vss}
T {long: delay} 60 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3900 0 0 {name=DL5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3930 0 0 {name=l209 sig_type=std_logic lab=done}
C {lab_pin.sym} 500 3900 0 0 {name=l210 sig_type=std_logic lab=late2}
C {lab_pin.sym} 540 3870 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 3900 0 0 {name=l212 sig_type=std_logic lab=vdd}
T {long: delay} 580 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3900 0 0 {name=DL6 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3870 0 0 {name=l213 sig_type=std_logic lab=done}
C {lab_pin.sym} 1020 3900 0 0 {name=l214 sig_type=std_logic lab=late2}
C {lab_pin.sym} 1060 3930 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 3900 0 0 {name=l216 sig_type=std_logic lab=vss}
T {long: delay} 1100 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 3580 0 0 {name=CD1 model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 3550 0 0 {name=l273 sig_type=std_logic lab=late1}
C {lab_pin.sym} 1040 3610 0 0 {name=l274 sig_type=std_logic lab=vss}
T {late1 load, 3.6 fF: doneb falls in 0.1 ns when the latch regenerates or cal falls, and with only the next gates on late1 the gate-drain charge of DL1 and DL2 kicked it to -0.4 V} 1100 3620 0 0 0.2 0.2 {}
T {stop latch, cleared while eval is low} 0 3940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4060 0 0 {name=SA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4090 0 0 {name=l217 sig_type=std_logic lab=sa}
C {lab_pin.sym} -20 4060 0 0 {name=l218 sig_type=std_logic lab=evalb}
C {lab_pin.sym} 20 4030 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4060 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {stacked nor} 60 4100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 4060 0 0 {name=SA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 4090 0 0 {name=l221 sig_type=std_logic lab=stop}
C {lab_pin.sym} 500 4060 0 0 {name=l222 sig_type=std_logic lab=run}
C {lab_pin.sym} 540 4030 0 0 {name=l223 sig_type=std_logic lab=sa}
C {lab_pin.sym} 540 4060 0 0 {name=l224 sig_type=std_logic lab=vdd}
T {stacked nor} 580 4100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4060 0 0 {name=SA3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4030 0 0 {name=l225 sig_type=std_logic lab=stop}
C {lab_pin.sym} 1020 4060 0 0 {name=l226 sig_type=std_logic lab=evalb}
C {lab_pin.sym} 1060 4090 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 4060 0 0 {name=l228 sig_type=std_logic lab=vss}
T {minimum nor} 1100 4100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4220 0 0 {name=SA4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4190 0 0 {name=l229 sig_type=std_logic lab=stop}
C {lab_pin.sym} -20 4220 0 0 {name=l230 sig_type=std_logic lab=run}
C {lab_pin.sym} 20 4250 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4220 0 0 {name=l232 sig_type=std_logic lab=vss}
T {minimum nor} 60 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 4220 0 0 {name=RA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 4250 0 0 {name=l233 sig_type=std_logic lab=ra}
C {lab_pin.sym} 500 4220 0 0 {name=l234 sig_type=std_logic lab=done}
C {lab_pin.sym} 540 4190 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 4220 0 0 {name=l236 sig_type=std_logic lab=vdd}
T {stacked nor} 580 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4220 0 0 {name=RA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4250 0 0 {name=l237 sig_type=std_logic lab=run}
C {lab_pin.sym} 1020 4220 0 0 {name=l238 sig_type=std_logic lab=stop}
C {lab_pin.sym} 1060 4190 0 0 {name=l239 sig_type=std_logic lab=ra}
C {lab_pin.sym} 1060 4220 0 0 {name=l240 sig_type=std_logic lab=vdd}
T {stacked nor} 1100 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4380 0 0 {name=RA3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4350 0 0 {name=l241 sig_type=std_logic lab=run}
C {lab_pin.sym} -20 4380 0 0 {name=l242 sig_type=std_logic lab=done}
C {lab_pin.sym} 20 4410 0 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4380 0 0 {name=l244 sig_type=std_logic lab=vss}
T {minimum nor} 60 4420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4380 0 0 {name=RA4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4350 0 0 {name=l245 sig_type=std_logic lab=run}
C {lab_pin.sym} 500 4380 0 0 {name=l246 sig_type=std_logic lab=stop}
C {lab_pin.sym} 540 4410 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 4380 0 0 {name=l248 sig_type=std_logic lab=vss}
T {minimum nor} 580 4420 0 0 0.2 0.2 {}
T {rst: nand of eval and run, drives the tail and the first-stage reset} 0 4420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4540 0 0 {name=NS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4570 0 0 {name=l249 sig_type=std_logic lab=rst}
C {lab_pin.sym} -20 4540 0 0 {name=l250 sig_type=std_logic lab=eval}
C {lab_pin.sym} 20 4510 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4540 0 0 {name=l252 sig_type=std_logic lab=vdd}
T {sized like the clock inverter} 60 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 4540 0 0 {name=NS2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 4570 0 0 {name=l253 sig_type=std_logic lab=rst}
C {lab_pin.sym} 500 4540 0 0 {name=l254 sig_type=std_logic lab=run}
C {lab_pin.sym} 540 4510 0 0 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 4540 0 0 {name=l256 sig_type=std_logic lab=vdd}
T {sized like the clock inverter} 580 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4540 0 0 {name=NS3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4510 0 0 {name=l257 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1020 4540 0 0 {name=l258 sig_type=std_logic lab=eval}
C {lab_pin.sym} 1060 4570 0 0 {name=l259 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1060 4540 0 0 {name=l260 sig_type=std_logic lab=vss}
T {stacked, twice the inverter width} 1100 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4700 0 0 {name=NS4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4670 0 0 {name=l261 sig_type=std_logic lab=ns}
C {lab_pin.sym} -20 4700 0 0 {name=l262 sig_type=std_logic lab=run}
C {lab_pin.sym} 20 4730 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4700 0 0 {name=l264 sig_type=std_logic lab=vss}
T {stacked} 60 4740 0 0 0.2 0.2 {}
