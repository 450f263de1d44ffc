v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ORASIS over-voltage shunt} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=vref}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=ib_ovp}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=uvlo_ok}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=ovp_tap}
T {bias mirror} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=ib_ovp}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=ib_ovp}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VIN}
T {2u/4u: diode for the 10 nA bias} 130 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=M2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=ib_ovp}
C {lab_pin.sym} 420 -270 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 420 -300 0 1 {name=l8 lab=VIN}
T {2u/4u: 10 nA tail} 430 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 680 -300 0 0 {name=l10 lab=ib_ovp}
C {lab_pin.sym} 720 -270 0 1 {name=l11 lab=drive}
C {lab_pin.sym} 720 -300 0 1 {name=l12 lab=VIN}
T {2u/4u: 10 nA pull-up of the second stage} 730 -350 0 0 0.2 0.2 {}
T {first stage: PMOS pair, VIN above 1.4 V is all it needs} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=M4 l=5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 80 -100 0 0 {name=l14 lab=vref}
C {lab_pin.sym} 120 -70 0 1 {name=l15 lab=mirror}
C {lab_pin.sym} 120 -100 0 1 {name=l16 lab=tail}
T {10u/5u: large pair, each mV of offset moves the trip by 6} 130 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=M5 l=5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=ovp_tap}
C {lab_pin.sym} 420 -70 0 1 {name=l19 lab=stage1}
C {lab_pin.sym} 420 -100 0 1 {name=l20 lab=tail}
T {10u/5u: matches M4} 430 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 50 0 0 {name=M6 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 20 0 1 {name=l21 lab=mirror}
C {lab_pin.sym} 80 50 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 120 80 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 120 50 0 1 {name=l24 lab=VSS}
T {2u/8u: mirror load, long for matching} 130 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 50 0 0 {name=M7 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 20 0 1 {name=l25 lab=stage1}
C {lab_pin.sym} 380 50 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 420 80 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 50 0 1 {name=l28 lab=VSS}
T {2u/8u: matches M6} 430 0 0 0 0.2 0.2 {}
T {second stage and shunt: stage1 falls above the trip, drive rises} 700 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l29 lab=drive}
C {lab_pin.sym} 680 -100 0 0 {name=l30 lab=stage1}
C {lab_pin.sym} 720 -70 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 720 -100 0 1 {name=l32 lab=VSS}
T {1u/1u: gain stage, sinks far more than M3 gives} 730 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l33 lab=drive}
C {lab_pin.sym} 980 -100 0 0 {name=l34 lab=arm_n}
C {lab_pin.sym} 1020 -70 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 -100 0 1 {name=l36 lab=VSS}
T {1u/0.5u: disarm, holds the shunt off while uvlo_ok is low} 1030 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=M10 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l37 lab=VIN}
C {lab_pin.sym} 680 100 0 0 {name=l38 lab=drive}
C {lab_pin.sym} 720 130 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l40 lab=VSS}
T {40u/0.45u: several mA at VIN 3.5 V, pA off} 730 50 0 0 0.2 0.2 {}
T {arming inverter} 1000 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 100 0 0 {name=M11 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l41 lab=VIN}
C {lab_pin.sym} 980 100 0 0 {name=l42 lab=uvlo_ok}
C {lab_pin.sym} 1020 130 0 1 {name=l43 lab=arm_n}
C {lab_pin.sym} 1020 100 0 1 {name=l44 lab=VIN}
T {0.5u/0.5u: minimum} 1030 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M12 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l45 lab=arm_n}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=uvlo_ok}
C {lab_pin.sym} 1020 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l48 lab=VSS}
T {0.5u/0.5u: minimum} 1030 150 0 0 0.2 0.2 {}
T {estimated wire loads} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 100 400 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l49 lab=stage1}
C {lab_pin.sym} 100 430 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 400 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l51 lab=drive}
C {lab_pin.sym} 300 430 0 0 {name=l52 lab=VSS}
T {drive spans the shunt fingers} 320 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 400 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
T {5f on tail: local net, a few gates} 520 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 370 0 0 {name=l53 lab=tail}
C {lab_pin.sym} 500 430 0 0 {name=l54 lab=VSS}
