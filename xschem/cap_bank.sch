v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CAPACITOR BANK} 0 -760 0 0 0.4 0.4 {}
T {Each unit is a series MIM - switch - MIM between tp and tn. An on line closes the switch and pulls the unit nodes to vlow. An off line opens it and lifts the nodes to vref, so they swing about 1 V either side of 0.75 V.} 0 -710 0 0 0.2 0.2 {}
T {Sizes per LSB, scaled by MF and mult in each unit:
C..p, C..n 3.64 x 3.64 MIM: 28 fF a side, a 12.5 fF differential step with the switch off
M.. 7/0.15, 2 fingers: about 100 ohm on with the nodes at vlow, which holds the bank's Q at code 63
C..g 3.64 x 3.64 MIM on the bank line: the on switch couples the nodes' ripple at twice the carrier into its gate,
and the decoder's output alone let the line rise 0.1 V above vdd at ff
R..p, R..n 50/0.35, one a side: about 51 kohm, the bank loses 0.08 mS at 3 GHz with every unit off
MP.., MN.. inverter: MP 4/0.35 lvt, since a standard pfet has too little drive from 0.75 V to lift the nodes at ss and -40 C,
and 4 um keeps its drop small while the nodes recharge after a band change. MN 1/0.15} 0 -660 0 0 0.2 0.2 {}
T {LSB UNITS} 80 -230 0 0 0.3 0.3 {}
T {THERMOMETER UNITS, 8 LSB EACH} 1040 -230 0 0 0.3 0.3 {}
T {FIXED CAPACITANCE} 3280 -230 0 0 0.3 0.3 {}
T {OFF AND ON NODE LEVELS} 3560 -560 0 0 0.3 0.3 {}
T {b0: 1 LSB} 80 420 0 0 0.25 0.25 {}
T {b1: 2 LSB} 400 420 0 0 0.25 0.25 {}
T {b2: 4 LSB} 720 420 0 0 0.25 0.25 {}
T {t1: 8 LSB} 1040 420 0 0 0.25 0.25 {}
T {t2: 8 LSB} 1360 420 0 0 0.25 0.25 {}
T {t3: 8 LSB} 1680 420 0 0 0.25 0.25 {}
T {t4: 8 LSB} 2000 420 0 0 0.25 0.25 {}
T {t5: 8 LSB} 2320 420 0 0 0.25 0.25 {}
T {t6: 8 LSB} 2640 420 0 0 0.25 0.25 {}
T {t7: 8 LSB} 2960 420 0 0 0.25 0.25 {}
T {CF1, CF2 4.0 x 4.0: 35 fF fixed,
trimmed on the extracted oscillator
to bring 3.0 GHz near code 32 at tt} 3300 200 0 0 0.2 0.2 {}
T {Rd0..Rd11 5/2.85: twelve equal
segments, vref at 5/12 and vlow
at 1/12 of vdd, about 210 uA.
The off peak is about 1.8 V at ff,
the trough stays near 0 V at ss.
2.1 kohm at vref recharges 4 pF of
unit nodes after a change of every unit
to within 2 MHz in 100 ns at ss.} 3760 -420 0 0 0.2 0.2 {}
T {Cref, Clow 20 x 20 MIM: hold the taps
while a band change moves up to
1.8 pC of unit node charge} 3820 260 0 0 0.2 0.2 {}
T {inverter supplies: MP.. source and well on vref, MN.. source on vlow} 40 580 0 0 0.2 0.2 {}
N 0 -160 200 -160 {lab=tp}
N 200 -160 520 -160 {lab=tp}
N 520 -160 840 -160 {lab=tp}
N 840 -160 1160 -160 {lab=tp}
N 1160 -160 1480 -160 {lab=tp}
N 1480 -160 1800 -160 {lab=tp}
N 1800 -160 2120 -160 {lab=tp}
N 2120 -160 2440 -160 {lab=tp}
N 2440 -160 2760 -160 {lab=tp}
N 2760 -160 3080 -160 {lab=tp}
N 3080 -160 3320 -160 {lab=tp}
N 3320 -160 3440 -160 {lab=tp}
N 0 160 200 160 {lab=tn}
N 200 160 520 160 {lab=tn}
N 520 160 840 160 {lab=tn}
N 840 160 1160 160 {lab=tn}
N 1160 160 1480 160 {lab=tn}
N 1480 160 1800 160 {lab=tn}
N 1800 160 2120 160 {lab=tn}
N 2120 160 2440 160 {lab=tn}
N 2440 160 2760 160 {lab=tn}
N 2760 160 3080 160 {lab=tn}
N 3080 160 3320 160 {lab=tn}
N 3320 160 3440 160 {lab=tn}
N 200 -130 200 -160 {lab=tp}
N 200 -70 200 -50 {lab=b0_p}
N 200 -50 200 -30 {lab=b0_p}
N 200 30 200 50 {lab=b0_n}
N 200 50 200 70 {lab=b0_n}
N 200 130 200 160 {lab=tn}
N 200 -50 260 -50 {lab=b0_p}
N 200 50 260 50 {lab=b0_n}
N 260 -110 300 -110 {lab=b0_bar}
N 260 110 300 110 {lab=b0_bar}
N 300 -110 300 110 {lab=b0_bar}
N 300 110 300 260 {lab=b0_bar}
N 300 260 380 260 {lab=b0_bar}
N 380 250 380 260 {lab=b0_bar}
N 380 260 380 270 {lab=b0_bar}
N 200 0 220 0 {lab=vss}
N 80 0 160 0 {lab=b0}
N 80 0 80 240 {lab=b0}
N 80 240 80 340 {lab=b0}
N 80 340 80 380 {lab=b0}
N 80 240 120 240 {lab=b0}
N 80 340 340 340 {lab=b0}
N 340 300 340 340 {lab=b0}
N 340 220 340 300 {lab=b0}
N 520 -130 520 -160 {lab=tp}
N 520 -70 520 -50 {lab=b1_p}
N 520 -50 520 -30 {lab=b1_p}
N 520 30 520 50 {lab=b1_n}
N 520 50 520 70 {lab=b1_n}
N 520 130 520 160 {lab=tn}
N 520 -50 580 -50 {lab=b1_p}
N 520 50 580 50 {lab=b1_n}
N 580 -110 620 -110 {lab=b1_bar}
N 580 110 620 110 {lab=b1_bar}
N 620 -110 620 110 {lab=b1_bar}
N 620 110 620 260 {lab=b1_bar}
N 620 260 700 260 {lab=b1_bar}
N 700 250 700 260 {lab=b1_bar}
N 700 260 700 270 {lab=b1_bar}
N 520 0 540 0 {lab=vss}
N 400 0 480 0 {lab=b1}
N 400 0 400 240 {lab=b1}
N 400 240 400 340 {lab=b1}
N 400 340 400 380 {lab=b1}
N 400 240 440 240 {lab=b1}
N 400 340 660 340 {lab=b1}
N 660 300 660 340 {lab=b1}
N 660 220 660 300 {lab=b1}
N 840 -130 840 -160 {lab=tp}
N 840 -70 840 -50 {lab=b2_p}
N 840 -50 840 -30 {lab=b2_p}
N 840 30 840 50 {lab=b2_n}
N 840 50 840 70 {lab=b2_n}
N 840 130 840 160 {lab=tn}
N 840 -50 900 -50 {lab=b2_p}
N 840 50 900 50 {lab=b2_n}
N 900 -110 940 -110 {lab=b2_bar}
N 900 110 940 110 {lab=b2_bar}
N 940 -110 940 110 {lab=b2_bar}
N 940 110 940 260 {lab=b2_bar}
N 940 260 1020 260 {lab=b2_bar}
N 1020 250 1020 260 {lab=b2_bar}
N 1020 260 1020 270 {lab=b2_bar}
N 840 0 860 0 {lab=vss}
N 720 0 800 0 {lab=b2}
N 720 0 720 240 {lab=b2}
N 720 240 720 340 {lab=b2}
N 720 340 720 380 {lab=b2}
N 720 240 760 240 {lab=b2}
N 720 340 980 340 {lab=b2}
N 980 300 980 340 {lab=b2}
N 980 220 980 300 {lab=b2}
N 1160 -130 1160 -160 {lab=tp}
N 1160 -70 1160 -50 {lab=t1_p}
N 1160 -50 1160 -30 {lab=t1_p}
N 1160 30 1160 50 {lab=t1_n}
N 1160 50 1160 70 {lab=t1_n}
N 1160 130 1160 160 {lab=tn}
N 1160 -50 1220 -50 {lab=t1_p}
N 1160 50 1220 50 {lab=t1_n}
N 1220 -110 1260 -110 {lab=t1_bar}
N 1220 110 1260 110 {lab=t1_bar}
N 1260 -110 1260 110 {lab=t1_bar}
N 1260 110 1260 260 {lab=t1_bar}
N 1260 260 1340 260 {lab=t1_bar}
N 1340 250 1340 260 {lab=t1_bar}
N 1340 260 1340 270 {lab=t1_bar}
N 1160 0 1180 0 {lab=vss}
N 1040 0 1120 0 {lab=t1}
N 1040 0 1040 240 {lab=t1}
N 1040 240 1040 340 {lab=t1}
N 1040 340 1040 380 {lab=t1}
N 1040 240 1080 240 {lab=t1}
N 1040 340 1300 340 {lab=t1}
N 1300 300 1300 340 {lab=t1}
N 1300 220 1300 300 {lab=t1}
N 1480 -130 1480 -160 {lab=tp}
N 1480 -70 1480 -50 {lab=t2_p}
N 1480 -50 1480 -30 {lab=t2_p}
N 1480 30 1480 50 {lab=t2_n}
N 1480 50 1480 70 {lab=t2_n}
N 1480 130 1480 160 {lab=tn}
N 1480 -50 1540 -50 {lab=t2_p}
N 1480 50 1540 50 {lab=t2_n}
N 1540 -110 1580 -110 {lab=t2_bar}
N 1540 110 1580 110 {lab=t2_bar}
N 1580 -110 1580 110 {lab=t2_bar}
N 1580 110 1580 260 {lab=t2_bar}
N 1580 260 1660 260 {lab=t2_bar}
N 1660 250 1660 260 {lab=t2_bar}
N 1660 260 1660 270 {lab=t2_bar}
N 1480 0 1500 0 {lab=vss}
N 1360 0 1440 0 {lab=t2}
N 1360 0 1360 240 {lab=t2}
N 1360 240 1360 340 {lab=t2}
N 1360 340 1360 380 {lab=t2}
N 1360 240 1400 240 {lab=t2}
N 1360 340 1620 340 {lab=t2}
N 1620 300 1620 340 {lab=t2}
N 1620 220 1620 300 {lab=t2}
N 1800 -130 1800 -160 {lab=tp}
N 1800 -70 1800 -50 {lab=t3_p}
N 1800 -50 1800 -30 {lab=t3_p}
N 1800 30 1800 50 {lab=t3_n}
N 1800 50 1800 70 {lab=t3_n}
N 1800 130 1800 160 {lab=tn}
N 1800 -50 1860 -50 {lab=t3_p}
N 1800 50 1860 50 {lab=t3_n}
N 1860 -110 1900 -110 {lab=t3_bar}
N 1860 110 1900 110 {lab=t3_bar}
N 1900 -110 1900 110 {lab=t3_bar}
N 1900 110 1900 260 {lab=t3_bar}
N 1900 260 1980 260 {lab=t3_bar}
N 1980 250 1980 260 {lab=t3_bar}
N 1980 260 1980 270 {lab=t3_bar}
N 1800 0 1820 0 {lab=vss}
N 1680 0 1760 0 {lab=t3}
N 1680 0 1680 240 {lab=t3}
N 1680 240 1680 340 {lab=t3}
N 1680 340 1680 380 {lab=t3}
N 1680 240 1720 240 {lab=t3}
N 1680 340 1940 340 {lab=t3}
N 1940 300 1940 340 {lab=t3}
N 1940 220 1940 300 {lab=t3}
N 2120 -130 2120 -160 {lab=tp}
N 2120 -70 2120 -50 {lab=t4_p}
N 2120 -50 2120 -30 {lab=t4_p}
N 2120 30 2120 50 {lab=t4_n}
N 2120 50 2120 70 {lab=t4_n}
N 2120 130 2120 160 {lab=tn}
N 2120 -50 2180 -50 {lab=t4_p}
N 2120 50 2180 50 {lab=t4_n}
N 2180 -110 2220 -110 {lab=t4_bar}
N 2180 110 2220 110 {lab=t4_bar}
N 2220 -110 2220 110 {lab=t4_bar}
N 2220 110 2220 260 {lab=t4_bar}
N 2220 260 2300 260 {lab=t4_bar}
N 2300 250 2300 260 {lab=t4_bar}
N 2300 260 2300 270 {lab=t4_bar}
N 2120 0 2140 0 {lab=vss}
N 2000 0 2080 0 {lab=t4}
N 2000 0 2000 240 {lab=t4}
N 2000 240 2000 340 {lab=t4}
N 2000 340 2000 380 {lab=t4}
N 2000 240 2040 240 {lab=t4}
N 2000 340 2260 340 {lab=t4}
N 2260 300 2260 340 {lab=t4}
N 2260 220 2260 300 {lab=t4}
N 2440 -130 2440 -160 {lab=tp}
N 2440 -70 2440 -50 {lab=t5_p}
N 2440 -50 2440 -30 {lab=t5_p}
N 2440 30 2440 50 {lab=t5_n}
N 2440 50 2440 70 {lab=t5_n}
N 2440 130 2440 160 {lab=tn}
N 2440 -50 2500 -50 {lab=t5_p}
N 2440 50 2500 50 {lab=t5_n}
N 2500 -110 2540 -110 {lab=t5_bar}
N 2500 110 2540 110 {lab=t5_bar}
N 2540 -110 2540 110 {lab=t5_bar}
N 2540 110 2540 260 {lab=t5_bar}
N 2540 260 2620 260 {lab=t5_bar}
N 2620 250 2620 260 {lab=t5_bar}
N 2620 260 2620 270 {lab=t5_bar}
N 2440 0 2460 0 {lab=vss}
N 2320 0 2400 0 {lab=t5}
N 2320 0 2320 240 {lab=t5}
N 2320 240 2320 340 {lab=t5}
N 2320 340 2320 380 {lab=t5}
N 2320 240 2360 240 {lab=t5}
N 2320 340 2580 340 {lab=t5}
N 2580 300 2580 340 {lab=t5}
N 2580 220 2580 300 {lab=t5}
N 2760 -130 2760 -160 {lab=tp}
N 2760 -70 2760 -50 {lab=t6_p}
N 2760 -50 2760 -30 {lab=t6_p}
N 2760 30 2760 50 {lab=t6_n}
N 2760 50 2760 70 {lab=t6_n}
N 2760 130 2760 160 {lab=tn}
N 2760 -50 2820 -50 {lab=t6_p}
N 2760 50 2820 50 {lab=t6_n}
N 2820 -110 2860 -110 {lab=t6_bar}
N 2820 110 2860 110 {lab=t6_bar}
N 2860 -110 2860 110 {lab=t6_bar}
N 2860 110 2860 260 {lab=t6_bar}
N 2860 260 2940 260 {lab=t6_bar}
N 2940 250 2940 260 {lab=t6_bar}
N 2940 260 2940 270 {lab=t6_bar}
N 2760 0 2780 0 {lab=vss}
N 2640 0 2720 0 {lab=t6}
N 2640 0 2640 240 {lab=t6}
N 2640 240 2640 340 {lab=t6}
N 2640 340 2640 380 {lab=t6}
N 2640 240 2680 240 {lab=t6}
N 2640 340 2900 340 {lab=t6}
N 2900 300 2900 340 {lab=t6}
N 2900 220 2900 300 {lab=t6}
N 3080 -130 3080 -160 {lab=tp}
N 3080 -70 3080 -50 {lab=t7_p}
N 3080 -50 3080 -30 {lab=t7_p}
N 3080 30 3080 50 {lab=t7_n}
N 3080 50 3080 70 {lab=t7_n}
N 3080 130 3080 160 {lab=tn}
N 3080 -50 3140 -50 {lab=t7_p}
N 3080 50 3140 50 {lab=t7_n}
N 3140 -110 3180 -110 {lab=t7_bar}
N 3140 110 3180 110 {lab=t7_bar}
N 3180 -110 3180 110 {lab=t7_bar}
N 3180 110 3180 260 {lab=t7_bar}
N 3180 260 3260 260 {lab=t7_bar}
N 3260 250 3260 260 {lab=t7_bar}
N 3260 260 3260 270 {lab=t7_bar}
N 3080 0 3100 0 {lab=vss}
N 2960 0 3040 0 {lab=t7}
N 2960 0 2960 240 {lab=t7}
N 2960 240 2960 340 {lab=t7}
N 2960 340 2960 380 {lab=t7}
N 2960 240 3000 240 {lab=t7}
N 2960 340 3220 340 {lab=t7}
N 3220 300 3220 340 {lab=t7}
N 3220 220 3220 300 {lab=t7}
N 3320 -30 3320 -160 {lab=tp}
N 3320 30 3320 160 {lab=tn}
N 3440 -30 3440 -160 {lab=tp}
N 3440 30 3440 160 {lab=tn}
N 3640 -350 3640 -330 {lab=d1}
N 3640 -270 3640 -250 {lab=d2}
N 3640 -190 3640 -170 {lab=d3}
N 3640 -110 3640 -90 {lab=d4}
N 3640 -30 3640 -10 {lab=d5}
N 3640 50 3640 70 {lab=d6}
N 3640 130 3640 140 {lab=vref}
N 3640 140 3640 150 {lab=vref}
N 3640 140 3760 140 {lab=vref}
N 3640 210 3640 230 {lab=d7}
N 3640 290 3640 310 {lab=d8}
N 3640 370 3640 390 {lab=d9}
N 3640 450 3640 460 {lab=vlow}
N 3640 460 3640 470 {lab=vlow}
N 3640 460 3760 460 {lab=vlow}
C {devices/iopin.sym} 0 -160 0 1 {name=p1 lab=tp}
C {devices/iopin.sym} 0 160 0 1 {name=p2 lab=tn}
C {devices/ipin.sym} 80 380 3 0 {name=p3 lab=b0}
C {devices/ipin.sym} 400 380 3 0 {name=p4 lab=b1}
C {devices/ipin.sym} 720 380 3 0 {name=p5 lab=b2}
C {devices/ipin.sym} 1040 380 3 0 {name=p6 lab=t1}
C {devices/ipin.sym} 1360 380 3 0 {name=p7 lab=t2}
C {devices/ipin.sym} 1680 380 3 0 {name=p8 lab=t3}
C {devices/ipin.sym} 2000 380 3 0 {name=p9 lab=t4}
C {devices/ipin.sym} 2320 380 3 0 {name=p10 lab=t5}
C {devices/ipin.sym} 2640 380 3 0 {name=p11 lab=t6}
C {devices/ipin.sym} 2960 380 3 0 {name=p12 lab=t7}
C {devices/iopin.sym} 0 500 0 1 {name=p13 lab=vdd}
C {devices/iopin.sym} 0 540 0 1 {name=p14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=Cb0p model=cap_mim_m3_1 W=3.64 L=3.64 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 0 0 0 {name=Mb0 L=0.15 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 2 0 {name=Cb0n model=cap_mim_m3_1 W=3.64 L=3.64 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 -80 0 0 {name=Rb0p L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 80 2 0 {name=Rb0n L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 270 0 0 {name=Cb0g model=cap_mim_m3_1 W=3.64 L=3.64 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 220 0 0 {name=MPb0 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 300 0 0 {name=MNb0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 0 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 240 -80 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 280 80 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 120 300 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 380 190 0 1 {name=l5 lab=vref}
C {devices/lab_pin.sym} 380 220 0 1 {name=l6 lab=vref}
C {devices/lab_pin.sym} 380 300 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 380 330 0 1 {name=l8 lab=vlow}
C {devices/lab_pin.sym} 200 -50 0 1 {name=l9 lab=b0_p}
C {devices/lab_pin.sym} 200 50 0 1 {name=l10 lab=b0_n}
C {devices/lab_pin.sym} 300 260 0 0 {name=l11 lab=b0_bar}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -100 0 0 {name=Cb1p model=cap_mim_m3_1 W=3.64 L=3.64 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=Mb1 L=0.15 W=7 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 100 2 0 {name=Cb1n model=cap_mim_m3_1 W=3.64 L=3.64 MF=2 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 -80 0 0 {name=Rb1p L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 80 2 0 {name=Rb1n L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 270 0 0 {name=Cb1g model=cap_mim_m3_1 W=3.64 L=3.64 MF=2 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 220 0 0 {name=MPb1 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 300 0 0 {name=MNb1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 560 -80 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 600 80 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 440 300 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 700 190 0 1 {name=l16 lab=vref}
C {devices/lab_pin.sym} 700 220 0 1 {name=l17 lab=vref}
C {devices/lab_pin.sym} 700 300 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 700 330 0 1 {name=l19 lab=vlow}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l20 lab=b1_p}
C {devices/lab_pin.sym} 520 50 0 1 {name=l21 lab=b1_n}
C {devices/lab_pin.sym} 620 260 0 0 {name=l22 lab=b1_bar}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -100 0 0 {name=Cb2p model=cap_mim_m3_1 W=3.64 L=3.64 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=Mb2 L=0.15 W=7 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 100 2 0 {name=Cb2n model=cap_mim_m3_1 W=3.64 L=3.64 MF=4 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -80 0 0 {name=Rb2p L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 80 2 0 {name=Rb2n L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 270 0 0 {name=Cb2g model=cap_mim_m3_1 W=3.64 L=3.64 MF=4 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 220 0 0 {name=MPb2 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MNb2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 0 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 880 -80 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 920 80 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 760 300 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l27 lab=vref}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l28 lab=vref}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l30 lab=vlow}
C {devices/lab_pin.sym} 840 -50 0 1 {name=l31 lab=b2_p}
C {devices/lab_pin.sym} 840 50 0 1 {name=l32 lab=b2_n}
C {devices/lab_pin.sym} 940 260 0 0 {name=l33 lab=b2_bar}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -100 0 0 {name=Ct1p model=cap_mim_m3_1 W=3.64 L=3.64 MF=8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=Mt1 L=0.15 W=7 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 100 2 0 {name=Ct1n model=cap_mim_m3_1 W=3.64 L=3.64 MF=8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 -80 0 0 {name=Rt1p L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 80 2 0 {name=Rt1n L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 270 0 0 {name=Ct1g model=cap_mim_m3_1 W=3.64 L=3.64 MF=8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 220 0 0 {name=MPt1 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 300 0 0 {name=MNt1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1200 -80 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1240 80 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1080 300 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1340 190 0 1 {name=l38 lab=vref}
C {devices/lab_pin.sym} 1340 220 0 1 {name=l39 lab=vref}
C {devices/lab_pin.sym} 1340 300 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1340 330 0 1 {name=l41 lab=vlow}
C {devices/lab_pin.sym} 1160 -50 0 1 {name=l42 lab=t1_p}
C {devices/lab_pin.sym} 1160 50 0 1 {name=l43 lab=t1_n}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l44 lab=t1_bar}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 -100 0 0 {name=Ct2p model=cap_mim_m3_1 W=3.64 L=3.64 MF=8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=Mt2 L=0.15 W=7 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 100 2 0 {name=Ct2n model=cap_mim_m3_1 W=3.64 L=3.64 MF=8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1540 -80 0 0 {name=Rt2p L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1540 80 2 0 {name=Rt2n L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 270 0 0 {name=Ct2g model=cap_mim_m3_1 W=3.64 L=3.64 MF=8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 220 0 0 {name=MPt2 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 300 0 0 {name=MNt2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1520 -80 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1560 80 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1400 300 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1660 190 0 1 {name=l49 lab=vref}
C {devices/lab_pin.sym} 1660 220 0 1 {name=l50 lab=vref}
C {devices/lab_pin.sym} 1660 300 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1660 330 0 1 {name=l52 lab=vlow}
C {devices/lab_pin.sym} 1480 -50 0 1 {name=l53 lab=t2_p}
C {devices/lab_pin.sym} 1480 50 0 1 {name=l54 lab=t2_n}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l55 lab=t2_bar}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -100 0 0 {name=Ct3p model=cap_mim_m3_1 W=3.64 L=3.64 MF=8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 0 0 0 {name=Mt3 L=0.15 W=7 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 100 2 0 {name=Ct3n model=cap_mim_m3_1 W=3.64 L=3.64 MF=8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1860 -80 0 0 {name=Rt3p L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1860 80 2 0 {name=Rt3n L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 270 0 0 {name=Ct3g model=cap_mim_m3_1 W=3.64 L=3.64 MF=8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 220 0 0 {name=MPt3 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 300 0 0 {name=MNt3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1840 -80 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1880 80 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1980 190 0 1 {name=l60 lab=vref}
C {devices/lab_pin.sym} 1980 220 0 1 {name=l61 lab=vref}
C {devices/lab_pin.sym} 1980 300 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1980 330 0 1 {name=l63 lab=vlow}
C {devices/lab_pin.sym} 1800 -50 0 1 {name=l64 lab=t3_p}
C {devices/lab_pin.sym} 1800 50 0 1 {name=l65 lab=t3_n}
C {devices/lab_pin.sym} 1900 260 0 0 {name=l66 lab=t3_bar}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 -100 0 0 {name=Ct4p model=cap_mim_m3_1 W=3.64 L=3.64 MF=8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Mt4 L=0.15 W=7 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 100 2 0 {name=Ct4n model=cap_mim_m3_1 W=3.64 L=3.64 MF=8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2180 -80 0 0 {name=Rt4p L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2180 80 2 0 {name=Rt4n L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 270 0 0 {name=Ct4g model=cap_mim_m3_1 W=3.64 L=3.64 MF=8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 220 0 0 {name=MPt4 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2280 300 0 0 {name=MNt4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 0 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2160 -80 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 2200 80 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 2040 300 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 2300 190 0 1 {name=l71 lab=vref}
C {devices/lab_pin.sym} 2300 220 0 1 {name=l72 lab=vref}
C {devices/lab_pin.sym} 2300 300 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2300 330 0 1 {name=l74 lab=vlow}
C {devices/lab_pin.sym} 2120 -50 0 1 {name=l75 lab=t4_p}
C {devices/lab_pin.sym} 2120 50 0 1 {name=l76 lab=t4_n}
C {devices/lab_pin.sym} 2220 260 0 0 {name=l77 lab=t4_bar}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 -100 0 0 {name=Ct5p model=cap_mim_m3_1 W=3.64 L=3.64 MF=8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2420 0 0 0 {name=Mt5 L=0.15 W=7 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 100 2 0 {name=Ct5n model=cap_mim_m3_1 W=3.64 L=3.64 MF=8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 -80 0 0 {name=Rt5p L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 80 2 0 {name=Rt5n L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 270 0 0 {name=Ct5g model=cap_mim_m3_1 W=3.64 L=3.64 MF=8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 220 0 0 {name=MPt5 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 300 0 0 {name=MNt5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 0 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 2480 -80 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2520 80 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 2360 300 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 2620 190 0 1 {name=l82 lab=vref}
C {devices/lab_pin.sym} 2620 220 0 1 {name=l83 lab=vref}
C {devices/lab_pin.sym} 2620 300 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 2620 330 0 1 {name=l85 lab=vlow}
C {devices/lab_pin.sym} 2440 -50 0 1 {name=l86 lab=t5_p}
C {devices/lab_pin.sym} 2440 50 0 1 {name=l87 lab=t5_n}
C {devices/lab_pin.sym} 2540 260 0 0 {name=l88 lab=t5_bar}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 -100 0 0 {name=Ct6p model=cap_mim_m3_1 W=3.64 L=3.64 MF=8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2740 0 0 0 {name=Mt6 L=0.15 W=7 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 100 2 0 {name=Ct6n model=cap_mim_m3_1 W=3.64 L=3.64 MF=8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2820 -80 0 0 {name=Rt6p L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2820 80 2 0 {name=Rt6n L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2680 270 0 0 {name=Ct6g model=cap_mim_m3_1 W=3.64 L=3.64 MF=8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 220 0 0 {name=MPt6 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2920 300 0 0 {name=MNt6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 0 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2800 -80 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 2840 80 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2680 300 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 2940 190 0 1 {name=l93 lab=vref}
C {devices/lab_pin.sym} 2940 220 0 1 {name=l94 lab=vref}
C {devices/lab_pin.sym} 2940 300 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2940 330 0 1 {name=l96 lab=vlow}
C {devices/lab_pin.sym} 2760 -50 0 1 {name=l97 lab=t6_p}
C {devices/lab_pin.sym} 2760 50 0 1 {name=l98 lab=t6_n}
C {devices/lab_pin.sym} 2860 260 0 0 {name=l99 lab=t6_bar}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3080 -100 0 0 {name=Ct7p model=cap_mim_m3_1 W=3.64 L=3.64 MF=8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3060 0 0 0 {name=Mt7 L=0.15 W=7 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3080 100 2 0 {name=Ct7n model=cap_mim_m3_1 W=3.64 L=3.64 MF=8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 3140 -80 0 0 {name=Rt7p L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3140 80 2 0 {name=Rt7n L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 270 0 0 {name=Ct7g model=cap_mim_m3_1 W=3.64 L=3.64 MF=8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3240 220 0 0 {name=MPt7 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3240 300 0 0 {name=MNt7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3100 0 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 3120 -80 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 3160 80 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 3000 300 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 3260 190 0 1 {name=l104 lab=vref}
C {devices/lab_pin.sym} 3260 220 0 1 {name=l105 lab=vref}
C {devices/lab_pin.sym} 3260 300 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 3260 330 0 1 {name=l107 lab=vlow}
C {devices/lab_pin.sym} 3080 -50 0 1 {name=l108 lab=t7_p}
C {devices/lab_pin.sym} 3080 50 0 1 {name=l109 lab=t7_n}
C {devices/lab_pin.sym} 3180 260 0 0 {name=l110 lab=t7_bar}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 0 0 0 {name=CF1 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3440 0 2 0 {name=CF2 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_2p85.sym} 3640 -380 0 0 {name=Rd0 L=5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 3640 -300 0 0 {name=Rd1 L=5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 3640 -220 0 0 {name=Rd2 L=5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 3640 -140 0 0 {name=Rd3 L=5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 3640 -60 0 0 {name=Rd4 L=5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 3640 20 0 0 {name=Rd5 L=5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 3640 100 0 0 {name=Rd6 L=5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 3640 180 0 0 {name=Rd7 L=5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 3640 260 0 0 {name=Rd8 L=5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 3640 340 0 0 {name=Rd9 L=5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 3640 420 0 0 {name=Rd10 L=5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 3640 500 0 0 {name=Rd11 L=5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3640 -410 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 3640 530 0 1 {name=l112 lab=vss}
C {devices/lab_pin.sym} 3640 -350 0 1 {name=l129 lab=d1}
C {devices/lab_pin.sym} 3640 -270 0 1 {name=l130 lab=d2}
C {devices/lab_pin.sym} 3640 -190 0 1 {name=l131 lab=d3}
C {devices/lab_pin.sym} 3640 -110 0 1 {name=l132 lab=d4}
C {devices/lab_pin.sym} 3640 -30 0 1 {name=l133 lab=d5}
C {devices/lab_pin.sym} 3640 50 0 1 {name=l134 lab=d6}
C {devices/lab_pin.sym} 3640 210 0 1 {name=l135 lab=d7}
C {devices/lab_pin.sym} 3640 290 0 1 {name=l136 lab=d8}
C {devices/lab_pin.sym} 3640 370 0 1 {name=l137 lab=d9}
C {devices/lab_pin.sym} 3620 -380 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 3620 -300 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 3620 -220 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 3620 -140 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 3620 -60 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 3620 20 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 3620 100 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 3620 180 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 3620 260 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 3620 340 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 3620 420 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 3620 500 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 170 0 0 {name=Cref model=cap_mim_m3_1 W=20 L=20 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 490 0 0 {name=Clow model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3760 140 0 1 {name=l125 lab=vref}
C {devices/lab_pin.sym} 3760 200 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 3760 460 0 1 {name=l127 lab=vlow}
C {devices/lab_pin.sym} 3760 520 0 1 {name=l128 lab=vss}
