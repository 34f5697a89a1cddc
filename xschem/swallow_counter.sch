v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SWALLOW COUNTER, loads S with load, counts down to 0, mc high while 2 or more} -100 -260 0 0 0.4 0.4 {}
T {DECREMENT} 60 -120 0 0 0.3 0.3 {}
T {LOAD SELECT} 340 -120 0 0 0.3 0.3 {}
T {COUNT REGISTER} 540 -120 0 0 0.3 0.3 {}
T {smallest size, 3 to 2 and 2 to 1,
stops at 0} 110 50 0 0 0.2 0.2 {}
T {smallest size, 3 to 2, else 0} 110 250 0 0 0.2 0.2 {}
T {static, S is held
for the whole count} 240 -60 0 0 0.2 0.2 {}
T {static, S above 0 makes
the first cycle divide by 5} 190 500 0 0 0.2 0.2 {}
T {smallest size, one select,
inverting so a single stage} 370 110 0 0 0.2 0.2 {}
T {smallest size, count bit 0,
Q_N feeds its own decrement} 530 50 0 0 0.2 0.2 {}
T {smallest size, count bit 1,
Q_N is the next mc} 530 250 0 0 0.2 0.2 {}
T {MODE-CONTROL REGISTER, TSPC} 540 320 0 0 0.3 0.3 {}
T {OUTPUT INVERTER} 1540 320 0 0 0.3 0.3 {}
T {input pfet, dmc settles
a po period ahead, so small} 620 375 0 0 0.18 0.18 {}
T {clock pfet, same width
as the input pfet} 620 455 0 0 0.18 0.18 {}
T {input pull-down,
drives one gate} 620 585 0 0 0.18 0.18 {}
T {precharge, smallest,
half a po period to restore ym} 960 375 0 0 0.18 0.18 {}
T {evaluate, 2.4 for speed at ss,
wider than the output stack
so ym falls before mcb can dip} 960 505 0 0 0.18 0.18 {}
T {evaluate clock, same
width as the data device} 960 615 0 0 0.18 0.18 {}
T {output pull-up, 2.0 so mcb
rises soon after ym falls,
starts the fall of mc} 1300 375 0 0 0.18 0.18 {}
T {output pull-down clock, 1.1} 1300 515 0 0 0.18 0.18 {}
T {output pull-down data, same width,
wider deepens the mcb dip} 1300 615 0 0 0.18 0.18 {}
T {wire-load estimate,
inside the cell only} 1400 540 0 0 0.18 0.18 {}
T {mcb is dynamic while po
is low, so a static stage
drives the prescaler and wire} 1640 375 0 0 0.18 0.18 {}
T {half the pfet width} 1640 525 0 0 0.18 0.18 {}
T {wire-load estimate,
inside the cell only} 1740 540 0 0 0.18 0.18 {}
N 320 40 360 40 {lab=s0n}
N 320 240 360 240 {lab=s1n}
N 340 440 360 440 {lab=swallow_n}
N 260 0 360 0 {lab=dec0n}
N 260 200 360 200 {lab=dec1n}
N 440 20 510 20 {lab=d0}
N 440 220 510 220 {lab=d1}
N 440 420 510 420 {lab=dmc}
N 480 0 510 0 {lab=po}
N 480 200 510 200 {lab=po}
N 480 0 480 200 {lab=po}
N 480 200 480 560 {lab=po}
N -100 560 480 560 {lab=po}
N 330 80 360 80 {lab=load}
N 330 280 360 280 {lab=load}
N 330 480 360 480 {lab=load}
N 330 80 330 280 {lab=load}
N 330 280 330 480 {lab=load}
N 330 480 330 600 {lab=load}
N -100 600 330 600 {lab=load}
N 510 400 510 420 {lab=dmc}
N 510 420 510 600 {lab=dmc}
N 510 400 540 400 {lab=dmc}
N 510 600 540 600 {lab=dmc}
N 580 430 580 450 {lab=am}
N 580 510 580 540 {lab=xm}
N 580 540 580 570 {lab=xm}
N 580 540 880 540 {lab=xm}
N 920 430 920 470 {lab=ym}
N 920 470 920 510 {lab=ym}
N 920 470 1160 470 {lab=ym}
N 1160 400 1160 470 {lab=ym}
N 1160 470 1160 630 {lab=ym}
N 1160 400 1220 400 {lab=ym}
N 1160 630 1220 630 {lab=ym}
N 920 570 920 600 {lab=cm}
N 1260 430 1260 470 {lab=mcb}
N 1260 470 1260 510 {lab=mcb}
N 1260 470 1380 470 {lab=mcb}
N 1380 470 1540 470 {lab=mcb}
N 1540 400 1540 470 {lab=mcb}
N 1540 470 1540 540 {lab=mcb}
N 1540 400 1560 400 {lab=mcb}
N 1540 540 1560 540 {lab=mcb}
N 1260 570 1260 600 {lab=dm}
N 1600 430 1600 470 {lab=mc}
N 1600 470 1600 510 {lab=mc}
N 1600 470 1720 470 {lab=mc}
N 1720 470 1840 470 {lab=mc}
C {devices/ipin.sym} -100 560 0 0 {name=p1 lab=po}
C {devices/ipin.sym} -100 600 0 0 {name=p2 lab=load}
C {devices/ipin.sym} -100 640 0 0 {name=p3 lab=s0}
C {devices/ipin.sym} -100 680 0 0 {name=p4 lab=s1}
C {devices/opin.sym} 1840 470 0 0 {name=p5 lab=mc}
C {devices/iopin.sym} -80 720 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -80 750 0 1 {name=p7 lab=vss}
C {sky130_stdcells/nand2_1.sym} 200 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 140 -20 0 0 {name=l1 lab=c1}
C {devices/lab_pin.sym} 140 20 0 0 {name=l2 lab=c0n}
C {sky130_stdcells/nand2_1.sym} 200 200 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 140 180 0 0 {name=l3 lab=c1}
C {devices/lab_pin.sym} 140 220 0 0 {name=l4 lab=c0}
C {sky130_stdcells/inv_1.sym} 280 40 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 40 0 0 {name=l5 lab=s0}
C {sky130_stdcells/inv_1.sym} 280 240 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 240 0 0 {name=l6 lab=s1}
C {sky130_stdcells/nor2_1.sym} 280 440 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 220 420 0 0 {name=l7 lab=s0}
C {devices/lab_pin.sym} 220 460 0 0 {name=l8 lab=s1}
C {devices/lab_pin.sym} 360 400 0 0 {name=l9 lab=c1n}
C {sky130_stdcells/mux2i_1.sym} 400 20 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/mux2i_1.sym} 400 220 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/mux2i_1.sym} 400 420 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dfxbp_1.sym} 600 10 0 0 {name=x0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 690 0 0 1 {name=l10 lab=c0}
C {devices/lab_pin.sym} 690 20 0 1 {name=l11 lab=c0n}
C {sky130_stdcells/dfxbp_1.sym} 600 210 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 690 200 0 1 {name=l12 lab=c1}
C {devices/lab_pin.sym} 690 220 0 1 {name=l13 lab=c1n}
C {sky130_fd_pr/pfet_01v8.sym} 560 400 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 370 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 580 400 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 480 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 480 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 540 480 0 0 {name=l26 lab=po}
C {sky130_fd_pr/nfet_01v8.sym} 560 600 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 600 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 580 630 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 920 400 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 880 400 0 0 {name=l31 lab=po}
C {sky130_fd_pr/nfet_01v8.sym} 900 540 0 0 {name=M5 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 540 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 630 0 0 {name=M6 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 920 660 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 880 630 0 0 {name=l35 lab=po}
C {sky130_fd_pr/pfet_01v8.sym} 1240 400 0 0 {name=M7 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l37 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 540 0 0 {name=M8 L=0.15 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 540 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1220 540 0 0 {name=l39 lab=po}
C {sky130_fd_pr/nfet_01v8.sym} 1240 630 0 0 {name=M9 L=0.15 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1260 660 0 1 {name=l41 lab=vss}
C {devices/capa.sym} 1380 500 0 0 {name=C2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1380 530 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1580 400 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 370 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1600 400 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1580 540 0 0 {name=M11 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 540 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1600 570 0 1 {name=l46 lab=vss}
C {devices/capa.sym} 1720 500 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l14 lab=vss}
C {devices/lab_wire.sym} 700 540 0 0 {name=l47 lab=xm}
C {devices/lab_wire.sym} 1040 470 0 0 {name=l48 lab=ym}
C {devices/lab_wire.sym} 1460 470 0 0 {name=l49 lab=mcb}
C {devices/lab_wire.sym} 580 440 3 0 {name=l50 lab=am}
C {devices/lab_wire.sym} 920 590 3 0 {name=l51 lab=cm}
C {devices/lab_wire.sym} 1260 590 3 0 {name=l52 lab=dm}
C {devices/lab_wire.sym} 310 0 0 0 {name=l15 lab=dec0n}
C {devices/lab_wire.sym} 310 200 0 0 {name=l16 lab=dec1n}
C {devices/lab_wire.sym} 460 20 0 0 {name=l17 lab=d0}
C {devices/lab_wire.sym} 460 220 0 0 {name=l18 lab=d1}
C {devices/lab_wire.sym} 460 420 0 0 {name=l19 lab=dmc}
C {devices/lab_wire.sym} 350 40 0 0 {name=l20 lab=s0n}
C {devices/lab_wire.sym} 350 240 0 0 {name=l21 lab=s1n}
C {devices/lab_wire.sym} 350 440 0 0 {name=l22 lab=swallow_n}
