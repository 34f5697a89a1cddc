v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=tn}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.15 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l2 lab=tp}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=tn}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {160/0.15, 32 fingers: loop gain above 3 at code 63 at ss, 6.4 mA at tt} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP2 L=0.15 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l6 lab=tn}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l7 lab=tp}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l8 lab=vdd}
T {160/0.15, 32 fingers: loop gain above 3 at code 63 at ss, 6.4 mA at tt} 660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN1 L=0.15 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=tp}
C {devices/lab_pin.sym} 20 230 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l11 lab=tn}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {80/0.15 lvt, 16 fingers: half the PMOS width puts the tank near 0.85 V, lvt for gm at ss} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MN2 L=0.15 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l13 lab=tn}
C {devices/lab_pin.sym} 620 230 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 580 200 0 0 {name=l15 lab=tp}
C {devices/lab_pin.sym} 620 200 0 1 {name=l16 lab=vss}
T {80/0.15 lvt, 16 fingers: half the PMOS width puts the tank near 0.85 V, lvt for gm at ss} 660 140 0 0 0.2 0.2 {}
