v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CROSS-COUPLED PAIRS} 120 -380 0 0 0.4 0.4 {}
T {No tail and no series switch: the core runs from vdd, which is vdd_osc one level up.} 120 -340 0 0 0.2 0.2 {}
T {lvt 100/0.35, 20 fingers of 5 um:
the low threshold keeps overdrive at
ss and -40 C, 0.35 um is its shortest L} -200 -240 0 0 0.2 0.2 {}
T {matches MP1} 500 -240 0 0 0.2 0.2 {}
T {lvt 120/0.15, 24 fingers of 5 um:
most gm per fF at ss and 125 C,
tank common mode near 0.77 V} -200 -40 0 0 0.2 0.2 {}
T {matches MN1} 500 -40 0 0 0.2 0.2 {}
N 180 -170 180 -120 {lab=tp}
N 180 -120 180 -30 {lab=tp}
N 420 -170 420 -80 {lab=tn}
N 420 -80 420 -30 {lab=tn}
N 220 -200 260 -200 {lab=tn}
N 260 -200 260 -80 {lab=tn}
N 260 -80 260 0 {lab=tn}
N 220 0 260 0 {lab=tn}
N 380 -200 340 -200 {lab=tp}
N 340 -200 340 -120 {lab=tp}
N 340 -120 340 0 {lab=tp}
N 380 0 340 0 {lab=tp}
N 180 -120 340 -120 {lab=tp}
N 260 -80 420 -80 {lab=tn}
N 100 -120 180 -120 {lab=tp}
N 420 -80 500 -80 {lab=tn}
N 180 -230 180 -260 {lab=vdd}
N 420 -230 420 -260 {lab=vdd}
N 180 -260 300 -260 {lab=vdd}
N 300 -260 420 -260 {lab=vdd}
N 300 -290 300 -260 {lab=vdd}
N 180 30 180 60 {lab=vss}
N 420 30 420 60 {lab=vss}
N 180 60 300 60 {lab=vss}
N 300 60 420 60 {lab=vss}
N 300 60 300 90 {lab=vss}
N 180 -200 140 -200 {lab=vdd}
N 420 -200 460 -200 {lab=vdd}
N 180 0 140 0 {lab=vss}
N 420 0 460 0 {lab=vss}
C {devices/iopin.sym} 100 -120 0 1 {name=p1 lab=tp}
C {devices/iopin.sym} 500 -80 0 0 {name=p2 lab=tn}
C {devices/iopin.sym} 300 -290 3 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 300 90 1 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 1 {name=MP1 L=0.35 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MP2 L=0.35 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 1 {name=MN1 L=0.15 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN2 L=0.15 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 140 0 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 460 0 0 1 {name=l4 lab=vss}
