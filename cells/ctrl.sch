v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ORASIS hand-off control} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=ea_flag}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=uvlo_ok}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=ea_ok}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=ready_n}
T {All devices are sg13_hv on VIN. Long channels keep the crowbar current of a slow edge near the bias level.} 0 -440 0 0 0.25 0.25 {}
T {Schmitt inverter on ea_flag} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 0 {name=M1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=ea_flag}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=sp}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VIN}
T {0.5u/2u: long, limits crowbar} 130 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=M2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l5 lab=sp}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=ea_flag}
C {lab_pin.sym} 120 -170 0 1 {name=l7 lab=flag_n}
C {lab_pin.sym} 120 -200 0 1 {name=l8 lab=VIN}
T {0.5u/2u: as M1} 130 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=M3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l9 lab=flag_n}
C {lab_pin.sym} 80 -100 0 0 {name=l10 lab=ea_flag}
C {lab_pin.sym} 120 -70 0 1 {name=l11 lab=sn}
C {lab_pin.sym} 120 -100 0 1 {name=l12 lab=VSS}
T {0.5u/2u: long, limits crowbar} 130 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M4 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l13 lab=sn}
C {lab_pin.sym} 80 0 0 0 {name=l14 lab=ea_flag}
C {lab_pin.sym} 120 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l16 lab=VSS}
T {0.5u/2u: as M3} 130 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -250 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l17 lab=sp}
C {lab_pin.sym} 380 -250 0 0 {name=l18 lab=flag_n}
C {lab_pin.sym} 420 -220 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 -250 0 1 {name=l20 lab=VIN}
T {0.5u/0.5u: feedback, four times M1 in W/L for wide hysteresis} 430 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -50 0 0 {name=M6 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 380 -50 0 0 {name=l22 lab=flag_n}
C {lab_pin.sym} 420 -20 0 1 {name=l23 lab=sn}
C {lab_pin.sym} 420 -50 0 1 {name=l24 lab=VSS}
T {0.5u/0.5u: feedback, as M5} 430 -100 0 0 0.2 0.2 {}
T {uvlo_ok inverter} 700 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l25 lab=VIN}
C {lab_pin.sym} 780 -300 0 0 {name=l26 lab=uvlo_ok}
C {lab_pin.sym} 820 -270 0 1 {name=l27 lab=uvlo_n}
C {lab_pin.sym} 820 -300 0 1 {name=l28 lab=VIN}
T {0.5u/0.5u: minimum} 830 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=M8 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l29 lab=uvlo_n}
C {lab_pin.sym} 780 -200 0 0 {name=l30 lab=uvlo_ok}
C {lab_pin.sym} 820 -170 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 -200 0 1 {name=l32 lab=VSS}
T {0.5u/0.5u: minimum} 830 -250 0 0 0.2 0.2 {}
T {NOR: ea_ok needs the flag and uvlo_ok, so a fall of uvlo_ok resets it} 700 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=VIN}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=flag_n}
C {lab_pin.sym} 820 30 0 1 {name=l35 lab=nor_p}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=VIN}
T {1u/0.5u: series pair} 830 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l37 lab=nor_p}
C {lab_pin.sym} 780 100 0 0 {name=l38 lab=uvlo_n}
C {lab_pin.sym} 820 130 0 1 {name=l39 lab=ea_ok}
C {lab_pin.sym} 820 100 0 1 {name=l40 lab=VIN}
T {1u/0.5u: series pair} 830 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=M11 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l41 lab=ea_ok}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=flag_n}
C {lab_pin.sym} 820 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l44 lab=VSS}
T {0.5u/0.5u: minimum} 830 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M12 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l45 lab=ea_ok}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=uvlo_n}
C {lab_pin.sym} 1020 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l48 lab=VSS}
T {0.5u/0.5u: minimum} 1030 150 0 0 0.2 0.2 {}
T {NAND: ready_n falls only with ea_ok and uvlo_ok both high} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 400 0 0 {name=M13 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l49 lab=VIN}
C {lab_pin.sym} 80 400 0 0 {name=l50 lab=ea_ok}
C {lab_pin.sym} 120 430 0 1 {name=l51 lab=ready_n}
C {lab_pin.sym} 120 400 0 1 {name=l52 lab=VIN}
T {0.5u/0.5u: minimum} 130 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=M14 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l53 lab=VIN}
C {lab_pin.sym} 280 400 0 0 {name=l54 lab=uvlo_ok}
C {lab_pin.sym} 320 430 0 1 {name=l55 lab=ready_n}
C {lab_pin.sym} 320 400 0 1 {name=l56 lab=VIN}
T {0.5u/0.5u: minimum} 330 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 500 0 0 {name=M15 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l57 lab=ready_n}
C {lab_pin.sym} 80 500 0 0 {name=l58 lab=ea_ok}
C {lab_pin.sym} 120 530 0 1 {name=l59 lab=nand_n}
C {lab_pin.sym} 120 500 0 1 {name=l60 lab=VSS}
T {1u/0.5u: series pair} 130 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 600 0 0 {name=M16 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l61 lab=nand_n}
C {lab_pin.sym} 80 600 0 0 {name=l62 lab=uvlo_ok}
C {lab_pin.sym} 120 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 120 600 0 1 {name=l64 lab=VSS}
T {1u/0.5u: series pair} 130 550 0 0 0.2 0.2 {}
T {estimated wire loads} 700 300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
T {3f on flag_n: local net, a few gates} 820 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 370 0 0 {name=l65 lab=flag_n}
C {lab_pin.sym} 800 430 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 400 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
T {3f on uvlo_n: local net, a few gates} 920 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 370 0 0 {name=l67 lab=uvlo_n}
C {lab_pin.sym} 900 430 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 400 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
T {5f on ea_ok: local net, a few gates} 1020 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 370 0 0 {name=l69 lab=ea_ok}
C {lab_pin.sym} 1000 430 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 400 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
T {2f on sp: the Schmitt's upper stack node; without it ngspice cannot pass the switching point} 1120 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 370 0 0 {name=l200 lab=sp}
C {lab_pin.sym} 1100 430 0 0 {name=l201 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
T {2f on sn: the Schmitt's lower stack node, as sp} 1220 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 370 0 0 {name=l202 lab=sn}
C {lab_pin.sym} 1200 430 0 0 {name=l203 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 400 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
T {2f on nor_p: between the NOR's series PMOS} 1320 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 370 0 0 {name=l204 lab=nor_p}
C {lab_pin.sym} 1300 430 0 0 {name=l205 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 400 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
T {2f on nand_n: between the NAND's series NMOS} 1420 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 370 0 0 {name=l206 lab=nand_n}
C {lab_pin.sym} 1400 430 0 0 {name=l207 lab=VSS}
