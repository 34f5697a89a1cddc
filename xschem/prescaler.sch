v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=mc}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=po}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=a1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=q3}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {FF1 input stack, wide because three pfets are in series} 120 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M2 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=a1}
C {devices/lab_pin.sym} 520 30 0 1 {name=l6 lab=b1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l7 lab=q2}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {FF1 input stack, q2 arrives last so it sits near x1} 620 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M3 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=b1}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l10 lab=x1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l11 lab=ck}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=vdd}
T {FF1 clock pfet, isolates x1 from the stack while ck is high} 1120 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M4 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 lab=x1}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l15 lab=q2}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 lab=vss}
T {FF1 NOR pull-down, one device each input} 1620 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M5 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l17 lab=x1}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l19 lab=q3}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 lab=vss}
T {FF1 NOR pull-down, one device each input} 2120 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=M6 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l22 lab=a2}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l23 lab=q1}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l24 lab=vdd}
T {FF2 input stack, two pfets in series} 2620 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M7 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 lab=a2}
C {devices/lab_pin.sym} 20 330 0 1 {name=l26 lab=x2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l27 lab=ck}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 lab=vdd}
T {FF2 clock pfet, isolates x2 while ck is high} 120 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=M8 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l29 lab=x2}
C {devices/lab_pin.sym} 520 330 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 480 300 0 0 {name=l31 lab=q1}
C {devices/lab_pin.sym} 520 300 0 1 {name=l32 lab=vss}
T {FF2 input pull-down} 620 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M9 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l34 lab=a3}
C {devices/lab_pin.sym} 980 300 0 0 {name=l35 lab=mcb}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l36 lab=vdd}
T {FF3 input stack, three pfets in series} 1120 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M10 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l37 lab=a3}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l38 lab=b3}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l39 lab=q2b}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l40 lab=vdd}
T {FF3 input stack, same width as the clock pfet} 1620 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M11 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l41 lab=b3}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l42 lab=x3}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l43 lab=ck}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l44 lab=vdd}
T {FF3 clock pfet, isolates x3 while ck is high} 2120 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 300 0 0 {name=M12 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 270 0 1 {name=l45 lab=x3}
C {devices/lab_pin.sym} 2520 330 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l47 lab=q2b}
C {devices/lab_pin.sym} 2520 300 0 1 {name=l48 lab=vss}
T {FF3 NOR pull-down, one device each input} 2620 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M13 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=x3}
C {devices/lab_pin.sym} 20 630 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l51 lab=mcb}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {FF3 NOR pull-down, one device each input} 120 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=M14 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 520 630 0 1 {name=l54 lab=y1}
C {devices/lab_pin.sym} 480 600 0 0 {name=l55 lab=ck}
C {devices/lab_pin.sym} 520 600 0 1 {name=l56 lab=vdd}
T {FF1 precharge, restores y within the low half-cycle} 620 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=M15 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l57 lab=y1}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l58 lab=c1}
C {devices/lab_pin.sym} 980 600 0 0 {name=l59 lab=x1}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l60 lab=vss}
T {FF1 evaluate, discharges y early in the high half-cycle} 1120 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 600 0 0 {name=M16 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l61 lab=c1}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l63 lab=ck}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l64 lab=vss}
T {FF1 evaluate clock, same width as the data device} 1620 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M17 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l66 lab=q1}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l67 lab=y1}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l68 lab=vdd}
T {FF1 output pull-up} 2120 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 600 0 0 {name=M18 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l69 lab=q1}
C {devices/lab_pin.sym} 2520 630 0 1 {name=l70 lab=d1}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l71 lab=ck}
C {devices/lab_pin.sym} 2520 600 0 1 {name=l72 lab=vss}
T {FF1 output pull-down clock} 2620 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=M19 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l73 lab=d1}
C {devices/lab_pin.sym} 20 930 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} -20 900 0 0 {name=l75 lab=y1}
C {devices/lab_pin.sym} 20 900 0 1 {name=l76 lab=vss}
T {FF1 output pull-down data} 120 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 900 0 0 {name=M20 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 520 930 0 1 {name=l78 lab=y2}
C {devices/lab_pin.sym} 480 900 0 0 {name=l79 lab=ck}
C {devices/lab_pin.sym} 520 900 0 1 {name=l80 lab=vdd}
T {FF2 precharge, restores y within the low half-cycle} 620 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 900 0 0 {name=M21 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l81 lab=y2}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l82 lab=c2}
C {devices/lab_pin.sym} 980 900 0 0 {name=l83 lab=x2}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l84 lab=vss}
T {FF2 evaluate, discharges y early in the high half-cycle} 1120 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 900 0 0 {name=M22 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l85 lab=c2}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l87 lab=ck}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l88 lab=vss}
T {FF2 evaluate clock, same width as the data device} 1620 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=M23 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l90 lab=q2b}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l91 lab=y2}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l92 lab=vdd}
T {FF2 output pull-up} 2120 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 900 0 0 {name=M24 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 870 0 1 {name=l93 lab=q2b}
C {devices/lab_pin.sym} 2520 930 0 1 {name=l94 lab=d2}
C {devices/lab_pin.sym} 2480 900 0 0 {name=l95 lab=ck}
C {devices/lab_pin.sym} 2520 900 0 1 {name=l96 lab=vss}
T {FF2 output pull-down clock} 2620 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M25 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l97 lab=d2}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l99 lab=y2}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l100 lab=vss}
T {FF2 output pull-down data} 120 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=M26 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l102 lab=y3}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l103 lab=ck}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l104 lab=vdd}
T {FF3 precharge, restores y within the low half-cycle} 620 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1200 0 0 {name=M27 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l105 lab=y3}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l106 lab=c3}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l107 lab=x3}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l108 lab=vss}
T {FF3 evaluate, discharges y early in the high half-cycle} 1120 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1200 0 0 {name=M28 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l109 lab=c3}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l111 lab=ck}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l112 lab=vss}
T {FF3 evaluate clock, same width as the data device} 1620 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=M29 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l114 lab=q3}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l115 lab=y3}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l116 lab=vdd}
T {FF3 output pull-up} 2120 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1200 0 0 {name=M30 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 1170 0 1 {name=l117 lab=q3}
C {devices/lab_pin.sym} 2520 1230 0 1 {name=l118 lab=d3}
C {devices/lab_pin.sym} 2480 1200 0 0 {name=l119 lab=ck}
C {devices/lab_pin.sym} 2520 1200 0 1 {name=l120 lab=vss}
T {FF3 output pull-down clock} 2620 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=M31 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l121 lab=d3}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l123 lab=y3}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l124 lab=vss}
T {FF3 output pull-down data} 120 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1500 0 0 {name=M32 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1470 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 520 1530 0 1 {name=l126 lab=q2}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l127 lab=q2b}
C {devices/lab_pin.sym} 520 1500 0 1 {name=l128 lab=vdd}
T {q2 inverter, drives FF1 only} 620 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1500 0 0 {name=M33 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l129 lab=q2}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l131 lab=q2b}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l132 lab=vss}
T {q2 inverter, its falling edge starts the critical FF1 pull-up} 1120 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l134 lab=q1b}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l135 lab=q1}
C {devices/lab_pin.sym} 1520 1500 0 1 {name=l136 lab=vdd}
T {output pre-driver, small to spare q1} 1620 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l137 lab=q1b}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l139 lab=q1}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l140 lab=vss}
T {output pre-driver, small to spare q1} 2120 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1500 0 0 {name=M36 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1470 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 2520 1530 0 1 {name=l142 lab=po}
C {devices/lab_pin.sym} 2480 1500 0 0 {name=l143 lab=q1b}
C {devices/lab_pin.sym} 2520 1500 0 1 {name=l144 lab=vdd}
T {output driver for the counters' clock load} 2620 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M37 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l145 lab=po}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l147 lab=q1b}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l148 lab=vss}
T {output driver for the counters' clock load} 120 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1800 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1770 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 520 1830 0 1 {name=l150 lab=mcb}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l151 lab=mc}
C {devices/lab_pin.sym} 520 1800 0 1 {name=l152 lab=vdd}
T {mc inverter, slow path, small} 620 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1770 0 1 {name=l153 lab=mcb}
C {devices/lab_pin.sym} 1020 1830 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l155 lab=mc}
C {devices/lab_pin.sym} 1020 1800 0 1 {name=l156 lab=vss}
T {mc inverter, slow path, small} 1120 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1800 0 0 {name=C1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1770 0 1 {name=l157 lab=q2}
C {devices/lab_pin.sym} 1500 1830 0 1 {name=l158 lab=vss}
T {wire-load estimate, q2 to FF1} 1620 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1800 0 0 {name=C2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 1770 0 1 {name=l159 lab=q2b}
C {devices/lab_pin.sym} 2000 1830 0 1 {name=l160 lab=vss}
T {wire-load estimate, q2b to FF3 and the q2 inverter} 2120 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1800 0 0 {name=C3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 1770 0 1 {name=l161 lab=po}
C {devices/lab_pin.sym} 2500 1830 0 1 {name=l162 lab=vss}
T {wire-load estimate, inside the cell only} 2620 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2100 0 0 {name=C7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2070 0 1 {name=l163 lab=q1b}
C {devices/lab_pin.sym} 0 2130 0 1 {name=l164 lab=vss}
T {wire-load estimate, pre-driver to driver} 120 2080 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 2100 0 0 {name=C4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 2070 0 1 {name=l165 lab=q1}
C {devices/lab_pin.sym} 500 2130 0 1 {name=l166 lab=vss}
T {wire-load estimate, q1 to FF2 and the pre-driver} 620 2080 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 2100 0 0 {name=C5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 2070 0 1 {name=l167 lab=q3}
C {devices/lab_pin.sym} 1000 2130 0 1 {name=l168 lab=vss}
T {wire-load estimate, q3 to FF1} 1120 2080 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2100 0 0 {name=C6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 2070 0 1 {name=l169 lab=ck}
C {devices/lab_pin.sym} 1500 2130 0 1 {name=l170 lab=vss}
T {wire-load estimate, clock spine over three flip-flops} 1620 2080 0 0 0.2 0.2 {}
