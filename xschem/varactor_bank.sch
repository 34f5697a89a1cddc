v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=tn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=t1}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=t2}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=t3}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=t4}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=t5}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=t6}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=t7}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -900 0 0 {name=CCp W=15.7 L=15.7 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -600 -930 0 1 {name=l1 lab=tp}
C {devices/lab_pin.sym} -600 -870 0 1 {name=l2 lab=gp}
T {1.99 pF a side, 2.6 x the varactors, about 0.7 V of gate swing} -570 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -900 0 0 {name=CCn W=15.7 L=15.7 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -930 0 1 {name=l3 lab=tn}
C {devices/lab_pin.sym} -300 -870 0 1 {name=l4 lab=gn}
T {1.99 pF a side, 2.6 x the varactors, about 0.7 V of gate swing} -270 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 -600 0 0 {name=RGp L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -600 -630 0 1 {name=l5 lab=gp}
C {devices/lab_pin.sym} -600 -570 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -620 -600 0 0 {name=l7 lab=vss}
T {about 19 kohm, holds the gates at vss, far above the bus impedance} -570 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 -600 0 0 {name=RGn L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -630 0 1 {name=l8 lab=gn}
C {devices/lab_pin.sym} -300 -570 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} -320 -600 0 0 {name=l10 lab=vss}
T {about 19 kohm, holds the gates at vss, far above the bus impedance} -270 -660 0 0 0.2 0.2 {}
C {devices/capa.sym} -600 -300 0 0 {name=CWp m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -600 -330 0 1 {name=l11 lab=gp}
C {devices/lab_pin.sym} -600 -270 0 1 {name=l12 lab=vss}
T {wire-load estimate, varactor bus} -570 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 -300 0 0 {name=CWn m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -300 -330 0 1 {name=l13 lab=gn}
C {devices/lab_pin.sym} -300 -270 0 1 {name=l14 lab=vss}
T {wire-load estimate, varactor bus} -270 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} -900 -300 0 0 {name=CWc m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -900 -330 0 1 {name=l15 lab=vctrl}
C {devices/lab_pin.sym} -900 -270 0 1 {name=l16 lab=vss}
T {wire-load estimate, varactor bus} -870 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MV1 L=0.5 W=89 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l17 lab=vctrl}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l18 lab=vctrl}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l19 lab=gp}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l20 lab=vctrl}
T {89/0.5, 18 fingers: 100 MHz/V at the window centre in band 0} 60 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MV2 L=0.5 W=89 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l21 lab=vctrl}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l22 lab=vctrl}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l23 lab=gn}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l24 lab=vctrl}
T {89/0.5, 18 fingers: 100 MHz/V at the window centre in band 0} 660 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -700 0 0 {name=RP1 L=10.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -730 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1200 -670 0 1 {name=l26 lab=park}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l27 lab=vss}
T {about 10 kohm a side, vdd/2 for parked units, recovers in a few ns} 1230 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -500 0 0 {name=RP2 L=10.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -530 0 1 {name=l28 lab=park}
C {devices/lab_pin.sym} 1200 -470 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l30 lab=vss}
T {about 10 kohm a side, vdd/2 for parked units, recovers in a few ns} 1230 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -600 0 0 {name=CP W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -630 0 1 {name=l31 lab=park}
C {devices/lab_pin.sym} 1500 -570 0 1 {name=l32 lab=vss}
T {200 fF, holds the park node against the 2f common-mode current} 1530 -660 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 -200 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l33 lab=t1}
C {devices/lab_pin.sym} 40 -200 0 1 {name=l34 lab=t1_bar}
T {complement for the transmission gates, static, minimum size} -40 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l35 lab=vctrl}
C {devices/lab_pin.sym} 20 30 0 1 {name=l36 lab=u1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l37 lab=t1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l38 lab=vss}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MB1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l39 lab=u1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l40 lab=vctrl}
C {devices/lab_pin.sym} 280 0 0 0 {name=l41 lab=t1_bar}
C {devices/lab_pin.sym} 320 0 0 1 {name=l42 lab=vdd}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MC1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l43 lab=park}
C {devices/lab_pin.sym} 20 280 0 1 {name=l44 lab=u1}
C {devices/lab_pin.sym} -20 250 0 0 {name=l45 lab=t1_bar}
C {devices/lab_pin.sym} 20 250 0 1 {name=l46 lab=vss}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=MD1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l47 lab=u1}
C {devices/lab_pin.sym} 320 280 0 1 {name=l48 lab=park}
C {devices/lab_pin.sym} 280 250 0 0 {name=l49 lab=t1}
C {devices/lab_pin.sym} 320 250 0 1 {name=l50 lab=vdd}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=MV1p L=0.5 W=14.0 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 1 {name=l51 lab=u1}
C {devices/lab_pin.sym} 20 580 0 1 {name=l52 lab=u1}
C {devices/lab_pin.sym} -20 550 0 0 {name=l53 lab=gp}
C {devices/lab_pin.sym} 20 550 0 1 {name=l54 lab=u1}
T {14.0/0.5: band 1 step, total slope grows as C^1.5 to hold Kvco} 60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 550 0 0 {name=MV1n L=0.5 W=14.0 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 520 0 1 {name=l55 lab=u1}
C {devices/lab_pin.sym} 320 580 0 1 {name=l56 lab=u1}
C {devices/lab_pin.sym} 280 550 0 0 {name=l57 lab=gn}
C {devices/lab_pin.sym} 320 550 0 1 {name=l58 lab=u1}
T {14.0/0.5: band 1 step, total slope grows as C^1.5 to hold Kvco} 360 490 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 900 -200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l59 lab=t2}
C {devices/lab_pin.sym} 940 -200 0 1 {name=l60 lab=t2_bar}
T {complement for the transmission gates, static, minimum size} 860 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MA2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l61 lab=vctrl}
C {devices/lab_pin.sym} 920 30 0 1 {name=l62 lab=u2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l63 lab=t2}
C {devices/lab_pin.sym} 920 0 0 1 {name=l64 lab=vss}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MB2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l65 lab=u2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l66 lab=vctrl}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l67 lab=t2_bar}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l68 lab=vdd}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MC2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 1 {name=l69 lab=park}
C {devices/lab_pin.sym} 920 280 0 1 {name=l70 lab=u2}
C {devices/lab_pin.sym} 880 250 0 0 {name=l71 lab=t2_bar}
C {devices/lab_pin.sym} 920 250 0 1 {name=l72 lab=vss}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 960 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=MD2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l73 lab=u2}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l74 lab=park}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l75 lab=t2}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l76 lab=vdd}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 1260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 550 0 0 {name=MV2p L=0.5 W=11.7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 520 0 1 {name=l77 lab=u2}
C {devices/lab_pin.sym} 920 580 0 1 {name=l78 lab=u2}
C {devices/lab_pin.sym} 880 550 0 0 {name=l79 lab=gp}
C {devices/lab_pin.sym} 920 550 0 1 {name=l80 lab=u2}
T {11.7/0.5: band 2 step, total slope grows as C^1.5 to hold Kvco} 960 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 550 0 0 {name=MV2n L=0.5 W=11.7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l81 lab=u2}
C {devices/lab_pin.sym} 1220 580 0 1 {name=l82 lab=u2}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l83 lab=gn}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l84 lab=u2}
T {11.7/0.5: band 2 step, total slope grows as C^1.5 to hold Kvco} 1260 490 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1800 -200 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1760 -200 0 0 {name=l85 lab=t3}
C {devices/lab_pin.sym} 1840 -200 0 1 {name=l86 lab=t3_bar}
T {complement for the transmission gates, static, minimum size} 1760 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MA3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l87 lab=vctrl}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l88 lab=u3}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l89 lab=t3}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l90 lab=vss}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 1860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MB3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l91 lab=u3}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l92 lab=vctrl}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l93 lab=t3_bar}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l94 lab=vdd}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 2160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=MC3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l95 lab=park}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l96 lab=u3}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l97 lab=t3_bar}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l98 lab=vss}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 1860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 250 0 0 {name=MD3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l99 lab=u3}
C {devices/lab_pin.sym} 2120 280 0 1 {name=l100 lab=park}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l101 lab=t3}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l102 lab=vdd}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 2160 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 550 0 0 {name=MV3p L=0.5 W=12.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l103 lab=u3}
C {devices/lab_pin.sym} 1820 580 0 1 {name=l104 lab=u3}
C {devices/lab_pin.sym} 1780 550 0 0 {name=l105 lab=gp}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l106 lab=u3}
T {12.4/0.5: band 3 step, total slope grows as C^1.5 to hold Kvco} 1860 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 550 0 0 {name=MV3n L=0.5 W=12.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l107 lab=u3}
C {devices/lab_pin.sym} 2120 580 0 1 {name=l108 lab=u3}
C {devices/lab_pin.sym} 2080 550 0 0 {name=l109 lab=gn}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l110 lab=u3}
T {12.4/0.5: band 3 step, total slope grows as C^1.5 to hold Kvco} 2160 490 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2700 -200 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2660 -200 0 0 {name=l111 lab=t4}
C {devices/lab_pin.sym} 2740 -200 0 1 {name=l112 lab=t4_bar}
T {complement for the transmission gates, static, minimum size} 2660 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MA4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l113 lab=vctrl}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l114 lab=u4}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l115 lab=t4}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l116 lab=vss}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 2760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MB4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l117 lab=u4}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l118 lab=vctrl}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l119 lab=t4_bar}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l120 lab=vdd}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 3060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 250 0 0 {name=MC4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 220 0 1 {name=l121 lab=park}
C {devices/lab_pin.sym} 2720 280 0 1 {name=l122 lab=u4}
C {devices/lab_pin.sym} 2680 250 0 0 {name=l123 lab=t4_bar}
C {devices/lab_pin.sym} 2720 250 0 1 {name=l124 lab=vss}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 2760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 250 0 0 {name=MD4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 220 0 1 {name=l125 lab=u4}
C {devices/lab_pin.sym} 3020 280 0 1 {name=l126 lab=park}
C {devices/lab_pin.sym} 2980 250 0 0 {name=l127 lab=t4}
C {devices/lab_pin.sym} 3020 250 0 1 {name=l128 lab=vdd}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 3060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 550 0 0 {name=MV4p L=0.5 W=15.0 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 520 0 1 {name=l129 lab=u4}
C {devices/lab_pin.sym} 2720 580 0 1 {name=l130 lab=u4}
C {devices/lab_pin.sym} 2680 550 0 0 {name=l131 lab=gp}
C {devices/lab_pin.sym} 2720 550 0 1 {name=l132 lab=u4}
T {15.0/0.5: band 4 step, total slope grows as C^1.5 to hold Kvco} 2760 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 550 0 0 {name=MV4n L=0.5 W=15.0 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 520 0 1 {name=l133 lab=u4}
C {devices/lab_pin.sym} 3020 580 0 1 {name=l134 lab=u4}
C {devices/lab_pin.sym} 2980 550 0 0 {name=l135 lab=gn}
C {devices/lab_pin.sym} 3020 550 0 1 {name=l136 lab=u4}
T {15.0/0.5: band 4 step, total slope grows as C^1.5 to hold Kvco} 3060 490 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 3600 -200 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3560 -200 0 0 {name=l137 lab=t5}
C {devices/lab_pin.sym} 3640 -200 0 1 {name=l138 lab=t5_bar}
T {complement for the transmission gates, static, minimum size} 3560 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MA5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l139 lab=vctrl}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l140 lab=u5}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l141 lab=t5}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l142 lab=vss}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 3660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 0 0 0 {name=MB5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 -30 0 1 {name=l143 lab=u5}
C {devices/lab_pin.sym} 3920 30 0 1 {name=l144 lab=vctrl}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l145 lab=t5_bar}
C {devices/lab_pin.sym} 3920 0 0 1 {name=l146 lab=vdd}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 3960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 250 0 0 {name=MC5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 220 0 1 {name=l147 lab=park}
C {devices/lab_pin.sym} 3620 280 0 1 {name=l148 lab=u5}
C {devices/lab_pin.sym} 3580 250 0 0 {name=l149 lab=t5_bar}
C {devices/lab_pin.sym} 3620 250 0 1 {name=l150 lab=vss}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 3660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 250 0 0 {name=MD5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 220 0 1 {name=l151 lab=u5}
C {devices/lab_pin.sym} 3920 280 0 1 {name=l152 lab=park}
C {devices/lab_pin.sym} 3880 250 0 0 {name=l153 lab=t5}
C {devices/lab_pin.sym} 3920 250 0 1 {name=l154 lab=vdd}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 3960 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 550 0 0 {name=MV5p L=0.5 W=12.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 520 0 1 {name=l155 lab=u5}
C {devices/lab_pin.sym} 3620 580 0 1 {name=l156 lab=u5}
C {devices/lab_pin.sym} 3580 550 0 0 {name=l157 lab=gp}
C {devices/lab_pin.sym} 3620 550 0 1 {name=l158 lab=u5}
T {12.4/0.5: band 5 step, total slope grows as C^1.5 to hold Kvco} 3660 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 550 0 0 {name=MV5n L=0.5 W=12.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 520 0 1 {name=l159 lab=u5}
C {devices/lab_pin.sym} 3920 580 0 1 {name=l160 lab=u5}
C {devices/lab_pin.sym} 3880 550 0 0 {name=l161 lab=gn}
C {devices/lab_pin.sym} 3920 550 0 1 {name=l162 lab=u5}
T {12.4/0.5: band 5 step, total slope grows as C^1.5 to hold Kvco} 3960 490 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 4500 -200 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4460 -200 0 0 {name=l163 lab=t6}
C {devices/lab_pin.sym} 4540 -200 0 1 {name=l164 lab=t6_bar}
T {complement for the transmission gates, static, minimum size} 4460 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 0 0 0 {name=MA6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -30 0 1 {name=l165 lab=vctrl}
C {devices/lab_pin.sym} 4520 30 0 1 {name=l166 lab=u6}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l167 lab=t6}
C {devices/lab_pin.sym} 4520 0 0 1 {name=l168 lab=vss}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 4560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=MB6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=l169 lab=u6}
C {devices/lab_pin.sym} 4820 30 0 1 {name=l170 lab=vctrl}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l171 lab=t6_bar}
C {devices/lab_pin.sym} 4820 0 0 1 {name=l172 lab=vdd}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 4860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 250 0 0 {name=MC6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 220 0 1 {name=l173 lab=park}
C {devices/lab_pin.sym} 4520 280 0 1 {name=l174 lab=u6}
C {devices/lab_pin.sym} 4480 250 0 0 {name=l175 lab=t6_bar}
C {devices/lab_pin.sym} 4520 250 0 1 {name=l176 lab=vss}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 4560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 250 0 0 {name=MD6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 220 0 1 {name=l177 lab=u6}
C {devices/lab_pin.sym} 4820 280 0 1 {name=l178 lab=park}
C {devices/lab_pin.sym} 4780 250 0 0 {name=l179 lab=t6}
C {devices/lab_pin.sym} 4820 250 0 1 {name=l180 lab=vdd}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 4860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 550 0 0 {name=MV6p L=0.5 W=12.9 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 520 0 1 {name=l181 lab=u6}
C {devices/lab_pin.sym} 4520 580 0 1 {name=l182 lab=u6}
C {devices/lab_pin.sym} 4480 550 0 0 {name=l183 lab=gp}
C {devices/lab_pin.sym} 4520 550 0 1 {name=l184 lab=u6}
T {12.9/0.5: band 6 step, total slope grows as C^1.5 to hold Kvco} 4560 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 550 0 0 {name=MV6n L=0.5 W=12.9 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 520 0 1 {name=l185 lab=u6}
C {devices/lab_pin.sym} 4820 580 0 1 {name=l186 lab=u6}
C {devices/lab_pin.sym} 4780 550 0 0 {name=l187 lab=gn}
C {devices/lab_pin.sym} 4820 550 0 1 {name=l188 lab=u6}
T {12.9/0.5: band 6 step, total slope grows as C^1.5 to hold Kvco} 4860 490 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 5400 -200 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5360 -200 0 0 {name=l189 lab=t7}
C {devices/lab_pin.sym} 5440 -200 0 1 {name=l190 lab=t7_bar}
T {complement for the transmission gates, static, minimum size} 5360 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 0 0 0 {name=MA7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -30 0 1 {name=l191 lab=vctrl}
C {devices/lab_pin.sym} 5420 30 0 1 {name=l192 lab=u7}
C {devices/lab_pin.sym} 5380 0 0 0 {name=l193 lab=t7}
C {devices/lab_pin.sym} 5420 0 0 1 {name=l194 lab=vss}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 5460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 0 0 0 {name=MB7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 -30 0 1 {name=l195 lab=u7}
C {devices/lab_pin.sym} 5720 30 0 1 {name=l196 lab=vctrl}
C {devices/lab_pin.sym} 5680 0 0 0 {name=l197 lab=t7_bar}
C {devices/lab_pin.sym} 5720 0 0 1 {name=l198 lab=vdd}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 5760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 250 0 0 {name=MC7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 220 0 1 {name=l199 lab=park}
C {devices/lab_pin.sym} 5420 280 0 1 {name=l200 lab=u7}
C {devices/lab_pin.sym} 5380 250 0 0 {name=l201 lab=t7_bar}
C {devices/lab_pin.sym} 5420 250 0 1 {name=l202 lab=vss}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 5460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 250 0 0 {name=MD7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 220 0 1 {name=l203 lab=u7}
C {devices/lab_pin.sym} 5720 280 0 1 {name=l204 lab=park}
C {devices/lab_pin.sym} 5680 250 0 0 {name=l205 lab=t7}
C {devices/lab_pin.sym} 5720 250 0 1 {name=l206 lab=vdd}
T {passes 0.4 to 1.5 V, unit node settles in under 0.5 ns} 5760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 550 0 0 {name=MV7p L=0.5 W=14.7 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 520 0 1 {name=l207 lab=u7}
C {devices/lab_pin.sym} 5420 580 0 1 {name=l208 lab=u7}
C {devices/lab_pin.sym} 5380 550 0 0 {name=l209 lab=gp}
C {devices/lab_pin.sym} 5420 550 0 1 {name=l210 lab=u7}
T {14.7/0.5: band 7 step, total slope grows as C^1.5 to hold Kvco} 5460 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 550 0 0 {name=MV7n L=0.5 W=14.7 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 520 0 1 {name=l211 lab=u7}
C {devices/lab_pin.sym} 5720 580 0 1 {name=l212 lab=u7}
C {devices/lab_pin.sym} 5680 550 0 0 {name=l213 lab=gn}
C {devices/lab_pin.sym} 5720 550 0 1 {name=l214 lab=u7}
T {14.7/0.5: band 7 step, total slope grows as C^1.5 to hold Kvco} 5760 490 0 0 0.2 0.2 {}
