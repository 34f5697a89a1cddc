v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=fdiv}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=up}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=upb}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=dn}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=dnb}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sky130_stdcells/inv_1.sym} 0 500 0 0 {name=xa1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 500 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} 40 500 0 1 {name=l2 lab=refb}
T {minimum size, input to rising-edge polarity} 30 580 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 500 500 0 0 {name=xa2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 480 0 0 {name=l3 lab=refb}
C {devices/lab_pin.sym} 440 520 0 0 {name=l4 lab=ub}
C {devices/lab_pin.sym} 560 500 0 1 {name=l5 lab=a2}
T {minimum size, input gate} 530 580 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 1000 500 0 0 {name=xa3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 460 0 0 {name=l6 lab=a2}
C {devices/lab_pin.sym} 940 500 0 0 {name=l7 lab=a6}
C {devices/lab_pin.sym} 940 540 0 0 {name=l8 lab=rd}
C {devices/lab_pin.sym} 1060 500 0 1 {name=l9 lab=ub}
T {minimum size, output state (low = asserted)} 1030 580 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1500 500 0 0 {name=xa4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1440 480 0 0 {name=l10 lab=a2}
C {devices/lab_pin.sym} 1440 520 0 0 {name=l11 lab=a7}
C {devices/lab_pin.sym} 1560 500 0 1 {name=l12 lab=a6}
T {minimum size, hold latch} 1530 580 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 2000 500 0 0 {name=xa5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1940 480 0 0 {name=l13 lab=a6}
C {devices/lab_pin.sym} 1940 520 0 0 {name=l14 lab=rd}
C {devices/lab_pin.sym} 2060 500 0 1 {name=l15 lab=a7}
T {minimum size, hold latch} 2030 580 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2500 500 0 0 {name=xb1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2460 500 0 0 {name=l16 lab=fdiv}
C {devices/lab_pin.sym} 2540 500 0 1 {name=l17 lab=fdivb}
T {minimum size, input to rising-edge polarity} 2530 580 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 800 0 0 {name=xb2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 780 0 0 {name=l18 lab=fdivb}
C {devices/lab_pin.sym} -60 820 0 0 {name=l19 lab=db}
C {devices/lab_pin.sym} 60 800 0 1 {name=l20 lab=b2}
T {minimum size, input gate} 30 880 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 500 800 0 0 {name=xb3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 760 0 0 {name=l21 lab=b2}
C {devices/lab_pin.sym} 440 800 0 0 {name=l22 lab=b6}
C {devices/lab_pin.sym} 440 840 0 0 {name=l23 lab=rd}
C {devices/lab_pin.sym} 560 800 0 1 {name=l24 lab=db}
T {minimum size, output state (low = asserted)} 530 880 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1000 800 0 0 {name=xb4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 780 0 0 {name=l25 lab=b2}
C {devices/lab_pin.sym} 940 820 0 0 {name=l26 lab=b7}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l27 lab=b6}
T {minimum size, hold latch} 1030 880 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1500 800 0 0 {name=xb5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1440 780 0 0 {name=l28 lab=b6}
C {devices/lab_pin.sym} 1440 820 0 0 {name=l29 lab=rd}
C {devices/lab_pin.sym} 1560 800 0 1 {name=l30 lab=b7}
T {minimum size, hold latch} 1530 880 0 0 0.2 0.2 {}
C {sky130_stdcells/nand4_1.sym} 2000 800 0 0 {name=xr0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1940 740 0 0 {name=l31 lab=a2}
C {devices/lab_pin.sym} 1940 780 0 0 {name=l32 lab=a6}
C {devices/lab_pin.sym} 1940 820 0 0 {name=l33 lab=b2}
C {devices/lab_pin.sym} 1940 860 0 0 {name=l34 lab=b6}
C {devices/lab_pin.sym} 2060 800 0 1 {name=l35 lab=r0}
T {minimum size, reset when both sides are set} 2030 880 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2500 800 0 0 {name=xr1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2460 800 0 0 {name=l36 lab=r0}
C {devices/lab_pin.sym} 2540 800 0 1 {name=l37 lab=r1}
T {reset delay, four inv_1 give 255 ps at tt, 330 ps at ss, 208 ps at ff} 2530 880 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 1100 0 0 {name=xr2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 1100 0 0 {name=l38 lab=r1}
C {devices/lab_pin.sym} 40 1100 0 1 {name=l39 lab=r2}
T {reset delay stage} 30 1180 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 500 1100 0 0 {name=xr3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 460 1100 0 0 {name=l40 lab=r2}
C {devices/lab_pin.sym} 540 1100 0 1 {name=l41 lab=r3}
T {reset delay stage} 530 1180 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1000 1100 0 0 {name=xr4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 960 1100 0 0 {name=l42 lab=r3}
C {devices/lab_pin.sym} 1040 1100 0 1 {name=l43 lab=rd}
T {reset delay stage} 1030 1180 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1500 1100 0 0 {name=xuo1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 1100 0 0 {name=l44 lab=ub}
C {devices/lab_pin.sym} 1540 1100 0 1 {name=l45 lab=uq}
T {minimum size, true path} 1530 1180 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2000 1100 0 0 {name=xuo2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1960 1100 0 0 {name=l46 lab=uq}
C {devices/lab_pin.sym} 2040 1100 0 1 {name=l47 lab=ui}
T {minimum size, true path} 2030 1180 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 2500 1100 0 0 {name=xuo3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2460 1100 0 0 {name=l48 lab=ui}
C {devices/lab_pin.sym} 2540 1100 0 1 {name=l49 lab=up}
T {x2 drives two 8 um switch gates} 2530 1180 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 1400 0 0 {name=xuo4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 1400 0 0 {name=l50 lab=ub}
C {devices/lab_pin.sym} 40 1400 0 1 {name=l51 lab=ux}
T {minimum size, complement path} 30 1480 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 500 1400 0 0 {name=xuo5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 460 1400 0 0 {name=l52 lab=ux}
C {devices/lab_pin.sym} 540 1400 0 1 {name=l53 lab=upb}
T {x2, same load as the true output} 530 1480 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1000 1400 0 0 {name=xuk1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 960 1400 0 0 {name=l54 lab=ui}
C {devices/lab_pin.sym} 1040 1400 0 1 {name=l55 lab=ux}
T {cross-coupled pair aligns the crossings of the two paths, which differ by one stage} 1030 1480 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1500 1400 0 0 {name=xuk2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 1400 0 0 {name=l56 lab=ux}
C {devices/lab_pin.sym} 1540 1400 0 1 {name=l57 lab=ui}
T {minimum size, weak against the path inverters} 1530 1480 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2000 1400 0 0 {name=xdo1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1960 1400 0 0 {name=l58 lab=db}
C {devices/lab_pin.sym} 2040 1400 0 1 {name=l59 lab=dq}
T {minimum size, true path} 2030 1480 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2500 1400 0 0 {name=xdo2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2460 1400 0 0 {name=l60 lab=dq}
C {devices/lab_pin.sym} 2540 1400 0 1 {name=l61 lab=di}
T {minimum size, true path} 2530 1480 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 0 1700 0 0 {name=xdo3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 1700 0 0 {name=l62 lab=di}
C {devices/lab_pin.sym} 40 1700 0 1 {name=l63 lab=dn}
T {x2 drives two 8 um switch gates} 30 1780 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 500 1700 0 0 {name=xdo4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 460 1700 0 0 {name=l64 lab=db}
C {devices/lab_pin.sym} 540 1700 0 1 {name=l65 lab=dx}
T {minimum size, complement path} 530 1780 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1000 1700 0 0 {name=xdo5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 960 1700 0 0 {name=l66 lab=dx}
C {devices/lab_pin.sym} 1040 1700 0 1 {name=l67 lab=dnb}
T {x2, same load as the true output} 1030 1780 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1500 1700 0 0 {name=xdk1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 1700 0 0 {name=l68 lab=di}
C {devices/lab_pin.sym} 1540 1700 0 1 {name=l69 lab=dx}
T {cross-coupled pair aligns the crossings of the two paths, which differ by one stage} 1530 1780 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2000 1700 0 0 {name=xdk2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1960 1700 0 0 {name=l70 lab=dx}
C {devices/lab_pin.sym} 2040 1700 0 1 {name=l71 lab=di}
T {minimum size, weak against the path inverters} 2030 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1700 0 0 {name=C1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 1670 0 0 {name=l72 lab=refb}
C {devices/lab_pin.sym} 2500 1730 0 0 {name=l73 lab=vss}
T {wire-load estimate, 1f} 2530 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2000 0 0 {name=C2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l74 lab=fdivb}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l75 lab=vss}
T {wire-load estimate, 1f} 30 2080 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 2000 0 0 {name=C3 m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 1970 0 0 {name=l76 lab=a2}
C {devices/lab_pin.sym} 500 2030 0 0 {name=l77 lab=vss}
T {wire-load estimate, 1.5f} 530 2080 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 2000 0 0 {name=C4 m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 1970 0 0 {name=l78 lab=a6}
C {devices/lab_pin.sym} 1000 2030 0 0 {name=l79 lab=vss}
T {wire-load estimate, 1.5f} 1030 2080 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2000 0 0 {name=C5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1970 0 0 {name=l80 lab=a7}
C {devices/lab_pin.sym} 1500 2030 0 0 {name=l81 lab=vss}
T {wire-load estimate, 1f} 1530 2080 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 2000 0 0 {name=C6 m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 1970 0 0 {name=l82 lab=b2}
C {devices/lab_pin.sym} 2000 2030 0 0 {name=l83 lab=vss}
T {wire-load estimate, 1.5f} 2030 2080 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 2000 0 0 {name=C7 m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 1970 0 0 {name=l84 lab=b6}
C {devices/lab_pin.sym} 2500 2030 0 0 {name=l85 lab=vss}
T {wire-load estimate, 1.5f} 2530 2080 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2300 0 0 {name=C8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l86 lab=b7}
C {devices/lab_pin.sym} 0 2330 0 0 {name=l87 lab=vss}
T {wire-load estimate, 1f} 30 2380 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 2300 0 0 {name=C9 m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 2270 0 0 {name=l88 lab=ub}
C {devices/lab_pin.sym} 500 2330 0 0 {name=l89 lab=vss}
T {wire-load estimate, 1.5f} 530 2380 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 2300 0 0 {name=C10 m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 2270 0 0 {name=l90 lab=db}
C {devices/lab_pin.sym} 1000 2330 0 0 {name=l91 lab=vss}
T {wire-load estimate, 1.5f} 1030 2380 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2300 0 0 {name=C11 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 2270 0 0 {name=l92 lab=r0}
C {devices/lab_pin.sym} 1500 2330 0 0 {name=l93 lab=vss}
T {wire-load estimate, 1f} 1530 2380 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 2300 0 0 {name=C12 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 2270 0 0 {name=l94 lab=r1}
C {devices/lab_pin.sym} 2000 2330 0 0 {name=l95 lab=vss}
T {wire-load estimate, 1f} 2030 2380 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 2300 0 0 {name=C13 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 2270 0 0 {name=l96 lab=r2}
C {devices/lab_pin.sym} 2500 2330 0 0 {name=l97 lab=vss}
T {wire-load estimate, 1f} 2530 2380 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2600 0 0 {name=C14 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2570 0 0 {name=l98 lab=r3}
C {devices/lab_pin.sym} 0 2630 0 0 {name=l99 lab=vss}
T {wire-load estimate, 1f} 30 2680 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 2600 0 0 {name=C15 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 2570 0 0 {name=l100 lab=rd}
C {devices/lab_pin.sym} 500 2630 0 0 {name=l101 lab=vss}
T {wire-load estimate, 3f} 530 2680 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 2600 0 0 {name=C16 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 2570 0 0 {name=l102 lab=uq}
C {devices/lab_pin.sym} 1000 2630 0 0 {name=l103 lab=vss}
T {wire-load estimate, 1f} 1030 2680 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2600 0 0 {name=C17 m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 2570 0 0 {name=l104 lab=ui}
C {devices/lab_pin.sym} 1500 2630 0 0 {name=l105 lab=vss}
T {wire-load estimate, 1.5f} 1530 2680 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 2600 0 0 {name=C18 m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 2570 0 0 {name=l106 lab=ux}
C {devices/lab_pin.sym} 2000 2630 0 0 {name=l107 lab=vss}
T {wire-load estimate, 1.5f} 2030 2680 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 2600 0 0 {name=C19 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 2570 0 0 {name=l108 lab=dq}
C {devices/lab_pin.sym} 2500 2630 0 0 {name=l109 lab=vss}
T {wire-load estimate, 1f} 2530 2680 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2900 0 0 {name=C20 m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2870 0 0 {name=l110 lab=di}
C {devices/lab_pin.sym} 0 2930 0 0 {name=l111 lab=vss}
T {wire-load estimate, 1.5f} 30 2980 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 2900 0 0 {name=C21 m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 2870 0 0 {name=l112 lab=dx}
C {devices/lab_pin.sym} 500 2930 0 0 {name=l113 lab=vss}
T {wire-load estimate, 1.5f} 530 2980 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 2900 0 0 {name=C22 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 2870 0 0 {name=l114 lab=up}
C {devices/lab_pin.sym} 1000 2930 0 0 {name=l115 lab=vss}
T {wire-load estimate, 4f, route to the pump} 1030 2980 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2900 0 0 {name=C23 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 2870 0 0 {name=l116 lab=upb}
C {devices/lab_pin.sym} 1500 2930 0 0 {name=l117 lab=vss}
T {wire-load estimate, 4f, route to the pump} 1530 2980 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 2900 0 0 {name=C24 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 2870 0 0 {name=l118 lab=dn}
C {devices/lab_pin.sym} 2000 2930 0 0 {name=l119 lab=vss}
T {wire-load estimate, 4f, route to the pump} 2030 2980 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 2900 0 0 {name=C25 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 2870 0 0 {name=l120 lab=dnb}
C {devices/lab_pin.sym} 2500 2930 0 0 {name=l121 lab=vss}
T {wire-load estimate, 4f, route to the pump} 2530 2980 0 0 0.2 0.2 {}
