v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ina}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inb}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=cal}
C {opin.sym} -400 -180 0 0 {name=p4 lab=up}
C {opin.sym} -400 -140 0 0 {name=p5 lab=dn}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
T {input nands, enabled by cal} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=A1 l=0.39u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 240 0 0 {name=l2 sig_type=std_logic lab=ina}
C {lab_pin.sym} 20 210 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 240 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {large for matching: its threshold against the slow input edge sets the residual} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 240 0 0 {name=A2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 500 240 0 0 {name=l6 sig_type=std_logic lab=cal}
C {lab_pin.sym} 540 210 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 240 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {minimum} 580 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 240 0 0 {name=A3 l=0.39u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 210 0 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 1020 240 0 0 {name=l10 sig_type=std_logic lab=ina}
C {lab_pin.sym} 1060 270 0 0 {name=l11 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1060 240 0 0 {name=l12 sig_type=std_logic lab=vss}
T {large for matching, as A1} 1100 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=A4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l13 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 400 0 0 {name=l14 sig_type=std_logic lab=cal}
C {lab_pin.sym} 20 430 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l16 sig_type=std_logic lab=vss}
T {weak on purpose: a fast fall of a and b as cal rises kicks hold below ground} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=B1 l=0.39u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} 500 400 0 0 {name=l18 sig_type=std_logic lab=inb}
C {lab_pin.sym} 540 370 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {matches A1} 580 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=B2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 1020 400 0 0 {name=l22 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1060 370 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 400 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {minimum} 1100 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=B3 l=0.39u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l25 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 560 0 0 {name=l26 sig_type=std_logic lab=inb}
C {lab_pin.sym} 20 590 0 0 {name=l27 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 560 0 0 {name=l28 sig_type=std_logic lab=vss}
T {matches A3} 60 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 560 0 0 {name=B4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 530 0 0 {name=l29 sig_type=std_logic lab=b1}
C {lab_pin.sym} 500 560 0 0 {name=l30 sig_type=std_logic lab=cal}
C {lab_pin.sym} 540 590 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 560 0 0 {name=l32 sig_type=std_logic lab=vss}
T {weak, as A4} 580 600 0 0 0.2 0.2 {}
T {storage node, falls only when both a and b are high; two mirrored stacks so neither input order is favoured} 0 620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 740 0 0 {name=S1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l33 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 740 0 0 {name=l34 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 710 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 740 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {restores the node in reset} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 740 0 0 {name=S2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l37 sig_type=std_logic lab=hold}
C {lab_pin.sym} 500 740 0 0 {name=l38 sig_type=std_logic lab=b}
C {lab_pin.sym} 540 710 0 0 {name=l39 sig_type=std_logic lab=s1}
C {lab_pin.sym} 540 740 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {restores the node in reset} 580 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 740 0 0 {name=S5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l41 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1020 740 0 0 {name=l42 sig_type=std_logic lab=b}
C {lab_pin.sym} 1060 710 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 740 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {mirrored stack} 1100 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=S6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l45 sig_type=std_logic lab=hold}
C {lab_pin.sym} -20 900 0 0 {name=l46 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 870 0 0 {name=l47 sig_type=std_logic lab=s3}
C {lab_pin.sym} 20 900 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {mirrored stack} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 900 0 0 {name=S3 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 870 0 0 {name=l49 sig_type=std_logic lab=hold}
C {lab_pin.sym} 500 900 0 0 {name=l50 sig_type=std_logic lab=a}
C {lab_pin.sym} 540 930 0 0 {name=l51 sig_type=std_logic lab=s2}
C {lab_pin.sym} 540 900 0 0 {name=l52 sig_type=std_logic lab=vss}
T {long: sets the common pulse to about 150 ps, so both pulses reach full height} 580 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 900 0 0 {name=S4 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 870 0 0 {name=l53 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1020 900 0 0 {name=l54 sig_type=std_logic lab=b}
C {lab_pin.sym} 1060 930 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 900 0 0 {name=l56 sig_type=std_logic lab=vss}
T {long, as above} 1100 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1060 0 0 {name=S7 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l57 sig_type=std_logic lab=hold}
C {lab_pin.sym} -20 1060 0 0 {name=l58 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 1090 0 0 {name=l59 sig_type=std_logic lab=s4}
C {lab_pin.sym} 20 1060 0 0 {name=l60 sig_type=std_logic lab=vss}
T {mirrored stack} 60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1060 0 0 {name=S8 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1030 0 0 {name=l61 sig_type=std_logic lab=s4}
C {lab_pin.sym} 500 1060 0 0 {name=l62 sig_type=std_logic lab=a}
C {lab_pin.sym} 540 1090 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1060 0 0 {name=l64 sig_type=std_logic lab=vss}
T {mirrored stack} 580 1100 0 0 0.2 0.2 {}
T {inner nodes follow hold, so none floats beyond the 1.6 V rating} 1560 620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 740 0 0 {name=S9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 710 0 0 {name=l133 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1540 740 0 0 {name=l134 sig_type=std_logic lab=a}
C {lab_pin.sym} 1580 770 0 0 {name=l135 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1580 740 0 0 {name=l136 sig_type=std_logic lab=vss}
T {ties s1 to hold while S1 is off} 1620 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 900 0 0 {name=S10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 870 0 0 {name=l137 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1540 900 0 0 {name=l138 sig_type=std_logic lab=b}
C {lab_pin.sym} 1580 930 0 0 {name=l139 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1580 900 0 0 {name=l140 sig_type=std_logic lab=vss}
T {mirrored, ties s3 while S5 is off} 1620 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1060 0 0 {name=S11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1090 0 0 {name=l141 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1540 1060 0 0 {name=l142 sig_type=std_logic lab=b}
C {lab_pin.sym} 1580 1030 0 0 {name=l143 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1580 1060 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {ties s2 to hold while S4 is off} 1620 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1220 0 0 {name=S12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1250 0 0 {name=l145 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1540 1220 0 0 {name=l146 sig_type=std_logic lab=a}
C {lab_pin.sym} 1580 1190 0 0 {name=l147 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1580 1220 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {mirrored, ties s4 while S8 is off} 1620 1260 0 0 0.2 0.2 {}
T {sharpening buffer, so the and gates see a fast edge on s} 0 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1240 0 0 {name=K1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l65 sig_type=std_logic lab=k}
C {lab_pin.sym} -20 1240 0 0 {name=l66 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 1210 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1240 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {minimum, light load on the storage node} 60 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1240 0 0 {name=K2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1210 0 0 {name=l69 sig_type=std_logic lab=k}
C {lab_pin.sym} 500 1240 0 0 {name=l70 sig_type=std_logic lab=hold}
C {lab_pin.sym} 540 1270 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1240 0 0 {name=l72 sig_type=std_logic lab=vss}
T {minimum} 580 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1240 0 0 {name=K3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 0 {name=l73 sig_type=std_logic lab=s}
C {lab_pin.sym} 1020 1240 0 0 {name=l74 sig_type=std_logic lab=k}
C {lab_pin.sym} 1060 1210 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1240 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {drives both and gates} 1100 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=K4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l77 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 1400 0 0 {name=l78 sig_type=std_logic lab=k}
C {lab_pin.sym} 20 1430 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l80 sig_type=std_logic lab=vss}
T {drives both and gates} 60 1440 0 0 0.2 0.2 {}
T {and gates} 0 1460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1580 0 0 {name=C1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1610 0 0 {name=l81 sig_type=std_logic lab=c}
C {lab_pin.sym} -20 1580 0 0 {name=l82 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 1550 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1580 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {wide for matching: its threshold sets a pulse edge} 60 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1580 0 0 {name=C2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1610 0 0 {name=l85 sig_type=std_logic lab=c}
C {lab_pin.sym} 500 1580 0 0 {name=l86 sig_type=std_logic lab=s}
C {lab_pin.sym} 540 1550 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1580 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {wide for matching} 580 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1580 0 0 {name=C3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1550 0 0 {name=l89 sig_type=std_logic lab=c}
C {lab_pin.sym} 1020 1580 0 0 {name=l90 sig_type=std_logic lab=a}
C {lab_pin.sym} 1060 1610 0 0 {name=l91 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1060 1580 0 0 {name=l92 sig_type=std_logic lab=vss}
T {wide for matching} 1100 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1740 0 0 {name=C4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1710 0 0 {name=l93 sig_type=std_logic lab=c1}
C {lab_pin.sym} -20 1740 0 0 {name=l94 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 1770 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1740 0 0 {name=l96 sig_type=std_logic lab=vss}
T {wide for matching} 60 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1740 0 0 {name=D1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l97 sig_type=std_logic lab=d}
C {lab_pin.sym} 500 1740 0 0 {name=l98 sig_type=std_logic lab=b}
C {lab_pin.sym} 540 1710 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1740 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {wide for matching: its threshold sets a pulse edge} 580 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1740 0 0 {name=D2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 0 {name=l101 sig_type=std_logic lab=d}
C {lab_pin.sym} 1020 1740 0 0 {name=l102 sig_type=std_logic lab=s}
C {lab_pin.sym} 1060 1710 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1740 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {wide for matching} 1100 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=D3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l105 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 1900 0 0 {name=l106 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 1930 0 0 {name=l107 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 1900 0 0 {name=l108 sig_type=std_logic lab=vss}
T {wide for matching} 60 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1900 0 0 {name=D4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1870 0 0 {name=l109 sig_type=std_logic lab=d1}
C {lab_pin.sym} 500 1900 0 0 {name=l110 sig_type=std_logic lab=s}
C {lab_pin.sym} 540 1930 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1900 0 0 {name=l112 sig_type=std_logic lab=vss}
T {wide for matching} 580 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1900 0 0 {name=U1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1930 0 0 {name=l113 sig_type=std_logic lab=up}
C {lab_pin.sym} 1020 1900 0 0 {name=l114 sig_type=std_logic lab=c}
C {lab_pin.sym} 1060 1870 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1900 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {fast edges into the pump switches} 1100 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2060 0 0 {name=U2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l117 sig_type=std_logic lab=up}
C {lab_pin.sym} -20 2060 0 0 {name=l118 sig_type=std_logic lab=c}
C {lab_pin.sym} 20 2090 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2060 0 0 {name=l120 sig_type=std_logic lab=vss}
T {fast edges} 60 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2060 0 0 {name=V1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2090 0 0 {name=l121 sig_type=std_logic lab=dn}
C {lab_pin.sym} 500 2060 0 0 {name=l122 sig_type=std_logic lab=d}
C {lab_pin.sym} 540 2030 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2060 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {fast edges into the pump switches} 580 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2060 0 0 {name=V2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2030 0 0 {name=l125 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1020 2060 0 0 {name=l126 sig_type=std_logic lab=d}
C {lab_pin.sym} 1060 2090 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2060 0 0 {name=l128 sig_type=std_logic lab=vss}
T {fast edges} 1100 2100 0 0 0.2 0.2 {}
