v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE SIDE} -100 -160 0 0 0.4 0.4 {}
T {DIVIDER SIDE} -100 400 0 0 0.4 0.4 {}
T {RESET} -100 880 0 0 0.4 0.4 {}
T {UP OUTPUTS} -100 1200 0 0 0.4 0.4 {}
T {DOWN OUTPUTS} -100 1700 0 0 0.4 0.4 {}
T {WIRE LOADS (estimates)} 1300 -160 0 0 0.4 0.4 {}
N -100 0 -20 0 {lab=ref}
N 20 0 140 0 {lab=refb}
N 260 20 440 20 {lab=a2}
N 560 60 620 60 {lab=ub}
N 620 60 620 -60 {lab=ub}
N 620 -60 100 -60 {lab=ub}
N 100 -60 100 40 {lab=ub}
N 100 40 140 40 {lab=ub}
N 300 20 300 200 {lab=a2}
N 300 200 440 200 {lab=a2}
N 560 220 740 220 {lab=a6}
N 660 220 660 140 {lab=a6}
N 660 140 400 140 {lab=a6}
N 400 140 400 60 {lab=a6}
N 400 60 440 60 {lab=a6}
N 860 240 900 240 {lab=a7}
N 900 240 900 320 {lab=a7}
N 900 320 420 320 {lab=a7}
N 420 320 420 240 {lab=a7}
N 420 240 440 240 {lab=a7}
N -100 560 -20 560 {lab=fdiv}
N 20 560 140 560 {lab=fdivb}
N 260 580 440 580 {lab=b2}
N 560 620 620 620 {lab=db}
N 620 620 620 500 {lab=db}
N 620 500 100 500 {lab=db}
N 100 500 100 600 {lab=db}
N 100 600 140 600 {lab=db}
N 300 580 300 760 {lab=b2}
N 300 760 440 760 {lab=b2}
N 560 780 740 780 {lab=b6}
N 660 780 660 700 {lab=b6}
N 660 700 400 700 {lab=b6}
N 400 700 400 620 {lab=b6}
N 400 620 440 620 {lab=b6}
N 860 800 900 800 {lab=b7}
N 900 800 900 880 {lab=b7}
N 900 880 420 880 {lab=b7}
N 420 880 420 800 {lab=b7}
N 420 800 440 800 {lab=b7}
N 260 1000 360 1000 {lab=r0}
N 440 1000 560 1000 {lab=r1}
N 640 1000 700 1000 {lab=rd}
N 40 1300 160 1300 {lab=uq}
N 240 1300 460 1300 {lab=ui}
N 540 1300 640 1300 {lab=up}
N 240 1500 460 1500 {lab=ux}
N 540 1500 640 1500 {lab=upb}
N 300 1300 300 1440 {lab=ui}
N 300 1380 320 1380 {lab=ui}
N 300 1440 320 1440 {lab=ui}
N 400 1380 400 1500 {lab=ux}
N 40 1800 160 1800 {lab=dq}
N 240 1800 460 1800 {lab=di}
N 540 1800 640 1800 {lab=dn}
N 240 2000 460 2000 {lab=dx}
N 540 2000 640 2000 {lab=dnb}
N 300 1800 300 1940 {lab=di}
N 300 1880 320 1880 {lab=di}
N 300 1940 320 1940 {lab=di}
N 400 1880 400 2000 {lab=dx}
C {devices/ipin.sym} -100 0 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -100 560 0 0 {name=p2 lab=fdiv}
C {devices/opin.sym} 640 1300 0 0 {name=p3 lab=up}
C {devices/opin.sym} 640 1500 0 0 {name=p4 lab=upb}
C {devices/opin.sym} 640 1800 0 0 {name=p5 lab=dn}
C {devices/opin.sym} 640 2000 0 0 {name=p6 lab=dnb}
C {devices/iopin.sym} -100 -100 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -100 -60 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=MA1P L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l97 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 50 0 0 {name=MA1N L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 80 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 20 50 0 1 {name=l99 lab=vss}
N -20 -50 -20 50 {lab=ref}
N 20 -20 20 20 {lab=refb}
T {MA1N lvt 3.5/0.15 against MA1P 0.65/0.15: trips
early on a slow edge by about what
the slow edge costs the gates after it} -240 100 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 200 20 0 0 {name=xa2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {minimum, input gate} 160 70 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 500 60 0 0 {name=xa3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 100 0 0 {name=l1 lab=rd}
T {minimum, state (low = UP asserted)} 480 -30 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 500 220 0 0 {name=xa4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {minimum, hold latch} 460 270 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 800 240 0 0 {name=xa5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 740 260 0 0 {name=l2 lab=rd}
T {minimum, hold latch} 760 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 100 0 1 {name=l3 lab=a2}
C {devices/lab_pin.sym} 660 180 0 1 {name=l4 lab=a6}
C {devices/lab_pin.sym} 900 280 0 1 {name=l5 lab=a7}
C {devices/lab_pin.sym} 620 0 0 1 {name=l6 lab=ub}
C {devices/lab_pin.sym} 80 0 0 1 {name=l7 lab=refb}
C {sky130_fd_pr/pfet_01v8.sym} 0 510 0 0 {name=MB1P L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 480 0 1 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 20 510 0 1 {name=l101 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 610 0 0 {name=MB1N L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 640 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 20 610 0 1 {name=l103 lab=vss}
N -20 510 -20 610 {lab=fdiv}
N 20 540 20 580 {lab=fdivb}
T {MB1N lvt 3.5/0.15 against MB1P 0.65/0.15: trips
early on a slow edge by about what
the slow edge costs the gates after it} -240 660 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 200 580 0 0 {name=xb2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {minimum, input gate} 160 630 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 500 620 0 0 {name=xb3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 660 0 0 {name=l8 lab=rd}
T {minimum, state (low = DN asserted)} 480 530 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 500 780 0 0 {name=xb4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {minimum, hold latch} 460 830 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 800 800 0 0 {name=xb5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 740 820 0 0 {name=l9 lab=rd}
T {minimum, hold latch} 760 720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 660 0 1 {name=l10 lab=b2}
C {devices/lab_pin.sym} 660 740 0 1 {name=l11 lab=b6}
C {devices/lab_pin.sym} 900 840 0 1 {name=l12 lab=b7}
C {devices/lab_pin.sym} 620 560 0 1 {name=l13 lab=db}
C {devices/lab_pin.sym} 80 560 0 1 {name=l14 lab=fdivb}
C {sky130_stdcells/nand4_1.sym} 200 1000 0 0 {name=xr0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 140 940 0 0 {name=l15 lab=a2}
C {devices/lab_pin.sym} 140 980 0 0 {name=l16 lab=a6}
C {devices/lab_pin.sym} 140 1020 0 0 {name=l17 lab=b2}
C {devices/lab_pin.sym} 140 1060 0 0 {name=l18 lab=b6}
T {minimum, resets when both sides are set} 140 1080 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 1000 0 0 {name=xr1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 600 1000 0 0 {name=xr2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {reset delay, two inv_1 and MR1: with the kit cells
extracted, four inv_1 gave 442 ps at ss against 400} 380 1040 0 0 0.2 0.2 {}
N 480 1000 480 1160 {lab=r1}
C {sky130_fd_pr/nfet_01v8.sym} 500 1160 0 0 {name=MR1 L=0.5 W=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1130 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 520 1190 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 520 1160 0 1 {name=l95 lab=vss}
T {MR1 gate load on r1, about 6 fF: sets the
pulse that the pump's switches need to settle,
390 ps ss, 239 ps ff} 560 1150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 1000 0 1 {name=l19 lab=r0}
C {devices/lab_pin.sym} 500 1000 0 1 {name=l20 lab=r1}
C {devices/lab_pin.sym} 700 1000 0 1 {name=l21 lab=rd}
C {sky130_stdcells/inv_1.sym} 0 1300 0 0 {name=xuo1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 1300 0 0 {name=l24 lab=ub}
T {minimum, true path} -40 1240 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 1300 0 0 {name=xuo2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_2.sym} 500 1300 0 0 {name=xuo3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {x2 drives two 8 um switch gates} 460 1240 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 360 1380 0 0 {name=xuk1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 360 1440 0 1 {name=xuk2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {weak cross-coupled pair aligns the
crossings of paths one stage apart} 440 1400 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 1500 0 0 {name=xuo4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 1500 0 0 {name=l25 lab=ub}
T {minimum, complement path} 120 1530 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 500 1500 0 0 {name=xuo5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {x2, load as the true output} 460 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 1300 0 1 {name=l26 lab=uq}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l27 lab=ui}
C {devices/lab_pin.sym} 300 1500 0 1 {name=l28 lab=ux}
C {sky130_stdcells/inv_1.sym} 0 1800 0 0 {name=xdo1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 1800 0 0 {name=l29 lab=db}
T {minimum, true path} -40 1740 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 1800 0 0 {name=xdo2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_2.sym} 500 1800 0 0 {name=xdo3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {x2 drives two 8 um switch gates} 460 1740 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 360 1880 0 0 {name=xdk1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 360 1940 0 1 {name=xdk2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {weak cross-coupled pair, as for UP} 440 1900 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 2000 0 0 {name=xdo4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 2000 0 0 {name=l30 lab=db}
T {minimum, complement path} 120 2030 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 500 2000 0 0 {name=xdo5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {x2, load as the true output} 460 2030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 1800 0 1 {name=l31 lab=dq}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l32 lab=di}
C {devices/lab_pin.sym} 300 2000 0 1 {name=l33 lab=dx}
C {devices/capa.sym} 1300 0 0 0 {name=C1 m=1 value=1f}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l40 lab=refb}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l41 lab=vss}
C {devices/capa.sym} 1450 0 0 0 {name=C2 m=1 value=1f}
C {devices/lab_pin.sym} 1450 -30 0 0 {name=l42 lab=fdivb}
C {devices/lab_pin.sym} 1450 30 0 0 {name=l43 lab=vss}
C {devices/capa.sym} 1600 0 0 0 {name=C3 m=1 value=1.5f}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l44 lab=a2}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l45 lab=vss}
C {devices/capa.sym} 1750 0 0 0 {name=C4 m=1 value=1.5f}
C {devices/lab_pin.sym} 1750 -30 0 0 {name=l46 lab=a6}
C {devices/lab_pin.sym} 1750 30 0 0 {name=l47 lab=vss}
C {devices/capa.sym} 1900 0 0 0 {name=C5 m=1 value=1f}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l48 lab=a7}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l49 lab=vss}
C {devices/capa.sym} 1300 150 0 0 {name=C6 m=1 value=1.5f}
C {devices/lab_pin.sym} 1300 120 0 0 {name=l50 lab=b2}
C {devices/lab_pin.sym} 1300 180 0 0 {name=l51 lab=vss}
C {devices/capa.sym} 1450 150 0 0 {name=C7 m=1 value=1.5f}
C {devices/lab_pin.sym} 1450 120 0 0 {name=l52 lab=b6}
C {devices/lab_pin.sym} 1450 180 0 0 {name=l53 lab=vss}
C {devices/capa.sym} 1600 150 0 0 {name=C8 m=1 value=1f}
C {devices/lab_pin.sym} 1600 120 0 0 {name=l54 lab=b7}
C {devices/lab_pin.sym} 1600 180 0 0 {name=l55 lab=vss}
C {devices/capa.sym} 1750 150 0 0 {name=C9 m=1 value=1.5f}
C {devices/lab_pin.sym} 1750 120 0 0 {name=l56 lab=ub}
C {devices/lab_pin.sym} 1750 180 0 0 {name=l57 lab=vss}
C {devices/capa.sym} 1900 150 0 0 {name=C10 m=1 value=1.5f}
C {devices/lab_pin.sym} 1900 120 0 0 {name=l58 lab=db}
C {devices/lab_pin.sym} 1900 180 0 0 {name=l59 lab=vss}
C {devices/capa.sym} 1300 300 0 0 {name=C11 m=1 value=1f}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l60 lab=r0}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l61 lab=vss}
C {devices/capa.sym} 1450 300 0 0 {name=C12 m=1 value=1f}
C {devices/lab_pin.sym} 1450 270 0 0 {name=l62 lab=r1}
C {devices/lab_pin.sym} 1450 330 0 0 {name=l63 lab=vss}
C {devices/capa.sym} 1900 300 0 0 {name=C15 m=1 value=3f}
C {devices/lab_pin.sym} 1900 270 0 0 {name=l68 lab=rd}
C {devices/lab_pin.sym} 1900 330 0 0 {name=l69 lab=vss}
C {devices/capa.sym} 1300 450 0 0 {name=C16 m=1 value=1f}
C {devices/lab_pin.sym} 1300 420 0 0 {name=l70 lab=uq}
C {devices/lab_pin.sym} 1300 480 0 0 {name=l71 lab=vss}
C {devices/capa.sym} 1450 450 0 0 {name=C17 m=1 value=1.5f}
C {devices/lab_pin.sym} 1450 420 0 0 {name=l72 lab=ui}
C {devices/lab_pin.sym} 1450 480 0 0 {name=l73 lab=vss}
C {devices/capa.sym} 1600 450 0 0 {name=C18 m=1 value=1.5f}
C {devices/lab_pin.sym} 1600 420 0 0 {name=l74 lab=ux}
C {devices/lab_pin.sym} 1600 480 0 0 {name=l75 lab=vss}
C {devices/capa.sym} 1750 450 0 0 {name=C19 m=1 value=1f}
C {devices/lab_pin.sym} 1750 420 0 0 {name=l76 lab=dq}
C {devices/lab_pin.sym} 1750 480 0 0 {name=l77 lab=vss}
C {devices/capa.sym} 1900 450 0 0 {name=C20 m=1 value=1.5f}
C {devices/lab_pin.sym} 1900 420 0 0 {name=l78 lab=di}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l79 lab=vss}
C {devices/capa.sym} 1300 600 0 0 {name=C21 m=1 value=1.5f}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l80 lab=dx}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l81 lab=vss}
C {devices/capa.sym} 1450 600 0 0 {name=C22 m=1 value=4f}
C {devices/lab_pin.sym} 1450 570 0 0 {name=l82 lab=up}
C {devices/lab_pin.sym} 1450 630 0 0 {name=l83 lab=vss}
C {devices/capa.sym} 1600 600 0 0 {name=C23 m=1 value=4f}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l84 lab=upb}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l85 lab=vss}
C {devices/capa.sym} 1750 600 0 0 {name=C24 m=1 value=4f}
C {devices/lab_pin.sym} 1750 570 0 0 {name=l86 lab=dn}
C {devices/lab_pin.sym} 1750 630 0 0 {name=l87 lab=vss}
C {devices/capa.sym} 1900 600 0 0 {name=C25 m=1 value=4f}
C {devices/lab_pin.sym} 1900 570 0 0 {name=l88 lab=dnb}
C {devices/lab_pin.sym} 1900 630 0 0 {name=l89 lab=vss}
T {1f to 1.5f per internal node,
3f on the reset line, 4f on each
output to the pump's switches} 1300 680 0 0 0.2 0.2 {}
N 600 1300 600 1380 {lab=up}
C {sky130_fd_pr/nfet_01v8.sym} 620 1380 0 0 {name=MU1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1350 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 640 1410 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 640 1380 0 1 {name=l92 lab=vss}
T {MU1 dummy gate, about 3 fF on up: the UP switch
conducts only near the top of up's swing, and the
slower edge trims its charge per reset to DN's} 680 1340 0 0 0.2 0.2 {}
