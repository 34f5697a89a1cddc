v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=tn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=b0}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=b1}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=b2}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=t1}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=t2}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=t3}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=t4}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=t5}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=t6}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=t7}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=vss}
C {sky130_stdcells/inv_1.sym} 0 -500 0 0 {name=xb0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 -500 0 0 {name=l1 lab=b0}
C {devices/lab_pin.sym} 40 -500 0 1 {name=l2 lab=b0_bar}
T {complement for the off bias, static, minimum size} -40 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=Cb0p W=3.64 L=3.64 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l3 lab=tp}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l4 lab=b0_p}
T {1 LSB: 28 fF a side per LSB, 12.5 fF differential step with the switch off} 30 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mb0 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=b0_p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 lab=b0_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=b0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {6 um per LSB, about 120 ohm on, unit Q near 30 at 3 GHz} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=Cb0n W=3.64 L=3.64 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l9 lab=tn}
C {devices/lab_pin.sym} 0 330 0 1 {name=l10 lab=b0_n}
T {1 LSB: 28 fF a side per LSB, 12.5 fF differential step with the switch off} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 250 -100 0 0 {name=Rb0p L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 -130 0 1 {name=l11 lab=b0_p}
C {devices/lab_pin.sym} 250 -70 0 1 {name=l12 lab=b0_bar}
C {devices/lab_pin.sym} 230 -100 0 0 {name=l13 lab=vss}
T {about 93 kohm over mult, holds the off switch at vdd with little tank loss} 280 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 250 150 0 0 {name=Rb0n L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 120 0 1 {name=l14 lab=b0_n}
C {devices/lab_pin.sym} 250 180 0 1 {name=l15 lab=b0_bar}
C {devices/lab_pin.sym} 230 150 0 0 {name=l16 lab=vss}
T {about 93 kohm over mult, holds the off switch at vdd with little tank loss} 280 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 450 -100 0 0 {name=CWb0p m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 450 -130 0 1 {name=l17 lab=b0_p}
C {devices/lab_pin.sym} 450 -70 0 1 {name=l18 lab=vss}
T {wire-load estimate, unit node} 480 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 450 150 0 0 {name=CWb0n m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 450 120 0 1 {name=l19 lab=b0_n}
C {devices/lab_pin.sym} 450 180 0 1 {name=l20 lab=vss}
T {wire-load estimate, unit node} 480 90 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 700 -500 0 0 {name=xb1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 660 -500 0 0 {name=l21 lab=b1}
C {devices/lab_pin.sym} 740 -500 0 1 {name=l22 lab=b1_bar}
T {complement for the off bias, static, minimum size} 660 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -300 0 0 {name=Cb1p W=3.64 L=3.64 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l23 lab=tp}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l24 lab=b1_p}
T {2 LSB: 28 fF a side per LSB, 12.5 fF differential step with the switch off} 730 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Mb1 L=0.15 W=6 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l25 lab=b1_p}
C {devices/lab_pin.sym} 720 30 0 1 {name=l26 lab=b1_n}
C {devices/lab_pin.sym} 680 0 0 0 {name=l27 lab=b1}
C {devices/lab_pin.sym} 720 0 0 1 {name=l28 lab=vss}
T {6 um per LSB, about 120 ohm on, unit Q near 30 at 3 GHz} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=Cb1n W=3.64 L=3.64 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 270 0 1 {name=l29 lab=tn}
C {devices/lab_pin.sym} 700 330 0 1 {name=l30 lab=b1_n}
T {2 LSB: 28 fF a side per LSB, 12.5 fF differential step with the switch off} 730 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 950 -100 0 0 {name=Rb1p L=100 model=res_high_po_0p35 spiceprefix=X mult=2}
C {devices/lab_pin.sym} 950 -130 0 1 {name=l31 lab=b1_p}
C {devices/lab_pin.sym} 950 -70 0 1 {name=l32 lab=b1_bar}
C {devices/lab_pin.sym} 930 -100 0 0 {name=l33 lab=vss}
T {about 93 kohm over mult, holds the off switch at vdd with little tank loss} 980 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 950 150 0 0 {name=Rb1n L=100 model=res_high_po_0p35 spiceprefix=X mult=2}
C {devices/lab_pin.sym} 950 120 0 1 {name=l34 lab=b1_n}
C {devices/lab_pin.sym} 950 180 0 1 {name=l35 lab=b1_bar}
C {devices/lab_pin.sym} 930 150 0 0 {name=l36 lab=vss}
T {about 93 kohm over mult, holds the off switch at vdd with little tank loss} 980 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 1150 -100 0 0 {name=CWb1p m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1150 -130 0 1 {name=l37 lab=b1_p}
C {devices/lab_pin.sym} 1150 -70 0 1 {name=l38 lab=vss}
T {wire-load estimate, unit node} 1180 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 1150 150 0 0 {name=CWb1n m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1150 120 0 1 {name=l39 lab=b1_n}
C {devices/lab_pin.sym} 1150 180 0 1 {name=l40 lab=vss}
T {wire-load estimate, unit node} 1180 90 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1400 -500 0 0 {name=xb2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1360 -500 0 0 {name=l41 lab=b2}
C {devices/lab_pin.sym} 1440 -500 0 1 {name=l42 lab=b2_bar}
T {complement for the off bias, static, minimum size} 1360 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -300 0 0 {name=Cb2p W=3.64 L=3.64 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -330 0 1 {name=l43 lab=tp}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=l44 lab=b2_p}
T {4 LSB: 28 fF a side per LSB, 12.5 fF differential step with the switch off} 1430 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=Mb2 L=0.15 W=6 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l45 lab=b2_p}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l46 lab=b2_n}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l47 lab=b2}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l48 lab=vss}
T {6 um per LSB, about 120 ohm on, unit Q near 30 at 3 GHz} 1460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=Cb2n W=3.64 L=3.64 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 270 0 1 {name=l49 lab=tn}
C {devices/lab_pin.sym} 1400 330 0 1 {name=l50 lab=b2_n}
T {4 LSB: 28 fF a side per LSB, 12.5 fF differential step with the switch off} 1430 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1650 -100 0 0 {name=Rb2p L=100 model=res_high_po_0p35 spiceprefix=X mult=4}
C {devices/lab_pin.sym} 1650 -130 0 1 {name=l51 lab=b2_p}
C {devices/lab_pin.sym} 1650 -70 0 1 {name=l52 lab=b2_bar}
C {devices/lab_pin.sym} 1630 -100 0 0 {name=l53 lab=vss}
T {about 93 kohm over mult, holds the off switch at vdd with little tank loss} 1680 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1650 150 0 0 {name=Rb2n L=100 model=res_high_po_0p35 spiceprefix=X mult=4}
C {devices/lab_pin.sym} 1650 120 0 1 {name=l54 lab=b2_n}
C {devices/lab_pin.sym} 1650 180 0 1 {name=l55 lab=b2_bar}
C {devices/lab_pin.sym} 1630 150 0 0 {name=l56 lab=vss}
T {about 93 kohm over mult, holds the off switch at vdd with little tank loss} 1680 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 1850 -100 0 0 {name=CWb2p m=1 value=2.0f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1850 -130 0 1 {name=l57 lab=b2_p}
C {devices/lab_pin.sym} 1850 -70 0 1 {name=l58 lab=vss}
T {wire-load estimate, unit node} 1880 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 1850 150 0 0 {name=CWb2n m=1 value=2.0f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1850 120 0 1 {name=l59 lab=b2_n}
C {devices/lab_pin.sym} 1850 180 0 1 {name=l60 lab=vss}
T {wire-load estimate, unit node} 1880 90 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2100 -500 0 0 {name=xt1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2060 -500 0 0 {name=l61 lab=t1}
C {devices/lab_pin.sym} 2140 -500 0 1 {name=l62 lab=t1_bar}
T {complement for the off bias, static, minimum size} 2060 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -300 0 0 {name=Ct1p W=3.64 L=3.64 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -330 0 1 {name=l63 lab=tp}
C {devices/lab_pin.sym} 2100 -270 0 1 {name=l64 lab=t1_p}
T {8 LSB: 28 fF a side per LSB, 12.5 fF differential step with the switch off} 2130 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Mt1 L=0.15 W=6 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l65 lab=t1_p}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l66 lab=t1_n}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l67 lab=t1}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l68 lab=vss}
T {6 um per LSB, about 120 ohm on, unit Q near 30 at 3 GHz} 2160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 300 0 0 {name=Ct1n W=3.64 L=3.64 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 270 0 1 {name=l69 lab=tn}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l70 lab=t1_n}
T {8 LSB: 28 fF a side per LSB, 12.5 fF differential step with the switch off} 2130 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2350 -100 0 0 {name=Rt1p L=100 model=res_high_po_0p35 spiceprefix=X mult=8}
C {devices/lab_pin.sym} 2350 -130 0 1 {name=l71 lab=t1_p}
C {devices/lab_pin.sym} 2350 -70 0 1 {name=l72 lab=t1_bar}
C {devices/lab_pin.sym} 2330 -100 0 0 {name=l73 lab=vss}
T {about 93 kohm over mult, holds the off switch at vdd with little tank loss} 2380 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2350 150 0 0 {name=Rt1n L=100 model=res_high_po_0p35 spiceprefix=X mult=8}
C {devices/lab_pin.sym} 2350 120 0 1 {name=l74 lab=t1_n}
C {devices/lab_pin.sym} 2350 180 0 1 {name=l75 lab=t1_bar}
C {devices/lab_pin.sym} 2330 150 0 0 {name=l76 lab=vss}
T {about 93 kohm over mult, holds the off switch at vdd with little tank loss} 2380 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 2550 -100 0 0 {name=CWt1p m=1 value=4.0f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2550 -130 0 1 {name=l77 lab=t1_p}
C {devices/lab_pin.sym} 2550 -70 0 1 {name=l78 lab=vss}
T {wire-load estimate, unit node} 2580 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 2550 150 0 0 {name=CWt1n m=1 value=4.0f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2550 120 0 1 {name=l79 lab=t1_n}
C {devices/lab_pin.sym} 2550 180 0 1 {name=l80 lab=vss}
T {wire-load estimate, unit node} 2580 90 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2800 -500 0 0 {name=xt2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2760 -500 0 0 {name=l81 lab=t2}
C {devices/lab_pin.sym} 2840 -500 0 1 {name=l82 lab=t2_bar}
T {complement for the off bias, static, minimum size} 2760 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -300 0 0 {name=Ct2p W=3.64 L=3.64 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -330 0 1 {name=l83 lab=tp}
C {devices/lab_pin.sym} 2800 -270 0 1 {name=l84 lab=t2_p}
T {8 LSB: 28 fF a side per LSB, 12.5 fF differential step with the switch off} 2830 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=Mt2 L=0.15 W=6 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l85 lab=t2_p}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l86 lab=t2_n}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l87 lab=t2}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l88 lab=vss}
T {6 um per LSB, about 120 ohm on, unit Q near 30 at 3 GHz} 2860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 300 0 0 {name=Ct2n W=3.64 L=3.64 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 270 0 1 {name=l89 lab=tn}
C {devices/lab_pin.sym} 2800 330 0 1 {name=l90 lab=t2_n}
T {8 LSB: 28 fF a side per LSB, 12.5 fF differential step with the switch off} 2830 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3050 -100 0 0 {name=Rt2p L=100 model=res_high_po_0p35 spiceprefix=X mult=8}
C {devices/lab_pin.sym} 3050 -130 0 1 {name=l91 lab=t2_p}
C {devices/lab_pin.sym} 3050 -70 0 1 {name=l92 lab=t2_bar}
C {devices/lab_pin.sym} 3030 -100 0 0 {name=l93 lab=vss}
T {about 93 kohm over mult, holds the off switch at vdd with little tank loss} 3080 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3050 150 0 0 {name=Rt2n L=100 model=res_high_po_0p35 spiceprefix=X mult=8}
C {devices/lab_pin.sym} 3050 120 0 1 {name=l94 lab=t2_n}
C {devices/lab_pin.sym} 3050 180 0 1 {name=l95 lab=t2_bar}
C {devices/lab_pin.sym} 3030 150 0 0 {name=l96 lab=vss}
T {about 93 kohm over mult, holds the off switch at vdd with little tank loss} 3080 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 3250 -100 0 0 {name=CWt2p m=1 value=4.0f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3250 -130 0 1 {name=l97 lab=t2_p}
C {devices/lab_pin.sym} 3250 -70 0 1 {name=l98 lab=vss}
T {wire-load estimate, unit node} 3280 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 3250 150 0 0 {name=CWt2n m=1 value=4.0f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3250 120 0 1 {name=l99 lab=t2_n}
C {devices/lab_pin.sym} 3250 180 0 1 {name=l100 lab=vss}
T {wire-load estimate, unit node} 3280 90 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 3500 -500 0 0 {name=xt3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3460 -500 0 0 {name=l101 lab=t3}
C {devices/lab_pin.sym} 3540 -500 0 1 {name=l102 lab=t3_bar}
T {complement for the off bias, static, minimum size} 3460 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -300 0 0 {name=Ct3p W=3.64 L=3.64 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 -330 0 1 {name=l103 lab=tp}
C {devices/lab_pin.sym} 3500 -270 0 1 {name=l104 lab=t3_p}
T {8 LSB: 28 fF a side per LSB, 12.5 fF differential step with the switch off} 3530 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=Mt3 L=0.15 W=6 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l105 lab=t3_p}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l106 lab=t3_n}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l107 lab=t3}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l108 lab=vss}
T {6 um per LSB, about 120 ohm on, unit Q near 30 at 3 GHz} 3560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 300 0 0 {name=Ct3n W=3.64 L=3.64 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 270 0 1 {name=l109 lab=tn}
C {devices/lab_pin.sym} 3500 330 0 1 {name=l110 lab=t3_n}
T {8 LSB: 28 fF a side per LSB, 12.5 fF differential step with the switch off} 3530 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3750 -100 0 0 {name=Rt3p L=100 model=res_high_po_0p35 spiceprefix=X mult=8}
C {devices/lab_pin.sym} 3750 -130 0 1 {name=l111 lab=t3_p}
C {devices/lab_pin.sym} 3750 -70 0 1 {name=l112 lab=t3_bar}
C {devices/lab_pin.sym} 3730 -100 0 0 {name=l113 lab=vss}
T {about 93 kohm over mult, holds the off switch at vdd with little tank loss} 3780 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3750 150 0 0 {name=Rt3n L=100 model=res_high_po_0p35 spiceprefix=X mult=8}
C {devices/lab_pin.sym} 3750 120 0 1 {name=l114 lab=t3_n}
C {devices/lab_pin.sym} 3750 180 0 1 {name=l115 lab=t3_bar}
C {devices/lab_pin.sym} 3730 150 0 0 {name=l116 lab=vss}
T {about 93 kohm over mult, holds the off switch at vdd with little tank loss} 3780 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 3950 -100 0 0 {name=CWt3p m=1 value=4.0f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3950 -130 0 1 {name=l117 lab=t3_p}
C {devices/lab_pin.sym} 3950 -70 0 1 {name=l118 lab=vss}
T {wire-load estimate, unit node} 3980 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 3950 150 0 0 {name=CWt3n m=1 value=4.0f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3950 120 0 1 {name=l119 lab=t3_n}
C {devices/lab_pin.sym} 3950 180 0 1 {name=l120 lab=vss}
T {wire-load estimate, unit node} 3980 90 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 4200 -500 0 0 {name=xt4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4160 -500 0 0 {name=l121 lab=t4}
C {devices/lab_pin.sym} 4240 -500 0 1 {name=l122 lab=t4_bar}
T {complement for the off bias, static, minimum size} 4160 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -300 0 0 {name=Ct4p W=3.64 L=3.64 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 -330 0 1 {name=l123 lab=tp}
C {devices/lab_pin.sym} 4200 -270 0 1 {name=l124 lab=t4_p}
T {8 LSB: 28 fF a side per LSB, 12.5 fF differential step with the switch off} 4230 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=Mt4 L=0.15 W=6 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l125 lab=t4_p}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l126 lab=t4_n}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l127 lab=t4}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l128 lab=vss}
T {6 um per LSB, about 120 ohm on, unit Q near 30 at 3 GHz} 4260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 300 0 0 {name=Ct4n W=3.64 L=3.64 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 270 0 1 {name=l129 lab=tn}
C {devices/lab_pin.sym} 4200 330 0 1 {name=l130 lab=t4_n}
T {8 LSB: 28 fF a side per LSB, 12.5 fF differential step with the switch off} 4230 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4450 -100 0 0 {name=Rt4p L=100 model=res_high_po_0p35 spiceprefix=X mult=8}
C {devices/lab_pin.sym} 4450 -130 0 1 {name=l131 lab=t4_p}
C {devices/lab_pin.sym} 4450 -70 0 1 {name=l132 lab=t4_bar}
C {devices/lab_pin.sym} 4430 -100 0 0 {name=l133 lab=vss}
T {about 93 kohm over mult, holds the off switch at vdd with little tank loss} 4480 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4450 150 0 0 {name=Rt4n L=100 model=res_high_po_0p35 spiceprefix=X mult=8}
C {devices/lab_pin.sym} 4450 120 0 1 {name=l134 lab=t4_n}
C {devices/lab_pin.sym} 4450 180 0 1 {name=l135 lab=t4_bar}
C {devices/lab_pin.sym} 4430 150 0 0 {name=l136 lab=vss}
T {about 93 kohm over mult, holds the off switch at vdd with little tank loss} 4480 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 4650 -100 0 0 {name=CWt4p m=1 value=4.0f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4650 -130 0 1 {name=l137 lab=t4_p}
C {devices/lab_pin.sym} 4650 -70 0 1 {name=l138 lab=vss}
T {wire-load estimate, unit node} 4680 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 4650 150 0 0 {name=CWt4n m=1 value=4.0f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4650 120 0 1 {name=l139 lab=t4_n}
C {devices/lab_pin.sym} 4650 180 0 1 {name=l140 lab=vss}
T {wire-load estimate, unit node} 4680 90 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 4900 -500 0 0 {name=xt5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4860 -500 0 0 {name=l141 lab=t5}
C {devices/lab_pin.sym} 4940 -500 0 1 {name=l142 lab=t5_bar}
T {complement for the off bias, static, minimum size} 4860 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 -300 0 0 {name=Ct5p W=3.64 L=3.64 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4900 -330 0 1 {name=l143 lab=tp}
C {devices/lab_pin.sym} 4900 -270 0 1 {name=l144 lab=t5_p}
T {8 LSB: 28 fF a side per LSB, 12.5 fF differential step with the switch off} 4930 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 0 0 0 {name=Mt5 L=0.15 W=6 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 -30 0 1 {name=l145 lab=t5_p}
C {devices/lab_pin.sym} 4920 30 0 1 {name=l146 lab=t5_n}
C {devices/lab_pin.sym} 4880 0 0 0 {name=l147 lab=t5}
C {devices/lab_pin.sym} 4920 0 0 1 {name=l148 lab=vss}
T {6 um per LSB, about 120 ohm on, unit Q near 30 at 3 GHz} 4960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 300 0 0 {name=Ct5n W=3.64 L=3.64 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4900 270 0 1 {name=l149 lab=tn}
C {devices/lab_pin.sym} 4900 330 0 1 {name=l150 lab=t5_n}
T {8 LSB: 28 fF a side per LSB, 12.5 fF differential step with the switch off} 4930 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5150 -100 0 0 {name=Rt5p L=100 model=res_high_po_0p35 spiceprefix=X mult=8}
C {devices/lab_pin.sym} 5150 -130 0 1 {name=l151 lab=t5_p}
C {devices/lab_pin.sym} 5150 -70 0 1 {name=l152 lab=t5_bar}
C {devices/lab_pin.sym} 5130 -100 0 0 {name=l153 lab=vss}
T {about 93 kohm over mult, holds the off switch at vdd with little tank loss} 5180 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5150 150 0 0 {name=Rt5n L=100 model=res_high_po_0p35 spiceprefix=X mult=8}
C {devices/lab_pin.sym} 5150 120 0 1 {name=l154 lab=t5_n}
C {devices/lab_pin.sym} 5150 180 0 1 {name=l155 lab=t5_bar}
C {devices/lab_pin.sym} 5130 150 0 0 {name=l156 lab=vss}
T {about 93 kohm over mult, holds the off switch at vdd with little tank loss} 5180 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 5350 -100 0 0 {name=CWt5p m=1 value=4.0f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 5350 -130 0 1 {name=l157 lab=t5_p}
C {devices/lab_pin.sym} 5350 -70 0 1 {name=l158 lab=vss}
T {wire-load estimate, unit node} 5380 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 5350 150 0 0 {name=CWt5n m=1 value=4.0f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 5350 120 0 1 {name=l159 lab=t5_n}
C {devices/lab_pin.sym} 5350 180 0 1 {name=l160 lab=vss}
T {wire-load estimate, unit node} 5380 90 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 5600 -500 0 0 {name=xt6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5560 -500 0 0 {name=l161 lab=t6}
C {devices/lab_pin.sym} 5640 -500 0 1 {name=l162 lab=t6_bar}
T {complement for the off bias, static, minimum size} 5560 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 -300 0 0 {name=Ct6p W=3.64 L=3.64 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 5600 -330 0 1 {name=l163 lab=tp}
C {devices/lab_pin.sym} 5600 -270 0 1 {name=l164 lab=t6_p}
T {8 LSB: 28 fF a side per LSB, 12.5 fF differential step with the switch off} 5630 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 0 0 0 {name=Mt6 L=0.15 W=6 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 -30 0 1 {name=l165 lab=t6_p}
C {devices/lab_pin.sym} 5620 30 0 1 {name=l166 lab=t6_n}
C {devices/lab_pin.sym} 5580 0 0 0 {name=l167 lab=t6}
C {devices/lab_pin.sym} 5620 0 0 1 {name=l168 lab=vss}
T {6 um per LSB, about 120 ohm on, unit Q near 30 at 3 GHz} 5660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 300 0 0 {name=Ct6n W=3.64 L=3.64 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 5600 270 0 1 {name=l169 lab=tn}
C {devices/lab_pin.sym} 5600 330 0 1 {name=l170 lab=t6_n}
T {8 LSB: 28 fF a side per LSB, 12.5 fF differential step with the switch off} 5630 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5850 -100 0 0 {name=Rt6p L=100 model=res_high_po_0p35 spiceprefix=X mult=8}
C {devices/lab_pin.sym} 5850 -130 0 1 {name=l171 lab=t6_p}
C {devices/lab_pin.sym} 5850 -70 0 1 {name=l172 lab=t6_bar}
C {devices/lab_pin.sym} 5830 -100 0 0 {name=l173 lab=vss}
T {about 93 kohm over mult, holds the off switch at vdd with little tank loss} 5880 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5850 150 0 0 {name=Rt6n L=100 model=res_high_po_0p35 spiceprefix=X mult=8}
C {devices/lab_pin.sym} 5850 120 0 1 {name=l174 lab=t6_n}
C {devices/lab_pin.sym} 5850 180 0 1 {name=l175 lab=t6_bar}
C {devices/lab_pin.sym} 5830 150 0 0 {name=l176 lab=vss}
T {about 93 kohm over mult, holds the off switch at vdd with little tank loss} 5880 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 6050 -100 0 0 {name=CWt6p m=1 value=4.0f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 6050 -130 0 1 {name=l177 lab=t6_p}
C {devices/lab_pin.sym} 6050 -70 0 1 {name=l178 lab=vss}
T {wire-load estimate, unit node} 6080 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 6050 150 0 0 {name=CWt6n m=1 value=4.0f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 6050 120 0 1 {name=l179 lab=t6_n}
C {devices/lab_pin.sym} 6050 180 0 1 {name=l180 lab=vss}
T {wire-load estimate, unit node} 6080 90 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 6300 -500 0 0 {name=xt7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 6260 -500 0 0 {name=l181 lab=t7}
C {devices/lab_pin.sym} 6340 -500 0 1 {name=l182 lab=t7_bar}
T {complement for the off bias, static, minimum size} 6260 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6300 -300 0 0 {name=Ct7p W=3.64 L=3.64 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 6300 -330 0 1 {name=l183 lab=tp}
C {devices/lab_pin.sym} 6300 -270 0 1 {name=l184 lab=t7_p}
T {8 LSB: 28 fF a side per LSB, 12.5 fF differential step with the switch off} 6330 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 0 0 0 {name=Mt7 L=0.15 W=6 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6320 -30 0 1 {name=l185 lab=t7_p}
C {devices/lab_pin.sym} 6320 30 0 1 {name=l186 lab=t7_n}
C {devices/lab_pin.sym} 6280 0 0 0 {name=l187 lab=t7}
C {devices/lab_pin.sym} 6320 0 0 1 {name=l188 lab=vss}
T {6 um per LSB, about 120 ohm on, unit Q near 30 at 3 GHz} 6360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6300 300 0 0 {name=Ct7n W=3.64 L=3.64 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 6300 270 0 1 {name=l189 lab=tn}
C {devices/lab_pin.sym} 6300 330 0 1 {name=l190 lab=t7_n}
T {8 LSB: 28 fF a side per LSB, 12.5 fF differential step with the switch off} 6330 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6550 -100 0 0 {name=Rt7p L=100 model=res_high_po_0p35 spiceprefix=X mult=8}
C {devices/lab_pin.sym} 6550 -130 0 1 {name=l191 lab=t7_p}
C {devices/lab_pin.sym} 6550 -70 0 1 {name=l192 lab=t7_bar}
C {devices/lab_pin.sym} 6530 -100 0 0 {name=l193 lab=vss}
T {about 93 kohm over mult, holds the off switch at vdd with little tank loss} 6580 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6550 150 0 0 {name=Rt7n L=100 model=res_high_po_0p35 spiceprefix=X mult=8}
C {devices/lab_pin.sym} 6550 120 0 1 {name=l194 lab=t7_n}
C {devices/lab_pin.sym} 6550 180 0 1 {name=l195 lab=t7_bar}
C {devices/lab_pin.sym} 6530 150 0 0 {name=l196 lab=vss}
T {about 93 kohm over mult, holds the off switch at vdd with little tank loss} 6580 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 6750 -100 0 0 {name=CWt7p m=1 value=4.0f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 6750 -130 0 1 {name=l197 lab=t7_p}
C {devices/lab_pin.sym} 6750 -70 0 1 {name=l198 lab=vss}
T {wire-load estimate, unit node} 6780 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 6750 150 0 0 {name=CWt7n m=1 value=4.0f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 6750 120 0 1 {name=l199 lab=t7_n}
C {devices/lab_pin.sym} 6750 180 0 1 {name=l200 lab=vss}
T {wire-load estimate, unit node} 6780 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 0 0 0 {name=CF1 W=9.03 L=9.03 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -30 0 1 {name=l201 lab=tp}
C {devices/lab_pin.sym} -300 30 0 1 {name=l202 lab=tn}
T {170 fF fixed, puts code 32 at 3.0 GHz at the window centre} -270 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 300 0 0 {name=CF2 W=9.03 L=9.03 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -300 270 0 1 {name=l203 lab=tn}
C {devices/lab_pin.sym} -300 330 0 1 {name=l204 lab=tp}
T {170 fF fixed, puts code 32 at 3.0 GHz at the window centre} -270 240 0 0 0.2 0.2 {}
