v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bootstrapped gate driver for one side} -400 -520 0 0 0.3 0.3 {}
T {gate = vin + VDD while sample is high, 0 while low} -400 -480 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vin}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=sample}
C {opin.sym} -400 -320 0 0 {name=p3 lab=gate}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
T {sample inverter} -200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MPINV l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -100 0 0 {name=l2 sig_type=std_logic lab=sample}
C {lab_pin.sym} -180 -70 0 0 {name=l3 sig_type=std_logic lab=sample_bar}
C {lab_pin.sym} -180 -100 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MNINV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=l5 sig_type=std_logic lab=sample_bar}
C {lab_pin.sym} -220 0 0 0 {name=l6 sig_type=std_logic lab=sample}
C {lab_pin.sym} -180 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {pull follows sample; in track it sits at VDD, so the cascode sees at most vin across it. Its rise is kept slow (0.5 um) so that the gate line starts after the cdac has opened its reference switches.} 0 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPBUF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=sample_bar}
C {lab_pin.sym} 20 -70 0 0 {name=l11 sig_type=std_logic lab=pull}
C {lab_pin.sym} 20 -100 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNBUF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 sig_type=std_logic lab=pull_stack}
C {lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=sample_bar}
C {lab_pin.sym} 20 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {gate discharge, 2 um: starts from about VDD, once boot_bottom has pulled the gate line down} 260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MCASCODE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} 180 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l19 sig_type=std_logic lab=pull}
C {lab_pin.sym} 220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {boot capacitor, 20 um square, 0.6 pF: ten times the gate line (about 60 fF)} 500 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=CBOOT model=cap_cmim w=20.0e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l21 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 500 -170 0 0 {name=l22 sig_type=std_logic lab=boot_bottom}
T {recharge to VDD in hold, well on boot_top} 660 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MCHARGE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l24 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 -70 0 0 {name=l25 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 620 -100 0 0 {name=l26 sig_type=std_logic lab=boot_top}
T {boot_top to gate, 4 um, well on boot_top, so that the gate line follows boot_top while boot_bottom falls} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 40 0 0 {name=MPASS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 10 0 0 {name=l27 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 580 40 0 0 {name=l28 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 620 70 0 0 {name=l29 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 40 0 0 {name=l30 sig_type=std_logic lab=boot_top}
T {vin onto boot_bottom, 2 um: 0.3 ns with 0.6 pF} 660 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 180 0 0 {name=MINPUT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 150 0 0 {name=l31 sig_type=std_logic lab=vin}
C {lab_pin.sym} 580 180 0 0 {name=l32 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 210 0 0 {name=l33 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 620 180 0 0 {name=l34 sig_type=std_logic lab=vss}
T {boot_bottom to ground in hold, 4 um: from the end of track, with the pass device still on, the boot capacitor takes the gate line down to about VDD before pull falls, so the cascode never sees vin + VDD} 660 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=MDISCHARGE l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l35 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 580 320 0 0 {name=l36 sig_type=std_logic lab=bottom_hold}
C {lab_pin.sym} 620 350 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 320 0 0 {name=l38 sig_type=std_logic lab=vss}
T {pass_gate to VDD once pull falls, 1 um so that it overrides MFOLLOW} 1060 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MRELEASE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -100 0 0 {name=l40 sig_type=std_logic lab=pull}
C {lab_pin.sym} 1020 -70 0 0 {name=l41 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 1020 -100 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {starts the pass device two inverters after sample, once the cdac has opened its reference switches} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 40 0 0 {name=MSTART l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 10 0 0 {name=l43 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 980 40 0 0 {name=l44 sig_type=std_logic lab=pull}
C {lab_pin.sym} 1020 70 0 0 {name=l45 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 1020 40 0 0 {name=l46 sig_type=std_logic lab=vss}
T {holds pass_gate at vin, so the pass device sees VDD} 1060 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 180 0 0 {name=MFOLLOW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 150 0 0 {name=l47 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 980 180 0 0 {name=l48 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1020 210 0 0 {name=l49 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 1020 180 0 0 {name=l50 sig_type=std_logic lab=vss}
T {estimated wire load, boot_top and the n-well} 1300 -60 0 0 0.2 0.2 {}
C {capa.sym} 1300 0 0 0 {name=CWBOOT m=1 value=10f}
C {lab_pin.sym} 1300 -30 0 0 {name=l51 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 1300 30 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPDELAY1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l66 sig_type=std_logic lab=pull}
C {lab_pin.sym} 20 290 0 0 {name=l67 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 20 260 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MNDELAY1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l69 sig_type=std_logic lab=delay1}
C {lab_pin.sym} -20 360 0 0 {name=l70 sig_type=std_logic lab=pull}
C {lab_pin.sym} 20 390 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 360 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=MPDELAY2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 460 0 0 {name=l74 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 20 490 0 0 {name=l75 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 20 460 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MNDELAY2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l77 sig_type=std_logic lab=delay2}
C {lab_pin.sym} -20 560 0 0 {name=l78 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 20 590 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l80 sig_type=std_logic lab=vss}
T {bottom_hold = NAND(sample, delay2): rises one gate after sample falls, and falls only after pull and two more inverters, so boot_bottom stays grounded until the gate line has risen and is never kicked below ground. CDELAY on delay2 sets that wait and keeps delay2 stiff against coupling.} 200 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MPHOLDA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 260 0 0 {name=l82 sig_type=std_logic lab=sample}
C {lab_pin.sym} 220 290 0 0 {name=l83 sig_type=std_logic lab=bottom_hold}
C {lab_pin.sym} 220 260 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 360 0 0 {name=MPHOLDB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 360 0 0 {name=l86 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 220 390 0 0 {name=l87 sig_type=std_logic lab=bottom_hold}
C {lab_pin.sym} 220 360 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 460 0 0 {name=MNHOLDA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l89 sig_type=std_logic lab=hold_stack}
C {lab_pin.sym} 180 460 0 0 {name=l90 sig_type=std_logic lab=sample}
C {lab_pin.sym} 220 490 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 460 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 560 0 0 {name=MNHOLDB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=l93 sig_type=std_logic lab=bottom_hold}
C {lab_pin.sym} 180 560 0 0 {name=l94 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 220 590 0 0 {name=l95 sig_type=std_logic lab=hold_stack}
C {lab_pin.sym} 220 560 0 0 {name=l96 sig_type=std_logic lab=vss}
T {pull falls only once hold_late is high, two inverters after bottom_hold, so boot_bottom has taken the gate line down before the cascode conducts} -200 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 760 0 0 {name=MNLATE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l97 sig_type=std_logic lab=pull}
C {lab_pin.sym} -20 760 0 0 {name=l98 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 20 790 0 0 {name=l99 sig_type=std_logic lab=pull_stack}
C {lab_pin.sym} 20 760 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 760 0 0 {name=MPHOLDBAR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 760 0 0 {name=l102 sig_type=std_logic lab=bottom_hold}
C {lab_pin.sym} 220 790 0 0 {name=l103 sig_type=std_logic lab=hold_bar}
C {lab_pin.sym} 220 760 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 860 0 0 {name=MNHOLDBAR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l105 sig_type=std_logic lab=hold_bar}
C {lab_pin.sym} 180 860 0 0 {name=l106 sig_type=std_logic lab=bottom_hold}
C {lab_pin.sym} 220 890 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 860 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 760 0 0 {name=MPHOLDLATE l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 730 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 760 0 0 {name=l110 sig_type=std_logic lab=hold_bar}
C {lab_pin.sym} 420 790 0 0 {name=l111 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 420 760 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 860 0 0 {name=MNHOLDLATE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l113 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 380 860 0 0 {name=l114 sig_type=std_logic lab=hold_bar}
C {lab_pin.sym} 420 890 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 860 0 0 {name=l116 sig_type=std_logic lab=vss}
T {MPHOLDA 4 um: bottom_hold rises within a gate delay at the end of track. MNHOLDB 0.5 um: little coupling from bottom_hold into delay2.} 200 620 0 0 0.2 0.2 {}
T {pull stack, 2 um each; hold_late on top, so the middle node is never left floating low} -200 700 0 0 0.2 0.2 {}
T {delay capacitor, 6 um square, about 60 fF, charged through MPDELAY2 (L = 2 um): boot_bottom is released about 7 ns after the gate line has risen, so the bottom plates are near VDD minus a threshold before the boost} -200 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 920 0 0 {name=CDELAY model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 890 0 0 {name=l117 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 0 950 0 0 {name=l118 sig_type=std_logic lab=vss}
