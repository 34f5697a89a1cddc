v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VARACTOR BANK} 0 -600 0 0 0.4 0.4 {}
T {The varactors on gp mirror those on gn about the tank. Each band unit's wells go to vctrl when its line is high and to the park node when it is low.} 0 -550 0 0 0.2 0.2 {}
T {COUPLING AND GATE BIAS} 0 -480 0 0 0.3 0.3 {}
T {CCp, CCn 2 x 13.5 x 13.5 MIM: 0.75 pF a side,
about 1.6 x the varactors, so the gates swing about
0.6 V peak and gate-to-well stays under 1.95 V} 0 -440 0 0 0.2 0.2 {}
T {RGp, RGn 20/0.35: about 19 kohm from gbias,
far above the bus impedance} 100 -200 0 0 0.2 0.2 {}
T {MAIN PAIR} 340 -480 0 0 0.3 0.3 {}
T {MV1, MV2 86.4/0.5 lvt, 18 fingers:
about -100 MHz/V at the window centre.
lvt with the gates at gbias puts the
C-V knee at the window centre} 340 -440 0 0 0.2 0.2 {}
T {BAND UNITS} 660 -480 0 0 0.3 0.3 {}
T {MA, MC 2/0.15 and MB, MD 4/0.15: pass 0.4 to 1.5 V, the unit node settles to 20 mV in about 1 ns
MPk 2/0.15, MNk 1/0.15: complement for the transmission gates, static
MVkp, MVkn: band k step, the total slope grows as C^1.5 to hold Kvco} 660 -440 0 0 0.2 0.2 {}
T {PARK BIAS} 4620 -480 0 0 0.3 0.3 {}
T {RP1 10.5/0.35 against RP2 7.3 and RP3 2.2:
park at vdd/2 for parked units, recovers in a few ns,
gbias at about 0.14 vdd for the gate buses
CP 10 x 10 MIM: 200 fF, holds the park node
against the 2f common-mode current} 4620 -440 0 0 0.2 0.2 {}
T {t1: MV1p, MV1n 17.3/0.5 lvt, 4 fingers} 680 420 0 0 0.2 0.2 {}
T {t2: MV2p, MV2n 14.5/0.5 lvt, 4 fingers} 1240 420 0 0 0.2 0.2 {}
T {t3: MV3p, MV3n 15.4/0.5 lvt, 4 fingers} 1800 420 0 0 0.2 0.2 {}
T {t4: MV4p, MV4n 18.7/0.5 lvt, 4 fingers} 2360 420 0 0 0.2 0.2 {}
T {t5: MV5p, MV5n 15.4/0.5 lvt, 4 fingers} 2920 420 0 0 0.2 0.2 {}
T {t6: MV6p, MV6n 16.0/0.5 lvt, 4 fingers} 3480 420 0 0 0.2 0.2 {}
T {t7: MV7p, MV7n 19.2/0.5 lvt, 4 fingers} 4040 420 0 0 0.2 0.2 {}
N 0 -300 70 -300 {lab=tp}
N 130 -300 4060 -300 {lab=gp}
N 0 300 70 300 {lab=tn}
N 130 300 4060 300 {lab=gn}
N 0 -100 4210 -100 {lab=vctrl}
N 1090 -140 4700 -140 {lab=park}
N 4700 -140 4800 -140 {lab=park}
N 200 -280 200 -300 {lab=gp}
N 200 280 200 300 {lab=gn}
N 400 -280 400 -300 {lab=gp}
N 370 -240 400 -240 {lab=vctrl}
N 400 -240 430 -240 {lab=vctrl}
N 400 -240 400 -100 {lab=vctrl}
N 400 -100 400 240 {lab=vctrl}
N 370 240 400 240 {lab=vctrl}
N 400 240 430 240 {lab=vctrl}
N 400 280 400 300 {lab=gn}
N 4700 -170 4700 -140 {lab=park}
N 4700 -120 4700 -140 {lab=park}
N 4700 -60 4700 -30 {lab=gbias}
N 700 -280 700 -300 {lab=gp}
N 670 -240 700 -240 {lab=u1}
N 700 -240 730 -240 {lab=u1}
N 700 -240 700 60 {lab=u1}
N 700 60 700 240 {lab=u1}
N 670 240 700 240 {lab=u1}
N 700 240 730 240 {lab=u1}
N 700 280 700 300 {lab=gn}
N 700 60 800 60 {lab=u1}
N 800 60 900 60 {lab=u1}
N 900 60 1040 60 {lab=u1}
N 1040 60 1140 60 {lab=u1}
N 800 30 800 60 {lab=u1}
N 900 30 900 60 {lab=u1}
N 1040 30 1040 60 {lab=u1}
N 1140 30 1140 60 {lab=u1}
N 800 -30 800 -60 {lab=vctrl}
N 900 -30 900 -60 {lab=vctrl}
N 800 -60 850 -60 {lab=vctrl}
N 850 -60 900 -60 {lab=vctrl}
N 850 -60 850 -100 {lab=vctrl}
N 1040 -30 1040 -60 {lab=park}
N 1140 -30 1140 -60 {lab=park}
N 1040 -60 1090 -60 {lab=park}
N 1090 -60 1140 -60 {lab=park}
N 1090 -60 1090 -140 {lab=park}
N 940 0 970 0 {lab=t1_bar}
N 970 0 1000 0 {lab=t1_bar}
N 970 0 970 120 {lab=t1_bar}
N 760 0 740 0 {lab=t1}
N 740 0 740 220 {lab=t1}
N 740 220 830 220 {lab=t1}
N 830 220 970 220 {lab=t1}
N 830 180 830 220 {lab=t1}
N 830 100 830 180 {lab=t1}
N 870 130 870 140 {lab=t1_bar}
N 870 140 870 150 {lab=t1_bar}
N 870 140 970 140 {lab=t1_bar}
N 970 120 970 140 {lab=t1_bar}
N 870 70 890 70 {lab=vdd}
N 870 210 890 210 {lab=vss}
N 970 220 1200 220 {lab=t1}
N 1200 220 1200 0 {lab=t1}
N 1200 0 1180 0 {lab=t1}
N 740 220 740 360 {lab=t1}
N 1260 -280 1260 -300 {lab=gp}
N 1230 -240 1260 -240 {lab=u2}
N 1260 -240 1290 -240 {lab=u2}
N 1260 -240 1260 60 {lab=u2}
N 1260 60 1260 240 {lab=u2}
N 1230 240 1260 240 {lab=u2}
N 1260 240 1290 240 {lab=u2}
N 1260 280 1260 300 {lab=gn}
N 1260 60 1360 60 {lab=u2}
N 1360 60 1460 60 {lab=u2}
N 1460 60 1600 60 {lab=u2}
N 1600 60 1700 60 {lab=u2}
N 1360 30 1360 60 {lab=u2}
N 1460 30 1460 60 {lab=u2}
N 1600 30 1600 60 {lab=u2}
N 1700 30 1700 60 {lab=u2}
N 1360 -30 1360 -60 {lab=vctrl}
N 1460 -30 1460 -60 {lab=vctrl}
N 1360 -60 1410 -60 {lab=vctrl}
N 1410 -60 1460 -60 {lab=vctrl}
N 1410 -60 1410 -100 {lab=vctrl}
N 1600 -30 1600 -60 {lab=park}
N 1700 -30 1700 -60 {lab=park}
N 1600 -60 1650 -60 {lab=park}
N 1650 -60 1700 -60 {lab=park}
N 1650 -60 1650 -140 {lab=park}
N 1500 0 1530 0 {lab=t2_bar}
N 1530 0 1560 0 {lab=t2_bar}
N 1530 0 1530 120 {lab=t2_bar}
N 1320 0 1300 0 {lab=t2}
N 1300 0 1300 220 {lab=t2}
N 1300 220 1390 220 {lab=t2}
N 1390 220 1530 220 {lab=t2}
N 1390 180 1390 220 {lab=t2}
N 1390 100 1390 180 {lab=t2}
N 1430 130 1430 140 {lab=t2_bar}
N 1430 140 1430 150 {lab=t2_bar}
N 1430 140 1530 140 {lab=t2_bar}
N 1530 120 1530 140 {lab=t2_bar}
N 1430 70 1450 70 {lab=vdd}
N 1430 210 1450 210 {lab=vss}
N 1530 220 1760 220 {lab=t2}
N 1760 220 1760 0 {lab=t2}
N 1760 0 1740 0 {lab=t2}
N 1300 220 1300 360 {lab=t2}
N 1820 -280 1820 -300 {lab=gp}
N 1790 -240 1820 -240 {lab=u3}
N 1820 -240 1850 -240 {lab=u3}
N 1820 -240 1820 60 {lab=u3}
N 1820 60 1820 240 {lab=u3}
N 1790 240 1820 240 {lab=u3}
N 1820 240 1850 240 {lab=u3}
N 1820 280 1820 300 {lab=gn}
N 1820 60 1920 60 {lab=u3}
N 1920 60 2020 60 {lab=u3}
N 2020 60 2160 60 {lab=u3}
N 2160 60 2260 60 {lab=u3}
N 1920 30 1920 60 {lab=u3}
N 2020 30 2020 60 {lab=u3}
N 2160 30 2160 60 {lab=u3}
N 2260 30 2260 60 {lab=u3}
N 1920 -30 1920 -60 {lab=vctrl}
N 2020 -30 2020 -60 {lab=vctrl}
N 1920 -60 1970 -60 {lab=vctrl}
N 1970 -60 2020 -60 {lab=vctrl}
N 1970 -60 1970 -100 {lab=vctrl}
N 2160 -30 2160 -60 {lab=park}
N 2260 -30 2260 -60 {lab=park}
N 2160 -60 2210 -60 {lab=park}
N 2210 -60 2260 -60 {lab=park}
N 2210 -60 2210 -140 {lab=park}
N 2060 0 2090 0 {lab=t3_bar}
N 2090 0 2120 0 {lab=t3_bar}
N 2090 0 2090 120 {lab=t3_bar}
N 1880 0 1860 0 {lab=t3}
N 1860 0 1860 220 {lab=t3}
N 1860 220 1950 220 {lab=t3}
N 1950 220 2090 220 {lab=t3}
N 1950 180 1950 220 {lab=t3}
N 1950 100 1950 180 {lab=t3}
N 1990 130 1990 140 {lab=t3_bar}
N 1990 140 1990 150 {lab=t3_bar}
N 1990 140 2090 140 {lab=t3_bar}
N 2090 120 2090 140 {lab=t3_bar}
N 1990 70 2010 70 {lab=vdd}
N 1990 210 2010 210 {lab=vss}
N 2090 220 2320 220 {lab=t3}
N 2320 220 2320 0 {lab=t3}
N 2320 0 2300 0 {lab=t3}
N 1860 220 1860 360 {lab=t3}
N 2380 -280 2380 -300 {lab=gp}
N 2350 -240 2380 -240 {lab=u4}
N 2380 -240 2410 -240 {lab=u4}
N 2380 -240 2380 60 {lab=u4}
N 2380 60 2380 240 {lab=u4}
N 2350 240 2380 240 {lab=u4}
N 2380 240 2410 240 {lab=u4}
N 2380 280 2380 300 {lab=gn}
N 2380 60 2480 60 {lab=u4}
N 2480 60 2580 60 {lab=u4}
N 2580 60 2720 60 {lab=u4}
N 2720 60 2820 60 {lab=u4}
N 2480 30 2480 60 {lab=u4}
N 2580 30 2580 60 {lab=u4}
N 2720 30 2720 60 {lab=u4}
N 2820 30 2820 60 {lab=u4}
N 2480 -30 2480 -60 {lab=vctrl}
N 2580 -30 2580 -60 {lab=vctrl}
N 2480 -60 2530 -60 {lab=vctrl}
N 2530 -60 2580 -60 {lab=vctrl}
N 2530 -60 2530 -100 {lab=vctrl}
N 2720 -30 2720 -60 {lab=park}
N 2820 -30 2820 -60 {lab=park}
N 2720 -60 2770 -60 {lab=park}
N 2770 -60 2820 -60 {lab=park}
N 2770 -60 2770 -140 {lab=park}
N 2620 0 2650 0 {lab=t4_bar}
N 2650 0 2680 0 {lab=t4_bar}
N 2650 0 2650 120 {lab=t4_bar}
N 2440 0 2420 0 {lab=t4}
N 2420 0 2420 220 {lab=t4}
N 2420 220 2510 220 {lab=t4}
N 2510 220 2650 220 {lab=t4}
N 2510 180 2510 220 {lab=t4}
N 2510 100 2510 180 {lab=t4}
N 2550 130 2550 140 {lab=t4_bar}
N 2550 140 2550 150 {lab=t4_bar}
N 2550 140 2650 140 {lab=t4_bar}
N 2650 120 2650 140 {lab=t4_bar}
N 2550 70 2570 70 {lab=vdd}
N 2550 210 2570 210 {lab=vss}
N 2650 220 2880 220 {lab=t4}
N 2880 220 2880 0 {lab=t4}
N 2880 0 2860 0 {lab=t4}
N 2420 220 2420 360 {lab=t4}
N 2940 -280 2940 -300 {lab=gp}
N 2910 -240 2940 -240 {lab=u5}
N 2940 -240 2970 -240 {lab=u5}
N 2940 -240 2940 60 {lab=u5}
N 2940 60 2940 240 {lab=u5}
N 2910 240 2940 240 {lab=u5}
N 2940 240 2970 240 {lab=u5}
N 2940 280 2940 300 {lab=gn}
N 2940 60 3040 60 {lab=u5}
N 3040 60 3140 60 {lab=u5}
N 3140 60 3280 60 {lab=u5}
N 3280 60 3380 60 {lab=u5}
N 3040 30 3040 60 {lab=u5}
N 3140 30 3140 60 {lab=u5}
N 3280 30 3280 60 {lab=u5}
N 3380 30 3380 60 {lab=u5}
N 3040 -30 3040 -60 {lab=vctrl}
N 3140 -30 3140 -60 {lab=vctrl}
N 3040 -60 3090 -60 {lab=vctrl}
N 3090 -60 3140 -60 {lab=vctrl}
N 3090 -60 3090 -100 {lab=vctrl}
N 3280 -30 3280 -60 {lab=park}
N 3380 -30 3380 -60 {lab=park}
N 3280 -60 3330 -60 {lab=park}
N 3330 -60 3380 -60 {lab=park}
N 3330 -60 3330 -140 {lab=park}
N 3180 0 3210 0 {lab=t5_bar}
N 3210 0 3240 0 {lab=t5_bar}
N 3210 0 3210 120 {lab=t5_bar}
N 3000 0 2980 0 {lab=t5}
N 2980 0 2980 220 {lab=t5}
N 2980 220 3070 220 {lab=t5}
N 3070 220 3210 220 {lab=t5}
N 3070 180 3070 220 {lab=t5}
N 3070 100 3070 180 {lab=t5}
N 3110 130 3110 140 {lab=t5_bar}
N 3110 140 3110 150 {lab=t5_bar}
N 3110 140 3210 140 {lab=t5_bar}
N 3210 120 3210 140 {lab=t5_bar}
N 3110 70 3130 70 {lab=vdd}
N 3110 210 3130 210 {lab=vss}
N 3210 220 3440 220 {lab=t5}
N 3440 220 3440 0 {lab=t5}
N 3440 0 3420 0 {lab=t5}
N 2980 220 2980 360 {lab=t5}
N 3500 -280 3500 -300 {lab=gp}
N 3470 -240 3500 -240 {lab=u6}
N 3500 -240 3530 -240 {lab=u6}
N 3500 -240 3500 60 {lab=u6}
N 3500 60 3500 240 {lab=u6}
N 3470 240 3500 240 {lab=u6}
N 3500 240 3530 240 {lab=u6}
N 3500 280 3500 300 {lab=gn}
N 3500 60 3600 60 {lab=u6}
N 3600 60 3700 60 {lab=u6}
N 3700 60 3840 60 {lab=u6}
N 3840 60 3940 60 {lab=u6}
N 3600 30 3600 60 {lab=u6}
N 3700 30 3700 60 {lab=u6}
N 3840 30 3840 60 {lab=u6}
N 3940 30 3940 60 {lab=u6}
N 3600 -30 3600 -60 {lab=vctrl}
N 3700 -30 3700 -60 {lab=vctrl}
N 3600 -60 3650 -60 {lab=vctrl}
N 3650 -60 3700 -60 {lab=vctrl}
N 3650 -60 3650 -100 {lab=vctrl}
N 3840 -30 3840 -60 {lab=park}
N 3940 -30 3940 -60 {lab=park}
N 3840 -60 3890 -60 {lab=park}
N 3890 -60 3940 -60 {lab=park}
N 3890 -60 3890 -140 {lab=park}
N 3740 0 3770 0 {lab=t6_bar}
N 3770 0 3800 0 {lab=t6_bar}
N 3770 0 3770 120 {lab=t6_bar}
N 3560 0 3540 0 {lab=t6}
N 3540 0 3540 220 {lab=t6}
N 3540 220 3630 220 {lab=t6}
N 3630 220 3770 220 {lab=t6}
N 3630 180 3630 220 {lab=t6}
N 3630 100 3630 180 {lab=t6}
N 3670 130 3670 140 {lab=t6_bar}
N 3670 140 3670 150 {lab=t6_bar}
N 3670 140 3770 140 {lab=t6_bar}
N 3770 120 3770 140 {lab=t6_bar}
N 3670 70 3690 70 {lab=vdd}
N 3670 210 3690 210 {lab=vss}
N 3770 220 4000 220 {lab=t6}
N 4000 220 4000 0 {lab=t6}
N 4000 0 3980 0 {lab=t6}
N 3540 220 3540 360 {lab=t6}
N 4060 -280 4060 -300 {lab=gp}
N 4030 -240 4060 -240 {lab=u7}
N 4060 -240 4090 -240 {lab=u7}
N 4060 -240 4060 60 {lab=u7}
N 4060 60 4060 240 {lab=u7}
N 4030 240 4060 240 {lab=u7}
N 4060 240 4090 240 {lab=u7}
N 4060 280 4060 300 {lab=gn}
N 4060 60 4160 60 {lab=u7}
N 4160 60 4260 60 {lab=u7}
N 4260 60 4400 60 {lab=u7}
N 4400 60 4500 60 {lab=u7}
N 4160 30 4160 60 {lab=u7}
N 4260 30 4260 60 {lab=u7}
N 4400 30 4400 60 {lab=u7}
N 4500 30 4500 60 {lab=u7}
N 4160 -30 4160 -60 {lab=vctrl}
N 4260 -30 4260 -60 {lab=vctrl}
N 4160 -60 4210 -60 {lab=vctrl}
N 4210 -60 4260 -60 {lab=vctrl}
N 4210 -60 4210 -100 {lab=vctrl}
N 4400 -30 4400 -60 {lab=park}
N 4500 -30 4500 -60 {lab=park}
N 4400 -60 4450 -60 {lab=park}
N 4450 -60 4500 -60 {lab=park}
N 4450 -60 4450 -140 {lab=park}
N 4300 0 4330 0 {lab=t7_bar}
N 4330 0 4360 0 {lab=t7_bar}
N 4330 0 4330 120 {lab=t7_bar}
N 4120 0 4100 0 {lab=t7}
N 4100 0 4100 220 {lab=t7}
N 4100 220 4190 220 {lab=t7}
N 4190 220 4330 220 {lab=t7}
N 4190 180 4190 220 {lab=t7}
N 4190 100 4190 180 {lab=t7}
N 4230 130 4230 140 {lab=t7_bar}
N 4230 140 4230 150 {lab=t7_bar}
N 4230 140 4330 140 {lab=t7_bar}
N 4330 120 4330 140 {lab=t7_bar}
N 4230 70 4250 70 {lab=vdd}
N 4230 210 4250 210 {lab=vss}
N 4330 220 4560 220 {lab=t7}
N 4560 220 4560 0 {lab=t7}
N 4560 0 4540 0 {lab=t7}
N 4100 220 4100 360 {lab=t7}
C {devices/iopin.sym} 0 -300 0 1 {name=p1 lab=tp}
C {devices/iopin.sym} 0 300 0 1 {name=p2 lab=tn}
C {devices/ipin.sym} 0 -100 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} 740 360 3 0 {name=p4 lab=t1}
C {devices/ipin.sym} 1300 360 3 0 {name=p5 lab=t2}
C {devices/ipin.sym} 1860 360 3 0 {name=p6 lab=t3}
C {devices/ipin.sym} 2420 360 3 0 {name=p7 lab=t4}
C {devices/ipin.sym} 2980 360 3 0 {name=p8 lab=t5}
C {devices/ipin.sym} 3540 360 3 0 {name=p9 lab=t6}
C {devices/ipin.sym} 4100 360 3 0 {name=p10 lab=t7}
C {devices/iopin.sym} 0 500 0 1 {name=p11 lab=vdd}
C {devices/iopin.sym} 0 540 0 1 {name=p12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -300 3 0 {name=CCp model=cap_mim_m3_1 W=13.5 L=13.5 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 300 3 0 {name=CCn model=cap_mim_m3_1 W=13.5 L=13.5 MF=2 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -250 0 0 {name=RGp L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 250 2 0 {name=RGn L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -260 1 0 {name=MV1 L=0.5 W=86.4 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 260 3 0 {name=MV2 L=0.5 W=86.4 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 4700 -200 0 0 {name=RP1 L=10.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 4700 -90 0 0 {name=RP2 L=7.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 -110 0 0 {name=CP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 130 -300 0 1 {name=l1 lab=gp}
C {devices/lab_pin.sym} 130 300 0 1 {name=l2 lab=gn}
C {devices/lab_pin.sym} 200 -220 0 0 {name=l3 lab=gbias}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 200 220 0 0 {name=l5 lab=gbias}
C {devices/lab_pin.sym} 220 250 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 4700 -230 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 4680 -200 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4700 0 0 0 {name=RP3 L=2.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4700 -60 0 0 {name=l12 lab=gbias}
C {devices/lab_pin.sym} 4700 30 0 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 4680 0 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 4680 -90 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 4800 -80 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 4800 -140 0 1 {name=l15 lab=park}
C {sky130_fd_pr/pfet_01v8.sym} 850 100 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 850 180 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 890 70 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 870 100 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 890 210 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 870 180 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MA1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 2 0 {name=MB1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MC1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 0 2 0 {name=MD1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -260 1 0 {name=MV1p L=0.5 W=17.3 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 260 3 0 {name=MV1n L=0.5 W=17.3 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 900 0 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 700 60 0 0 {name=l20 lab=u1}
C {devices/lab_pin.sym} 970 0 0 1 {name=l21 lab=t1_bar}
C {sky130_fd_pr/pfet_01v8.sym} 1410 100 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1410 180 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1450 70 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1430 100 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1450 210 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1430 180 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1340 0 0 0 {name=MA2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 0 2 0 {name=MB2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 0 0 0 {name=MC2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1720 0 2 0 {name=MD2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -260 1 0 {name=MV2p L=0.5 W=14.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 260 3 0 {name=MV2n L=0.5 W=14.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 0 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1600 0 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1260 60 0 0 {name=l26 lab=u2}
C {devices/lab_pin.sym} 1530 0 0 1 {name=l27 lab=t2_bar}
C {sky130_fd_pr/pfet_01v8.sym} 1970 100 0 0 {name=MP3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1970 180 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2010 70 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1990 100 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2010 210 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1990 180 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MA3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2040 0 2 0 {name=MB3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 0 0 0 {name=MC3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2280 0 2 0 {name=MD3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 -260 1 0 {name=MV3p L=0.5 W=15.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 260 3 0 {name=MV3n L=0.5 W=15.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2160 0 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1820 60 0 0 {name=l32 lab=u3}
C {devices/lab_pin.sym} 2090 0 0 1 {name=l33 lab=t3_bar}
C {sky130_fd_pr/pfet_01v8.sym} 2530 100 0 0 {name=MP4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2530 180 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2570 70 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 2550 100 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2570 210 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 2550 180 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2460 0 0 0 {name=MA4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 2 0 {name=MB4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MC4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2840 0 2 0 {name=MD4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 -260 1 0 {name=MV4p L=0.5 W=18.7 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 260 3 0 {name=MV4n L=0.5 W=18.7 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2480 0 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 2380 60 0 0 {name=l38 lab=u4}
C {devices/lab_pin.sym} 2650 0 0 1 {name=l39 lab=t4_bar}
C {sky130_fd_pr/pfet_01v8.sym} 3090 100 0 0 {name=MP5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3090 180 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3130 70 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 3110 100 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 3130 210 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 3110 180 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3020 0 0 0 {name=MA5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3160 0 2 0 {name=MB5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3260 0 0 0 {name=MC5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 2 0 {name=MD5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 -260 1 0 {name=MV5p L=0.5 W=15.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 260 3 0 {name=MV5n L=0.5 W=15.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3040 0 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 3140 0 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 3280 0 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 2940 60 0 0 {name=l44 lab=u5}
C {devices/lab_pin.sym} 3210 0 0 1 {name=l45 lab=t5_bar}
C {sky130_fd_pr/pfet_01v8.sym} 3650 100 0 0 {name=MP6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3650 180 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3690 70 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 3670 100 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 3690 210 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 3670 180 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3580 0 0 0 {name=MA6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3720 0 2 0 {name=MB6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3820 0 0 0 {name=MC6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3960 0 2 0 {name=MD6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -260 1 0 {name=MV6p L=0.5 W=16.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 260 3 0 {name=MV6n L=0.5 W=16.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3600 0 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 3700 0 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 3840 0 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 3940 0 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 3500 60 0 0 {name=l50 lab=u6}
C {devices/lab_pin.sym} 3770 0 0 1 {name=l51 lab=t6_bar}
C {sky130_fd_pr/pfet_01v8.sym} 4210 100 0 0 {name=MP7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4210 180 0 0 {name=MN7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4250 70 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 4230 100 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 4250 210 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 4230 180 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4140 0 0 0 {name=MA7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4280 0 2 0 {name=MB7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4380 0 0 0 {name=MC7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4520 0 2 0 {name=MD7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4060 -260 1 0 {name=MV7p L=0.5 W=19.2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4060 260 3 0 {name=MV7n L=0.5 W=19.2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4160 0 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 4260 0 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 4400 0 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 4500 0 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 4060 60 0 0 {name=l56 lab=u7}
C {devices/lab_pin.sym} 4330 0 0 1 {name=l57 lab=t7_bar}
