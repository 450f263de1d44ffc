v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ORASIS reference supply multiplexer} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=VOUT}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=ready_n}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=vsw}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=VSS}
T {switches: vsw on VIN while ready_n is high, on VOUT once it falls} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -250 0 0 {name=M1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 80 -250 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 120 -220 0 1 {name=l3 lab=vsw}
C {lab_pin.sym} 120 -250 0 1 {name=l4 lab=VIN}
T {4u/0.45u: under 1 mV at 200 nA from VIN 1.1 V} 130 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -250 0 0 {name=M2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -280 0 1 {name=l5 lab=VOUT}
C {lab_pin.sym} 480 -250 0 0 {name=l6 lab=gate_out}
C {lab_pin.sym} 520 -220 0 1 {name=l7 lab=vsw}
C {lab_pin.sym} 520 -250 0 1 {name=l8 lab=vsw}
T {4u/0.45u: about 2 kOhm at ss, 0 C, VOUT 1.14 V} 530 -300 0 0 0.2 0.2 {}
T {Its n-well sits on vsw, the higher of its two rails. On VIN, the 2.1 V of body bias at ss, 0 C left
10 um passing 35 pA at 10 mV, so no practical width met the 3 mV drop.} 530 -200 0 0 0.2 0.2 {}
T {select inverter} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 50 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 20 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 80 50 0 0 {name=l10 lab=ready_n}
C {lab_pin.sym} 120 80 0 1 {name=l11 lab=sel}
C {lab_pin.sym} 120 50 0 1 {name=l12 lab=VIN}
T {1u/0.45u: drives only the M1 gate} 130 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 180 0 0 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 150 0 1 {name=l13 lab=sel}
C {lab_pin.sym} 80 180 0 0 {name=l14 lab=ready_n}
C {lab_pin.sym} 120 210 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 180 0 1 {name=l16 lab=VSS}
T {0.5u/0.45u: minimum} 130 130 0 0 0.2 0.2 {}
T {slow turn-on of the VOUT switch} 700 -60 0 0 0.3 0.3 {}
T {M1 lets go at once and M2 takes over within about 10 us, so vsw falls by the reference's own
current and every mirror gate on vsw can follow it down.} 700 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 100 0 0 {name=R1 w=0.5e-6 l=85e-6 model=rhigh body=VSS spiceprefix=X b=19 m=1}
C {lab_pin.sym} 800 70 0 0 {name=l25 lab=ready_n}
C {lab_pin.sym} 800 130 0 0 {name=l26 lab=gate_out}
T {5 MOhm} 820 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=C5 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l27 lab=gate_out}
C {lab_pin.sym} 1000 130 0 0 {name=l28 lab=VSS}
T {26u x 26u, about 1 pF: 5 us with R1} 1020 90 0 0 0.2 0.2 {}
T {vsw decoupling} 400 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 500 100 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l17 lab=vsw}
C {lab_pin.sym} 500 130 0 0 {name=l18 lab=VSS}
T {36u x 36u, about 2 pF: holds vsw through the switch-over} 520 90 0 0 0.2 0.2 {}
