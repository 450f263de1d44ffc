v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ORASIS bias current reference} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vsw}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=ib_vref}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=ib_ldo}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=ib_uvlo}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=ib_ovp}
T {core: I = Ut ln(8) / R, about 10 nA} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -250 0 0 {name=M3 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 1 {name=l1 lab=vsw}
C {lab_pin.sym} 80 -250 0 0 {name=l2 lab=n2}
C {lab_pin.sym} 120 -220 0 1 {name=l3 lab=n2}
C {lab_pin.sym} 120 -250 0 1 {name=l4 lab=vsw}
T {4u/8u: long L against CLM, vsw up to 3.3 V} 130 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -250 0 0 {name=M4 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l5 lab=vsw}
C {lab_pin.sym} 380 -250 0 0 {name=l6 lab=n2}
C {lab_pin.sym} 420 -220 0 1 {name=l7 lab=n1}
C {lab_pin.sym} 420 -250 0 1 {name=l8 lab=vsw}
T {4u/8u: matches M3} 430 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=M2 l=4u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l9 lab=n2}
C {lab_pin.sym} 80 -100 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 120 -70 0 1 {name=l11 lab=rs}
C {lab_pin.sym} 120 -100 0 1 {name=l12 lab=VSS}
T {32u/4u: 8 x M1 sets Ut ln 8 across R} 130 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 420 -70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l16 lab=VSS}
T {4u/4u: weak inversion at 10 nA} 430 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 120 20 0 0 {name=R1 w=0.5e-6 l=91.5e-6 model=rhigh body=VSS spiceprefix=X b=19 m=1}
C {lab_pin.sym} 120 -10 0 0 {name=l17 lab=rs}
C {lab_pin.sym} 120 50 0 0 {name=l18 lab=VSS}
T {5.4 MOhm: 54 mV / 10 nA} 140 10 0 0 0.2 0.2 {}
T {start-up: the M7 string pulls st up while the core is off and M5 turns the mirror on, M6 then holds st at VSS} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 250 0 0 {name=M5 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 220 0 1 {name=l19 lab=n2}
C {lab_pin.sym} 80 250 0 0 {name=l20 lab=st}
C {lab_pin.sym} 120 280 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 120 250 0 1 {name=l22 lab=VSS}
T {0.3u/4u: pulls n2 down only while st is high, weak so that M12 leads it} 130 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 250 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l23 lab=st}
C {lab_pin.sym} 380 250 0 0 {name=l24 lab=n1}
C {lab_pin.sym} 420 280 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l26 lab=VSS}
T {4u/1u: about 4 x core current, many times the string current} 430 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=M7[1:96] l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l200 lab=vsw,chain[1:95]}
C {lab_pin.sym} 1180 250 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 1220 280 0 1 {name=l202 lab=chain[1:95],st}
C {lab_pin.sym} 1220 250 0 1 {name=l203 lab=vsw}
T {96 of 0.3u/50u in series, gate on VSS: about 6 nA at 3.3 V once st is low. 50u at most: the inner nodes of longer devices dive below VSS in the models on a VIN ramp from zero (Design failures, Start-up string below VSS)} 1230 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 250 0 0 {name=C1 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 220 0 0 {name=l31 lab=vsw}
C {lab_pin.sym} 900 280 0 0 {name=l32 lab=st}
T {8u x 8u, about 100 fF: lifts st on a fast ramp, before the string conducts} 920 240 0 0 0.2 0.2 {}
T {outputs: one sink a consumer, each a copy of M1} 0 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 500 0 0 {name=M8 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l33 lab=ib_vref}
C {lab_pin.sym} 80 500 0 0 {name=l34 lab=n1}
C {lab_pin.sym} 120 530 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 120 500 0 1 {name=l36 lab=VSS}
T {4u/4u: copy of M1} 130 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=M9 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l37 lab=ib_ldo}
C {lab_pin.sym} 280 500 0 0 {name=l38 lab=n1}
C {lab_pin.sym} 320 530 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=l40 lab=VSS}
T {4u/4u: copy of M1} 330 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 500 0 0 {name=M10 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l41 lab=ib_uvlo}
C {lab_pin.sym} 480 500 0 0 {name=l42 lab=n1}
C {lab_pin.sym} 520 530 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 520 500 0 1 {name=l44 lab=VSS}
T {4u/4u: copy of M1} 530 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 500 0 0 {name=M11 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l45 lab=ib_ovp}
C {lab_pin.sym} 680 500 0 0 {name=l46 lab=n1}
C {lab_pin.sym} 720 530 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 720 500 0 1 {name=l48 lab=VSS}
T {4u/4u: copy of M1} 730 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 500 0 0 {name=M12 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 970 470 0 1 {name=l121 lab=ib_uvlo}
C {lab_pin.sym} 930 500 0 0 {name=l122 lab=st}
C {lab_pin.sym} 970 530 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 970 500 0 1 {name=l124 lab=VSS}
T {4u/1u, gate on st: biases the UVLO while the core is off, so its guard is invalid before the core runs; 50 x M5 so it leads at any st} 980 450 0 0 0.2 0.2 {}
T {estimated wire loads} 0 620 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 100 700 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 670 0 0 {name=l49 lab=n1}
C {lab_pin.sym} 100 730 0 0 {name=l50 lab=VSS}
T {n1 runs to four sinks} 120 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 700 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 670 0 0 {name=l51 lab=n2}
C {lab_pin.sym} 300 730 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 700 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 670 0 0 {name=l53 lab=rs}
C {lab_pin.sym} 500 730 0 0 {name=l54 lab=VSS}
T {long rhigh serpentine} 520 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 700 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
T {2f on st: local net, a few gates} 720 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 670 0 0 {name=l55 lab=st}
C {lab_pin.sym} 700 730 0 0 {name=l56 lab=VSS}
