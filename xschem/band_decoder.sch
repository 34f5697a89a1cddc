v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=b3}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=b4}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=b5}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=t1}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=t2}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=t3}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=t4}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=t5}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=t6}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=t7}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {sky130_stdcells/or3_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 -40 0 0 {name=l1 lab=b3}
C {devices/lab_pin.sym} -60 0 0 0 {name=l2 lab=b4}
C {devices/lab_pin.sym} -60 40 0 0 {name=l3 lab=b5}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 lab=t1}
T {t1: code >= 8, static lines, minimum drive} -40 -90 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 0 200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 180 0 0 {name=l5 lab=b4}
C {devices/lab_pin.sym} -60 220 0 0 {name=l6 lab=b5}
C {devices/lab_pin.sym} 60 200 0 1 {name=l7 lab=t2}
T {t2: code >= 16, static lines, minimum drive} -40 110 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 0 400 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -80 360 0 0 {name=l8 lab=b3}
C {devices/lab_pin.sym} -80 400 0 0 {name=l9 lab=b4}
C {devices/lab_pin.sym} -80 440 0 0 {name=l10 lab=b5}
C {devices/lab_pin.sym} 80 400 0 1 {name=l11 lab=t3}
T {t3: code >= 24, static lines, minimum drive} -40 310 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 0 600 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 600 0 0 {name=l12 lab=b5}
C {devices/lab_pin.sym} 40 600 0 1 {name=l13 lab=t4}
T {t4: code >= 32, buffered like the others, static lines, minimum drive} -40 510 0 0 0.2 0.2 {}
C {sky130_stdcells/o21a_1.sym} 0 800 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -80 760 0 0 {name=l14 lab=b3}
C {devices/lab_pin.sym} -80 800 0 0 {name=l15 lab=b4}
C {devices/lab_pin.sym} -80 840 0 0 {name=l16 lab=b5}
C {devices/lab_pin.sym} 80 800 0 1 {name=l17 lab=t5}
T {t5: code >= 40, static lines, minimum drive} -40 710 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 0 1000 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 980 0 0 {name=l18 lab=b4}
C {devices/lab_pin.sym} -60 1020 0 0 {name=l19 lab=b5}
C {devices/lab_pin.sym} 60 1000 0 1 {name=l20 lab=t6}
T {t6: code >= 48, static lines, minimum drive} -40 910 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_1.sym} 0 1200 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 1160 0 0 {name=l21 lab=b3}
C {devices/lab_pin.sym} -60 1200 0 0 {name=l22 lab=b4}
C {devices/lab_pin.sym} -60 1240 0 0 {name=l23 lab=b5}
C {devices/lab_pin.sym} 60 1200 0 1 {name=l24 lab=t7}
T {t7: code >= 56, static lines, minimum drive} -40 1110 0 0 0.2 0.2 {}
