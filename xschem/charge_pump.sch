v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE BRANCHES} -100 -300 0 0 0.4 0.4 {}
T {CASCODE GATE ENABLES} 1340 -300 0 0 0.4 0.4 {}
T {DOWN SOURCE, UP SINK AND STEERING} 2200 -400 0 0 0.4 0.4 {}
T {DUMP AMPLIFIER} 2760 -400 0 0 0.4 0.4 {}
T {HOLD GATE} 2560 420 0 0 0.4 0.4 {}
T {AMPLIFIER INPUT SELECT} 1960 660 0 0 0.4 0.4 {}
T {CONTROL DECODE} 100 880 0 0 0.4 0.4 {}
T {WINDOW LADDER} 3760 -400 0 0 0.4 0.4 {}
T {WIRE LOADS (estimates)} 100 1700 0 0 0.4 0.4 {}
N 20 0 20 -60 {lab=iref}
N 180 0 180 -60 {lab=iref}
N 380 0 380 -60 {lab=iref}
N 20 -60 380 -60 {lab=iref}
N -20 30 -20 60 {lab=iref}
N -20 60 20 60 {lab=iref}
N 20 60 20 0 {lab=iref}
N 220 30 220 170 {lab=nbias}
N 220 230 220 270 {lab=nref}
N 180 300 140 300 {lab=nbias}
N 140 300 140 120 {lab=nbias}
N 140 120 220 120 {lab=nbias}
N 420 30 420 270 {lab=vcn}
N 380 300 360 300 {lab=vcn}
N 360 300 360 240 {lab=vcn}
N 360 240 420 240 {lab=vcn}
N 720 30 720 70 {lab=pref}
N 720 130 720 170 {lab=pbias}
N 720 230 720 270 {lab=pn1}
N 680 0 640 0 {lab=pbias}
N 640 0 640 150 {lab=pbias}
N 640 150 720 150 {lab=pbias}
N 920 30 920 170 {lab=vcp}
N 880 0 860 0 {lab=vcp}
N 860 0 860 60 {lab=vcp}
N 860 60 920 60 {lab=vcp}
N 920 230 920 270 {lab=pn2}
N 1420 70 1540 70 {lab=vcn}
N 1420 130 1540 130 {lab=vcng}
N 1540 130 1540 230 {lab=vcng}
N 1780 70 1980 70 {lab=vcpg}
N 1780 130 1980 130 {lab=vcp}
N 1980 -30 1980 70 {lab=vcpg}
N 2420 -170 2420 -130 {lab=psrc}
N 2420 -70 2420 -50 {lab=tp}
N 2320 -50 2480 -50 {lab=tp}
N 2320 -50 2320 -30 {lab=tp}
N 2480 -50 2480 -30 {lab=tp}
N 2320 30 2320 170 {lab=pump}
N 2480 30 2480 170 {lab=dump}
N 2320 230 2320 250 {lab=tn}
N 2480 230 2480 250 {lab=tn}
N 2320 250 2480 250 {lab=tn}
N 2420 250 2420 270 {lab=tn}
N 2420 330 2420 370 {lab=nsrc}
N 2780 -100 2780 -160 {lab=an1}
N 3020 -100 3020 -160 {lab=an1}
N 2780 -160 3020 -160 {lab=an1}
N 2820 -40 2760 -40 {lab=an1}
N 2760 -40 2760 -100 {lab=an1}
N 2760 -100 2780 -100 {lab=an1}
N 2820 -70 2820 70 {lab=an1}
N 2980 -70 2980 70 {lab=dump}
N 2980 0 3060 0 {lab=dump}
N 3060 0 3060 280 {lab=dump}
N 3020 100 3060 100 {lab=dump}
N 2820 130 2820 160 {lab=atn}
N 2980 130 2980 160 {lab=atn}
N 2820 160 2980 160 {lab=atn}
N 2900 160 2900 190 {lab=atn}
N 3300 -190 3300 -160 {lab=atp}
N 3220 -160 3380 -160 {lab=atp}
N 3220 -160 3220 -130 {lab=atp}
N 3380 -160 3380 -130 {lab=atp}
N 3180 100 3180 160 {lab=ap1}
N 3420 100 3420 160 {lab=ap1}
N 3180 160 3420 160 {lab=ap1}
N 3220 40 3160 40 {lab=ap1}
N 3160 40 3160 100 {lab=ap1}
N 3160 100 3180 100 {lab=ap1}
N 3220 -70 3220 70 {lab=ap1}
N 3380 -70 3380 70 {lab=dump}
N 3420 -100 3460 -100 {lab=dump}
N 3460 -100 3460 280 {lab=dump}
N 3060 280 3460 280 {lab=dump}
N 3380 0 3460 0 {lab=dump}
N 2620 470 2680 470 {lab=pump}
N 2620 530 2680 530 {lab=dump}
N 2020 770 2080 770 {lab=ampin}
N 2020 830 2080 830 {lab=pump}
N 2050 770 2050 740 {lab=ampin}
N 2220 770 2280 770 {lab=ampin}
N 2220 830 2280 830 {lab=vcal}
N 2250 770 2250 740 {lab=ampin}
N 2420 770 2480 770 {lab=ampin}
N 2420 830 2480 830 {lab=v4}
N 2450 770 2450 740 {lab=ampin}
N 2620 770 2680 770 {lab=ampin}
N 2620 830 2680 830 {lab=v14}
N 2650 770 2650 740 {lab=ampin}
N 2050 740 2750 740 {lab=ampin}
N 260 1000 440 1000 {lab=run}
N 560 1020 660 1020 {lab=en}
N 320 1000 320 1120 {lab=run}
N 320 1120 460 1120 {lab=run}
N 560 1250 660 1250 {lab=selc}
N 560 1370 660 1370 {lab=sell}
N 560 1490 660 1490 {lab=selh}
N 3800 -170 3800 -150 {lab=v17}
N 3800 -90 3800 -70 {lab=v16}
N 3800 -10 3800 10 {lab=v15}
N 3800 70 3800 90 {lab=v14}
N 3800 150 3800 170 {lab=v13}
N 3800 230 3800 250 {lab=v12}
N 3800 310 3800 330 {lab=v11}
N 3800 390 3800 410 {lab=v10}
N 3800 470 3800 490 {lab=v9}
N 3800 550 3800 570 {lab=v8}
N 3800 630 3800 650 {lab=v7}
N 3800 710 3800 730 {lab=v6}
N 3800 790 3800 810 {lab=v5}
N 3800 870 3800 890 {lab=v4}
N 3800 950 3800 970 {lab=v3}
N 3800 1030 3800 1050 {lab=v2}
N 3800 1110 3800 1130 {lab=v1}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=dnb}
C {devices/iopin.sym} -300 -40 0 1 {name=p5 lab=pump}
C {devices/ipin.sym} -300 0 0 0 {name=p6 lab=hold0}
C {devices/ipin.sym} -300 40 0 0 {name=p7 lab=hold1}
C {devices/ipin.sym} -300 80 0 0 {name=p8 lab=pump_en}
C {devices/iopin.sym} -300 120 0 1 {name=p9 lab=iref}
C {devices/iopin.sym} -300 160 0 1 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 200 0 1 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 1 {name=MP0 L=1 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 60 0 0 {name=l3 lab=iref}
T {MP0 input diode,
PMOS unit at 10 uA} -180 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1 L=1 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l5 lab=vdd}
T {MP1 unit, 10 uA
into nbias} 230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 L=1 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l7 lab=vdd}
T {MP2 unit, 10 uA
into vcn} 430 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN2 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 200 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 180 200 0 0 {name=l9 lab=vcn}
C {devices/lab_pin.sym} 140 120 0 0 {name=l10 lab=nbias}
T {MN2 cascode unit, gives
MN1 the sinks' Vds} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MN1 L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 300 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 220 250 0 1 {name=l13 lab=nref}
T {MN1 NMOS unit, L=1 for
matching and output resistance} 100 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN3 L=1.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 360 240 0 0 {name=l16 lab=vcn}
T {MN3 W/L 1/7.5 of the unit,
sinks sit near 0.2 V} 380 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MP3 L=1 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l18 lab=vdd}
T {MP3 PMOS unit, reference
of the down source} 600 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MP4 L=0.5 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 100 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 680 100 0 0 {name=l20 lab=vcp}
C {devices/lab_pin.sym} 720 50 0 1 {name=l21 lab=pref}
C {devices/lab_pin.sym} 640 150 0 0 {name=l22 lab=pbias}
T {MP4 cascode unit, gives MP3
the sources' Vds} 740 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MN5 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 200 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 680 200 0 0 {name=l24 lab=vcn}
C {devices/lab_pin.sym} 720 250 0 1 {name=l25 lab=pn1}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MN4 L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 720 300 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 680 300 0 0 {name=l28 lab=nbias}
T {MN4, MN5 unit and cascode,
pull 10 uA from the PMOS reference} 600 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP5 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 860 60 0 0 {name=l31 lab=vcp}
T {MP5 W/L 1/5 of the unit,
sources sit 0.2 V below vdd} 880 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MN7 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 200 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 880 200 0 0 {name=l33 lab=vcn}
C {devices/lab_pin.sym} 920 250 0 1 {name=l34 lab=pn2}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MN6 L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 330 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 920 300 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 880 300 0 0 {name=l37 lab=nbias}
T {MN6, MN7 pull 10 uA
from the vcp diode} 880 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 0 0 0 {name=MP6 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l40 lab=vcn}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l41 lab=pbias}
T {MP6 weak hvt pull-up, off in
operation, parks pbias at vdd
when iref is absent} 1060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 500 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 470 0 0 {name=l42 lab=nbias}
C {devices/lab_pin.sym} 100 530 0 0 {name=l43 lab=vss}
T {C4 0.8 pF steadies
the sink gates} 130 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 500 0 0 {name=C5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 470 0 0 {name=l44 lab=pbias}
C {devices/lab_pin.sym} 400 530 0 0 {name=l45 lab=vdd}
T {C5 0.8 pF steadies
the source gates} 430 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=MP20 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l47 lab=enb}
C {devices/lab_pin.sym} 1480 70 0 1 {name=l48 lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} 1560 100 2 0 {name=MN20 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 100 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1580 100 0 1 {name=l50 lab=en}
T {MP20, MN20 4 um gate, passes vcn,
1 kOhm against the cascode kicks} 1360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 260 0 0 {name=MN21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 290 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1540 260 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1500 260 0 0 {name=l53 lab=enb}
C {devices/lab_pin.sym} 1540 190 0 0 {name=l54 lab=vcng}
T {MN21 minimum,
cuts the up cascode} 1400 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 200 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l226 lab=vcn}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l55 lab=vss}
T {C2 0.8 pF on vcn, which stays biased:
the enable draws only the gates' charge} 1650 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 2 0 {name=MP22 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l57 lab=enb}
C {devices/lab_pin.sym} 1880 130 0 1 {name=l58 lab=vcp}
C {sky130_fd_pr/nfet_01v8.sym} 1960 100 0 0 {name=MN22 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 100 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1940 100 0 0 {name=l60 lab=en}
T {MP22, MN22 4 um gate, passes vcp,
1 kOhm against the cascode kicks} 1760 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -60 0 0 {name=MP21 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -90 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1980 -60 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1940 -60 0 0 {name=l63 lab=en}
C {devices/lab_pin.sym} 1880 70 0 1 {name=l64 lab=vcpg}
T {MP21 minimum,
cuts the down cascode} 1760 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 70 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 40 0 0 {name=l227 lab=vcp}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l65 lab=vdd}
T {C3 0.8 pF on vcp,
as C2} 2040 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=MP10 L=1 W=20 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l68 lab=pbias}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l69 lab=psrc}
T {MP10 ten units, 100 uA down source} 2460 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=MP11 L=0.5 W=20 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l71 lab=vcpg}
C {devices/lab_pin.sym} 2420 -60 0 1 {name=l72 lab=tp}
T {MP11 ten cascode units,
gate cut by the enable} 2460 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MP12 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l74 lab=dnb}
T {MP12 8 um, same gate
load as the up switches} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 1 {name=MP13 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l76 lab=dn}
T {MP13 as MP12} 2540 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l77 lab=pump}
C {devices/lab_pin.sym} 2480 100 0 1 {name=l78 lab=dump}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=MN12 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l80 lab=up}
T {MN12 8 um keeps the drop
small at the low window edge} 2140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 1 {name=MN13 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l82 lab=upb}
T {MN13 as MN12, equal
load on up and upb} 2540 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MN11 L=0.5 W=5 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l84 lab=vcng}
C {devices/lab_pin.sym} 2420 260 0 1 {name=l85 lab=tn}
T {MN11 ten cascode units,
gate cut by the enable} 2460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MN10 L=1 W=5 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l88 lab=nbias}
C {devices/lab_pin.sym} 2420 350 0 1 {name=l89 lab=nsrc}
T {MN10 ten units, 100 uA up sink} 2260 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -100 0 0 {name=MA3 L=2 W=60 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -130 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 2820 -100 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2820 20 0 1 {name=l92 lab=an1}
T {MA3, MA4 lvt mirror load, wide
to stay saturated at the high edge} 2700 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -100 0 1 {name=MA4 L=2 W=60 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2980 -130 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2980 -100 0 0 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=MA1 L=2 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 100 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l96 lab=ampin}
T {MA1, MA2 NMOS pair, L=2
for a few mV of offset} 2680 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 1 {name=MA2 L=2 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2880 220 0 0 {name=MA5 L=1 W=5 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 250 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 2900 220 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2860 220 0 0 {name=l100 lab=nbias}
C {devices/lab_pin.sym} 2900 175 0 1 {name=l101 lab=atn}
T {MA5 twelve units, 120 uA tail,
more than Icp for the dump node} 2920 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3060 200 0 1 {name=l102 lab=dump}
C {sky130_fd_pr/pfet_01v8.sym} 3280 -220 0 0 {name=MA10 L=1 W=20 nf=1 mult=12 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -250 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 3300 -220 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 3260 -220 0 0 {name=l105 lab=pbias}
C {devices/lab_pin.sym} 3300 -175 0 1 {name=l106 lab=atp}
T {MA10 twelve units, 120 uA tail} 3320 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -100 0 0 {name=MA6 L=2 W=80 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 -100 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l108 lab=ampin}
C {devices/lab_pin.sym} 3220 -20 0 1 {name=l109 lab=ap1}
T {MA6, MA7 lvt PMOS pair,
works down to the low edge} 3120 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -100 0 1 {name=MA7 L=2 W=80 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3380 -100 0 0 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 100 0 0 {name=MA8 L=2 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 130 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 3220 100 0 1 {name=l112 lab=vss}
T {MA8, MA9 mirror load, L=2} 3220 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 100 0 1 {name=MA9 L=2 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 130 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 3380 100 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 2820 130 0 0 {name=l116 lab=atn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 420 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 390 0 0 {name=l117 lab=dump}
C {devices/lab_pin.sym} 3100 450 0 0 {name=l118 lab=vss}
T {C1 1.8 pF holds the dump node
through switching} 3130 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 500 0 0 {name=MN40 L=0.15 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 500 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l120 lab=hold}
C {devices/lab_pin.sym} 2650 470 0 1 {name=l121 lab=pump}
C {devices/lab_pin.sym} 2650 530 0 1 {name=l122 lab=dump}
C {sky130_fd_pr/pfet_01v8.sym} 2700 500 2 0 {name=MP40 L=0.15 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 500 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 2720 500 0 1 {name=l124 lab=run}
T {MN40 16 um, MP40 32 um: the filter
charges through this gate in hold} 2560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MN31 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l126 lab=run}
C {devices/lab_pin.sym} 2050 830 0 1 {name=l127 lab=pump}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 2 0 {name=MP31 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l129 lab=hold}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=MN32 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 800 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l131 lab=selc}
C {devices/lab_pin.sym} 2250 830 0 1 {name=l132 lab=vcal}
C {sky130_fd_pr/pfet_01v8.sym} 2300 800 2 0 {name=MP32 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 2320 800 0 1 {name=l134 lab=selcb}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=MN33 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l136 lab=sell}
C {devices/lab_pin.sym} 2450 830 0 1 {name=l137 lab=v4}
C {sky130_fd_pr/pfet_01v8.sym} 2500 800 2 0 {name=MP33 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 2520 800 0 1 {name=l139 lab=sellb}
C {sky130_fd_pr/nfet_01v8.sym} 2600 800 0 0 {name=MN34 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 800 0 1 {name=l140 lab=vss}
C {devices/lab_pin.sym} 2580 800 0 0 {name=l141 lab=selh}
C {devices/lab_pin.sym} 2650 830 0 1 {name=l142 lab=v14}
C {sky130_fd_pr/pfet_01v8.sym} 2700 800 2 0 {name=MP34 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l144 lab=selhb}
C {devices/lab_pin.sym} 2750 740 0 1 {name=l145 lab=ampin}
T {minimum gates, each drives the amplifier's input gates only:
pump in operation, calibration level, low edge, high edge in hold} 1960 880 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 200 1000 0 0 {name=xl1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 140 980 0 0 {name=l146 lab=hold0}
C {devices/lab_pin.sym} 140 1020 0 0 {name=l147 lab=hold1}
C {devices/lab_pin.sym} 380 1000 0 1 {name=l148 lab=run}
C {sky130_stdcells/and2_1.sym} 500 1020 0 0 {name=xl2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 1040 0 0 {name=l149 lab=pump_en}
C {devices/lab_pin.sym} 610 1020 0 1 {name=l150 lab=en}
C {sky130_stdcells/inv_1.sym} 700 1020 0 0 {name=xl3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 740 1020 0 1 {name=l151 lab=enb}
C {sky130_stdcells/inv_1.sym} 500 1120 0 0 {name=xl4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 1120 0 1 {name=l152 lab=hold}
C {sky130_stdcells/inv_1.sym} 200 1250 0 0 {name=xl5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 1250 0 0 {name=l153 lab=hold0}
C {devices/lab_pin.sym} 240 1250 0 1 {name=l154 lab=hold0b}
C {sky130_stdcells/inv_1.sym} 200 1350 0 0 {name=xl6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 1350 0 0 {name=l155 lab=hold1}
C {devices/lab_pin.sym} 240 1350 0 1 {name=l156 lab=hold1b}
C {sky130_stdcells/and2_1.sym} 500 1250 0 0 {name=xl7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 1230 0 0 {name=l157 lab=hold0}
C {devices/lab_pin.sym} 440 1270 0 0 {name=l158 lab=hold1b}
C {devices/lab_pin.sym} 610 1250 0 1 {name=l159 lab=selc}
C {sky130_stdcells/inv_1.sym} 700 1250 0 0 {name=xl10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 740 1250 0 1 {name=l160 lab=selcb}
C {sky130_stdcells/and2_1.sym} 500 1370 0 0 {name=xl8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 1350 0 0 {name=l161 lab=hold1}
C {devices/lab_pin.sym} 440 1390 0 0 {name=l162 lab=hold0b}
C {devices/lab_pin.sym} 610 1370 0 1 {name=l163 lab=sell}
C {sky130_stdcells/inv_1.sym} 700 1370 0 0 {name=xl11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 740 1370 0 1 {name=l164 lab=sellb}
C {sky130_stdcells/and2_1.sym} 500 1490 0 0 {name=xl9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 1470 0 0 {name=l165 lab=hold0}
C {devices/lab_pin.sym} 440 1510 0 0 {name=l166 lab=hold1}
C {devices/lab_pin.sym} 610 1490 0 1 {name=l167 lab=selh}
C {sky130_stdcells/inv_1.sym} 700 1490 0 0 {name=xl12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 740 1490 0 1 {name=l168 lab=selhb}
T {minimum gates, static control: hold 0 runs, 1 calibration level, 2 low edge, 3 high edge} 100 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 -200 0 0 {name=R1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3800 -230 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 3780 -200 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 3800 -160 0 1 {name=l171 lab=v17}
T {16 units of about 21 kOhm and two
half units beside the centre, 5 uA.
Edges at 4/17 of VDD from each rail:
0.40 V at 1.71 V, inside the window above} 3840 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 -120 0 0 {name=R2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3780 -120 0 0 {name=l172 lab=vss}
C {devices/lab_pin.sym} 3800 -80 0 1 {name=l173 lab=v16}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 -40 0 0 {name=R3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3780 -40 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 3800 0 0 1 {name=l175 lab=v15}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 40 0 0 {name=R4 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3780 40 0 0 {name=l176 lab=vss}
C {devices/lab_pin.sym} 3800 80 0 1 {name=l177 lab=v14}
T {v14 high edge} 3880 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 120 0 0 {name=R5 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3780 120 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 3800 160 0 1 {name=l179 lab=v13}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 200 0 0 {name=R6 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3780 200 0 0 {name=l180 lab=vss}
C {devices/lab_pin.sym} 3800 240 0 1 {name=l181 lab=v12}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 280 0 0 {name=R7 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3780 280 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 3800 320 0 1 {name=l183 lab=v11}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 360 0 0 {name=R8 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3780 360 0 0 {name=l184 lab=vss}
C {devices/lab_pin.sym} 3800 400 0 1 {name=l185 lab=v10}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 440 0 0 {name=R9 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3780 440 0 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 3800 480 0 1 {name=l187 lab=v9}
T {v9 centre, unused} 3880 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 520 0 0 {name=R10 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3780 520 0 0 {name=l188 lab=vss}
C {devices/lab_pin.sym} 3800 560 0 1 {name=l189 lab=v8}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 600 0 0 {name=R11 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3780 600 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 3800 640 0 1 {name=l191 lab=v7}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 680 0 0 {name=R12 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3780 680 0 0 {name=l192 lab=vss}
C {devices/lab_pin.sym} 3800 720 0 1 {name=l193 lab=v6}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 760 0 0 {name=R13 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3780 760 0 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 3800 800 0 1 {name=l195 lab=v5}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 840 0 0 {name=R14 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3780 840 0 0 {name=l196 lab=vss}
C {devices/lab_pin.sym} 3800 880 0 1 {name=l197 lab=v4}
T {v4 low edge} 3880 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 920 0 0 {name=R15 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3780 920 0 0 {name=l198 lab=vss}
C {devices/lab_pin.sym} 3800 960 0 1 {name=l199 lab=v3}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 1000 0 0 {name=R16 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3780 1000 0 0 {name=l200 lab=vss}
C {devices/lab_pin.sym} 3800 1040 0 1 {name=l201 lab=v2}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 1080 0 0 {name=R17 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3780 1080 0 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 3800 1120 0 1 {name=l203 lab=v1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 1160 0 0 {name=R18 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3780 1160 0 0 {name=l204 lab=vss}
C {devices/lab_pin.sym} 3800 1190 0 0 {name=l205 lab=vss}
C {devices/capa.sym} 100 1820 0 0 {name=C10 m=1 value=10f}
C {devices/lab_pin.sym} 100 1790 0 0 {name=l206 lab=pump}
C {devices/lab_pin.sym} 100 1850 0 0 {name=l207 lab=vss}
C {devices/capa.sym} 250 1820 0 0 {name=C11 m=1 value=5f}
C {devices/lab_pin.sym} 250 1790 0 0 {name=l208 lab=dump}
C {devices/lab_pin.sym} 250 1850 0 0 {name=l209 lab=vss}
C {devices/capa.sym} 400 1820 0 0 {name=C12 m=1 value=3f}
C {devices/lab_pin.sym} 400 1790 0 0 {name=l210 lab=tn}
C {devices/lab_pin.sym} 400 1850 0 0 {name=l211 lab=vss}
C {devices/capa.sym} 550 1820 0 0 {name=C13 m=1 value=3f}
C {devices/lab_pin.sym} 550 1790 0 0 {name=l212 lab=tp}
C {devices/lab_pin.sym} 550 1850 0 0 {name=l213 lab=vss}
C {devices/capa.sym} 700 1820 0 0 {name=C14 m=1 value=5f}
C {devices/lab_pin.sym} 700 1790 0 0 {name=l214 lab=nbias}
C {devices/lab_pin.sym} 700 1850 0 0 {name=l215 lab=vss}
C {devices/capa.sym} 850 1820 0 0 {name=C15 m=1 value=5f}
C {devices/lab_pin.sym} 850 1790 0 0 {name=l216 lab=pbias}
C {devices/lab_pin.sym} 850 1850 0 0 {name=l217 lab=vss}
C {devices/capa.sym} 1000 1820 0 0 {name=C16 m=1 value=3f}
C {devices/lab_pin.sym} 1000 1790 0 0 {name=l218 lab=vcn}
C {devices/lab_pin.sym} 1000 1850 0 0 {name=l219 lab=vss}
C {devices/capa.sym} 1150 1820 0 0 {name=C17 m=1 value=3f}
C {devices/lab_pin.sym} 1150 1790 0 0 {name=l220 lab=vcp}
C {devices/lab_pin.sym} 1150 1850 0 0 {name=l221 lab=vss}
C {devices/capa.sym} 1300 1820 0 0 {name=C18 m=1 value=3f}
C {devices/lab_pin.sym} 1300 1790 0 0 {name=l222 lab=ampin}
C {devices/lab_pin.sym} 1300 1850 0 0 {name=l223 lab=vss}
C {devices/capa.sym} 1450 1820 0 0 {name=C19 m=1 value=5f}
C {devices/lab_pin.sym} 1450 1790 0 0 {name=l224 lab=iref}
C {devices/lab_pin.sym} 1450 1850 0 0 {name=l225 lab=vss}
T {wire-load estimates: 10f on the pump node, 5f on dump and the bias lines, 3f elsewhere} 100 1900 0 0 0.2 0.2 {}
T {R9, R10 half units, so the
centre stays at VDD/2} 3880 520 0 0 0.2 0.2 {}
T {CALIBRATION LEVEL} 4300 -400 0 0 0.4 0.4 {}
T {Two stacked pnp junctions at about 100 nA a device, divided by 0.80:
0.90 V at 40 C and -3.5 mV/C, the ss drift of the oscillator.
No capacitor on vcal: the divider alone recharges the amplifier's input
after hold 1 selects it, in about 0.5 us} 4300 -350 0 0 0.2 0.2 {}
N 4420 -170 4420 -70 {lab=vbe2}
N 4420 -120 4600 -120 {lab=vbe2}
N 4380 -40 4320 -40 {lab=vbe1}
N 4320 -40 4320 30 {lab=vbe1}
N 4600 -60 4600 20 {lab=vcal}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -200 0 0 {name=MP50 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 -230 0 1 {name=l228 lab=vdd}
C {devices/lab_pin.sym} 4420 -200 0 1 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 4380 -200 0 0 {name=l230 lab=pbias}
T {MP50 2/5 of the unit, about 4.4 uA
from the V/R reference} 4460 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 4400 -40 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=32 spiceprefix=X}
C {devices/lab_pin.sym} 4420 -10 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 4420 -90 0 0 {name=l232 lab=vbe2}
T {Q1 32 devices, low density
for the steeper Veb slope} 4100 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 4300 60 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 4280 60 0 0 {name=l233 lab=vss}
C {devices/lab_pin.sym} 4320 90 0 1 {name=l234 lab=vss}
C {devices/lab_pin.sym} 4320 0 0 0 {name=l235 lab=vbe1}
T {Q2 8 devices, runs on
the base current of Q1} 4200 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4600 -90 0 0 {name=R50 L=119 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4580 -90 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4600 50 0 0 {name=R51 L=480 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4580 50 0 0 {name=l237 lab=vss}
C {devices/lab_pin.sym} 4600 80 0 0 {name=l238 lab=vss}
T {R50 120 kOhm, R51 4.0 times R50, one sheet
and width, so the 0.80 ratio holds at every corner} 4640 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4600 0 0 1 {name=l239 lab=vcal}
C {devices/capa.sym} 1600 1820 0 0 {name=C20 m=1 value=3f}
C {devices/lab_pin.sym} 1600 1790 0 0 {name=l241 lab=vcal}
C {devices/lab_pin.sym} 1600 1850 0 0 {name=l242 lab=vss}
C {devices/capa.sym} 1750 1820 0 0 {name=C21 m=1 value=3f}
C {devices/lab_pin.sym} 1750 1790 0 0 {name=l243 lab=vbe2}
C {devices/lab_pin.sym} 1750 1850 0 0 {name=l244 lab=vss}
