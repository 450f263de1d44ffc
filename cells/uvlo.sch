v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ORASIS undervoltage lockout} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=vsw}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=vref}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=ib_uvlo}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=uvlo_ok}
C {iopin.sym} -200 -60 0 0 {name=p7 lab=ovp_tap}
C {sg13g2_pr/rhigh.sym} 100 0 0 0 {name=R1 w=0.5e-6 l=456.984e-6 model=rhigh body=VSS spiceprefix=X b=12 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=ovp_tap}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=VSS}
T {19.14 MOhm: 0.174 x VIN tap for the OVP} 120 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 350 0 0 0 {name=R2 w=0.5e-6 l=454.871e-6 model=rhigh body=VSS spiceprefix=X b=17 m=1}
C {lab_pin.sym} 350 -30 0 0 {name=l3 lab=tap_lo}
C {lab_pin.sym} 350 30 0 0 {name=l4 lab=ovp_tap}
T {26.38 MOhm: rising trip tap, 0.414 x VIN} 370 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R3 w=0.5e-6 l=348.693e-6 model=rhigh body=VSS spiceprefix=X b=2 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=tap_hi}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=tap_lo}
T {3.37 MOhm: falling trip tap, 0.444 x VIN} 620 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 850 0 0 0 {name=R4 w=0.5e-6 l=449.448e-6 model=rhigh body=VSS spiceprefix=X b=26 m=1}
C {lab_pin.sym} 850 -30 0 0 {name=l7 lab=tap_pu}
C {lab_pin.sym} 850 30 0 0 {name=l8 lab=tap_hi}
T {39.10 MOhm: top tap gates the bias-free pull-up} 870 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 0 0 0 {name=R5 w=0.5e-6 l=455.224e-6 model=rhigh body=VSS spiceprefix=X b=14 m=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l9 lab=VIN}
C {lab_pin.sym} 1100 30 0 0 {name=l10 lab=tap_pu}
T {22.00 MOhm: 0.2 x VIN across the pull-up gate} 1120 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 250 0 0 {name=MB0 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 280 0 1 {name=l11 lab=ib_uvlo}
C {lab_pin.sym} 80 250 0 0 {name=l12 lab=ib_uvlo}
C {lab_pin.sym} 120 220 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 120 250 0 1 {name=l14 lab=VIN}
T {4u/4u: diode for the 10 nA bias} 140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 250 0 0 {name=MB1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 280 0 1 {name=l15 lab=nb}
C {lab_pin.sym} 380 250 0 0 {name=l16 lab=ib_uvlo}
C {lab_pin.sym} 420 220 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} 420 250 0 1 {name=l18 lab=VIN}
T {1u/4u: 2.5 nA into the NMOS bias diode} 440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 250 0 0 {name=MB2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 1 {name=l19 lab=nb}
C {lab_pin.sym} 680 250 0 0 {name=l20 lab=nb}
C {lab_pin.sym} 720 280 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 720 250 0 1 {name=l22 lab=VSS}
T {1u/4u: NMOS bias diode} 740 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 250 0 0 {name=MC0 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 280 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 980 250 0 0 {name=l24 lab=ib_uvlo}
C {lab_pin.sym} 1020 220 0 1 {name=l25 lab=VIN}
C {lab_pin.sym} 1020 250 0 1 {name=l26 lab=VIN}
T {2u/4u: 5 nA tail} 1040 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 250 0 0 {name=MC1 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 280 0 1 {name=l27 lab=d1}
C {lab_pin.sym} 1280 250 0 0 {name=l28 lab=vref}
C {lab_pin.sym} 1320 220 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 1320 250 0 1 {name=l30 lab=tail}
T {10u/2u: wide pair, low Vsg for 1.35 V headroom} 1340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 250 0 0 {name=MC2 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 280 0 1 {name=l31 lab=o1}
C {lab_pin.sym} 1580 250 0 0 {name=l32 lab=tsel}
C {lab_pin.sym} 1620 220 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 1620 250 0 1 {name=l34 lab=tail}
T {10u/2u: matches MC1} 1640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 500 0 0 {name=MC3 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l35 lab=d1}
C {lab_pin.sym} 80 500 0 0 {name=l36 lab=d1}
C {lab_pin.sym} 120 530 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 120 500 0 1 {name=l38 lab=VSS}
T {1u/8u: long load for matching} 140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=MC4 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l39 lab=o1}
C {lab_pin.sym} 380 500 0 0 {name=l40 lab=d1}
C {lab_pin.sym} 420 530 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 420 500 0 1 {name=l42 lab=VSS}
T {1u/8u: matches MC3} 440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 500 0 0 {name=MC5 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l43 lab=cmp}
C {lab_pin.sym} 680 500 0 0 {name=l44 lab=o1}
C {lab_pin.sym} 720 530 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 720 500 0 1 {name=l46 lab=VSS}
T {1u/8u: same density as MC3, no systematic offset} 740 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 500 0 0 {name=MC6 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l47 lab=cmp}
C {lab_pin.sym} 980 500 0 0 {name=l48 lab=ib_uvlo}
C {lab_pin.sym} 1020 470 0 1 {name=l49 lab=VIN}
C {lab_pin.sym} 1020 500 0 1 {name=l50 lab=VIN}
T {1u/4u: 2.5 nA second stage load} 1040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 500 0 0 {name=MC7 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l51 lab=cmp}
C {lab_pin.sym} 1280 500 0 0 {name=l52 lab=gdb}
C {lab_pin.sym} 1320 530 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1320 500 0 1 {name=l54 lab=VSS}
T {0.5u/1u: forces cmp low while the guard is invalid} 1340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 500 0 0 {name=MS0 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l55 lab=tap_lo}
C {lab_pin.sym} 1580 500 0 0 {name=l56 lab=cmpb}
C {lab_pin.sym} 1620 530 0 1 {name=l57 lab=tsel}
C {lab_pin.sym} 1620 500 0 1 {name=l58 lab=VSS}
T {0.5u/1u: gate load only} 1640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 750 0 0 {name=MS1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 720 0 1 {name=l59 lab=tap_hi}
C {lab_pin.sym} 80 750 0 0 {name=l60 lab=cmpok}
C {lab_pin.sym} 120 780 0 1 {name=l61 lab=tsel}
C {lab_pin.sym} 120 750 0 1 {name=l62 lab=VSS}
T {0.5u/1u: gate load only} 140 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 750 0 0 {name=MG0 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l63 lab=pg}
C {lab_pin.sym} 380 750 0 0 {name=l64 lab=nb}
C {lab_pin.sym} 420 780 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 420 750 0 1 {name=l66 lab=VSS}
T {1u/4u: 2.5 nA from the bias diode} 440 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 750 0 0 {name=MG1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 780 0 1 {name=l67 lab=pg}
C {lab_pin.sym} 680 750 0 0 {name=l68 lab=pg}
C {lab_pin.sym} 720 720 0 1 {name=l69 lab=vsw}
C {lab_pin.sym} 720 750 0 1 {name=l70 lab=vsw}
T {1u/4u: diode on vsw} 740 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 750 0 0 {name=MG2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 780 0 1 {name=l71 lab=ra}
C {lab_pin.sym} 980 750 0 0 {name=l72 lab=pg}
C {lab_pin.sym} 1020 720 0 1 {name=l73 lab=vsw}
C {lab_pin.sym} 1020 750 0 1 {name=l74 lab=vsw}
T {1u/4u: replica of the reference current source} 1040 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 750 0 0 {name=MG3 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 720 0 1 {name=l75 lab=ra}
C {lab_pin.sym} 1280 750 0 0 {name=l76 lab=ra}
C {lab_pin.sym} 1320 780 0 1 {name=l77 lab=rb}
C {lab_pin.sym} 1320 750 0 1 {name=l78 lab=VSS}
T {0.3u/10u: lv NMOS gate-source, weak inversion keeps ra below 1.2 V} 1340 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 750 0 0 {name=MG4 l=150u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 720 0 1 {name=l79 lab=rb}
C {lab_pin.sym} 1580 750 0 0 {name=l80 lab=rb}
C {lab_pin.sym} 1620 780 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1620 750 0 1 {name=l82 lab=VSS}
T {0.3u/150u: about 0.7 V at 2.5 nA, stands in for vref} 1640 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1000 0 0 {name=MG5 l=150u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=l83 lab=gd}
C {lab_pin.sym} 80 1000 0 0 {name=l84 lab=rb}
C {lab_pin.sym} 120 1030 0 1 {name=l85 lab=guard_s}
C {lab_pin.sym} 120 1000 0 1 {name=l86 lab=VSS}
T {0.3u/150u: matches MG4, twice the MG6 pull-up when saturated} 140 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1000 0 0 {name=MG6 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 1 {name=l87 lab=gd}
C {lab_pin.sym} 380 1000 0 0 {name=l88 lab=ib_uvlo}
C {lab_pin.sym} 420 970 0 1 {name=l89 lab=VIN}
C {lab_pin.sym} 420 1000 0 1 {name=l90 lab=VIN}
T {1u/8u: 1.25 nA pull-up, trips at half the replica current} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1000 0 0 {name=MG7 l=600u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1030 0 1 {name=l91 lab=gd}
C {lab_pin.sym} 680 1000 0 0 {name=l92 lab=tap_pu}
C {lab_pin.sym} 720 970 0 1 {name=l93 lab=VIN}
C {lab_pin.sym} 720 1000 0 1 {name=l94 lab=VIN}
T {0.3u/600u: bias-free pull-up, Vsg 0.2 x VIN, 0.06 nA at 3.3 V} 740 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1000 0 0 {name=ML0 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 1 {name=l95 lab=cmpb}
C {lab_pin.sym} 980 1000 0 0 {name=l96 lab=cmp}
C {lab_pin.sym} 1020 970 0 1 {name=l97 lab=VIN}
C {lab_pin.sym} 1020 1000 0 1 {name=l98 lab=VIN}
T {0.5u/2u: slow input, limit crowbar} 1040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1000 0 0 {name=ML1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l99 lab=cmpb}
C {lab_pin.sym} 1280 1000 0 0 {name=l100 lab=cmp}
C {lab_pin.sym} 1320 1030 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1320 1000 0 1 {name=l102 lab=VSS}
T {0.5u/2u: slow input, limit crowbar} 1340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1000 0 0 {name=ML2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 1 {name=l103 lab=cmpok}
C {lab_pin.sym} 1580 1000 0 0 {name=l104 lab=cmpb}
C {lab_pin.sym} 1620 970 0 1 {name=l105 lab=VIN}
C {lab_pin.sym} 1620 1000 0 1 {name=l106 lab=VIN}
T {0.5u/1u: minimum inverter} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1250 0 0 {name=ML3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1220 0 1 {name=l107 lab=cmpok}
C {lab_pin.sym} 80 1250 0 0 {name=l108 lab=cmpb}
C {lab_pin.sym} 120 1280 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 120 1250 0 1 {name=l110 lab=VSS}
T {0.5u/1u: minimum inverter} 140 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1250 0 0 {name=ML4 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1280 0 1 {name=l111 lab=gok}
C {lab_pin.sym} 380 1250 0 0 {name=l112 lab=gd}
C {lab_pin.sym} 420 1220 0 1 {name=l113 lab=VIN}
C {lab_pin.sym} 420 1250 0 1 {name=l114 lab=VIN}
T {0.5u/4u: slow input, limit crowbar} 440 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1250 0 0 {name=ML5 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1220 0 1 {name=l115 lab=gok}
C {lab_pin.sym} 680 1250 0 0 {name=l116 lab=gd}
C {lab_pin.sym} 720 1280 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 720 1250 0 1 {name=l118 lab=VSS}
T {0.5u/4u: slow input, limit crowbar} 740 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1250 0 0 {name=ML6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1280 0 1 {name=l119 lab=gdb}
C {lab_pin.sym} 980 1250 0 0 {name=l120 lab=gok}
C {lab_pin.sym} 1020 1220 0 1 {name=l121 lab=VIN}
C {lab_pin.sym} 1020 1250 0 1 {name=l122 lab=VIN}
T {0.5u/1u: minimum inverter} 1040 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1250 0 0 {name=ML7 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1220 0 1 {name=l123 lab=gdb}
C {lab_pin.sym} 1280 1250 0 0 {name=l124 lab=gok}
C {lab_pin.sym} 1320 1280 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1320 1250 0 1 {name=l126 lab=VSS}
T {0.5u/1u: minimum inverter} 1340 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1250 0 0 {name=ML8 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1280 0 1 {name=l127 lab=nor}
C {lab_pin.sym} 1580 1250 0 0 {name=l128 lab=cmpb}
C {lab_pin.sym} 1620 1220 0 1 {name=l129 lab=VIN}
C {lab_pin.sym} 1620 1250 0 1 {name=l130 lab=VIN}
T {1u/1u: series pair of the NOR} 1640 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1500 0 0 {name=ML9 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1530 0 1 {name=l131 lab=uvlo_ok}
C {lab_pin.sym} 80 1500 0 0 {name=l132 lab=gdb}
C {lab_pin.sym} 120 1470 0 1 {name=l133 lab=nor}
C {lab_pin.sym} 120 1500 0 1 {name=l134 lab=VIN}
T {1u/1u: series pair of the NOR} 140 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=ML10 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l135 lab=uvlo_ok}
C {lab_pin.sym} 380 1500 0 0 {name=l136 lab=cmpb}
C {lab_pin.sym} 420 1530 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 420 1500 0 1 {name=l138 lab=VSS}
T {0.5u/1u: NOR pull-down} 440 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1500 0 0 {name=ML11 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1470 0 1 {name=l139 lab=uvlo_ok}
C {lab_pin.sym} 680 1500 0 0 {name=l140 lab=gdb}
C {lab_pin.sym} 720 1530 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 720 1500 0 1 {name=l142 lab=VSS}
T {0.5u/1u: NOR pull-down} 740 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 2300 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
T {5f on tail: local net, a few gates} 120 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 2270 0 0 {name=l143 lab=tail}
C {lab_pin.sym} 100 2330 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 250 2300 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
T {5f on o1: local net, a few gates} 270 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 250 2270 0 0 {name=l145 lab=o1}
C {lab_pin.sym} 250 2330 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 2300 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
T {5f on d1: local net, a few gates} 420 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 2270 0 0 {name=l147 lab=d1}
C {lab_pin.sym} 400 2330 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 550 2300 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
T {5f on cmp: local net, a few gates} 570 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 550 2270 0 0 {name=l149 lab=cmp}
C {lab_pin.sym} 550 2330 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 2300 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
T {10f on tsel: longer run across the cell} 720 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 2270 0 0 {name=l151 lab=tsel}
C {lab_pin.sym} 700 2330 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 850 2300 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
T {10f on tap_lo: longer run across the cell} 870 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 850 2270 0 0 {name=l153 lab=tap_lo}
C {lab_pin.sym} 850 2330 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 2300 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
T {10f on tap_hi: longer run across the cell} 1020 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 2270 0 0 {name=l155 lab=tap_hi}
C {lab_pin.sym} 1000 2330 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1150 2300 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
T {20f on ovp_tap: longer run across the cell} 1170 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1150 2270 0 0 {name=l157 lab=ovp_tap}
C {lab_pin.sym} 1150 2330 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 2300 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
T {5f on gd: local net, a few gates} 1320 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 2270 0 0 {name=l159 lab=gd}
C {lab_pin.sym} 1300 2330 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1450 2300 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
T {5f on rb: local net, a few gates} 1470 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1450 2270 0 0 {name=l161 lab=rb}
C {lab_pin.sym} 1450 2330 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 2300 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
T {5f on ra: local net, a few gates} 1620 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 2270 0 0 {name=l163 lab=ra}
C {lab_pin.sym} 1600 2330 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1750 2300 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
T {5f on pg: local net, a few gates} 1770 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1750 2270 0 0 {name=l165 lab=pg}
C {lab_pin.sym} 1750 2330 0 0 {name=l166 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 2300 0 0 {name=C13 model=cparasitic C=10f spiceprefix=X}
T {10f on ib_uvlo: longer run across the cell} 1920 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 2270 0 0 {name=l167 lab=ib_uvlo}
C {lab_pin.sym} 1900 2330 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2050 2300 0 0 {name=C14 model=cparasitic C=10f spiceprefix=X}
T {10f on uvlo_ok: longer run across the cell} 2070 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 2050 2270 0 0 {name=l169 lab=uvlo_ok}
C {lab_pin.sym} 2050 2330 0 0 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1000 0 0 {name=MGV l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 970 0 1 {name=l171 lab=guard_s}
C {lab_pin.sym} 1880 1000 0 0 {name=l172 lab=vref}
C {lab_pin.sym} 1920 1030 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 1920 1000 0 1 {name=l174 lab=VSS}
T {2u/2u in series with MG5: its threshold, not vref, sets the level vref must pass before the guard can clear} 1940 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 1000 0 0 {name=CG model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 970 0 0 {name=l177 lab=VIN}
C {lab_pin.sym} 2200 1030 0 0 {name=l178 lab=gd}
T {8u x 8u, about 100 fF: the supply ramp holds gd high before the bias is up, several times the gate load on gd} 2220 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 2300 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
T {5f on guard_s: local net between MG5 and MGV} 2220 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 2270 0 0 {name=l175 lab=guard_s}
C {lab_pin.sym} 2200 2330 0 0 {name=l176 lab=VSS}
T {wire loads, estimated from expected route length} 100 2200 0 0 0.2 0.2 {}
