v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=cal}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=pre}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=bp}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=bn}
C {ipin.sym} -400 60 0 0 {name=p10 lab=pump_full}
C {ipin.sym} -400 100 0 0 {name=p11 lab=pump_half}
C {ipin.sym} -400 140 0 0 {name=p12 lab=pump_third}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p9 lab=vss}
T {control inverters} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=I1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=calb}
C {lab_pin.sym} -20 240 0 0 {name=l2 sig_type=std_logic lab=cal}
C {lab_pin.sym} 20 210 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 240 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {minimum} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=I2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 0 {name=l5 sig_type=std_logic lab=calb}
C {lab_pin.sym} 500 240 0 0 {name=l6 sig_type=std_logic lab=cal}
C {lab_pin.sym} 540 270 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 240 0 0 {name=l8 sig_type=std_logic lab=vss}
T {minimum} 580 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 240 0 0 {name=I3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 270 0 0 {name=l9 sig_type=std_logic lab=preb}
C {lab_pin.sym} 1020 240 0 0 {name=l10 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1060 210 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 240 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {minimum} 1100 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=I4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l13 sig_type=std_logic lab=preb}
C {lab_pin.sym} -20 400 0 0 {name=l14 sig_type=std_logic lab=pre}
C {lab_pin.sym} 20 430 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l16 sig_type=std_logic lab=vss}
T {minimum} 60 440 0 0 0.2 0.2 {}
T {replica of the first-stage branch, on only while cal is high} 0 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=R1 l=2u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l17 sig_type=std_logic lab=rt}
C {lab_pin.sym} -20 580 0 0 {name=l18 sig_type=std_logic lab=calb}
C {lab_pin.sym} 20 550 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 580 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {sixteen copies of the comparator tail switch: the pump runs at twice the first stage's current for the stores} 60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 580 0 0 {name=R2 l=1u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 610 0 0 {name=l21 sig_type=std_logic lab=rd}
C {lab_pin.sym} 500 580 0 0 {name=l22 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 540 550 0 0 {name=l23 sig_type=std_logic lab=rt}
C {lab_pin.sym} 540 580 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {sixteen copies of one input device, at vcm} 580 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 580 0 0 {name=R3 l=1u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 610 0 0 {name=l25 sig_type=std_logic lab=rd}
C {lab_pin.sym} 1020 580 0 0 {name=l26 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1060 550 0 0 {name=l27 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1060 580 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {sixteen copies of the other input device, at vcm} 1100 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=R4 l=4u w=21.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 0 {name=l29 sig_type=std_logic lab=rd}
C {lab_pin.sym} -20 740 0 0 {name=l30 sig_type=std_logic lab=rd}
C {lab_pin.sym} 20 770 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 740 0 0 {name=l32 sig_type=std_logic lab=vss}
T {mirror input, four 5.4 um fingers; long for matching of the tails; the tails take 3.6 times its current, set on the extracted core, where the detector's pulses are three times longer than on the schematic} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 740 0 0 {name=R5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 710 0 0 {name=l33 sig_type=std_logic lab=rd}
C {lab_pin.sym} 500 740 0 0 {name=l34 sig_type=std_logic lab=calb}
C {lab_pin.sym} 540 770 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 740 0 0 {name=l36 sig_type=std_logic lab=vss}
T {holds the mirror off outside cal} 580 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 920 0 0 {name=C1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 890 0 0 {name=l45 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1020 920 0 0 {name=l46 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1060 950 0 0 {name=l47 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1060 920 0 0 {name=l48 sig_type=std_logic lab=vss}
T {cascode at the replica tail voltage: keeps the large tail drain off the steering node; scaled with the current} 1100 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=C2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 0 {name=l49 sig_type=std_logic lab=tn}
C {lab_pin.sym} -20 1080 0 0 {name=l50 sig_type=std_logic lab=rt}
C {lab_pin.sym} 20 1110 0 0 {name=l51 sig_type=std_logic lab=tb}
C {lab_pin.sym} 20 1080 0 0 {name=l52 sig_type=std_logic lab=vss}
T {cascode, as above} 60 1120 0 0 0.2 0.2 {}
T {steering} 0 1140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=W1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l53 sig_type=std_logic lab=bp}
C {lab_pin.sym} -20 1260 0 0 {name=l54 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 1290 0 0 {name=l55 sig_type=std_logic lab=tp}
C {lab_pin.sym} 20 1260 0 0 {name=l56 sig_type=std_logic lab=vss}
T {discharges bp during up; small, since its drain junction leaks into bp through the hold} 60 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1260 0 0 {name=W2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1230 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1260 0 0 {name=l58 sig_type=std_logic lab=upb}
C {lab_pin.sym} 540 1290 0 0 {name=l59 sig_type=std_logic lab=tp}
C {lab_pin.sym} 540 1260 0 0 {name=l60 sig_type=std_logic lab=vss}
T {dump, same size as the switch} 580 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1260 0 0 {name=W3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 0 {name=l61 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1020 1260 0 0 {name=l62 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1060 1290 0 0 {name=l63 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1060 1260 0 0 {name=l64 sig_type=std_logic lab=vss}
T {discharges bn during dn} 1100 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1420 0 0 {name=W4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1390 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1420 0 0 {name=l66 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 20 1450 0 0 {name=l67 sig_type=std_logic lab=tn}
C {lab_pin.sym} 20 1420 0 0 {name=l68 sig_type=std_logic lab=vss}
T {dump, same size as the switch} 60 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1420 0 0 {name=J1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1450 0 0 {name=l69 sig_type=std_logic lab=upb}
C {lab_pin.sym} 500 1420 0 0 {name=l70 sig_type=std_logic lab=up}
C {lab_pin.sym} 540 1390 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1420 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {dump drive} 580 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1420 0 0 {name=J2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1390 0 0 {name=l73 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1020 1420 0 0 {name=l74 sig_type=std_logic lab=up}
C {lab_pin.sym} 1060 1450 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1420 0 0 {name=l76 sig_type=std_logic lab=vss}
T {dump drive} 1100 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1580 0 0 {name=J3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1610 0 0 {name=l77 sig_type=std_logic lab=dnb}
C {lab_pin.sym} -20 1580 0 0 {name=l78 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 1550 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1580 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {dump drive} 60 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1580 0 0 {name=J4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1550 0 0 {name=l81 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 500 1580 0 0 {name=l82 sig_type=std_logic lab=dn}
C {lab_pin.sym} 540 1610 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1580 0 0 {name=l84 sig_type=std_logic lab=vss}
T {dump drive} 580 1620 0 0 0.2 0.2 {}
T {precharge, two switches in series; their gate is boosted above vdd while off} 0 1640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=P1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l85 sig_type=std_logic lab=pm}
C {lab_pin.sym} -20 1760 0 0 {name=l86 sig_type=std_logic lab=boost}
C {lab_pin.sym} 20 1730 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1760 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {series pair: in the 5 precharge cycles the stores recover all but 3% of their drop at ss_cold} 60 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1760 0 0 {name=P2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1790 0 0 {name=l89 sig_type=std_logic lab=bp}
C {lab_pin.sym} 500 1760 0 0 {name=l90 sig_type=std_logic lab=boost}
C {lab_pin.sym} 540 1730 0 0 {name=l91 sig_type=std_logic lab=pm}
C {lab_pin.sym} 540 1760 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {series pair} 580 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1760 0 0 {name=P3 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1790 0 0 {name=l93 sig_type=std_logic lab=nm}
C {lab_pin.sym} 1020 1760 0 0 {name=l94 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1060 1730 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1760 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {series pair} 1100 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=P4 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l97 sig_type=std_logic lab=bn}
C {lab_pin.sym} -20 1920 0 0 {name=l98 sig_type=std_logic lab=boost}
C {lab_pin.sym} 20 1890 0 0 {name=l99 sig_type=std_logic lab=nm}
C {lab_pin.sym} 20 1920 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {series pair} 60 1960 0 0 0.2 0.2 {}
T {precharge gate boost} 0 1980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=BU l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=l102 sig_type=std_logic lab=lift}
C {lab_pin.sym} 20 2130 0 0 {name=l103 sig_type=std_logic lab=boost}
C {lab_pin.sym} 20 2100 0 0 {name=l104 sig_type=std_logic lab=vss}
T {raises boost to a threshold below vdd before the kick; its gate is at vcm afterwards} 60 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2100 0 0 {name=BC l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2070 0 0 {name=l105 sig_type=std_logic lab=boost}
C {lab_pin.sym} 500 2100 0 0 {name=l106 sig_type=std_logic lab=guard}
C {lab_pin.sym} 540 2130 0 0 {name=l107 sig_type=std_logic lab=bx}
C {lab_pin.sym} 540 2100 0 0 {name=l108 sig_type=std_logic lab=vss}
T {cascode: no channel or gate pair sees more than vdd} 580 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2100 0 0 {name=BD l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2070 0 0 {name=l109 sig_type=std_logic lab=bx}
C {lab_pin.sym} 1020 2100 0 0 {name=l110 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1060 2130 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2100 0 0 {name=l112 sig_type=std_logic lab=vss}
T {grounds boost in precharge} 1100 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2260 0 0 {name=BH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2290 0 0 {name=l113 sig_type=std_logic lab=bx}
C {lab_pin.sym} -20 2260 0 0 {name=l114 sig_type=std_logic lab=pre}
C {lab_pin.sym} 20 2230 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2260 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {holds the cascode source at vdd, so the cascode is off with its gate 1 V below} 60 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 2260 0 0 {name=CB model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 520 2230 0 0 {name=l117 sig_type=std_logic lab=boost}
C {lab_pin.sym} 520 2290 0 0 {name=l118 sig_type=std_logic lab=kick}
T {kick: with CL, lifts boost 0.26 V above vdd at ff_hot, 0.14 V at tt} 580 2300 0 0 0.2 0.2 {}
T {off gates at vcm: an nmos at zero gate voltage leaks nanoamperes at ff_hot, and vcm keeps every pair within vdd} 0 2300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2420 0 0 {name=GD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2450 0 0 {name=l121 sig_type=std_logic lab=guard}
C {lab_pin.sym} -20 2420 0 0 {name=l122 sig_type=std_logic lab=preb}
C {lab_pin.sym} 20 2390 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2420 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {minimum} 60 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2420 0 0 {name=GD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2390 0 0 {name=l125 sig_type=std_logic lab=guard}
C {lab_pin.sym} 500 2420 0 0 {name=l126 sig_type=std_logic lab=preb}
C {lab_pin.sym} 540 2450 0 0 {name=l127 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 540 2420 0 0 {name=l128 sig_type=std_logic lab=vss}
T {low level at vcm} 580 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2420 0 0 {name=LF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2450 0 0 {name=l129 sig_type=std_logic lab=lf}
C {lab_pin.sym} 1020 2420 0 0 {name=l130 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1060 2390 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 2420 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {nor of pre and kick: lift is high from the end of pre to the kick} 1100 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2580 0 0 {name=LF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 0 {name=l133 sig_type=std_logic lab=lift}
C {lab_pin.sym} -20 2580 0 0 {name=l134 sig_type=std_logic lab=kick}
C {lab_pin.sym} 20 2550 0 0 {name=l135 sig_type=std_logic lab=lf}
C {lab_pin.sym} 20 2580 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {stacked nor} 60 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2580 0 0 {name=LF3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2550 0 0 {name=l137 sig_type=std_logic lab=lift}
C {lab_pin.sym} 500 2580 0 0 {name=l138 sig_type=std_logic lab=pre}
C {lab_pin.sym} 540 2610 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2580 0 0 {name=l140 sig_type=std_logic lab=vss}
T {ground in precharge} 580 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2580 0 0 {name=LF4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2550 0 0 {name=l141 sig_type=std_logic lab=lift}
C {lab_pin.sym} 1020 2580 0 0 {name=l142 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1060 2610 0 0 {name=l143 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1060 2580 0 0 {name=l144 sig_type=std_logic lab=vss}
T {vcm while boost is lifted} 1100 2620 0 0 0.2 0.2 {}
T {kick: falls with pre, rises a few ns after pre falls} 0 2620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2740 0 0 {name=KD1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l300 sig_type=std_logic lab=pred1}
C {lab_pin.sym} -20 2740 0 0 {name=l301 sig_type=std_logic lab=pre}
C {lab_pin.sym} 20 2710 0 0 {name=l302 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2740 0 0 {name=l303 sig_type=std_logic lab=vdd}
T {weak, into CD: the delay} 60 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2740 0 0 {name=KD2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2710 0 0 {name=l304 sig_type=std_logic lab=pred1}
C {lab_pin.sym} 500 2740 0 0 {name=l305 sig_type=std_logic lab=pre}
C {lab_pin.sym} 540 2770 0 0 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2740 0 0 {name=l307 sig_type=std_logic lab=vss}
T {weak, into CD} 580 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 2740 0 0 {name=CD model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 2710 0 0 {name=l308 sig_type=std_logic lab=pred1}
C {lab_pin.sym} 1040 2770 0 0 {name=l309 sig_type=std_logic lab=vss}
T {delay cap: lets BU finish the lift before the kick; a long-gate chain with no load kicked its outputs 0.5 V past the rails} 1100 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2900 0 0 {name=KD3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2930 0 0 {name=l310 sig_type=std_logic lab=pred}
C {lab_pin.sym} -20 2900 0 0 {name=l311 sig_type=std_logic lab=pred1}
C {lab_pin.sym} 20 2870 0 0 {name=l312 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2900 0 0 {name=l313 sig_type=std_logic lab=vdd}
T {minimum} 60 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2900 0 0 {name=KD4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2870 0 0 {name=l314 sig_type=std_logic lab=pred}
C {lab_pin.sym} 500 2900 0 0 {name=l315 sig_type=std_logic lab=pred1}
C {lab_pin.sym} 540 2930 0 0 {name=l316 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2900 0 0 {name=l317 sig_type=std_logic lab=vss}
T {minimum} 580 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3060 0 0 {name=KN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3090 0 0 {name=l177 sig_type=std_logic lab=kn}
C {lab_pin.sym} 1020 3060 0 0 {name=l178 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1060 3030 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 3060 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {nor of pre and its delayed copy} 1100 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3220 0 0 {name=KN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3250 0 0 {name=l181 sig_type=std_logic lab=kick}
C {lab_pin.sym} -20 3220 0 0 {name=l182 sig_type=std_logic lab=pred}
C {lab_pin.sym} 20 3190 0 0 {name=l183 sig_type=std_logic lab=kn}
C {lab_pin.sym} 20 3220 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {stacked nor} 60 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3220 0 0 {name=KN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3190 0 0 {name=l185 sig_type=std_logic lab=kick}
C {lab_pin.sym} 500 3220 0 0 {name=l186 sig_type=std_logic lab=pre}
C {lab_pin.sym} 540 3250 0 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3220 0 0 {name=l188 sig_type=std_logic lab=vss}
T {falls with pre, before boost is grounded} 580 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3220 0 0 {name=KN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3190 0 0 {name=l189 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1020 3220 0 0 {name=l190 sig_type=std_logic lab=pred}
C {lab_pin.sym} 1060 3250 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 3220 0 0 {name=l192 sig_type=std_logic lab=vss}
T {nor} 1100 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3400 0 0 {name=CL model=cap_cmim w=3.3u l=3.3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3370 0 0 {name=l200 sig_type=std_logic lab=boost}
C {lab_pin.sym} 0 3430 0 0 {name=l201 sig_type=std_logic lab=vdd}
T {divider with CB; also holds boost against about 6 pA of junction leakage for 200 us} 60 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 3400 0 0 {name=CG model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 520 3370 0 0 {name=l400 sig_type=std_logic lab=guard}
C {lab_pin.sym} 520 3430 0 0 {name=l401 sig_type=std_logic lab=vss}
T {damps the edge coupled from preb, which took guard 0.14 V above vdd} 580 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 3400 0 0 {name=CF model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 3370 0 0 {name=l402 sig_type=std_logic lab=lift}
C {lab_pin.sym} 1040 3430 0 0 {name=l403 sig_type=std_logic lab=vss}
T {damps the kick coupled into lift, which took the BU gate-source pair past 1.32 V} 1100 3440 0 0 0.2 0.2 {}
T {tails, one per side, each dumped between its pulses; twelve 6.4 um units a side, cut to 1/2, 1/3 and 1/4 in the last three cancellation cycles} 0 3440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3560 0 0 {name=T1 l=4u w=19.2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3530 0 0 {name=l200 sig_type=std_logic lab=ta}
C {lab_pin.sym} -20 3560 0 0 {name=l201 sig_type=std_logic lab=rd}
C {lab_pin.sym} 20 3590 0 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3560 0 0 {name=l203 sig_type=std_logic lab=vss}
T {three units, always on: the quarter share} 60 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3560 0 0 {name=T2 l=4u w=19.2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3530 0 0 {name=l204 sig_type=std_logic lab=tb}
C {lab_pin.sym} 500 3560 0 0 {name=l205 sig_type=std_logic lab=rd}
C {lab_pin.sym} 540 3590 0 0 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3560 0 0 {name=l207 sig_type=std_logic lab=vss}
T {as T1} 580 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3720 0 0 {name=T3 l=4u w=6.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3690 0 0 {name=l208 sig_type=std_logic lab=ta_third}
C {lab_pin.sym} -20 3720 0 0 {name=l209 sig_type=std_logic lab=rd}
C {lab_pin.sym} 20 3750 0 0 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3720 0 0 {name=l211 sig_type=std_logic lab=vss}
T {one unit, on until cycle 10: with T1 the third} 60 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3720 0 0 {name=T4 l=4u w=6.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3690 0 0 {name=l212 sig_type=std_logic lab=tb_third}
C {lab_pin.sym} 500 3720 0 0 {name=l213 sig_type=std_logic lab=rd}
C {lab_pin.sym} 540 3750 0 0 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3720 0 0 {name=l215 sig_type=std_logic lab=vss}
T {as T3} 580 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3880 0 0 {name=T5 l=4u w=12.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3850 0 0 {name=l216 sig_type=std_logic lab=ta_half}
C {lab_pin.sym} -20 3880 0 0 {name=l217 sig_type=std_logic lab=rd}
C {lab_pin.sym} 20 3910 0 0 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3880 0 0 {name=l219 sig_type=std_logic lab=vss}
T {two units, on until cycle 9: with T1 and T3 the half} 60 3920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3880 0 0 {name=T6 l=4u w=12.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3850 0 0 {name=l220 sig_type=std_logic lab=tb_half}
C {lab_pin.sym} 500 3880 0 0 {name=l221 sig_type=std_logic lab=rd}
C {lab_pin.sym} 540 3910 0 0 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3880 0 0 {name=l223 sig_type=std_logic lab=vss}
T {as T5} 580 3920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4040 0 0 {name=T7 l=4u w=38.4u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4010 0 0 {name=l224 sig_type=std_logic lab=ta_full}
C {lab_pin.sym} -20 4040 0 0 {name=l225 sig_type=std_logic lab=rd}
C {lab_pin.sym} 20 4070 0 0 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4040 0 0 {name=l227 sig_type=std_logic lab=vss}
T {six units, on until cycle 8: 76.8 um a side in all for loop gain about 0.85 at tt; the split tails gave 9% less than one device of the same size} 60 4080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4040 0 0 {name=T8 l=4u w=38.4u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4010 0 0 {name=l228 sig_type=std_logic lab=tb_full}
C {lab_pin.sym} 500 4040 0 0 {name=l229 sig_type=std_logic lab=rd}
C {lab_pin.sym} 540 4070 0 0 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 4040 0 0 {name=l231 sig_type=std_logic lab=vss}
T {as T7} 580 4080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=E3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4170 0 0 {name=l232 sig_type=std_logic lab=ta}
C {lab_pin.sym} -20 4200 0 0 {name=l233 sig_type=std_logic lab=pump_third}
C {lab_pin.sym} 20 4230 0 0 {name=l234 sig_type=std_logic lab=ta_third}
C {lab_pin.sym} 20 4200 0 0 {name=l235 sig_type=std_logic lab=vss}
T {step switch, sized with its group} 60 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4200 0 0 {name=E4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4170 0 0 {name=l236 sig_type=std_logic lab=tb}
C {lab_pin.sym} 500 4200 0 0 {name=l237 sig_type=std_logic lab=pump_third}
C {lab_pin.sym} 540 4230 0 0 {name=l238 sig_type=std_logic lab=tb_third}
C {lab_pin.sym} 540 4200 0 0 {name=l239 sig_type=std_logic lab=vss}
T {as E3} 580 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4360 0 0 {name=E5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4330 0 0 {name=l240 sig_type=std_logic lab=ta}
C {lab_pin.sym} -20 4360 0 0 {name=l241 sig_type=std_logic lab=pump_half}
C {lab_pin.sym} 20 4390 0 0 {name=l242 sig_type=std_logic lab=ta_half}
C {lab_pin.sym} 20 4360 0 0 {name=l243 sig_type=std_logic lab=vss}
T {step switch, twice E3} 60 4400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4360 0 0 {name=E6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4330 0 0 {name=l244 sig_type=std_logic lab=tb}
C {lab_pin.sym} 500 4360 0 0 {name=l245 sig_type=std_logic lab=pump_half}
C {lab_pin.sym} 540 4390 0 0 {name=l246 sig_type=std_logic lab=tb_half}
C {lab_pin.sym} 540 4360 0 0 {name=l247 sig_type=std_logic lab=vss}
T {as E5} 580 4400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4520 0 0 {name=E7 l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4490 0 0 {name=l248 sig_type=std_logic lab=ta}
C {lab_pin.sym} -20 4520 0 0 {name=l249 sig_type=std_logic lab=pump_full}
C {lab_pin.sym} 20 4550 0 0 {name=l250 sig_type=std_logic lab=ta_full}
C {lab_pin.sym} 20 4520 0 0 {name=l251 sig_type=std_logic lab=vss}
T {step switch, wide: the tails sit close to saturation} 60 4560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4520 0 0 {name=E8 l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4490 0 0 {name=l252 sig_type=std_logic lab=tb}
C {lab_pin.sym} 500 4520 0 0 {name=l253 sig_type=std_logic lab=pump_full}
C {lab_pin.sym} 540 4550 0 0 {name=l254 sig_type=std_logic lab=tb_full}
C {lab_pin.sym} 540 4520 0 0 {name=l255 sig_type=std_logic lab=vss}
T {as E7} 580 4560 0 0 0.2 0.2 {}
