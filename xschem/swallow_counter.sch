v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=po}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=load}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=s0}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=s1}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=mc}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_stdcells/dfxtp_1.sym} 0 0 0 0 {name=x0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 -10 0 0 {name=l1 lab=po}
C {devices/lab_pin.sym} -90 10 0 0 {name=l2 lab=d0}
C {devices/lab_pin.sym} 90 -10 0 1 {name=l3 lab=c0}
T {smallest size, count bit 0} 120 60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 500 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 410 -10 0 0 {name=l4 lab=po}
C {devices/lab_pin.sym} 410 10 0 0 {name=l5 lab=d1}
C {devices/lab_pin.sym} 590 -10 0 1 {name=l6 lab=c1}
T {smallest size, count bit 1} 620 60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1000 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 910 -10 0 0 {name=l7 lab=po}
C {devices/lab_pin.sym} 910 10 0 0 {name=l8 lab=dmc}
C {devices/lab_pin.sym} 1090 -10 0 1 {name=l9 lab=mc}
T {smallest size, mc straight from a register keeps the mode-control loop short} 1120 60 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 1500 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1440 -20 0 0 {name=l10 lab=c0}
C {devices/lab_pin.sym} 1440 20 0 0 {name=l11 lab=c1}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l12 lab=dec0}
T {smallest size, 3 to 2 and 2 to 1, stops at 0} 1620 60 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 2000 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1940 -20 0 0 {name=l13 lab=c1}
C {devices/lab_pin.sym} 1940 20 0 0 {name=l14 lab=c0}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l15 lab=dec1}
T {smallest size, one mux input} 2120 60 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 2500 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2440 -20 0 0 {name=l16 lab=s0}
C {devices/lab_pin.sym} 2440 20 0 0 {name=l17 lab=s1}
C {devices/lab_pin.sym} 2560 0 0 1 {name=l18 lab=swallow}
T {smallest size, S above 0 makes the first cycle divide by 5} 2620 60 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 0 300 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 280 0 0 {name=l19 lab=dec0}
C {devices/lab_pin.sym} -40 320 0 0 {name=l20 lab=s0}
C {devices/lab_pin.sym} -40 360 0 0 {name=l21 lab=load}
C {devices/lab_pin.sym} 40 300 0 1 {name=l22 lab=d0}
T {smallest size, one flip-flop input} 120 360 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 500 300 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 460 280 0 0 {name=l23 lab=dec1}
C {devices/lab_pin.sym} 460 320 0 0 {name=l24 lab=s1}
C {devices/lab_pin.sym} 460 360 0 0 {name=l25 lab=load}
C {devices/lab_pin.sym} 540 300 0 1 {name=l26 lab=d1}
T {smallest size, one flip-flop input} 620 360 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 1000 300 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 960 280 0 0 {name=l27 lab=c1}
C {devices/lab_pin.sym} 960 320 0 0 {name=l28 lab=swallow}
C {devices/lab_pin.sym} 960 360 0 0 {name=l29 lab=load}
C {devices/lab_pin.sym} 1040 300 0 1 {name=l30 lab=dmc}
T {mc stays high while the count is 2 or more} 1120 360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 300 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l31 lab=mc}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l32 lab=vss}
T {wire-load estimate, inside the cell only} 1620 280 0 0 0.2 0.2 {}
