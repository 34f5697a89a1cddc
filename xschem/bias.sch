v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=pd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=iref_pump}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=iref_cml}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MB1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l1 lab=bn}
C {devices/lab_pin.sym} -20 500 0 0 {name=l2 lab=bn}
C {devices/lab_pin.sym} 20 530 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l4 lab=vss}
T {constant-gm diode at 10 uA, L=2 for output resistance} 30 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MB2 L=2 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 1 {name=l5 lab=bp}
C {devices/lab_pin.sym} 480 500 0 0 {name=l6 lab=bn}
C {devices/lab_pin.sym} 520 530 0 1 {name=l7 lab=rs}
C {devices/lab_pin.sym} 520 500 0 1 {name=l8 lab=vss}
T {four times MB1, so gm of MB1 is 1/R} 530 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MB3 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l9 lab=bn}
C {devices/lab_pin.sym} 980 500 0 0 {name=l10 lab=bp}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l12 lab=vdd}
T {wide, L=2, mirror at 10 uA} 1030 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MB4 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l13 lab=bp}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l14 lab=bp}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l16 lab=vdd}
T {same as MB3} 1530 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 500 0 0 {name=R1 L=17 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 470 0 0 {name=l17 lab=rs}
C {devices/lab_pin.sym} 2000 530 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l19 lab=vss}
T {about 8.5 kOhm sets 10 uA at tt} 2030 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 500 0 0 {name=MB5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 470 0 1 {name=l20 lab=iref_pump}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l21 lab=bn}
C {devices/lab_pin.sym} 2520 530 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2520 500 0 1 {name=l23 lab=vss}
T {copy of MB1, 10 uA to the pump} 2530 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MB6 L=2 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l24 lab=iref_cml}
C {devices/lab_pin.sym} -20 800 0 0 {name=l25 lab=bn}
C {devices/lab_pin.sym} 20 830 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l27 lab=vss}
T {five copies of MB1, 50 uA to the output buffer} 30 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=MS1 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 830 0 1 {name=l28 lab=sx}
C {devices/lab_pin.sym} 480 800 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 520 770 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 520 800 0 1 {name=l31 lab=vdd}
T {long pull-up, under 1 uA (L=20 has no valid model at ss)} 530 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l32 lab=sx}
C {devices/lab_pin.sym} 980 800 0 0 {name=l33 lab=bn}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l35 lab=vss}
T {overpowers MS1 once bn is up} 1030 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MS3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l36 lab=bp}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l37 lab=sx}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l38 lab=bn}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l39 lab=vss}
T {injects start-up current while the loop is dead} 1530 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l40 lab=sx}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l41 lab=pd}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l43 lab=vss}
T {minimum, power-down holds start-up off} 2030 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 800 0 0 {name=MS5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 770 0 1 {name=l44 lab=bn}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l45 lab=pd}
C {devices/lab_pin.sym} 2520 830 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2520 800 0 1 {name=l47 lab=vss}
T {minimum, power-down pulls bn low} 2530 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MS6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l48 lab=bp}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l49 lab=pdb}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l51 lab=vdd}
T {minimum, power-down pulls bp high} 30 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1100 0 0 {name=MS7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1070 0 1 {name=l52 lab=pdb}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l53 lab=pd}
C {devices/lab_pin.sym} 520 1130 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 520 1100 0 1 {name=l55 lab=vss}
T {minimum, pd inverter} 530 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1100 0 0 {name=MS8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l56 lab=pdb}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l57 lab=pd}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l59 lab=vdd}
T {twice MS7 for the weaker PMOS} 1030 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1100 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1070 0 0 {name=l60 lab=bn}
C {devices/lab_pin.sym} 1500 1130 0 0 {name=l61 lab=vss}
T {wire-load estimate, 5f} 1530 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1100 0 0 {name=C2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 1070 0 0 {name=l62 lab=bp}
C {devices/lab_pin.sym} 2000 1130 0 0 {name=l63 lab=vss}
T {wire-load estimate, 3f} 2030 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1100 0 0 {name=C3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 1070 0 0 {name=l64 lab=rs}
C {devices/lab_pin.sym} 2500 1130 0 0 {name=l65 lab=vss}
T {wire-load estimate, 2f} 2530 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1400 0 0 {name=C4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l66 lab=sx}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l67 lab=vss}
T {wire-load estimate, 1f} 30 1480 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 1400 0 0 {name=C5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 1370 0 0 {name=l68 lab=pdb}
C {devices/lab_pin.sym} 500 1430 0 0 {name=l69 lab=vss}
T {wire-load estimate, 1f} 530 1480 0 0 0.2 0.2 {}
