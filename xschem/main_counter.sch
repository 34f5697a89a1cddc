v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=po}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=p0}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=p1}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=p2}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=p3}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=load}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=fdiv}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sky130_stdcells/dfxbp_1.sym} 0 0 0 0 {name=x0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 -10 0 0 {name=l1 lab=po}
C {devices/lab_pin.sym} -90 10 0 0 {name=l2 lab=d0}
C {devices/lab_pin.sym} 90 -10 0 1 {name=l3 lab=m0}
C {devices/lab_pin.sym} 90 10 0 1 {name=l4 lab=m0n}
T {smallest size, its Q_N is the decremented bit 0} 120 60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 500 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 410 -10 0 0 {name=l5 lab=po}
C {devices/lab_pin.sym} 410 10 0 0 {name=l6 lab=d1}
C {devices/lab_pin.sym} 590 -10 0 1 {name=l7 lab=m1}
T {smallest size, bit 1} 620 60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1000 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 910 -10 0 0 {name=l8 lab=po}
C {devices/lab_pin.sym} 910 10 0 0 {name=l9 lab=d2}
C {devices/lab_pin.sym} 1090 -10 0 1 {name=l10 lab=m2}
T {smallest size, bit 2} 1120 60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1500 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1410 -10 0 0 {name=l11 lab=po}
C {devices/lab_pin.sym} 1410 10 0 0 {name=l12 lab=d3}
C {devices/lab_pin.sym} 1590 -10 0 1 {name=l13 lab=m3}
T {smallest size, bit 3} 1620 60 0 0 0.2 0.2 {}
C {sky130_stdcells/nor4b_1.sym} 2000 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1940 -60 0 0 {name=l14 lab=m0}
C {devices/lab_pin.sym} 1940 -20 0 0 {name=l15 lab=m2}
C {devices/lab_pin.sym} 1940 20 0 0 {name=l16 lab=m3}
C {devices/lab_pin.sym} 1940 60 0 0 {name=l17 lab=m1}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l18 lab=two}
T {smallest size, count is 2 so the next edge ends the count} 2120 60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_2.sym} 2500 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2410 -10 0 0 {name=l19 lab=po}
C {devices/lab_pin.sym} 2410 10 0 0 {name=l20 lab=two}
C {devices/lab_pin.sym} 2590 -10 0 1 {name=l21 lab=load}
T {load drives seven mux selects} 2620 60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_2.sym} 0 300 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 290 0 0 {name=l22 lab=po}
C {devices/lab_pin.sym} -90 310 0 0 {name=l23 lab=two}
C {devices/lab_pin.sym} 90 290 0 1 {name=l24 lab=fdiv}
T {retimed output, own register to keep the PFD load off load} 120 360 0 0 0.2 0.2 {}
C {sky130_stdcells/xnor2_1.sym} 500 300 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 280 0 0 {name=l25 lab=m1}
C {devices/lab_pin.sym} 440 320 0 0 {name=l26 lab=m0}
C {devices/lab_pin.sym} 560 300 0 1 {name=l27 lab=dec1}
T {smallest size, one mux input} 620 360 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 1000 300 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 280 0 0 {name=l28 lab=m0}
C {devices/lab_pin.sym} 940 320 0 0 {name=l29 lab=m1}
C {devices/lab_pin.sym} 1060 300 0 1 {name=l30 lab=low_any}
T {smallest size, one gate input} 1120 360 0 0 0.2 0.2 {}
C {sky130_stdcells/xnor2_1.sym} 1500 300 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1440 280 0 0 {name=l31 lab=m2}
C {devices/lab_pin.sym} 1440 320 0 0 {name=l32 lab=low_any}
C {devices/lab_pin.sym} 1560 300 0 1 {name=l33 lab=dec2}
T {smallest size, one mux input} 1620 360 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 2000 300 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1940 260 0 0 {name=l34 lab=m0}
C {devices/lab_pin.sym} 1940 300 0 0 {name=l35 lab=m1}
C {devices/lab_pin.sym} 1940 340 0 0 {name=l36 lab=m2}
C {devices/lab_pin.sym} 2060 300 0 1 {name=l37 lab=low_zero}
T {smallest size, one gate input} 2120 360 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 2500 300 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2440 280 0 0 {name=l38 lab=m3}
C {devices/lab_pin.sym} 2440 320 0 0 {name=l39 lab=low_zero}
C {devices/lab_pin.sym} 2560 300 0 1 {name=l40 lab=dec3}
T {smallest size, one mux input} 2620 360 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 0 600 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 580 0 0 {name=l41 lab=m0n}
C {devices/lab_pin.sym} -40 620 0 0 {name=l42 lab=p0}
C {devices/lab_pin.sym} -40 660 0 0 {name=l43 lab=load}
C {devices/lab_pin.sym} 40 600 0 1 {name=l44 lab=d0}
T {smallest size, bit 0 takes P on load, else counts down} 120 660 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 500 600 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 460 580 0 0 {name=l45 lab=dec1}
C {devices/lab_pin.sym} 460 620 0 0 {name=l46 lab=p1}
C {devices/lab_pin.sym} 460 660 0 0 {name=l47 lab=load}
C {devices/lab_pin.sym} 540 600 0 1 {name=l48 lab=d1}
T {smallest size, bit 1 takes P on load, else counts down} 620 660 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 1000 600 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 960 580 0 0 {name=l49 lab=dec2}
C {devices/lab_pin.sym} 960 620 0 0 {name=l50 lab=p2}
C {devices/lab_pin.sym} 960 660 0 0 {name=l51 lab=load}
C {devices/lab_pin.sym} 1040 600 0 1 {name=l52 lab=d2}
T {smallest size, bit 2 takes P on load, else counts down} 1120 660 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 1500 600 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 580 0 0 {name=l53 lab=dec3}
C {devices/lab_pin.sym} 1460 620 0 0 {name=l54 lab=p3}
C {devices/lab_pin.sym} 1460 660 0 0 {name=l55 lab=load}
C {devices/lab_pin.sym} 1540 600 0 1 {name=l56 lab=d3}
T {smallest size, bit 3 takes P on load, else counts down} 1620 660 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 600 0 0 {name=C1 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 570 0 1 {name=l57 lab=load}
C {devices/lab_pin.sym} 2000 630 0 1 {name=l58 lab=vss}
T {wire-load estimate, load to four mux selects} 2120 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 600 0 0 {name=C2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 570 0 1 {name=l59 lab=fdiv}
C {devices/lab_pin.sym} 2500 630 0 1 {name=l60 lab=vss}
T {wire-load estimate, inside the cell only} 2620 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 900 0 0 {name=C3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 870 0 1 {name=l61 lab=two}
C {devices/lab_pin.sym} 0 930 0 1 {name=l62 lab=vss}
T {wire-load estimate, to two flip-flops} 120 880 0 0 0.2 0.2 {}
