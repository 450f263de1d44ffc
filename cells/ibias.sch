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
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=M7_1 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l200 lab=vsw}
C {lab_pin.sym} 1180 250 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 1220 280 0 1 {name=l202 lab=chain1}
C {lab_pin.sym} 1220 250 0 1 {name=l203 lab=vsw}
T {0.3u/150u, gate on VSS: 64 in series pass about 3 nA at 3.3 V once st is low; no longer than 150u, because the inner nodes of 300u and 600u strings ran below VSS on a 1 ms VIN ramp} 1230 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 250 0 0 {name=M7_2 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 220 0 1 {name=l204 lab=chain1}
C {lab_pin.sym} 1430 250 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 1470 280 0 1 {name=l206 lab=chain2}
C {lab_pin.sym} 1470 250 0 1 {name=l207 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1480 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 250 0 0 {name=M7_3 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 220 0 1 {name=l208 lab=chain2}
C {lab_pin.sym} 1680 250 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 1720 280 0 1 {name=l210 lab=chain3}
C {lab_pin.sym} 1720 250 0 1 {name=l211 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1730 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 250 0 0 {name=M7_4 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 220 0 1 {name=l212 lab=chain3}
C {lab_pin.sym} 1930 250 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 1970 280 0 1 {name=l214 lab=chain4}
C {lab_pin.sym} 1970 250 0 1 {name=l215 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1980 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 250 0 0 {name=M7_5 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 220 0 1 {name=l216 lab=chain4}
C {lab_pin.sym} 2180 250 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 2220 280 0 1 {name=l218 lab=chain5}
C {lab_pin.sym} 2220 250 0 1 {name=l219 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2230 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2450 250 0 0 {name=M7_6 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 220 0 1 {name=l220 lab=chain5}
C {lab_pin.sym} 2430 250 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 2470 280 0 1 {name=l222 lab=chain6}
C {lab_pin.sym} 2470 250 0 1 {name=l223 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2480 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 250 0 0 {name=M7_7 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 220 0 1 {name=l224 lab=chain6}
C {lab_pin.sym} 2680 250 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 2720 280 0 1 {name=l226 lab=chain7}
C {lab_pin.sym} 2720 250 0 1 {name=l227 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2730 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2950 250 0 0 {name=M7_8 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 220 0 1 {name=l228 lab=chain7}
C {lab_pin.sym} 2930 250 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 2970 280 0 1 {name=l230 lab=chain8}
C {lab_pin.sym} 2970 250 0 1 {name=l231 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2980 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=M7_9 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l232 lab=chain8}
C {lab_pin.sym} 1180 500 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 1220 530 0 1 {name=l234 lab=chain9}
C {lab_pin.sym} 1220 500 0 1 {name=l235 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1230 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 500 0 0 {name=M7_10 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 470 0 1 {name=l236 lab=chain9}
C {lab_pin.sym} 1430 500 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 1470 530 0 1 {name=l238 lab=chain10}
C {lab_pin.sym} 1470 500 0 1 {name=l239 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1480 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 500 0 0 {name=M7_11 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 470 0 1 {name=l240 lab=chain10}
C {lab_pin.sym} 1680 500 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 1720 530 0 1 {name=l242 lab=chain11}
C {lab_pin.sym} 1720 500 0 1 {name=l243 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1730 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 500 0 0 {name=M7_12 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 470 0 1 {name=l244 lab=chain11}
C {lab_pin.sym} 1930 500 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 1970 530 0 1 {name=l246 lab=chain12}
C {lab_pin.sym} 1970 500 0 1 {name=l247 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1980 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 500 0 0 {name=M7_13 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 1 {name=l248 lab=chain12}
C {lab_pin.sym} 2180 500 0 0 {name=l249 lab=VSS}
C {lab_pin.sym} 2220 530 0 1 {name=l250 lab=chain13}
C {lab_pin.sym} 2220 500 0 1 {name=l251 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2230 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2450 500 0 0 {name=M7_14 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 470 0 1 {name=l252 lab=chain13}
C {lab_pin.sym} 2430 500 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} 2470 530 0 1 {name=l254 lab=chain14}
C {lab_pin.sym} 2470 500 0 1 {name=l255 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2480 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 500 0 0 {name=M7_15 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 470 0 1 {name=l256 lab=chain14}
C {lab_pin.sym} 2680 500 0 0 {name=l257 lab=VSS}
C {lab_pin.sym} 2720 530 0 1 {name=l258 lab=chain15}
C {lab_pin.sym} 2720 500 0 1 {name=l259 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2730 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2950 500 0 0 {name=M7_16 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 470 0 1 {name=l260 lab=chain15}
C {lab_pin.sym} 2930 500 0 0 {name=l261 lab=VSS}
C {lab_pin.sym} 2970 530 0 1 {name=l262 lab=chain16}
C {lab_pin.sym} 2970 500 0 1 {name=l263 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2980 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 750 0 0 {name=M7_17 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l264 lab=chain16}
C {lab_pin.sym} 1180 750 0 0 {name=l265 lab=VSS}
C {lab_pin.sym} 1220 780 0 1 {name=l266 lab=chain17}
C {lab_pin.sym} 1220 750 0 1 {name=l267 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1230 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 750 0 0 {name=M7_18 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 720 0 1 {name=l268 lab=chain17}
C {lab_pin.sym} 1430 750 0 0 {name=l269 lab=VSS}
C {lab_pin.sym} 1470 780 0 1 {name=l270 lab=chain18}
C {lab_pin.sym} 1470 750 0 1 {name=l271 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1480 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 750 0 0 {name=M7_19 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 720 0 1 {name=l272 lab=chain18}
C {lab_pin.sym} 1680 750 0 0 {name=l273 lab=VSS}
C {lab_pin.sym} 1720 780 0 1 {name=l274 lab=chain19}
C {lab_pin.sym} 1720 750 0 1 {name=l275 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1730 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 750 0 0 {name=M7_20 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 720 0 1 {name=l276 lab=chain19}
C {lab_pin.sym} 1930 750 0 0 {name=l277 lab=VSS}
C {lab_pin.sym} 1970 780 0 1 {name=l278 lab=chain20}
C {lab_pin.sym} 1970 750 0 1 {name=l279 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1980 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 750 0 0 {name=M7_21 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 720 0 1 {name=l280 lab=chain20}
C {lab_pin.sym} 2180 750 0 0 {name=l281 lab=VSS}
C {lab_pin.sym} 2220 780 0 1 {name=l282 lab=chain21}
C {lab_pin.sym} 2220 750 0 1 {name=l283 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2230 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2450 750 0 0 {name=M7_22 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 720 0 1 {name=l284 lab=chain21}
C {lab_pin.sym} 2430 750 0 0 {name=l285 lab=VSS}
C {lab_pin.sym} 2470 780 0 1 {name=l286 lab=chain22}
C {lab_pin.sym} 2470 750 0 1 {name=l287 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2480 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 750 0 0 {name=M7_23 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 720 0 1 {name=l288 lab=chain22}
C {lab_pin.sym} 2680 750 0 0 {name=l289 lab=VSS}
C {lab_pin.sym} 2720 780 0 1 {name=l290 lab=chain23}
C {lab_pin.sym} 2720 750 0 1 {name=l291 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2730 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2950 750 0 0 {name=M7_24 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 720 0 1 {name=l292 lab=chain23}
C {lab_pin.sym} 2930 750 0 0 {name=l293 lab=VSS}
C {lab_pin.sym} 2970 780 0 1 {name=l294 lab=chain24}
C {lab_pin.sym} 2970 750 0 1 {name=l295 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2980 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=M7_25 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l296 lab=chain24}
C {lab_pin.sym} 1180 1000 0 0 {name=l297 lab=VSS}
C {lab_pin.sym} 1220 1030 0 1 {name=l298 lab=chain25}
C {lab_pin.sym} 1220 1000 0 1 {name=l299 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1230 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 1000 0 0 {name=M7_26 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 970 0 1 {name=l300 lab=chain25}
C {lab_pin.sym} 1430 1000 0 0 {name=l301 lab=VSS}
C {lab_pin.sym} 1470 1030 0 1 {name=l302 lab=chain26}
C {lab_pin.sym} 1470 1000 0 1 {name=l303 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1480 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1000 0 0 {name=M7_27 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 970 0 1 {name=l304 lab=chain26}
C {lab_pin.sym} 1680 1000 0 0 {name=l305 lab=VSS}
C {lab_pin.sym} 1720 1030 0 1 {name=l306 lab=chain27}
C {lab_pin.sym} 1720 1000 0 1 {name=l307 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1730 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 1000 0 0 {name=M7_28 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 970 0 1 {name=l308 lab=chain27}
C {lab_pin.sym} 1930 1000 0 0 {name=l309 lab=VSS}
C {lab_pin.sym} 1970 1030 0 1 {name=l310 lab=chain28}
C {lab_pin.sym} 1970 1000 0 1 {name=l311 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1980 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1000 0 0 {name=M7_29 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 970 0 1 {name=l312 lab=chain28}
C {lab_pin.sym} 2180 1000 0 0 {name=l313 lab=VSS}
C {lab_pin.sym} 2220 1030 0 1 {name=l314 lab=chain29}
C {lab_pin.sym} 2220 1000 0 1 {name=l315 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2230 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2450 1000 0 0 {name=M7_30 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 970 0 1 {name=l316 lab=chain29}
C {lab_pin.sym} 2430 1000 0 0 {name=l317 lab=VSS}
C {lab_pin.sym} 2470 1030 0 1 {name=l318 lab=chain30}
C {lab_pin.sym} 2470 1000 0 1 {name=l319 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2480 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1000 0 0 {name=M7_31 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 970 0 1 {name=l320 lab=chain30}
C {lab_pin.sym} 2680 1000 0 0 {name=l321 lab=VSS}
C {lab_pin.sym} 2720 1030 0 1 {name=l322 lab=chain31}
C {lab_pin.sym} 2720 1000 0 1 {name=l323 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2730 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2950 1000 0 0 {name=M7_32 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 970 0 1 {name=l324 lab=chain31}
C {lab_pin.sym} 2930 1000 0 0 {name=l325 lab=VSS}
C {lab_pin.sym} 2970 1030 0 1 {name=l326 lab=chain32}
C {lab_pin.sym} 2970 1000 0 1 {name=l327 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2980 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1250 0 0 {name=M7_33 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l328 lab=chain32}
C {lab_pin.sym} 1180 1250 0 0 {name=l329 lab=VSS}
C {lab_pin.sym} 1220 1280 0 1 {name=l330 lab=chain33}
C {lab_pin.sym} 1220 1250 0 1 {name=l331 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1230 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 1250 0 0 {name=M7_34 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 1220 0 1 {name=l332 lab=chain33}
C {lab_pin.sym} 1430 1250 0 0 {name=l333 lab=VSS}
C {lab_pin.sym} 1470 1280 0 1 {name=l334 lab=chain34}
C {lab_pin.sym} 1470 1250 0 1 {name=l335 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1480 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1250 0 0 {name=M7_35 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1220 0 1 {name=l336 lab=chain34}
C {lab_pin.sym} 1680 1250 0 0 {name=l337 lab=VSS}
C {lab_pin.sym} 1720 1280 0 1 {name=l338 lab=chain35}
C {lab_pin.sym} 1720 1250 0 1 {name=l339 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1730 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 1250 0 0 {name=M7_36 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 1220 0 1 {name=l340 lab=chain35}
C {lab_pin.sym} 1930 1250 0 0 {name=l341 lab=VSS}
C {lab_pin.sym} 1970 1280 0 1 {name=l342 lab=chain36}
C {lab_pin.sym} 1970 1250 0 1 {name=l343 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1980 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1250 0 0 {name=M7_37 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1220 0 1 {name=l344 lab=chain36}
C {lab_pin.sym} 2180 1250 0 0 {name=l345 lab=VSS}
C {lab_pin.sym} 2220 1280 0 1 {name=l346 lab=chain37}
C {lab_pin.sym} 2220 1250 0 1 {name=l347 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2230 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2450 1250 0 0 {name=M7_38 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 1220 0 1 {name=l348 lab=chain37}
C {lab_pin.sym} 2430 1250 0 0 {name=l349 lab=VSS}
C {lab_pin.sym} 2470 1280 0 1 {name=l350 lab=chain38}
C {lab_pin.sym} 2470 1250 0 1 {name=l351 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2480 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1250 0 0 {name=M7_39 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1220 0 1 {name=l352 lab=chain38}
C {lab_pin.sym} 2680 1250 0 0 {name=l353 lab=VSS}
C {lab_pin.sym} 2720 1280 0 1 {name=l354 lab=chain39}
C {lab_pin.sym} 2720 1250 0 1 {name=l355 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2730 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2950 1250 0 0 {name=M7_40 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 1220 0 1 {name=l356 lab=chain39}
C {lab_pin.sym} 2930 1250 0 0 {name=l357 lab=VSS}
C {lab_pin.sym} 2970 1280 0 1 {name=l358 lab=chain40}
C {lab_pin.sym} 2970 1250 0 1 {name=l359 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2980 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=M7_41 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l360 lab=chain40}
C {lab_pin.sym} 1180 1500 0 0 {name=l361 lab=VSS}
C {lab_pin.sym} 1220 1530 0 1 {name=l362 lab=chain41}
C {lab_pin.sym} 1220 1500 0 1 {name=l363 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1230 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 1500 0 0 {name=M7_42 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 1470 0 1 {name=l364 lab=chain41}
C {lab_pin.sym} 1430 1500 0 0 {name=l365 lab=VSS}
C {lab_pin.sym} 1470 1530 0 1 {name=l366 lab=chain42}
C {lab_pin.sym} 1470 1500 0 1 {name=l367 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1480 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1500 0 0 {name=M7_43 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1470 0 1 {name=l368 lab=chain42}
C {lab_pin.sym} 1680 1500 0 0 {name=l369 lab=VSS}
C {lab_pin.sym} 1720 1530 0 1 {name=l370 lab=chain43}
C {lab_pin.sym} 1720 1500 0 1 {name=l371 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1730 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 1500 0 0 {name=M7_44 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 1470 0 1 {name=l372 lab=chain43}
C {lab_pin.sym} 1930 1500 0 0 {name=l373 lab=VSS}
C {lab_pin.sym} 1970 1530 0 1 {name=l374 lab=chain44}
C {lab_pin.sym} 1970 1500 0 1 {name=l375 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1980 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1500 0 0 {name=M7_45 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1470 0 1 {name=l376 lab=chain44}
C {lab_pin.sym} 2180 1500 0 0 {name=l377 lab=VSS}
C {lab_pin.sym} 2220 1530 0 1 {name=l378 lab=chain45}
C {lab_pin.sym} 2220 1500 0 1 {name=l379 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2230 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2450 1500 0 0 {name=M7_46 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 1470 0 1 {name=l380 lab=chain45}
C {lab_pin.sym} 2430 1500 0 0 {name=l381 lab=VSS}
C {lab_pin.sym} 2470 1530 0 1 {name=l382 lab=chain46}
C {lab_pin.sym} 2470 1500 0 1 {name=l383 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2480 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1500 0 0 {name=M7_47 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1470 0 1 {name=l384 lab=chain46}
C {lab_pin.sym} 2680 1500 0 0 {name=l385 lab=VSS}
C {lab_pin.sym} 2720 1530 0 1 {name=l386 lab=chain47}
C {lab_pin.sym} 2720 1500 0 1 {name=l387 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2730 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2950 1500 0 0 {name=M7_48 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 1470 0 1 {name=l388 lab=chain47}
C {lab_pin.sym} 2930 1500 0 0 {name=l389 lab=VSS}
C {lab_pin.sym} 2970 1530 0 1 {name=l390 lab=chain48}
C {lab_pin.sym} 2970 1500 0 1 {name=l391 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2980 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1750 0 0 {name=M7_49 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1720 0 1 {name=l392 lab=chain48}
C {lab_pin.sym} 1180 1750 0 0 {name=l393 lab=VSS}
C {lab_pin.sym} 1220 1780 0 1 {name=l394 lab=chain49}
C {lab_pin.sym} 1220 1750 0 1 {name=l395 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1230 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 1750 0 0 {name=M7_50 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 1720 0 1 {name=l396 lab=chain49}
C {lab_pin.sym} 1430 1750 0 0 {name=l397 lab=VSS}
C {lab_pin.sym} 1470 1780 0 1 {name=l398 lab=chain50}
C {lab_pin.sym} 1470 1750 0 1 {name=l399 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1480 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1750 0 0 {name=M7_51 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1720 0 1 {name=l400 lab=chain50}
C {lab_pin.sym} 1680 1750 0 0 {name=l401 lab=VSS}
C {lab_pin.sym} 1720 1780 0 1 {name=l402 lab=chain51}
C {lab_pin.sym} 1720 1750 0 1 {name=l403 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1730 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 1750 0 0 {name=M7_52 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 1720 0 1 {name=l404 lab=chain51}
C {lab_pin.sym} 1930 1750 0 0 {name=l405 lab=VSS}
C {lab_pin.sym} 1970 1780 0 1 {name=l406 lab=chain52}
C {lab_pin.sym} 1970 1750 0 1 {name=l407 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1980 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1750 0 0 {name=M7_53 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1720 0 1 {name=l408 lab=chain52}
C {lab_pin.sym} 2180 1750 0 0 {name=l409 lab=VSS}
C {lab_pin.sym} 2220 1780 0 1 {name=l410 lab=chain53}
C {lab_pin.sym} 2220 1750 0 1 {name=l411 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2230 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2450 1750 0 0 {name=M7_54 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 1720 0 1 {name=l412 lab=chain53}
C {lab_pin.sym} 2430 1750 0 0 {name=l413 lab=VSS}
C {lab_pin.sym} 2470 1780 0 1 {name=l414 lab=chain54}
C {lab_pin.sym} 2470 1750 0 1 {name=l415 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2480 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1750 0 0 {name=M7_55 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1720 0 1 {name=l416 lab=chain54}
C {lab_pin.sym} 2680 1750 0 0 {name=l417 lab=VSS}
C {lab_pin.sym} 2720 1780 0 1 {name=l418 lab=chain55}
C {lab_pin.sym} 2720 1750 0 1 {name=l419 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2730 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2950 1750 0 0 {name=M7_56 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 1720 0 1 {name=l420 lab=chain55}
C {lab_pin.sym} 2930 1750 0 0 {name=l421 lab=VSS}
C {lab_pin.sym} 2970 1780 0 1 {name=l422 lab=chain56}
C {lab_pin.sym} 2970 1750 0 1 {name=l423 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2980 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2000 0 0 {name=M7_57 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l424 lab=chain56}
C {lab_pin.sym} 1180 2000 0 0 {name=l425 lab=VSS}
C {lab_pin.sym} 1220 2030 0 1 {name=l426 lab=chain57}
C {lab_pin.sym} 1220 2000 0 1 {name=l427 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1230 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 2000 0 0 {name=M7_58 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 1970 0 1 {name=l428 lab=chain57}
C {lab_pin.sym} 1430 2000 0 0 {name=l429 lab=VSS}
C {lab_pin.sym} 1470 2030 0 1 {name=l430 lab=chain58}
C {lab_pin.sym} 1470 2000 0 1 {name=l431 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1480 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 2000 0 0 {name=M7_59 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1970 0 1 {name=l432 lab=chain58}
C {lab_pin.sym} 1680 2000 0 0 {name=l433 lab=VSS}
C {lab_pin.sym} 1720 2030 0 1 {name=l434 lab=chain59}
C {lab_pin.sym} 1720 2000 0 1 {name=l435 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1730 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 2000 0 0 {name=M7_60 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 1970 0 1 {name=l436 lab=chain59}
C {lab_pin.sym} 1930 2000 0 0 {name=l437 lab=VSS}
C {lab_pin.sym} 1970 2030 0 1 {name=l438 lab=chain60}
C {lab_pin.sym} 1970 2000 0 1 {name=l439 lab=vsw}
T {0.3u/150u: one of the 64 in series} 1980 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 2000 0 0 {name=M7_61 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1970 0 1 {name=l440 lab=chain60}
C {lab_pin.sym} 2180 2000 0 0 {name=l441 lab=VSS}
C {lab_pin.sym} 2220 2030 0 1 {name=l442 lab=chain61}
C {lab_pin.sym} 2220 2000 0 1 {name=l443 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2230 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2450 2000 0 0 {name=M7_62 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 1970 0 1 {name=l444 lab=chain61}
C {lab_pin.sym} 2430 2000 0 0 {name=l445 lab=VSS}
C {lab_pin.sym} 2470 2030 0 1 {name=l446 lab=chain62}
C {lab_pin.sym} 2470 2000 0 1 {name=l447 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2480 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 2000 0 0 {name=M7_63 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1970 0 1 {name=l448 lab=chain62}
C {lab_pin.sym} 2680 2000 0 0 {name=l449 lab=VSS}
C {lab_pin.sym} 2720 2030 0 1 {name=l450 lab=chain63}
C {lab_pin.sym} 2720 2000 0 1 {name=l451 lab=vsw}
T {0.3u/150u: one of the 64 in series} 2730 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2950 2000 0 0 {name=M7_64 l=150u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 1970 0 1 {name=l452 lab=chain63}
C {lab_pin.sym} 2930 2000 0 0 {name=l453 lab=VSS}
C {lab_pin.sym} 2970 2030 0 1 {name=l454 lab=st}
C {lab_pin.sym} 2970 2000 0 1 {name=l455 lab=vsw}
T {0.3u/150u: last of the string, drain on st} 2980 1950 0 0 0.2 0.2 {}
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
