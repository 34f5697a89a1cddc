v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=dnb}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=pump}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=hold0}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=hold1}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=pump_en}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=iref}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MP0 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 500 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 470 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 500 0 1 {name=l4 lab=vdd}
T {input diode, PMOS unit at 10 uA} 30 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=MP1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 530 0 1 {name=l5 lab=nbias}
C {devices/lab_pin.sym} 480 500 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 520 470 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 520 500 0 1 {name=l8 lab=vdd}
T {unit, 10 uA into the NMOS reference} 530 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MP2 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l9 lab=vcn}
C {devices/lab_pin.sym} 980 500 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l12 lab=vdd}
T {unit, 10 uA into the NMOS cascode bias} 1030 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MN1 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l13 lab=nref}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l16 lab=vss}
T {NMOS unit, L=1 for matching and output resistance} 1530 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=MN2 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l17 lab=nbias}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l18 lab=vcn}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l19 lab=nref}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l20 lab=vss}
T {cascode unit, gives MN1 the Vds of the sinks} 2030 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 500 0 0 {name=MN3 L=1.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 470 0 1 {name=l21 lab=vcn}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l22 lab=vcn}
C {devices/lab_pin.sym} 2520 530 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2520 500 0 1 {name=l24 lab=vss}
T {W/L 1/7.5 of the unit, sinks sit near 0.2 V} 2530 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN4 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l25 lab=pn1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l26 lab=nbias}
C {devices/lab_pin.sym} 20 830 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l28 lab=vss}
T {unit, pulls 10 uA from the PMOS reference} 30 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MN5 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 1 {name=l29 lab=pbias}
C {devices/lab_pin.sym} 480 800 0 0 {name=l30 lab=vcn}
C {devices/lab_pin.sym} 520 830 0 1 {name=l31 lab=pn1}
C {devices/lab_pin.sym} 520 800 0 1 {name=l32 lab=vss}
T {cascode unit} 530 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MN6 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l33 lab=pn2}
C {devices/lab_pin.sym} 980 800 0 0 {name=l34 lab=nbias}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l36 lab=vss}
T {unit, pulls 10 uA from the PMOS cascode bias} 1030 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MN7 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l37 lab=vcp}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l38 lab=vcn}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l39 lab=pn2}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l40 lab=vss}
T {cascode unit} 1530 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MP3 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l41 lab=pref}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l42 lab=pbias}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l44 lab=vdd}
T {PMOS unit, reference of the down source} 2030 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 800 0 0 {name=MP4 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 830 0 1 {name=l45 lab=pbias}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l46 lab=vcp}
C {devices/lab_pin.sym} 2520 770 0 1 {name=l47 lab=pref}
C {devices/lab_pin.sym} 2520 800 0 1 {name=l48 lab=vdd}
T {cascode unit, gives MP3 the Vds of the sources} 2530 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MP5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l49 lab=vcp}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l50 lab=vcp}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l52 lab=vdd}
T {W/L 1/5 of the unit, sources sit near 0.2 V below vdd} 30 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 1100 0 0 {name=MP6 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1130 0 1 {name=l53 lab=pbias}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l54 lab=vcn}
C {devices/lab_pin.sym} 520 1070 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 520 1100 0 1 {name=l56 lab=vdd}
T {weak hvt pull-up, off in operation, parks pbias at vdd when iref is absent} 530 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=MN10 L=1 W=5 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l57 lab=nsrc}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l58 lab=nbias}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l60 lab=vss}
T {ten units, 100 uA up sink} 1030 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=MN11 L=0.5 W=5 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l61 lab=tn}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l62 lab=vcng}
C {devices/lab_pin.sym} 1520 1130 0 1 {name=l63 lab=nsrc}
C {devices/lab_pin.sym} 1520 1100 0 1 {name=l64 lab=vss}
T {ten cascode units, gate cut by the enable} 1530 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1100 0 0 {name=MN12 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1070 0 1 {name=l65 lab=pump}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l66 lab=up}
C {devices/lab_pin.sym} 2020 1130 0 1 {name=l67 lab=tn}
C {devices/lab_pin.sym} 2020 1100 0 1 {name=l68 lab=vss}
T {8 um keeps the drop small at the low window edge} 2030 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1100 0 0 {name=MN13 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1070 0 1 {name=l69 lab=dump}
C {devices/lab_pin.sym} 2480 1100 0 0 {name=l70 lab=upb}
C {devices/lab_pin.sym} 2520 1130 0 1 {name=l71 lab=tn}
C {devices/lab_pin.sym} 2520 1100 0 1 {name=l72 lab=vss}
T {same as MN12, equal load on up and upb} 2530 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MP10 L=1 W=20 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l73 lab=psrc}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l74 lab=pbias}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l76 lab=vdd}
T {ten units, 100 uA down source} 30 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1400 0 0 {name=MP11 L=0.5 W=20 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1430 0 1 {name=l77 lab=tp}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l78 lab=vcpg}
C {devices/lab_pin.sym} 520 1370 0 1 {name=l79 lab=psrc}
C {devices/lab_pin.sym} 520 1400 0 1 {name=l80 lab=vdd}
T {ten cascode units, gate cut by the enable} 530 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1400 0 0 {name=MP12 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1430 0 1 {name=l81 lab=pump}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l82 lab=dnb}
C {devices/lab_pin.sym} 1020 1370 0 1 {name=l83 lab=tp}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l84 lab=vdd}
T {8 um, same gate load as the up switches} 1030 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1400 0 0 {name=MP13 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1430 0 1 {name=l85 lab=dump}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l86 lab=dn}
C {devices/lab_pin.sym} 1520 1370 0 1 {name=l87 lab=tp}
C {devices/lab_pin.sym} 1520 1400 0 1 {name=l88 lab=vdd}
T {same as MP12} 1530 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=MN20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1370 0 1 {name=l89 lab=vcng}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l90 lab=en}
C {devices/lab_pin.sym} 2020 1430 0 1 {name=l91 lab=vcn}
C {devices/lab_pin.sym} 2020 1400 0 1 {name=l92 lab=vss}
T {minimum, passes vcn, carries no DC current} 2030 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1400 0 0 {name=MP20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1430 0 1 {name=l93 lab=vcng}
C {devices/lab_pin.sym} 2480 1400 0 0 {name=l94 lab=enb}
C {devices/lab_pin.sym} 2520 1370 0 1 {name=l95 lab=vcn}
C {devices/lab_pin.sym} 2520 1400 0 1 {name=l96 lab=vdd}
T {minimum, other half of the gate} 2530 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=MN21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l97 lab=vcng}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l98 lab=enb}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l100 lab=vss}
T {minimum, cuts the up cascode} 30 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1700 0 0 {name=MN22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1670 0 1 {name=l101 lab=vcpg}
C {devices/lab_pin.sym} 480 1700 0 0 {name=l102 lab=en}
C {devices/lab_pin.sym} 520 1730 0 1 {name=l103 lab=vcp}
C {devices/lab_pin.sym} 520 1700 0 1 {name=l104 lab=vss}
T {minimum, passes vcp, carries no DC current} 530 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1700 0 0 {name=MP22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1730 0 1 {name=l105 lab=vcpg}
C {devices/lab_pin.sym} 980 1700 0 0 {name=l106 lab=enb}
C {devices/lab_pin.sym} 1020 1670 0 1 {name=l107 lab=vcp}
C {devices/lab_pin.sym} 1020 1700 0 1 {name=l108 lab=vdd}
T {minimum, other half of the gate} 1030 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1700 0 0 {name=MP21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1730 0 1 {name=l109 lab=vcpg}
C {devices/lab_pin.sym} 1480 1700 0 0 {name=l110 lab=en}
C {devices/lab_pin.sym} 1520 1670 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1520 1700 0 1 {name=l112 lab=vdd}
T {minimum, cuts the down cascode} 1530 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1700 0 0 {name=C2 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1670 0 0 {name=l113 lab=vcng}
C {devices/lab_pin.sym} 2000 1730 0 0 {name=l114 lab=vss}
T {0.8 pF keeps the cascode gate still when tn swings} 2030 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1700 0 0 {name=C3 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1670 0 0 {name=l115 lab=vcpg}
C {devices/lab_pin.sym} 2500 1730 0 0 {name=l116 lab=vdd}
T {0.8 pF, same for the down cascode} 2530 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=C4 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l117 lab=nbias}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l118 lab=vss}
T {0.8 pF steadies the sink gates} 30 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2000 0 0 {name=C5 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1970 0 0 {name=l119 lab=pbias}
C {devices/lab_pin.sym} 500 2030 0 0 {name=l120 lab=vdd}
T {0.8 pF steadies the source gates} 530 2080 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1000 2000 0 0 {name=xl1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 1980 0 0 {name=l121 lab=hold0}
C {devices/lab_pin.sym} 940 2020 0 0 {name=l122 lab=hold1}
C {devices/lab_pin.sym} 1060 2000 0 1 {name=l123 lab=run}
T {minimum size, static control} 1030 2080 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 1500 2000 0 0 {name=xl2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1440 1980 0 0 {name=l124 lab=run}
C {devices/lab_pin.sym} 1440 2020 0 0 {name=l125 lab=pump_en}
C {devices/lab_pin.sym} 1560 2000 0 1 {name=l126 lab=en}
T {minimum size, static control} 1530 2080 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2000 2000 0 0 {name=xl3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1960 2000 0 0 {name=l127 lab=en}
C {devices/lab_pin.sym} 2040 2000 0 1 {name=l128 lab=enb}
T {minimum size, static control} 2030 2080 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2500 2000 0 0 {name=xl4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2460 2000 0 0 {name=l129 lab=run}
C {devices/lab_pin.sym} 2540 2000 0 1 {name=l130 lab=hold}
T {minimum size, static control} 2530 2080 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 2300 0 0 {name=xl5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 2300 0 0 {name=l131 lab=hold0}
C {devices/lab_pin.sym} 40 2300 0 1 {name=l132 lab=hold0b}
T {minimum size, static control} 30 2380 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 500 2300 0 0 {name=xl6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 460 2300 0 0 {name=l133 lab=hold1}
C {devices/lab_pin.sym} 540 2300 0 1 {name=l134 lab=hold1b}
T {minimum size, static control} 530 2380 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 1000 2300 0 0 {name=xl7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 2280 0 0 {name=l135 lab=hold0}
C {devices/lab_pin.sym} 940 2320 0 0 {name=l136 lab=hold1b}
C {devices/lab_pin.sym} 1060 2300 0 1 {name=l137 lab=selc}
T {minimum size, hold 1 selects the centre} 1030 2380 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 1500 2300 0 0 {name=xl8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1440 2280 0 0 {name=l138 lab=hold1}
C {devices/lab_pin.sym} 1440 2320 0 0 {name=l139 lab=hold0b}
C {devices/lab_pin.sym} 1560 2300 0 1 {name=l140 lab=sell}
T {minimum size, hold 2 selects the low edge} 1530 2380 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 2000 2300 0 0 {name=xl9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1940 2280 0 0 {name=l141 lab=hold0}
C {devices/lab_pin.sym} 1940 2320 0 0 {name=l142 lab=hold1}
C {devices/lab_pin.sym} 2060 2300 0 1 {name=l143 lab=selh}
T {minimum size, hold 3 selects the high edge} 2030 2380 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2500 2300 0 0 {name=xl10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2460 2300 0 0 {name=l144 lab=selc}
C {devices/lab_pin.sym} 2540 2300 0 1 {name=l145 lab=selcb}
T {minimum size, static control} 2530 2380 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 2600 0 0 {name=xl11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 2600 0 0 {name=l146 lab=sell}
C {devices/lab_pin.sym} 40 2600 0 1 {name=l147 lab=sellb}
T {minimum size, static control} 30 2680 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 500 2600 0 0 {name=xl12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 460 2600 0 0 {name=l148 lab=selh}
C {devices/lab_pin.sym} 540 2600 0 1 {name=l149 lab=selhb}
T {minimum size, static control} 530 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 2600 0 0 {name=R1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 2570 0 0 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 1000 2630 0 0 {name=l151 lab=v17}
C {devices/lab_pin.sym} 980 2600 0 0 {name=l152 lab=vss}
T {equal units of about 21 kOhm, 4.8 uA through the ladder, taps fixed by unit count} 1030 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 2600 0 0 {name=R2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 2570 0 0 {name=l153 lab=v17}
C {devices/lab_pin.sym} 1500 2630 0 0 {name=l154 lab=v16}
C {devices/lab_pin.sym} 1480 2600 0 0 {name=l155 lab=vss}
T {ladder unit} 1530 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 2600 0 0 {name=R3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 2570 0 0 {name=l156 lab=v16}
C {devices/lab_pin.sym} 2000 2630 0 0 {name=l157 lab=v15}
C {devices/lab_pin.sym} 1980 2600 0 0 {name=l158 lab=vss}
T {ladder unit} 2030 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 2600 0 0 {name=R4 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 2570 0 0 {name=l159 lab=v15}
C {devices/lab_pin.sym} 2500 2630 0 0 {name=l160 lab=v14}
C {devices/lab_pin.sym} 2480 2600 0 0 {name=l161 lab=vss}
T {ladder unit} 2530 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2900 0 0 {name=R5 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2870 0 0 {name=l162 lab=v14}
C {devices/lab_pin.sym} 0 2930 0 0 {name=l163 lab=v13}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l164 lab=vss}
T {ladder unit} 30 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 2900 0 0 {name=R6 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 2870 0 0 {name=l165 lab=v13}
C {devices/lab_pin.sym} 500 2930 0 0 {name=l166 lab=v12}
C {devices/lab_pin.sym} 480 2900 0 0 {name=l167 lab=vss}
T {ladder unit} 530 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 2900 0 0 {name=R7 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 2870 0 0 {name=l168 lab=v12}
C {devices/lab_pin.sym} 1000 2930 0 0 {name=l169 lab=v11}
C {devices/lab_pin.sym} 980 2900 0 0 {name=l170 lab=vss}
T {ladder unit} 1030 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 2900 0 0 {name=R8 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 2870 0 0 {name=l171 lab=v11}
C {devices/lab_pin.sym} 1500 2930 0 0 {name=l172 lab=v10}
C {devices/lab_pin.sym} 1480 2900 0 0 {name=l173 lab=vss}
T {ladder unit} 1530 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 2900 0 0 {name=R9 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 2870 0 0 {name=l174 lab=v10}
C {devices/lab_pin.sym} 2000 2930 0 0 {name=l175 lab=v9}
C {devices/lab_pin.sym} 1980 2900 0 0 {name=l176 lab=vss}
T {ladder unit} 2030 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 2900 0 0 {name=R10 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 2870 0 0 {name=l177 lab=v9}
C {devices/lab_pin.sym} 2500 2930 0 0 {name=l178 lab=v8}
C {devices/lab_pin.sym} 2480 2900 0 0 {name=l179 lab=vss}
T {ladder unit} 2530 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 3200 0 0 {name=R11 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3170 0 0 {name=l180 lab=v8}
C {devices/lab_pin.sym} 0 3230 0 0 {name=l181 lab=v7}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l182 lab=vss}
T {ladder unit} 30 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 3200 0 0 {name=R12 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 3170 0 0 {name=l183 lab=v7}
C {devices/lab_pin.sym} 500 3230 0 0 {name=l184 lab=v6}
C {devices/lab_pin.sym} 480 3200 0 0 {name=l185 lab=vss}
T {ladder unit} 530 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 3200 0 0 {name=R13 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 3170 0 0 {name=l186 lab=v6}
C {devices/lab_pin.sym} 1000 3230 0 0 {name=l187 lab=v5}
C {devices/lab_pin.sym} 980 3200 0 0 {name=l188 lab=vss}
T {ladder unit} 1030 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 3200 0 0 {name=R14 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 3170 0 0 {name=l189 lab=v5}
C {devices/lab_pin.sym} 1500 3230 0 0 {name=l190 lab=v4}
C {devices/lab_pin.sym} 1480 3200 0 0 {name=l191 lab=vss}
T {ladder unit} 1530 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 3200 0 0 {name=R15 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 3170 0 0 {name=l192 lab=v4}
C {devices/lab_pin.sym} 2000 3230 0 0 {name=l193 lab=v3}
C {devices/lab_pin.sym} 1980 3200 0 0 {name=l194 lab=vss}
T {ladder unit} 2030 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 3200 0 0 {name=R16 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 3170 0 0 {name=l195 lab=v3}
C {devices/lab_pin.sym} 2500 3230 0 0 {name=l196 lab=v2}
C {devices/lab_pin.sym} 2480 3200 0 0 {name=l197 lab=vss}
T {ladder unit} 2530 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 3500 0 0 {name=R17 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3470 0 0 {name=l198 lab=v2}
C {devices/lab_pin.sym} 0 3530 0 0 {name=l199 lab=v1}
C {devices/lab_pin.sym} -20 3500 0 0 {name=l200 lab=vss}
T {ladder unit} 30 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 3500 0 0 {name=R18 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 3470 0 0 {name=l201 lab=v1}
C {devices/lab_pin.sym} 500 3530 0 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 480 3500 0 0 {name=l203 lab=vss}
T {ladder unit} 530 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3500 0 0 {name=MN31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3470 0 1 {name=l204 lab=ampin}
C {devices/lab_pin.sym} 980 3500 0 0 {name=l205 lab=run}
C {devices/lab_pin.sym} 1020 3530 0 1 {name=l206 lab=pump}
C {devices/lab_pin.sym} 1020 3500 0 1 {name=l207 lab=vss}
T {minimum, drives a gate only} 1030 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3500 0 0 {name=MP31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 3530 0 1 {name=l208 lab=ampin}
C {devices/lab_pin.sym} 1480 3500 0 0 {name=l209 lab=hold}
C {devices/lab_pin.sym} 1520 3470 0 1 {name=l210 lab=pump}
C {devices/lab_pin.sym} 1520 3500 0 1 {name=l211 lab=vdd}
T {minimum, drives a gate only} 1530 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3500 0 0 {name=MN32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 3470 0 1 {name=l212 lab=ampin}
C {devices/lab_pin.sym} 1980 3500 0 0 {name=l213 lab=selc}
C {devices/lab_pin.sym} 2020 3530 0 1 {name=l214 lab=v9}
C {devices/lab_pin.sym} 2020 3500 0 1 {name=l215 lab=vss}
T {minimum, drives a gate only} 2030 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 3500 0 0 {name=MP32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 3530 0 1 {name=l216 lab=ampin}
C {devices/lab_pin.sym} 2480 3500 0 0 {name=l217 lab=selcb}
C {devices/lab_pin.sym} 2520 3470 0 1 {name=l218 lab=v9}
C {devices/lab_pin.sym} 2520 3500 0 1 {name=l219 lab=vdd}
T {minimum, drives a gate only} 2530 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3800 0 0 {name=MN33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3770 0 1 {name=l220 lab=ampin}
C {devices/lab_pin.sym} -20 3800 0 0 {name=l221 lab=sell}
C {devices/lab_pin.sym} 20 3830 0 1 {name=l222 lab=v4}
C {devices/lab_pin.sym} 20 3800 0 1 {name=l223 lab=vss}
T {minimum, drives a gate only} 30 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 3800 0 0 {name=MP33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 3830 0 1 {name=l224 lab=ampin}
C {devices/lab_pin.sym} 480 3800 0 0 {name=l225 lab=sellb}
C {devices/lab_pin.sym} 520 3770 0 1 {name=l226 lab=v4}
C {devices/lab_pin.sym} 520 3800 0 1 {name=l227 lab=vdd}
T {minimum, drives a gate only} 530 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3800 0 0 {name=MN34 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3770 0 1 {name=l228 lab=ampin}
C {devices/lab_pin.sym} 980 3800 0 0 {name=l229 lab=selh}
C {devices/lab_pin.sym} 1020 3830 0 1 {name=l230 lab=v14}
C {devices/lab_pin.sym} 1020 3800 0 1 {name=l231 lab=vss}
T {minimum, drives a gate only} 1030 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3800 0 0 {name=MP34 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 3830 0 1 {name=l232 lab=ampin}
C {devices/lab_pin.sym} 1480 3800 0 0 {name=l233 lab=selhb}
C {devices/lab_pin.sym} 1520 3770 0 1 {name=l234 lab=v14}
C {devices/lab_pin.sym} 1520 3800 0 1 {name=l235 lab=vdd}
T {minimum, drives a gate only} 1530 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3800 0 0 {name=MN40 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 3770 0 1 {name=l236 lab=pump}
C {devices/lab_pin.sym} 1980 3800 0 0 {name=l237 lab=hold}
C {devices/lab_pin.sym} 2020 3830 0 1 {name=l238 lab=dump}
C {devices/lab_pin.sym} 2020 3800 0 1 {name=l239 lab=vss}
T {16 um, about 500 Ohm with MP40, small drop while the filter charges in hold} 2030 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 3800 0 0 {name=MP40 L=0.15 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 3830 0 1 {name=l240 lab=pump}
C {devices/lab_pin.sym} 2480 3800 0 0 {name=l241 lab=run}
C {devices/lab_pin.sym} 2520 3770 0 1 {name=l242 lab=dump}
C {devices/lab_pin.sym} 2520 3800 0 1 {name=l243 lab=vdd}
T {32 um, twice MN40 for the weaker PMOS} 2530 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4100 0 0 {name=MA1 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4070 0 1 {name=l244 lab=an1}
C {devices/lab_pin.sym} -20 4100 0 0 {name=l245 lab=ampin}
C {devices/lab_pin.sym} 20 4130 0 1 {name=l246 lab=atn}
C {devices/lab_pin.sym} 20 4100 0 1 {name=l247 lab=vss}
T {NMOS pair for the upper window, L=2 for gain} 30 4180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 4100 0 0 {name=MA2 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 4070 0 1 {name=l248 lab=dump}
C {devices/lab_pin.sym} 480 4100 0 0 {name=l249 lab=dump}
C {devices/lab_pin.sym} 520 4130 0 1 {name=l250 lab=atn}
C {devices/lab_pin.sym} 520 4100 0 1 {name=l251 lab=vss}
T {same as MA1} 530 4180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 4100 0 0 {name=MA3 L=2 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 4130 0 1 {name=l252 lab=an1}
C {devices/lab_pin.sym} 980 4100 0 0 {name=l253 lab=an1}
C {devices/lab_pin.sym} 1020 4070 0 1 {name=l254 lab=vdd}
C {devices/lab_pin.sym} 1020 4100 0 1 {name=l255 lab=vdd}
T {lvt load, pfet_01v8 would drop 1.1 V and starve the pair at the high edge} 1030 4180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 4100 0 0 {name=MA4 L=2 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 4130 0 1 {name=l256 lab=dump}
C {devices/lab_pin.sym} 1480 4100 0 0 {name=l257 lab=an1}
C {devices/lab_pin.sym} 1520 4070 0 1 {name=l258 lab=vdd}
C {devices/lab_pin.sym} 1520 4100 0 1 {name=l259 lab=vdd}
T {same as MA3} 1530 4180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 4100 0 0 {name=MA5 L=1 W=5 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 4070 0 1 {name=l260 lab=atn}
C {devices/lab_pin.sym} 1980 4100 0 0 {name=l261 lab=nbias}
C {devices/lab_pin.sym} 2020 4130 0 1 {name=l262 lab=vss}
C {devices/lab_pin.sym} 2020 4100 0 1 {name=l263 lab=vss}
T {twelve units, 120 uA tail, more than Icp} 2030 4180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 4100 0 0 {name=MA6 L=2 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 4130 0 1 {name=l264 lab=ap1}
C {devices/lab_pin.sym} 2480 4100 0 0 {name=l265 lab=ampin}
C {devices/lab_pin.sym} 2520 4070 0 1 {name=l266 lab=atp}
C {devices/lab_pin.sym} 2520 4100 0 1 {name=l267 lab=vdd}
T {lvt pair for the lower window, pfet_01v8 needs 1.1 V of gate drive} 2530 4180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4400 0 0 {name=MA7 L=2 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4430 0 1 {name=l268 lab=dump}
C {devices/lab_pin.sym} -20 4400 0 0 {name=l269 lab=dump}
C {devices/lab_pin.sym} 20 4370 0 1 {name=l270 lab=atp}
C {devices/lab_pin.sym} 20 4400 0 1 {name=l271 lab=vdd}
T {same as MA6} 30 4480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 4400 0 0 {name=MA8 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 4370 0 1 {name=l272 lab=ap1}
C {devices/lab_pin.sym} 480 4400 0 0 {name=l273 lab=ap1}
C {devices/lab_pin.sym} 520 4430 0 1 {name=l274 lab=vss}
C {devices/lab_pin.sym} 520 4400 0 1 {name=l275 lab=vss}
T {wide load stays saturated with dump at 0.4 V} 530 4480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4400 0 0 {name=MA9 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 4370 0 1 {name=l276 lab=dump}
C {devices/lab_pin.sym} 980 4400 0 0 {name=l277 lab=ap1}
C {devices/lab_pin.sym} 1020 4430 0 1 {name=l278 lab=vss}
C {devices/lab_pin.sym} 1020 4400 0 1 {name=l279 lab=vss}
T {same as MA8} 1030 4480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 4400 0 0 {name=MA10 L=1 W=20 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 4430 0 1 {name=l280 lab=atp}
C {devices/lab_pin.sym} 1480 4400 0 0 {name=l281 lab=pbias}
C {devices/lab_pin.sym} 1520 4370 0 1 {name=l282 lab=vdd}
C {devices/lab_pin.sym} 1520 4400 0 1 {name=l283 lab=vdd}
T {twelve units, 120 uA tail, more than Icp} 1530 4480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 4400 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 4370 0 0 {name=l284 lab=dump}
C {devices/lab_pin.sym} 2000 4430 0 0 {name=l285 lab=vss}
T {1.8 pF holds the dump node through the switching} 2030 4480 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 4400 0 0 {name=C10 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 4370 0 0 {name=l286 lab=pump}
C {devices/lab_pin.sym} 2500 4430 0 0 {name=l287 lab=vss}
T {wire-load estimate, 10f} 2530 4480 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 4700 0 0 {name=C11 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 4670 0 0 {name=l288 lab=dump}
C {devices/lab_pin.sym} 0 4730 0 0 {name=l289 lab=vss}
T {wire-load estimate, 5f} 30 4780 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 4700 0 0 {name=C12 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 4670 0 0 {name=l290 lab=tn}
C {devices/lab_pin.sym} 500 4730 0 0 {name=l291 lab=vss}
T {wire-load estimate, 3f} 530 4780 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 4700 0 0 {name=C13 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 4670 0 0 {name=l292 lab=tp}
C {devices/lab_pin.sym} 1000 4730 0 0 {name=l293 lab=vss}
T {wire-load estimate, 3f} 1030 4780 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 4700 0 0 {name=C14 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 4670 0 0 {name=l294 lab=nbias}
C {devices/lab_pin.sym} 1500 4730 0 0 {name=l295 lab=vss}
T {wire-load estimate, 5f} 1530 4780 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 4700 0 0 {name=C15 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 4670 0 0 {name=l296 lab=pbias}
C {devices/lab_pin.sym} 2000 4730 0 0 {name=l297 lab=vss}
T {wire-load estimate, 5f} 2030 4780 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 4700 0 0 {name=C16 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 4670 0 0 {name=l298 lab=vcn}
C {devices/lab_pin.sym} 2500 4730 0 0 {name=l299 lab=vss}
T {wire-load estimate, 3f} 2530 4780 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 5000 0 0 {name=C17 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 4970 0 0 {name=l300 lab=vcp}
C {devices/lab_pin.sym} 0 5030 0 0 {name=l301 lab=vss}
T {wire-load estimate, 3f} 30 5080 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 5000 0 0 {name=C18 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 4970 0 0 {name=l302 lab=ampin}
C {devices/lab_pin.sym} 500 5030 0 0 {name=l303 lab=vss}
T {wire-load estimate, 3f} 530 5080 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 5000 0 0 {name=C19 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 4970 0 0 {name=l304 lab=iref}
C {devices/lab_pin.sym} 1000 5030 0 0 {name=l305 lab=vss}
T {wire-load estimate, 5f} 1030 5080 0 0 0.2 0.2 {}
