v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vsw}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=ib_vref}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vref}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MPD l=40u w=10u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l1 lab=ib_vref}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=ib_vref}
C {lab_pin.sym} 20 -630 0 1 {name=l3 lab=vsw}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vsw}
T {W/L 10u/40u ng=20: diode for ib_vref, 0.5 nA per finger} 40 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MPQ l=20u w=45u ng=90 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l5 lab=vbe}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=ib_vref}
C {lab_pin.sym} 20 -430 0 1 {name=l7 lab=vsw}
C {lab_pin.sym} 20 -400 0 1 {name=l8 lab=vsw}
T {W/L 45u/20u: about 90 nA into the npn and divider} 40 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPR l=40u w=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=ib_vref}
C {lab_pin.sym} 20 -230 0 1 {name=l11 lab=vsw}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=vsw}
T {8 fingers: sink reference, fast enough to track the sources at start-up} 40 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPT l=40u w=3u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=rail}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=ib_vref}
C {lab_pin.sym} 20 -30 0 1 {name=l15 lab=vsw}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=vsw}
T {6 fingers: follower drains plus clamp current} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPC1 l=40u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=gate1}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=ib_vref}
C {lab_pin.sym} 20 170 0 1 {name=l19 lab=vsw}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vsw}
T {4 fingers: narrow diode current of cell 1} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPC2 l=40u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l21 lab=gate2}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=ib_vref}
C {lab_pin.sym} 20 370 0 1 {name=l23 lab=vsw}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=vsw}
T {4 fingers: narrow diode current of cell 2} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPC3 l=40u w=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l25 lab=gate3}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=ib_vref}
C {lab_pin.sym} 20 570 0 1 {name=l27 lab=vsw}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=vsw}
T {4 fingers: narrow diode current of cell 3} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -600 0 0 {name=MNR l=10u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l29 lab=nbias}
C {lab_pin.sym} 580 -600 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 620 -570 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 -600 0 1 {name=l32 lab=VSS}
T {1u/10u fingers: sink diode, Vgs near 0.45 V keeps it saturated} 640 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -400 0 0 {name=MSC l=10u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l33 lab=tap}
C {lab_pin.sym} 580 -400 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 620 -370 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 620 -400 0 1 {name=l36 lab=VSS}
T {equal to cell 1 diode current: keeps it out of tap} 640 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MSX l=10u w=9u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l37 lab=tap}
C {lab_pin.sym} 580 -200 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 620 -170 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 -200 0 1 {name=l40 lab=VSS}
T {extra pull on tap: cancels the npn slope against bias current} 640 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MS1 l=10u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l41 lab=mid1}
C {lab_pin.sym} 580 0 0 0 {name=l42 lab=nbias}
C {lab_pin.sym} 620 30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l44 lab=VSS}
T {follower 1 plus diode 2 current} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MS2 l=10u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l45 lab=mid2}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 620 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l48 lab=VSS}
T {follower 2 plus diode 3 current} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MS3 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l49 lab=vref}
C {lab_pin.sym} 580 400 0 0 {name=l50 lab=nbias}
C {lab_pin.sym} 620 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l52 lab=VSS}
T {follower 3 current, sets vref drive} 640 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=MCL l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 730 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 580 700 0 0 {name=l54 lab=vref}
C {lab_pin.sym} 620 670 0 1 {name=l55 lab=rail}
C {lab_pin.sym} 620 700 0 1 {name=l56 lab=rail}
T {W/L 1u/4u: rail about 0.2 V above vref} 640 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 900 0 0 {name=MGR l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 580 900 0 0 {name=l58 lab=tap}
C {lab_pin.sym} 620 870 0 1 {name=l59 lab=rail}
C {lab_pin.sym} 620 900 0 1 {name=l60 lab=rail}
T {W/L 0.5u/20u: off in normal operation, bounds the lv nodes at start-up} 640 890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 -600 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1220 -630 0 1 {name=l61 lab=vbe}
C {lab_pin.sym} 1180 -600 0 0 {name=l62 lab=vbe}
C {lab_pin.sym} 1220 -570 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 -600 0 1 {name=l64 lab=VSS}
T {Nx=1, one of four in parallel; selft=0: at tens of nA the self-heating is under 1 mK, and its thermal node gives ngspice NaN steps} 1240 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 -400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1220 -430 0 1 {name=l65 lab=vbe}
C {lab_pin.sym} 1180 -400 0 0 {name=l66 lab=vbe}
C {lab_pin.sym} 1220 -370 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 -400 0 1 {name=l68 lab=VSS}
T {Nx=1, one of four in parallel} 1240 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1220 -230 0 1 {name=l69 lab=vbe}
C {lab_pin.sym} 1180 -200 0 0 {name=l70 lab=vbe}
C {lab_pin.sym} 1220 -170 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 -200 0 1 {name=l72 lab=VSS}
T {Nx=1, one of four in parallel} 1240 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1220 -30 0 1 {name=l73 lab=vbe}
C {lab_pin.sym} 1180 0 0 0 {name=l74 lab=vbe}
C {lab_pin.sym} 1220 30 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l76 lab=VSS}
T {Nx=1, one of four in parallel} 1240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 -600 0 0 {name=R1 w=0.5e-6 l=112.29u model=rhigh body=VSS spiceprefix=X b=23 m=1}
C {lab_pin.sym} 1800 -630 0 0 {name=l77 lab=vbe}
C {lab_pin.sym} 1800 -570 0 0 {name=l78 lab=tap}
T {about 8.8 Mohm, trimmed with R2 for 0.600 V and flat drift} 1830 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 -400 0 0 {name=R2 w=0.5e-6 l=147.71u model=rhigh body=VSS spiceprefix=X b=23 m=1}
C {lab_pin.sym} 1800 -430 0 0 {name=l79 lab=tap}
C {lab_pin.sym} 1800 -370 0 0 {name=l80 lab=VSS}
T {about 11.5 Mohm, with R1 sets the tap source resistance} 1830 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -600 0 0 {name=MN1_1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 1 {name=l81 lab=gate1}
C {lab_pin.sym} 2380 -600 0 0 {name=l82 lab=gate1}
C {lab_pin.sym} 2420 -570 0 1 {name=l83 lab=cell1_s1}
C {lab_pin.sym} 2420 -600 0 1 {name=l84 lab=VSS}
T {W/L 2u/8u unit, 1 of 2 in series: dense diode of cell 1} 2440 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=MN1_2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 1 {name=l85 lab=cell1_s1}
C {lab_pin.sym} 2380 -400 0 0 {name=l86 lab=gate1}
C {lab_pin.sym} 2420 -370 0 1 {name=l87 lab=tap}
C {lab_pin.sym} 2420 -400 0 1 {name=l88 lab=VSS}
T {W/L 2u/8u unit, 2 of 2 in series: dense diode of cell 1} 2440 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -600 0 0 {name=MW1_1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -630 0 1 {name=l89 lab=rail}
C {lab_pin.sym} 2980 -600 0 0 {name=l90 lab=gate1}
C {lab_pin.sym} 3020 -570 0 1 {name=l91 lab=mid1}
C {lab_pin.sym} 3020 -600 0 1 {name=l92 lab=VSS}
T {W/L 2u/8u unit, 1 of 5 in parallel: wide follower of cell 1} 3040 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -400 0 0 {name=MW1_2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 1 {name=l93 lab=rail}
C {lab_pin.sym} 2980 -400 0 0 {name=l94 lab=gate1}
C {lab_pin.sym} 3020 -370 0 1 {name=l95 lab=mid1}
C {lab_pin.sym} 3020 -400 0 1 {name=l96 lab=VSS}
T {W/L 2u/8u unit, 2 of 5 in parallel: wide follower of cell 1} 3040 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -200 0 0 {name=MW1_3 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 1 {name=l97 lab=rail}
C {lab_pin.sym} 2980 -200 0 0 {name=l98 lab=gate1}
C {lab_pin.sym} 3020 -170 0 1 {name=l99 lab=mid1}
C {lab_pin.sym} 3020 -200 0 1 {name=l100 lab=VSS}
T {W/L 2u/8u unit, 3 of 5 in parallel: wide follower of cell 1} 3040 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MW1_4 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l101 lab=rail}
C {lab_pin.sym} 2980 0 0 0 {name=l102 lab=gate1}
C {lab_pin.sym} 3020 30 0 1 {name=l103 lab=mid1}
C {lab_pin.sym} 3020 0 0 1 {name=l104 lab=VSS}
T {W/L 2u/8u unit, 4 of 5 in parallel: wide follower of cell 1} 3040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=MW1_5 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l105 lab=rail}
C {lab_pin.sym} 2980 200 0 0 {name=l106 lab=gate1}
C {lab_pin.sym} 3020 230 0 1 {name=l107 lab=mid1}
C {lab_pin.sym} 3020 200 0 1 {name=l108 lab=VSS}
T {W/L 2u/8u unit, 5 of 5 in parallel: wide follower of cell 1} 3040 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -600 0 0 {name=MN2_1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -630 0 1 {name=l109 lab=gate2}
C {lab_pin.sym} 3580 -600 0 0 {name=l110 lab=gate2}
C {lab_pin.sym} 3620 -570 0 1 {name=l111 lab=cell2_s1}
C {lab_pin.sym} 3620 -600 0 1 {name=l112 lab=VSS}
T {W/L 2u/8u unit, 1 of 2 in series: dense diode of cell 2} 3640 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -400 0 0 {name=MN2_2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -430 0 1 {name=l113 lab=cell2_s1}
C {lab_pin.sym} 3580 -400 0 0 {name=l114 lab=gate2}
C {lab_pin.sym} 3620 -370 0 1 {name=l115 lab=mid1}
C {lab_pin.sym} 3620 -400 0 1 {name=l116 lab=VSS}
T {W/L 2u/8u unit, 2 of 2 in series: dense diode of cell 2} 3640 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -600 0 0 {name=MW2_1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -630 0 1 {name=l117 lab=rail}
C {lab_pin.sym} 4180 -600 0 0 {name=l118 lab=gate2}
C {lab_pin.sym} 4220 -570 0 1 {name=l119 lab=mid2}
C {lab_pin.sym} 4220 -600 0 1 {name=l120 lab=VSS}
T {W/L 2u/8u unit, 1 of 4 in parallel: wide follower of cell 2} 4240 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -400 0 0 {name=MW2_2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -430 0 1 {name=l121 lab=rail}
C {lab_pin.sym} 4180 -400 0 0 {name=l122 lab=gate2}
C {lab_pin.sym} 4220 -370 0 1 {name=l123 lab=mid2}
C {lab_pin.sym} 4220 -400 0 1 {name=l124 lab=VSS}
T {W/L 2u/8u unit, 2 of 4 in parallel: wide follower of cell 2} 4240 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -200 0 0 {name=MW2_3 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -230 0 1 {name=l125 lab=rail}
C {lab_pin.sym} 4180 -200 0 0 {name=l126 lab=gate2}
C {lab_pin.sym} 4220 -170 0 1 {name=l127 lab=mid2}
C {lab_pin.sym} 4220 -200 0 1 {name=l128 lab=VSS}
T {W/L 2u/8u unit, 3 of 4 in parallel: wide follower of cell 2} 4240 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=MW2_4 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l129 lab=rail}
C {lab_pin.sym} 4180 0 0 0 {name=l130 lab=gate2}
C {lab_pin.sym} 4220 30 0 1 {name=l131 lab=mid2}
C {lab_pin.sym} 4220 0 0 1 {name=l132 lab=VSS}
T {W/L 2u/8u unit, 4 of 4 in parallel: wide follower of cell 2} 4240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -600 0 0 {name=MN3_1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -630 0 1 {name=l133 lab=gate3}
C {lab_pin.sym} 4780 -600 0 0 {name=l134 lab=gate3}
C {lab_pin.sym} 4820 -570 0 1 {name=l135 lab=cell3_s1}
C {lab_pin.sym} 4820 -600 0 1 {name=l136 lab=VSS}
T {W/L 2u/8u unit, 1 of 2 in series: dense diode of cell 3} 4840 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -400 0 0 {name=MN3_2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -430 0 1 {name=l137 lab=cell3_s1}
C {lab_pin.sym} 4780 -400 0 0 {name=l138 lab=gate3}
C {lab_pin.sym} 4820 -370 0 1 {name=l139 lab=mid2}
C {lab_pin.sym} 4820 -400 0 1 {name=l140 lab=VSS}
T {W/L 2u/8u unit, 2 of 2 in series: dense diode of cell 3} 4840 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -600 0 0 {name=MW3_1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -630 0 1 {name=l141 lab=rail}
C {lab_pin.sym} 5380 -600 0 0 {name=l142 lab=gate3}
C {lab_pin.sym} 5420 -570 0 1 {name=l143 lab=vref}
C {lab_pin.sym} 5420 -600 0 1 {name=l144 lab=VSS}
T {W/L 2u/8u unit, 1 of 4 in parallel: wide follower of cell 3} 5440 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -400 0 0 {name=MW3_2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -430 0 1 {name=l145 lab=rail}
C {lab_pin.sym} 5380 -400 0 0 {name=l146 lab=gate3}
C {lab_pin.sym} 5420 -370 0 1 {name=l147 lab=vref}
C {lab_pin.sym} 5420 -400 0 1 {name=l148 lab=VSS}
T {W/L 2u/8u unit, 2 of 4 in parallel: wide follower of cell 3} 5440 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -200 0 0 {name=MW3_3 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -230 0 1 {name=l149 lab=rail}
C {lab_pin.sym} 5380 -200 0 0 {name=l150 lab=gate3}
C {lab_pin.sym} 5420 -170 0 1 {name=l151 lab=vref}
C {lab_pin.sym} 5420 -200 0 1 {name=l152 lab=VSS}
T {W/L 2u/8u unit, 3 of 4 in parallel: wide follower of cell 3} 5440 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 0 0 0 {name=MW3_4 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -30 0 1 {name=l153 lab=rail}
C {lab_pin.sym} 5380 0 0 0 {name=l154 lab=gate3}
C {lab_pin.sym} 5420 30 0 1 {name=l155 lab=vref}
C {lab_pin.sym} 5420 0 0 1 {name=l156 lab=VSS}
T {W/L 2u/8u unit, 4 of 4 in parallel: wide follower of cell 3} 5440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 1400 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -400 1370 0 0 {name=l157 lab=vbe}
C {lab_pin.sym} -400 1430 0 0 {name=l158 lab=VSS}
T {wire estimate} -380 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -250 1400 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -250 1370 0 0 {name=l159 lab=tap}
C {lab_pin.sym} -250 1430 0 0 {name=l160 lab=VSS}
T {wire estimate} -230 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 1400 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -100 1370 0 0 {name=l161 lab=mid1}
C {lab_pin.sym} -100 1430 0 0 {name=l162 lab=VSS}
T {wire estimate} -80 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 50 1400 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 50 1370 0 0 {name=l163 lab=mid2}
C {lab_pin.sym} 50 1430 0 0 {name=l164 lab=VSS}
T {wire estimate} 70 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1400 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 1370 0 0 {name=l165 lab=vref}
C {lab_pin.sym} 200 1430 0 0 {name=l166 lab=VSS}
T {wire estimate} 220 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 350 1400 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 350 1370 0 0 {name=l167 lab=ib_vref}
C {lab_pin.sym} 350 1430 0 0 {name=l168 lab=VSS}
T {wire estimate} 370 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1400 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 1370 0 0 {name=l169 lab=gate1}
C {lab_pin.sym} 500 1430 0 0 {name=l170 lab=VSS}
T {wire estimate} 520 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 650 1400 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 650 1370 0 0 {name=l171 lab=gate2}
C {lab_pin.sym} 650 1430 0 0 {name=l172 lab=VSS}
T {wire estimate} 670 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1400 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l173 lab=gate3}
C {lab_pin.sym} 800 1430 0 0 {name=l174 lab=VSS}
T {wire estimate} 820 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 950 1400 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 950 1370 0 0 {name=l175 lab=rail}
C {lab_pin.sym} 950 1430 0 0 {name=l176 lab=VSS}
T {wire estimate} 970 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 1400 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 1370 0 0 {name=l177 lab=nbias}
C {lab_pin.sym} 1100 1430 0 0 {name=l178 lab=VSS}
T {wire estimate} 1120 1390 0 0 0.2 0.2 {}
