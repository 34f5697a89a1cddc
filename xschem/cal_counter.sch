v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=po}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=cal_gate}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=q0}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=q1}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=q2}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=q3}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=q4}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=q5}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=q6}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=q7}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=q8}
C {devices/opin.sym} -400 440 0 0 {name=p12 lab=q9}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=q10}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=vss}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 0 0 0 {name=x0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=cal_gate}
C {devices/lab_pin.sym} 40 0 0 1 {name=l2 lab=gate_d1}
T {first of three delays that set the clear pulse width} 120 60 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 500 0 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 460 0 0 0 {name=l3 lab=gate_d1}
C {devices/lab_pin.sym} 540 0 0 1 {name=l4 lab=gate_d2}
T {second delay of the clear pulse} 620 60 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1000 0 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 960 0 0 0 {name=l5 lab=gate_d2}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l6 lab=gate_late}
T {third delay, the clear outlasts the ripple it starts} 1120 60 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2b_2.sym} 1500 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1440 -20 0 0 {name=l7 lab=gate_late}
C {devices/lab_pin.sym} 1440 20 0 0 {name=l8 lab=cal_gate}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l9 lab=clear_b}
T {clear pulse when the gate opens, drives eleven resets} 1620 60 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 2000 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l10 lab=gate_late}
C {devices/lab_pin.sym} 2040 0 0 1 {name=l11 lab=gate_count}
T {counting starts after the clear has released} 2120 60 0 0 0.2 0.2 {}
C {sky130_stdcells/dlclkp_1.sym} 2500 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2410 -10 0 0 {name=l12 lab=po}
C {devices/lab_pin.sym} 2410 10 0 0 {name=l13 lab=gate_count}
C {devices/lab_pin.sym} 2590 -10 0 1 {name=l14 lab=count_clock}
T {smallest size, latch-based gate, no runt pulse when cal_gate moves} 2620 60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 0 300 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 280 0 0 {name=l15 lab=count_clock}
C {devices/lab_pin.sym} -90 300 0 0 {name=l16 lab=qn0}
C {devices/lab_pin.sym} -90 320 0 0 {name=l17 lab=clear_b}
C {devices/lab_pin.sym} 90 280 0 1 {name=l18 lab=q0}
C {devices/lab_pin.sym} 90 300 0 1 {name=l19 lab=qn0}
T {smallest size, toggles above 1 GHz at ss} 120 360 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 500 300 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 410 280 0 0 {name=l20 lab=qn0}
C {devices/lab_pin.sym} 410 300 0 0 {name=l21 lab=qn1}
C {devices/lab_pin.sym} 410 320 0 0 {name=l22 lab=clear_b}
C {devices/lab_pin.sym} 590 280 0 1 {name=l23 lab=q1}
C {devices/lab_pin.sym} 590 300 0 1 {name=l24 lab=qn1}
T {smallest size, stage 1 toggles when q0 falls} 620 360 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 1000 300 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 910 280 0 0 {name=l25 lab=qn1}
C {devices/lab_pin.sym} 910 300 0 0 {name=l26 lab=qn2}
C {devices/lab_pin.sym} 910 320 0 0 {name=l27 lab=clear_b}
C {devices/lab_pin.sym} 1090 280 0 1 {name=l28 lab=q2}
C {devices/lab_pin.sym} 1090 300 0 1 {name=l29 lab=qn2}
T {smallest size, stage 2 toggles when q1 falls} 1120 360 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 1500 300 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1410 280 0 0 {name=l30 lab=qn2}
C {devices/lab_pin.sym} 1410 300 0 0 {name=l31 lab=qn3}
C {devices/lab_pin.sym} 1410 320 0 0 {name=l32 lab=clear_b}
C {devices/lab_pin.sym} 1590 280 0 1 {name=l33 lab=q3}
C {devices/lab_pin.sym} 1590 300 0 1 {name=l34 lab=qn3}
T {smallest size, stage 3 toggles when q2 falls} 1620 360 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 2000 300 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1910 280 0 0 {name=l35 lab=qn3}
C {devices/lab_pin.sym} 1910 300 0 0 {name=l36 lab=qn4}
C {devices/lab_pin.sym} 1910 320 0 0 {name=l37 lab=clear_b}
C {devices/lab_pin.sym} 2090 280 0 1 {name=l38 lab=q4}
C {devices/lab_pin.sym} 2090 300 0 1 {name=l39 lab=qn4}
T {smallest size, stage 4 toggles when q3 falls} 2120 360 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 2500 300 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2410 280 0 0 {name=l40 lab=qn4}
C {devices/lab_pin.sym} 2410 300 0 0 {name=l41 lab=qn5}
C {devices/lab_pin.sym} 2410 320 0 0 {name=l42 lab=clear_b}
C {devices/lab_pin.sym} 2590 280 0 1 {name=l43 lab=q5}
C {devices/lab_pin.sym} 2590 300 0 1 {name=l44 lab=qn5}
T {smallest size, stage 5 toggles when q4 falls} 2620 360 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 0 600 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 580 0 0 {name=l45 lab=qn5}
C {devices/lab_pin.sym} -90 600 0 0 {name=l46 lab=qn6}
C {devices/lab_pin.sym} -90 620 0 0 {name=l47 lab=clear_b}
C {devices/lab_pin.sym} 90 580 0 1 {name=l48 lab=q6}
C {devices/lab_pin.sym} 90 600 0 1 {name=l49 lab=qn6}
T {smallest size, stage 6 toggles when q5 falls} 120 660 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 500 600 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 410 580 0 0 {name=l50 lab=qn6}
C {devices/lab_pin.sym} 410 600 0 0 {name=l51 lab=qn7}
C {devices/lab_pin.sym} 410 620 0 0 {name=l52 lab=clear_b}
C {devices/lab_pin.sym} 590 580 0 1 {name=l53 lab=q7}
C {devices/lab_pin.sym} 590 600 0 1 {name=l54 lab=qn7}
T {smallest size, stage 7 toggles when q6 falls} 620 660 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 1000 600 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 910 580 0 0 {name=l55 lab=qn7}
C {devices/lab_pin.sym} 910 600 0 0 {name=l56 lab=qn8}
C {devices/lab_pin.sym} 910 620 0 0 {name=l57 lab=clear_b}
C {devices/lab_pin.sym} 1090 580 0 1 {name=l58 lab=q8}
C {devices/lab_pin.sym} 1090 600 0 1 {name=l59 lab=qn8}
T {smallest size, stage 8 toggles when q7 falls} 1120 660 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 1500 600 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1410 580 0 0 {name=l60 lab=qn8}
C {devices/lab_pin.sym} 1410 600 0 0 {name=l61 lab=qn9}
C {devices/lab_pin.sym} 1410 620 0 0 {name=l62 lab=clear_b}
C {devices/lab_pin.sym} 1590 580 0 1 {name=l63 lab=q9}
C {devices/lab_pin.sym} 1590 600 0 1 {name=l64 lab=qn9}
T {smallest size, stage 9 toggles when q8 falls} 1620 660 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 2000 600 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1910 580 0 0 {name=l65 lab=qn9}
C {devices/lab_pin.sym} 1910 600 0 0 {name=l66 lab=qn10}
C {devices/lab_pin.sym} 1910 620 0 0 {name=l67 lab=clear_b}
C {devices/lab_pin.sym} 2090 580 0 1 {name=l68 lab=q10}
C {devices/lab_pin.sym} 2090 600 0 1 {name=l69 lab=qn10}
T {smallest size, stage 10 toggles when q9 falls} 2120 660 0 0 0.2 0.2 {}
T {The clear is held well past the ripple edges it causes, because a stage clocked during the clear keeps that edge.} 0 -200 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 600 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 570 0 1 {name=l70 lab=clear_b}
C {devices/lab_pin.sym} 2500 630 0 1 {name=l71 lab=vss}
T {wire-load estimate, clear routed to eleven flip-flops} 2620 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 900 0 0 {name=C2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 870 0 1 {name=l72 lab=count_clock}
C {devices/lab_pin.sym} 0 930 0 1 {name=l73 lab=vss}
T {wire-load estimate, gate to first stage} 120 880 0 0 0.2 0.2 {}
