v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=tp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=tn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=ck}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cp model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=tp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=gp}
T {coupling, large against the gate so most of the swing reaches it} 120 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 0 0 0 {name=Rp L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l3 lab=op}
C {devices/lab_pin.sym} 500 30 0 1 {name=l4 lab=gp}
C {devices/lab_pin.sym} 480 0 0 0 {name=l5 lab=vss}
T {self-bias feedback, corner far below 2.3 GHz} 620 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP1p L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l7 lab=op}
C {devices/lab_pin.sym} 980 0 0 0 {name=l8 lab=gp}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l9 lab=vdd}
T {first inverter, small to keep the tank load low} 1120 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN1p L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l10 lab=op}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l12 lab=gp}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l13 lab=vss}
T {first inverter, small to keep the tank load low} 1620 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP2p L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l15 lab=kp}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l16 lab=op}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l17 lab=vdd}
T {second inverter, restores full swing} 2120 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MN2p L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l18 lab=kp}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l20 lab=op}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l21 lab=vss}
T {second inverter, restores full swing} 2620 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=Cn model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l22 lab=tn}
C {devices/lab_pin.sym} 0 330 0 1 {name=l23 lab=gn}
T {coupling, large against the gate so most of the swing reaches it} 120 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 300 0 0 {name=Rn L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 270 0 1 {name=l24 lab=on}
C {devices/lab_pin.sym} 500 330 0 1 {name=l25 lab=gn}
C {devices/lab_pin.sym} 480 300 0 0 {name=l26 lab=vss}
T {self-bias feedback, corner far below 2.3 GHz} 620 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MP1n L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l28 lab=on}
C {devices/lab_pin.sym} 980 300 0 0 {name=l29 lab=gn}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l30 lab=vdd}
T {first inverter, small to keep the tank load low} 1120 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MN1n L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l31 lab=on}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l33 lab=gn}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l34 lab=vss}
T {first inverter, small to keep the tank load low} 1620 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MP2n L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l36 lab=kn}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l37 lab=on}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l38 lab=vdd}
T {second inverter, restores full swing} 2120 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=MN2n L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 270 0 1 {name=l39 lab=kn}
C {devices/lab_pin.sym} 2520 330 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l41 lab=on}
C {devices/lab_pin.sym} 2520 300 0 1 {name=l42 lab=vss}
T {second inverter, restores full swing} 2620 280 0 0 0.2 0.2 {}
T {The tn side is a replica for balanced tank loading, kn drives nothing.} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP3 L=0.15 W=12.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 20 630 0 1 {name=l44 lab=ck}
C {devices/lab_pin.sym} -20 600 0 0 {name=l45 lab=kp}
C {devices/lab_pin.sym} 20 600 0 1 {name=l46 lab=vdd}
T {driver for the prescaler clock load} 120 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MN3 L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l47 lab=ck}
C {devices/lab_pin.sym} 520 630 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 480 600 0 0 {name=l49 lab=kp}
C {devices/lab_pin.sym} 520 600 0 1 {name=l50 lab=vss}
T {driver for the prescaler clock load} 620 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 600 0 0 {name=C1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l51 lab=op}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l52 lab=vss}
T {wire-load estimate, first to second inverter} 1120 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 600 0 0 {name=C2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 570 0 1 {name=l53 lab=on}
C {devices/lab_pin.sym} 1500 630 0 1 {name=l54 lab=vss}
T {wire-load estimate, replica side} 1620 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 600 0 0 {name=C3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 570 0 1 {name=l55 lab=kp}
C {devices/lab_pin.sym} 2000 630 0 1 {name=l56 lab=vss}
T {wire-load estimate, second inverter to driver} 2120 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 600 0 0 {name=C4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 570 0 1 {name=l57 lab=ck}
C {devices/lab_pin.sym} 2500 630 0 1 {name=l58 lab=vss}
T {wire-load estimate, driver output inside the cell} 2620 580 0 0 0.2 0.2 {}
