v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MAIN COUNTER, loads P with load, counts down, load and fdiv for one po cycle at the count of 2} -100 -300 0 0 0.4 0.4 {}
T {Every D input is one gate and the load select away from a register output. The borrows into
bits 2 and 3 are registered one cycle ahead (z2, z3), so no carry chain lies between two po edges.} -100 -240 0 0 0.25 0.25 {}
T {DECREMENT} 60 -120 0 0 0.3 0.3 {}
T {LOAD SELECT} 340 -120 0 0 0.3 0.3 {}
T {COUNT REGISTER} 540 -120 0 0 0.3 0.3 {}
T {BORROW LOOK-AHEAD} 60 700 0 0 0.3 0.3 {}
T {END OF COUNT} 840 60 0 0 0.3 0.3 {}
T {static, P is held
for the whole count} 190 -110 0 0 0.2 0.2 {}
T {smallest size, one select,
inverting so a single stage} 370 110 0 0 0.2 0.2 {}
T {bits 0 to 3 take Q and Q_N,
Q_N feeds the borrow and end decodes} 540 60 0 0 0.2 0.2 {}
T {smallest size, one mux input
from two register outputs} 110 290 0 0 0.2 0.2 {}
T {smallest size, one mux input
from two register outputs} 110 490 0 0 0.2 0.2 {}
T {smallest size, one mux input
from two register outputs} 110 690 0 0 0.2 0.2 {}
T {smallest size, lower bits
of the next count are 00} 110 900 0 0 0.2 0.2 {}
T {smallest size, lower bits
of the next count are 000} 110 1130 0 0 0.2 0.2 {}
T {smallest size,
one mux input} 540 860 0 0 0.2 0.2 {}
T {smallest size,
one mux input} 540 1060 0 0 0.2 0.2 {}
T {four series nfets in place of
the four series pfets of a nor4b} 850 280 0 0 0.2 0.2 {}
T {smallest size,
one flip-flop input} 990 430 0 0 0.2 0.2 {}
T {LOAD REGISTER, TSPC} 540 1500 0 0 0.3 0.3 {}
T {OUTPUT INVERTERS} 1540 1500 0 0 0.3 0.3 {}
T {A kit flip-flop's clock-to-output time at ss -40 C left the six selects too
late for the next po edge, so the load is registered like the mc register.} 540 1440 0 0 0.2 0.2 {}
T {input pfet, series
pair with the clock pfet} 620 1575 0 0 0.18 0.18 {}
T {clock pfet, same width
as the input pfet} 620 1655 0 0 0.18 0.18 {}
T {input pull-down,
drives one gate} 620 1785 0 0 0.18 0.18 {}
T {precharge, smallest,
half a po period to restore yl} 960 1575 0 0 0.18 0.18 {}
T {evaluate, 2.4 for speed at ss,
wider than the output stack
so yl falls before ql can dip} 960 1705 0 0 0.18 0.18 {}
T {evaluate clock, same
width as the data device} 960 1815 0 0 0.18 0.18 {}
T {output pull-up, 2.0 so ql
rises soon after yl falls} 1300 1575 0 0 0.18 0.18 {}
T {output pull-down clock, 1.3} 1300 1715 0 0 0.18 0.18 {}
T {output pull-down data, same width,
1.3 for the wide inverter's gates} 1300 1815 0 0 0.18 0.18 {}
T {wire-load estimate,
inside the cell only} 1400 1740 0 0 0.18 0.18 {}
T {ql is dynamic while po is low.
reload_n drives the six selects
here, so this inverter is wide} 1640 1575 0 0 0.18 0.18 {}
T {half the pfet width} 1640 1725 0 0 0.18 0.18 {}
T {load to the swallow
counter's three selects} 1980 1575 0 0 0.18 0.18 {}
T {half the pfet width} 1980 1725 0 0 0.18 0.18 {}
T {x2 as before, fdiv leaves
the divider} 1180 500 0 0 0.2 0.2 {}
T {wire-load estimate,
to six mux selects} 1380 120 0 0 0.2 0.2 {}
T {wire-load estimate,
inside the cell only} 1380 320 0 0 0.2 0.2 {}
T {wire-load estimate,
inside the cell only} 1380 520 0 0 0.2 0.2 {}
N 340 0 360 0 {lab=p0n}
N 320 -40 340 -40 {lab=p0n}
N 340 -40 340 0 {lab=p0n}
N 340 200 360 200 {lab=p1n}
N 320 160 340 160 {lab=p1n}
N 340 160 340 200 {lab=p1n}
N 340 400 360 400 {lab=p2n}
N 320 360 340 360 {lab=p2n}
N 340 360 340 400 {lab=p2n}
N 340 600 360 600 {lab=p3n}
N 320 560 340 560 {lab=p3n}
N 340 560 340 600 {lab=p3n}
N 340 760 340 800 {lab=low_p}
N 340 800 360 800 {lab=low_p}
N 340 940 340 1000 {lab=lower_p}
N 340 1000 360 1000 {lab=lower_p}
N 260 240 360 240 {lab=dec1n}
N 260 440 360 440 {lab=dec2n}
N 260 640 360 640 {lab=dec3n}
N 260 840 360 840 {lab=borrow2n}
N 260 1040 360 1040 {lab=borrow3n}
N 440 20 510 20 {lab=d0}
N 440 220 510 220 {lab=d1}
N 440 420 510 420 {lab=d2}
N 440 620 510 620 {lab=d3}
N 440 820 510 820 {lab=dz2}
N 440 1020 510 1020 {lab=dz3}
N 480 0 510 0 {lab=po}
N 480 200 510 200 {lab=po}
N 480 400 510 400 {lab=po}
N 480 600 510 600 {lab=po}
N 480 800 510 800 {lab=po}
N 480 1000 510 1000 {lab=po}
N 480 0 480 200 {lab=po}
N 480 200 480 400 {lab=po}
N 480 400 480 600 {lab=po}
N 480 600 480 800 {lab=po}
N 480 800 480 1000 {lab=po}
N 480 1000 480 1160 {lab=po}
N -100 1160 480 1160 {lab=po}
N 480 1160 1130 1160 {lab=po}
N 1130 1160 1130 580 {lab=po}
N 1130 580 1160 580 {lab=po}
N 960 200 1000 200 {lab=two_n}
N 1000 200 1000 400 {lab=two_n}
N 1000 400 1000 470 {lab=two_n}
N 1080 400 1100 400 {lab=two}
N 580 1630 580 1650 {lab=al}
N 580 1710 580 1740 {lab=xl}
N 580 1740 580 1770 {lab=xl}
N 580 1740 880 1740 {lab=xl}
N 920 1630 920 1670 {lab=yl}
N 920 1670 920 1710 {lab=yl}
N 920 1670 1160 1670 {lab=yl}
N 1160 1600 1160 1670 {lab=yl}
N 1160 1670 1160 1830 {lab=yl}
N 1160 1600 1220 1600 {lab=yl}
N 1160 1830 1220 1830 {lab=yl}
N 920 1770 920 1800 {lab=cl}
N 1260 1630 1260 1670 {lab=ql}
N 1260 1670 1260 1710 {lab=ql}
N 1260 1670 1380 1670 {lab=ql}
N 1380 1670 1540 1670 {lab=ql}
N 1540 1600 1540 1670 {lab=ql}
N 1540 1670 1540 1740 {lab=ql}
N 1540 1600 1560 1600 {lab=ql}
N 1540 1740 1560 1740 {lab=ql}
N 1260 1770 1260 1800 {lab=dl}
N 1600 1630 1600 1670 {lab=reload_n}
N 1600 1670 1600 1710 {lab=reload_n}
N 1600 1670 1880 1670 {lab=reload_n}
N 1880 1600 1880 1670 {lab=reload_n}
N 1880 1670 1880 1740 {lab=reload_n}
N 1880 1600 1900 1600 {lab=reload_n}
N 1880 1740 1900 1740 {lab=reload_n}
N 1940 1630 1940 1670 {lab=load}
N 1940 1670 1940 1710 {lab=load}
N 1940 1670 2040 1670 {lab=load}
N 1100 400 1100 600 {lab=two}
N 1100 600 1160 600 {lab=two}
N 1340 380 1400 380 {lab=load}
N 1400 380 1400 410 {lab=load}
N 1400 380 1500 380 {lab=load}
N 1340 580 1400 580 {lab=fdiv}
N 1400 580 1400 610 {lab=fdiv}
N 1400 580 1500 580 {lab=fdiv}
C {devices/ipin.sym} -100 1160 0 0 {name=p1 lab=po}
C {devices/ipin.sym} -100 1200 0 0 {name=p2 lab=p0}
C {devices/ipin.sym} -100 1240 0 0 {name=p3 lab=p1}
C {devices/ipin.sym} -100 1280 0 0 {name=p4 lab=p2}
C {devices/ipin.sym} -100 1320 0 0 {name=p5 lab=p3}
C {devices/opin.sym} 1500 380 0 0 {name=p6 lab=load}
C {devices/opin.sym} 1500 580 0 0 {name=p7 lab=fdiv}
C {devices/iopin.sym} -80 1360 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} -80 1390 0 1 {name=p9 lab=vss}
C {sky130_stdcells/inv_1.sym} 280 -40 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 -40 0 0 {name=l1 lab=p0}
C {sky130_stdcells/inv_1.sym} 280 160 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 160 0 0 {name=l2 lab=p1}
C {sky130_stdcells/inv_1.sym} 280 360 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 360 0 0 {name=l3 lab=p2}
C {sky130_stdcells/inv_1.sym} 280 560 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 560 0 0 {name=l4 lab=p3}
C {sky130_stdcells/or2_1.sym} 280 760 0 0 {name=x24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 220 740 0 0 {name=l5 lab=p0}
C {devices/lab_pin.sym} 220 780 0 0 {name=l6 lab=p1}
C {sky130_stdcells/or3_1.sym} 280 940 0 0 {name=x25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 220 900 0 0 {name=l7 lab=p0}
C {devices/lab_pin.sym} 220 940 0 0 {name=l8 lab=p1}
C {devices/lab_pin.sym} 220 980 0 0 {name=l9 lab=p2}
C {devices/lab_pin.sym} 360 40 0 0 {name=l10 lab=m0}
C {sky130_stdcells/xor2_1.sym} 200 240 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 140 220 0 0 {name=l11 lab=m1}
C {devices/lab_pin.sym} 140 260 0 0 {name=l12 lab=m0}
C {sky130_stdcells/xnor2_1.sym} 200 440 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 140 420 0 0 {name=l13 lab=m2}
C {devices/lab_pin.sym} 140 460 0 0 {name=l14 lab=z2}
C {sky130_stdcells/xnor2_1.sym} 200 640 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 140 620 0 0 {name=l15 lab=m3}
C {devices/lab_pin.sym} 140 660 0 0 {name=l16 lab=z3}
C {sky130_stdcells/nand2_1.sym} 200 840 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 140 820 0 0 {name=l17 lab=m0}
C {devices/lab_pin.sym} 140 860 0 0 {name=l18 lab=m1n}
C {sky130_stdcells/nand3_1.sym} 200 1040 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 140 1000 0 0 {name=l19 lab=m0}
C {devices/lab_pin.sym} 140 1040 0 0 {name=l20 lab=m1n}
C {devices/lab_pin.sym} 140 1080 0 0 {name=l21 lab=m2n}
C {sky130_stdcells/mux2i_1.sym} 400 20 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 80 0 0 {name=l22 lab=reload_n}
C {sky130_stdcells/mux2i_1.sym} 400 220 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 280 0 0 {name=l23 lab=reload_n}
C {sky130_stdcells/mux2i_1.sym} 400 420 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 480 0 0 {name=l24 lab=reload_n}
C {sky130_stdcells/mux2i_1.sym} 400 620 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 680 0 0 {name=l25 lab=reload_n}
C {sky130_stdcells/mux2i_1.sym} 400 820 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 880 0 0 {name=l26 lab=reload_n}
C {sky130_stdcells/mux2i_1.sym} 400 1020 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 1080 0 0 {name=l27 lab=reload_n}
C {sky130_stdcells/dfxbp_1.sym} 600 10 0 0 {name=x0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 690 0 0 1 {name=l28 lab=m0}
C {devices/lab_pin.sym} 690 20 0 1 {name=l29 lab=m0n}
C {sky130_stdcells/dfxbp_1.sym} 600 210 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 690 200 0 1 {name=l30 lab=m1}
C {devices/lab_pin.sym} 690 220 0 1 {name=l31 lab=m1n}
C {sky130_stdcells/dfxbp_1.sym} 600 410 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 690 400 0 1 {name=l32 lab=m2}
C {devices/lab_pin.sym} 690 420 0 1 {name=l33 lab=m2n}
C {sky130_stdcells/dfxbp_1.sym} 600 610 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 690 600 0 1 {name=l34 lab=m3}
C {devices/lab_pin.sym} 690 620 0 1 {name=l35 lab=m3n}
C {sky130_stdcells/dfxtp_1.sym} 600 810 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 690 800 0 1 {name=l36 lab=z2}
C {sky130_stdcells/dfxtp_1.sym} 600 1010 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 690 1000 0 1 {name=l37 lab=z3}
C {sky130_stdcells/nand4_1.sym} 900 200 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 140 0 0 {name=l38 lab=m0n}
C {devices/lab_pin.sym} 840 180 0 0 {name=l39 lab=m1}
C {devices/lab_pin.sym} 840 220 0 0 {name=l40 lab=m2n}
C {devices/lab_pin.sym} 840 260 0 0 {name=l41 lab=m3n}
C {devices/lab_wire.sym} 980 200 0 0 {name=l42 lab=two_n}
C {devices/capa.sym} 1000 500 0 0 {name=C3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l43 lab=vss}
C {sky130_stdcells/inv_1.sym} 1040 400 0 0 {name=x27 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_wire.sym} 1100 500 3 0 {name=l44 lab=two}
C {devices/lab_pin.sym} 1340 380 0 0 {name=l66 lab=load}
C {sky130_fd_pr/pfet_01v8.sym} 560 1600 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1570 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 580 1600 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 540 1600 0 0 {name=l69 lab=two_n}
C {sky130_fd_pr/pfet_01v8.sym} 560 1680 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1680 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 540 1680 0 0 {name=l71 lab=po}
C {sky130_fd_pr/nfet_01v8.sym} 560 1800 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1800 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 580 1830 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 540 1800 0 0 {name=l74 lab=two_n}
C {sky130_fd_pr/pfet_01v8.sym} 900 1600 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l77 lab=po}
C {sky130_fd_pr/nfet_01v8.sym} 900 1740 0 0 {name=M5 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1740 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1830 0 0 {name=M6 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1830 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 920 1860 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 880 1830 0 0 {name=l81 lab=po}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1600 0 0 {name=M7 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1570 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1260 1600 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1740 0 0 {name=M8 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1740 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 1220 1740 0 0 {name=l85 lab=po}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1830 0 0 {name=M9 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1830 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1260 1860 0 1 {name=l87 lab=vss}
C {devices/capa.sym} 1380 1700 0 0 {name=C5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1380 1730 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1580 1600 0 0 {name=M10 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1570 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1600 1600 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1740 0 0 {name=M11 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1740 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1600 1770 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1600 0 0 {name=M12 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1570 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1940 1600 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1740 0 0 {name=M13 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1740 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1940 1770 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 2040 1670 0 1 {name=l97 lab=load}
C {devices/lab_wire.sym} 700 1740 0 0 {name=l98 lab=xl}
C {devices/lab_wire.sym} 1040 1670 0 0 {name=l99 lab=yl}
C {devices/lab_wire.sym} 1460 1670 0 0 {name=l100 lab=ql}
C {devices/lab_wire.sym} 1740 1670 0 0 {name=l101 lab=reload_n}
C {devices/lab_wire.sym} 580 1640 3 0 {name=l102 lab=al}
C {devices/lab_wire.sym} 920 1790 3 0 {name=l103 lab=cl}
C {devices/lab_wire.sym} 1260 1790 3 0 {name=l104 lab=dl}
C {sky130_stdcells/dfxtp_2.sym} 1250 590 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1300 210 0 1 {name=l45 lab=reload_n}
C {devices/capa.sym} 1300 240 0 0 {name=C4 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l46 lab=vss}
C {devices/capa.sym} 1400 440 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 470 0 0 {name=l47 lab=vss}
C {devices/capa.sym} 1400 640 0 0 {name=C2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 670 0 0 {name=l48 lab=vss}
C {devices/lab_wire.sym} 310 240 0 0 {name=l49 lab=dec1n}
C {devices/lab_wire.sym} 310 440 0 0 {name=l50 lab=dec2n}
C {devices/lab_wire.sym} 310 640 0 0 {name=l51 lab=dec3n}
C {devices/lab_wire.sym} 310 840 0 0 {name=l52 lab=borrow2n}
C {devices/lab_wire.sym} 310 1040 0 0 {name=l53 lab=borrow3n}
C {devices/lab_wire.sym} 470 20 0 0 {name=l54 lab=d0}
C {devices/lab_wire.sym} 470 220 0 0 {name=l55 lab=d1}
C {devices/lab_wire.sym} 470 420 0 0 {name=l56 lab=d2}
C {devices/lab_wire.sym} 470 620 0 0 {name=l57 lab=d3}
C {devices/lab_wire.sym} 470 820 0 0 {name=l58 lab=dz2}
C {devices/lab_wire.sym} 470 1020 0 0 {name=l59 lab=dz3}
C {devices/lab_wire.sym} 340 -20 3 0 {name=l60 lab=p0n}
C {devices/lab_wire.sym} 340 180 3 0 {name=l61 lab=p1n}
C {devices/lab_wire.sym} 340 380 3 0 {name=l62 lab=p2n}
C {devices/lab_wire.sym} 340 580 3 0 {name=l63 lab=p3n}
C {devices/lab_wire.sym} 340 780 3 0 {name=l64 lab=low_p}
C {devices/lab_wire.sym} 340 970 3 0 {name=l65 lab=lower_p}
