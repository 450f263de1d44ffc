v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VOUT}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VSENSE}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VSS}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vref}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=ib_ldo}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=ea_ok}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=ea_flag}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MB1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l1 lab=ib_ldo}
C {lab_pin.sym} 180 -300 0 0 {name=l2 lab=ib_ldo}
C {lab_pin.sym} 220 -330 0 1 {name=l3 lab=VIN}
C {lab_pin.sym} 220 -300 0 1 {name=l4 lab=VIN}
T {W/L 1u/2u: unit diode, 10 nA from the reference} 260 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -140 0 0 {name=MB2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -110 0 1 {name=l5 lab=vcas}
C {lab_pin.sym} 180 -140 0 0 {name=l6 lab=ib_ldo}
C {lab_pin.sym} 220 -170 0 1 {name=l7 lab=VIN}
C {lab_pin.sym} 220 -140 0 1 {name=l8 lab=VIN}
T {W/L 1u/2u: 10 nA into the cascode stack} 260 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 20 0 0 {name=MB3 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -10 0 1 {name=l9 lab=vcas}
C {lab_pin.sym} 180 20 0 0 {name=l10 lab=vcas}
C {lab_pin.sym} 220 50 0 1 {name=l11 lab=nbias}
C {lab_pin.sym} 220 20 0 1 {name=l12 lab=VSS}
T {W/L 10u/0.5u: wide, low Vgs keeps fold low} 260 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 180 0 0 {name=MB4 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=l13 lab=nbias}
C {lab_pin.sym} 180 180 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 220 210 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 180 0 1 {name=l16 lab=VSS}
T {W/L 1u/4u: unit sink diode, 10 nA} 260 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=CK1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l17 lab=VIN}
C {lab_pin.sym} 800 -270 0 0 {name=l18 lab=nob}
T {7u x 7u: lifts nob with VIN before bias} 860 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -140 0 0 {name=MK1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -110 0 1 {name=l19 lab=nob}
C {lab_pin.sym} 780 -140 0 0 {name=l20 lab=VIN}
C {lab_pin.sym} 820 -170 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 820 -140 0 1 {name=l22 lab=VIN}
T {W/L 2u/0.45u: off, leakage keeps nob high without bias} 860 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 20 0 0 {name=MK2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -10 0 1 {name=l23 lab=nob}
C {lab_pin.sym} 780 20 0 0 {name=l24 lab=nbias}
C {lab_pin.sym} 820 50 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 820 20 0 1 {name=l26 lab=VSS}
T {W/L 1u/4u: 10 nA sink clears nob once biased} 860 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 180 0 0 {name=MK3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l27 lab=bon}
C {lab_pin.sym} 780 180 0 0 {name=l28 lab=nob}
C {lab_pin.sym} 820 150 0 1 {name=l29 lab=VIN}
C {lab_pin.sym} 820 180 0 1 {name=l30 lab=VIN}
T {W/L 0.5u/2u: NAND of nob and ea_okb, bon high when biased or once ea_ok is high} 860 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 340 0 0 {name=MK4 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 310 0 1 {name=l31 lab=bon}
C {lab_pin.sym} 780 340 0 0 {name=l32 lab=nob}
C {lab_pin.sym} 820 370 0 1 {name=l33 lab=nand_s}
C {lab_pin.sym} 820 340 0 1 {name=l34 lab=VSS}
T {W/L 0.5u/2u: NAND pull-down} 860 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -300 0 0 {name=MA1 l=6u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l35 lab=ea_m}
C {lab_pin.sym} 1380 -300 0 0 {name=l36 lab=vref}
C {lab_pin.sym} 1420 -270 0 1 {name=l37 lab=ea_s1}
C {lab_pin.sym} 1420 -300 0 1 {name=l38 lab=VSS}
T {W/L 40u/6u: wide pair, low Vgs, long against DIBL} 1460 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -140 0 0 {name=MA2 l=6u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 1 {name=l39 lab=ea_out}
C {lab_pin.sym} 1380 -140 0 0 {name=l40 lab=fb}
C {lab_pin.sym} 1420 -110 0 1 {name=l41 lab=ea_s2}
C {lab_pin.sym} 1420 -140 0 1 {name=l42 lab=VSS}
T {W/L 40u/6u: matches MA1} 1460 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 20 0 0 {name=RA1 w=0.5e-6 l=139.7e-6 model=rhigh body=VSS spiceprefix=X b=39 m=1}
C {lab_pin.sym} 1400 -10 0 0 {name=l43 lab=ea_s1}
C {lab_pin.sym} 1400 50 0 0 {name=l44 lab=ea_s2}
T {16.6 MOhm: degeneration, gm R about 5 per side} 1460 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 180 0 0 {name=MA3 l=64u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 150 0 1 {name=l45 lab=ea_s1}
C {lab_pin.sym} 1380 180 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 1420 210 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 180 0 1 {name=l48 lab=VSS}
T {W/L 32u/64u: 20 nA tail half, large so the halves match (their mismatch turns into offset across the degeneration)} 1460 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 340 0 0 {name=MA4 l=64u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 310 0 1 {name=l49 lab=ea_s2}
C {lab_pin.sym} 1380 340 0 0 {name=l50 lab=nbias}
C {lab_pin.sym} 1420 370 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1420 340 0 1 {name=l52 lab=VSS}
T {W/L 32u/64u: 20 nA tail half, large so the halves match (their mismatch turns into offset across the degeneration)} 1460 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 500 0 0 {name=MA5 l=100u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 530 0 1 {name=l53 lab=ea_m}
C {lab_pin.sym} 1380 500 0 0 {name=l54 lab=ea_m}
C {lab_pin.sym} 1420 470 0 1 {name=l55 lab=VIN}
C {lab_pin.sym} 1420 500 0 1 {name=l56 lab=VIN}
T {W/L 1u/100u: mirror diode in strong inversion, so its mismatch adds little offset} 1460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 660 0 0 {name=MA6 l=100u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 690 0 1 {name=l57 lab=ea_out}
C {lab_pin.sym} 1380 660 0 0 {name=l58 lab=ea_m}
C {lab_pin.sym} 1420 630 0 1 {name=l59 lab=VIN}
C {lab_pin.sym} 1420 660 0 1 {name=l60 lab=VIN}
T {W/L 1u/100u: mirror output, matches MA5} 1460 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 820 0 0 {name=CA1 model=cap_cmim w=71e-6 l=71e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 1400 790 0 0 {name=l61 lab=ea_out}
C {lab_pin.sym} 1400 850 0 0 {name=l62 lab=VSS}
T {3 x 71u x 71u: 23 pF, integrator fast enough to settle the start-up by 3 ms with ff transistors and wcs passives} 1460 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 980 0 0 {name=MA7 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 950 0 1 {name=l63 lab=ea_out}
C {lab_pin.sym} 1380 980 0 0 {name=l64 lab=nobq}
C {lab_pin.sym} 1420 1010 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1420 980 0 1 {name=l66 lab=VSS}
T {W/L 1u/1u: holds ea_out at VSS without bias} 1460 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1140 0 0 {name=MA8 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1110 0 1 {name=l67 lab=VSENSE}
C {lab_pin.sym} 1380 1140 0 0 {name=l68 lab=fold}
C {lab_pin.sym} 1420 1170 0 1 {name=l69 lab=ea_out}
C {lab_pin.sym} 1420 1140 0 1 {name=l70 lab=VSS}
T {W/L 1u/20u: clamp, on only when the follower is cut off} 1460 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1300 0 0 {name=MA9 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 1 {name=l71 lab=ea_out}
C {lab_pin.sym} 1380 1300 0 0 {name=l72 lab=sat}
C {lab_pin.sym} 1420 1330 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1420 1300 0 1 {name=l74 lab=VSS}
T {W/L 0.5u/20u: weak reset of ea_out while sat is high, at most about 0.25 uA at ss, 0 C, 1.6 V, so a trip stops the EA's climb without shutting the pass device} 1460 1290 0 0 0.2 0.2 {}
T {Saturation detector: sat rises when fold falls below about 0.2 V, that is when the pass gate is bottomed
and the follower cut off (a short, an overload or the start of a ramp). The EA output is then pulled toward VSS by
a weak reset, so it cannot wind up, and VOUT comes back from below.} 2000 1900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2000 0 0 {name=MD1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2030 0 1 {name=l200 lab=sat}
C {lab_pin.sym} 1980 2000 0 0 {name=l201 lab=ib_ldo}
C {lab_pin.sym} 2020 1970 0 1 {name=l202 lab=VIN}
C {lab_pin.sym} 2020 2000 0 1 {name=l203 lab=VIN}
T {W/L 1u/2u: 10 nA pull-up of sat} 2060 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2150 0 0 {name=MD3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2120 0 1 {name=l204 lab=sat}
C {lab_pin.sym} 1980 2150 0 0 {name=l205 lab=vcas}
C {lab_pin.sym} 2020 2180 0 1 {name=l206 lab=sat_c}
C {lab_pin.sym} 2020 2150 0 1 {name=l207 lab=VSS}
T {W/L 1u/1u: cascode, keeps sat_c below vcas so MD2 can be thin oxide} 2060 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2300 0 0 {name=MD2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2270 0 1 {name=l208 lab=sat_c}
C {lab_pin.sym} 1980 2300 0 0 {name=l209 lab=fold}
C {lab_pin.sym} 2020 2330 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 2020 2300 0 1 {name=l211 lab=VSS}
T {W/L 0.3u/10u: thin oxide for its low threshold, sinks 10 nA at about 0.2 V of fold} 2060 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=MF1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -270 0 1 {name=l75 lab=fold}
C {lab_pin.sym} 1980 -300 0 0 {name=l76 lab=ea_out}
C {lab_pin.sym} 2020 -330 0 1 {name=l77 lab=VSENSE}
C {lab_pin.sym} 2020 -300 0 1 {name=l78 lab=VSENSE}
T {W/L 1u/4u: follower, low gm, about 130 nA at balance} 2060 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -140 0 0 {name=MF2 l=4u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 1 {name=l79 lab=fold}
C {lab_pin.sym} 1980 -140 0 0 {name=l80 lab=nbias}
C {lab_pin.sym} 2020 -110 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 2020 -140 0 1 {name=l82 lab=VSS}
T {W/L 16u/4u: 160 nA sink, about twice the 85 nA of MF4, MF7 and MF9, which gain about a third on their drain voltage at slow, 1.6 V, so fold collapses whenever the follower is cut off} 2060 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 20 0 0 {name=MF3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -10 0 1 {name=l83 lab=pg}
C {lab_pin.sym} 1980 20 0 0 {name=l84 lab=vcas}
C {lab_pin.sym} 2020 50 0 1 {name=l85 lab=fold}
C {lab_pin.sym} 2020 20 0 1 {name=l86 lab=VSS}
T {W/L 2u/1u: common gate, dense for low fold} 2060 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 180 0 0 {name=MF4 l=2u w=3u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 210 0 1 {name=l87 lab=pg}
C {lab_pin.sym} 1980 180 0 0 {name=l88 lab=ib_ldo}
C {lab_pin.sym} 2020 150 0 1 {name=l89 lab=VIN}
C {lab_pin.sym} 2020 180 0 1 {name=l90 lab=VIN}
T {W/L 3u/2u: 30 nA pull-up, slews pg} 2060 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 340 0 0 {name=MF5 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l91 lab=pg}
C {lab_pin.sym} 1980 340 0 0 {name=l92 lab=pg}
C {lab_pin.sym} 2020 310 0 1 {name=l93 lab=md_s}
C {lab_pin.sym} 2020 340 0 1 {name=l94 lab=md_s}
T {W/L 0.5u/20u: diode, pg impedance tracks pass gm} 2060 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 500 0 0 {name=MF7 l=2u w=5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 530 0 1 {name=l95 lab=md_s}
C {lab_pin.sym} 1980 500 0 0 {name=l96 lab=ib_ldo}
C {lab_pin.sym} 2020 470 0 1 {name=l97 lab=VIN}
C {lab_pin.sym} 2020 500 0 1 {name=l98 lab=VIN}
T {W/L 5u/2u: caps MF5 at 50 nA so pg can fall for inrush} 2060 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 660 0 0 {name=MF6 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 690 0 1 {name=l99 lab=pg}
C {lab_pin.sym} 1980 660 0 0 {name=l100 lab=bon}
C {lab_pin.sym} 2020 630 0 1 {name=l101 lab=VIN}
C {lab_pin.sym} 2020 660 0 1 {name=l102 lab=VIN}
T {W/L 1u/1u: keeps the pass device off without bias} 2060 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 820 0 0 {name=MP1 l=0.45u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 850 0 1 {name=l103 lab=VOUT}
C {lab_pin.sym} 1980 820 0 0 {name=l104 lab=pg}
C {lab_pin.sym} 2020 790 0 1 {name=l105 lab=VIN}
C {lab_pin.sym} 2020 820 0 1 {name=l106 lab=VIN}
T {W/L 60u/0.45u: 200 uA at ss, 0 C, 1.6 V, 0.3 V dropout} 2060 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 980 0 0 {name=RS1 w=0.5e-6 l=25.26e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 950 0 0 {name=l107 lab=VOUT}
C {lab_pin.sym} 2000 1010 0 0 {name=l108 lab=VSENSE}
T {75 kOhm: about 14 mV high with VSENSE open} 2060 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2600 -300 0 0 {name=RD1 w=0.5e-6 l=89.55e-6 model=rhigh body=VSS spiceprefix=X b=19 m=1}
C {lab_pin.sym} 2600 -330 0 0 {name=l109 lab=VSENSE}
C {lab_pin.sym} 2600 -270 0 0 {name=l110 lab=tap_lo}
T {5.33 MOhm: top, tap_lo at 1.08 V out} 2660 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2600 -140 0 0 {name=RD2 w=0.5e-6 l=91.64e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 2600 -170 0 0 {name=l111 lab=tap_lo}
C {lab_pin.sym} 2600 -110 0 0 {name=l112 lab=tap_hi}
T {544 kOhm: tap_hi at 1.176 V out} 2660 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2600 20 0 0 {name=RD3 w=0.5e-6 l=41.29e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -10 0 0 {name=l113 lab=tap_hi}
C {lab_pin.sym} 2600 50 0 0 {name=l114 lab=fb}
T {122 kOhm: fb at 1.2 V out} 2660 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2600 180 0 0 {name=RD4 w=0.5e-6 l=100.82e-6 model=rhigh body=VSS spiceprefix=X b=19 m=1}
C {lab_pin.sym} 2600 150 0 0 {name=l115 lab=fb}
C {lab_pin.sym} 2600 210 0 0 {name=l116 lab=VSS}
T {6 MOhm: bottom, 100 nA at 1.2 V} 2660 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -300 0 0 {name=MS1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -270 0 1 {name=l117 lab=ea_okb}
C {lab_pin.sym} 3180 -300 0 0 {name=l118 lab=ea_ok}
C {lab_pin.sym} 3220 -330 0 1 {name=l119 lab=VIN}
C {lab_pin.sym} 3220 -300 0 1 {name=l120 lab=VIN}
T {W/L 0.5u/1u: select inverter} 3260 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -140 0 0 {name=MS2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -170 0 1 {name=l121 lab=ea_okb}
C {lab_pin.sym} 3180 -140 0 0 {name=l122 lab=ea_ok}
C {lab_pin.sym} 3220 -110 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 3220 -140 0 1 {name=l124 lab=VSS}
T {W/L 0.5u/1u: select inverter} 3260 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 20 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -10 0 1 {name=l125 lab=tap_lo}
C {lab_pin.sym} 3180 20 0 0 {name=l126 lab=ea_ok}
C {lab_pin.sym} 3220 50 0 1 {name=l127 lab=cmp_in}
C {lab_pin.sym} 3220 20 0 1 {name=l128 lab=VSS}
T {W/L 1u/1u: switch, drives a gate only} 3260 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 180 0 0 {name=MS4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 150 0 1 {name=l129 lab=tap_hi}
C {lab_pin.sym} 3180 180 0 0 {name=l130 lab=ea_okb}
C {lab_pin.sym} 3220 210 0 1 {name=l131 lab=cmp_in}
C {lab_pin.sym} 3220 180 0 1 {name=l132 lab=VSS}
T {W/L 1u/1u: switch, drives a gate only} 3260 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 340 0 0 {name=MC1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 310 0 1 {name=l133 lab=cmp_m}
C {lab_pin.sym} 3180 340 0 0 {name=l134 lab=cmp_in}
C {lab_pin.sym} 3220 370 0 1 {name=l135 lab=cmp_s}
C {lab_pin.sym} 3220 340 0 1 {name=l136 lab=VSS}
T {W/L 4u/2u: comparator pair} 3260 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 500 0 0 {name=MC2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 470 0 1 {name=l137 lab=cmp_out}
C {lab_pin.sym} 3180 500 0 0 {name=l138 lab=vref}
C {lab_pin.sym} 3220 530 0 1 {name=l139 lab=cmp_s}
C {lab_pin.sym} 3220 500 0 1 {name=l140 lab=VSS}
T {W/L 4u/2u: matches MC1} 3260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 660 0 0 {name=MC3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 630 0 1 {name=l141 lab=cmp_s}
C {lab_pin.sym} 3180 660 0 0 {name=l142 lab=nbias}
C {lab_pin.sym} 3220 690 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 3220 660 0 1 {name=l144 lab=VSS}
T {W/L 1u/4u: 10 nA tail} 3260 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 820 0 0 {name=MC4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 850 0 1 {name=l145 lab=cmp_m}
C {lab_pin.sym} 3180 820 0 0 {name=l146 lab=cmp_m}
C {lab_pin.sym} 3220 790 0 1 {name=l147 lab=VIN}
C {lab_pin.sym} 3220 820 0 1 {name=l148 lab=VIN}
T {W/L 2u/4u: mirror diode} 3260 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 980 0 0 {name=MC5 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1010 0 1 {name=l149 lab=cmp_out}
C {lab_pin.sym} 3180 980 0 0 {name=l150 lab=cmp_m}
C {lab_pin.sym} 3220 950 0 1 {name=l151 lab=VIN}
C {lab_pin.sym} 3220 980 0 1 {name=l152 lab=VIN}
T {W/L 2u/4u: mirror output, near full rail} 3260 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1140 0 0 {name=MC6 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1110 0 1 {name=l153 lab=cmp_out}
C {lab_pin.sym} 3180 1140 0 0 {name=l154 lab=nobq}
C {lab_pin.sym} 3220 1170 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 3220 1140 0 1 {name=l156 lab=VSS}
T {W/L 1u/1u: holds the flag low without bias} 3260 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 1300 0 0 {name=MC7 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1330 0 1 {name=l157 lab=cmp_n}
C {lab_pin.sym} 3180 1300 0 0 {name=l158 lab=cmp_out}
C {lab_pin.sym} 3220 1270 0 1 {name=l159 lab=VIN}
C {lab_pin.sym} 3220 1300 0 1 {name=l160 lab=VIN}
T {W/L 0.5u/4u: long, limits crossing current} 3260 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1460 0 0 {name=MC8 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1430 0 1 {name=l161 lab=cmp_n}
C {lab_pin.sym} 3180 1460 0 0 {name=l162 lab=cmp_out}
C {lab_pin.sym} 3220 1490 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 3220 1460 0 1 {name=l164 lab=VSS}
T {W/L 0.5u/8u: long, limits crossing current} 3260 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 1620 0 0 {name=MC9 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1650 0 1 {name=l165 lab=ea_flag}
C {lab_pin.sym} 3180 1620 0 0 {name=l166 lab=cmp_n}
C {lab_pin.sym} 3220 1590 0 1 {name=l167 lab=VIN}
C {lab_pin.sym} 3220 1620 0 1 {name=l168 lab=VIN}
T {W/L 1u/1u: output inverter, full rail} 3260 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1780 0 0 {name=MC10 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1750 0 1 {name=l169 lab=ea_flag}
C {lab_pin.sym} 3180 1780 0 0 {name=l170 lab=cmp_n}
C {lab_pin.sym} 3220 1810 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 3220 1780 0 1 {name=l172 lab=VSS}
T {W/L 1u/1u: output inverter} 3260 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3800 -300 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3800 -330 0 0 {name=l173 lab=VSENSE}
C {lab_pin.sym} 3800 -270 0 0 {name=l174 lab=VSS}
T {20 fF: sense run} 3860 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3800 -140 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3800 -170 0 0 {name=l175 lab=ea_out}
C {lab_pin.sym} 3800 -110 0 0 {name=l176 lab=VSS}
T {10 fF} 3860 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3800 20 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3800 -10 0 0 {name=l177 lab=pg}
C {lab_pin.sym} 3800 50 0 0 {name=l178 lab=VSS}
T {10 fF: pass gate run} 3860 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3800 180 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3800 150 0 0 {name=l179 lab=fold}
C {lab_pin.sym} 3800 210 0 0 {name=l180 lab=VSS}
T {5 fF} 3860 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3800 340 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3800 310 0 0 {name=l181 lab=md_s}
C {lab_pin.sym} 3800 370 0 0 {name=l182 lab=VSS}
T {5 fF} 3860 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3800 500 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3800 470 0 0 {name=l183 lab=fb}
C {lab_pin.sym} 3800 530 0 0 {name=l184 lab=VSS}
T {5 fF} 3860 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3800 660 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3800 630 0 0 {name=l185 lab=cmp_out}
C {lab_pin.sym} 3800 690 0 0 {name=l186 lab=VSS}
T {5 fF} 3860 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3800 820 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3800 790 0 0 {name=l187 lab=VOUT}
C {lab_pin.sym} 3800 850 0 0 {name=l188 lab=VSS}
T {20 fF: output run} 3860 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3800 980 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3800 950 0 0 {name=l9001 lab=ea_flag}
C {lab_pin.sym} 3800 1010 0 0 {name=l9002 lab=VSS}
T {5 fF on ea_flag: the run to the control block} 3860 970 0 0 0.2 0.2 {}
T {Follower damping: a weak follower amplifier pulls ea_out toward a replica of the follower's gate,
so that the EA and the follower do not form two bare integrators while the pass gate is pinned.
Its tail of about 0.1 nA gives some 2 nS, and it can never move ea_out by more than that current.} 4000 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -300 0 0 {name=MR1 l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -270 0 1 {name=l9101 lab=rep}
C {lab_pin.sym} 3980 -300 0 0 {name=l9102 lab=rep}
C {lab_pin.sym} 4020 -330 0 1 {name=l9103 lab=VSENSE}
C {lab_pin.sym} 4020 -300 0 1 {name=l9104 lab=VSENSE}
T {W/L 1u/40u: follower replica at a tenth of its current, rep sits at the follower's gate} 4060 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -140 0 0 {name=MR2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -170 0 1 {name=l9105 lab=rep}
C {lab_pin.sym} 3980 -140 0 0 {name=l9106 lab=nbias}
C {lab_pin.sym} 4020 -110 0 1 {name=l9107 lab=VSS}
C {lab_pin.sym} 4020 -140 0 1 {name=l9108 lab=VSS}
T {W/L 1u/4u: 10 nA replica sink} 4060 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 20 0 0 {name=MZ5 l=80u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 50 0 1 {name=l9109 lab=zs}
C {lab_pin.sym} 3980 20 0 0 {name=l9110 lab=ib_ldo}
C {lab_pin.sym} 4020 -10 0 1 {name=l9111 lab=VIN}
C {lab_pin.sym} 4020 20 0 1 {name=l9112 lab=VIN}
T {W/L 0.5u/80u: tail, about a hundredth of a unit} 4060 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 180 0 0 {name=MZ1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 210 0 1 {name=l9113 lab=ea_out}
C {lab_pin.sym} 3980 180 0 0 {name=l9114 lab=ea_out}
C {lab_pin.sym} 4020 150 0 1 {name=l9115 lab=zs}
C {lab_pin.sym} 4020 180 0 1 {name=l9116 lab=zs}
T {W/L 1u/4u: input on ea_out, also its output} 4060 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 340 0 0 {name=MZ2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 370 0 1 {name=l9117 lab=zd}
C {lab_pin.sym} 3980 340 0 0 {name=l9118 lab=rep}
C {lab_pin.sym} 4020 310 0 1 {name=l9119 lab=zs}
C {lab_pin.sym} 4020 340 0 1 {name=l9120 lab=zs}
T {W/L 1u/4u: input on the replica} 4060 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 500 0 0 {name=MZ3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 470 0 1 {name=l9121 lab=zd}
C {lab_pin.sym} 3980 500 0 0 {name=l9122 lab=zd}
C {lab_pin.sym} 4020 530 0 1 {name=l9123 lab=VSS}
C {lab_pin.sym} 4020 500 0 1 {name=l9124 lab=VSS}
T {W/L 1u/4u: mirror diode} 4060 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 660 0 0 {name=MZ4 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 630 0 1 {name=l9125 lab=ea_out}
C {lab_pin.sym} 3980 660 0 0 {name=l9126 lab=zd}
C {lab_pin.sym} 4020 690 0 1 {name=l9127 lab=VSS}
C {lab_pin.sym} 4020 660 0 1 {name=l9128 lab=VSS}
T {W/L 1u/4u: mirror output on ea_out} 4060 650 0 0 0.2 0.2 {}
T {Bias-missing resets: nob alone follows every fast VIN edge through CK1, so its resets are ignored while
ea_ok is high. ea_ok can only be high after the bias and the flag have come up, and a fall of uvlo_ok
clears it, so the resets still hold the EA, the flag and the pass device off whenever the bias is missing.} 800 440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 500 0 0 {name=MK5 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l9201 lab=bon}
C {lab_pin.sym} 780 500 0 0 {name=l9202 lab=ea_okb}
C {lab_pin.sym} 820 470 0 1 {name=l9203 lab=VIN}
C {lab_pin.sym} 820 500 0 1 {name=l9204 lab=VIN}
T {W/L 0.5u/2u: NAND pull-up on ea_okb} 860 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 660 0 0 {name=MK6 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l9205 lab=nand_s}
C {lab_pin.sym} 780 660 0 0 {name=l9206 lab=ea_okb}
C {lab_pin.sym} 820 690 0 1 {name=l9207 lab=VSS}
C {lab_pin.sym} 820 660 0 1 {name=l9208 lab=VSS}
T {W/L 0.5u/2u: NAND pull-down on ea_okb} 860 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 820 0 0 {name=MK7 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 850 0 1 {name=l9209 lab=nobq}
C {lab_pin.sym} 780 820 0 0 {name=l9210 lab=bon}
C {lab_pin.sym} 820 790 0 1 {name=l9211 lab=VIN}
C {lab_pin.sym} 820 820 0 1 {name=l9212 lab=VIN}
T {W/L 0.5u/2u: inverter, nobq high only for a qualified reset} 860 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 980 0 0 {name=MK8 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 950 0 1 {name=l9213 lab=nobq}
C {lab_pin.sym} 780 980 0 0 {name=l9214 lab=bon}
C {lab_pin.sym} 820 1010 0 1 {name=l9215 lab=VSS}
C {lab_pin.sym} 820 980 0 1 {name=l9216 lab=VSS}
T {W/L 0.5u/2u: inverter pull-down} 860 970 0 0 0.2 0.2 {}
T {Light-load diode: at 1 uA MF5 carries only tens of pA, so the output conductance of MF4 and MF3 would set
the pass gate's pole, which falls to the crossover with fast transistors at 0 C. MF8 more than doubles the
conductance there. MF9 caps it at about 5 nA, so that at heavy load and during inrush MF5 sets the pass gate.} 4000 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 820 0 0 {name=MF8 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 850 0 1 {name=l9301 lab=pg}
C {lab_pin.sym} 3980 820 0 0 {name=l9302 lab=pg}
C {lab_pin.sym} 4020 790 0 1 {name=l9303 lab=md_light}
C {lab_pin.sym} 4020 820 0 1 {name=l9304 lab=md_light}
T {W/L 0.5u/10u: diode, about 0.2 nA at 1 uA, twice the conductance of MF5 there} 4060 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 980 0 0 {name=MF9 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1010 0 1 {name=l9305 lab=md_light}
C {lab_pin.sym} 3980 980 0 0 {name=l9306 lab=ib_ldo}
C {lab_pin.sym} 4020 950 0 1 {name=l9307 lab=VIN}
C {lab_pin.sym} 4020 980 0 1 {name=l9308 lab=VIN}
T {W/L 0.5u/2u: caps MF8 at about 5 nA} 4060 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3800 1140 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3800 1110 0 0 {name=l9309 lab=md_light}
C {lab_pin.sym} 3800 1170 0 0 {name=l9310 lab=VSS}
T {5 fF} 3860 1130 0 0 0.2 0.2 {}
