v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -600 -160 0 0 0.3 0.3 {}
C {devices/ipin.sym} -580 -100 0 0 {name=p1 lab=tp}
C {devices/ipin.sym} -580 -60 0 0 {name=p2 lab=tn}
C {devices/iopin.sym} -580 -20 0 0 {name=p3 lab=iref_cml}
C {devices/opin.sym} -580 20 0 0 {name=p4 lab=clk_out}
C {devices/opin.sym} -580 60 0 0 {name=p5 lab=clk_outb}
C {devices/iopin.sym} -580 100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -580 140 0 0 {name=p7 lab=vss}
T {BIAS} 0 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -750 0 0 {name=MI1 L=0.5 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -720 0 1 {name=l1 lab=iref_cml}
C {devices/lab_pin.sym} -20 -750 0 0 {name=l2 lab=iref_cml}
C {devices/lab_pin.sym} 20 -780 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l4 lab=vdd}
T {50 uA diode, four 4/0.5 units hold iref_cml near 0.65 V for the bias cell} 40 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -750 0 0 {name=MI2 L=0.5 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -720 0 1 {name=l5 lab=nbias}
C {devices/lab_pin.sym} 580 -750 0 0 {name=l6 lab=iref_cml}
C {devices/lab_pin.sym} 620 -780 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 620 -750 0 1 {name=l8 lab=vdd}
T {copies 50 uA to the tail diode} 640 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -750 0 0 {name=MI3 L=0.5 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -720 0 1 {name=l9 lab=cmbias}
C {devices/lab_pin.sym} 1180 -750 0 0 {name=l10 lab=iref_cml}
C {devices/lab_pin.sym} 1220 -780 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1220 -750 0 1 {name=l12 lab=vdd}
T {copies 50 uA to the gate bias} 1240 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=MI4 L=0.5 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l13 lab=nbias}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l16 lab=vss}
T {tail diode, two 5/0.5 units} 640 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=MT L=0.5 W=5 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l20 lab=vss}
T {40 units for 1 mA, the low current density keeps it saturated at 0.34 V} 640 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 0 {name=MI5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l21 lab=cmbias}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l22 lab=cmbias}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l23 lab=shift}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l24 lab=vss}
T {pair replica at a tenth of its width and current} 1240 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 -250 0 0 {name=RS L=11.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -280 0 0 {name=l25 lab=shift}
C {devices/lab_pin.sym} 1200 -220 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l27 lab=vss}
T {6 kohm, leaves 0.3 V across the tail} 1220 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 -250 0 0 {name=CW1 m=1 value=5f}
C {devices/lab_pin.sym} 1800 -280 0 0 {name=l28 lab=tail}
C {devices/lab_pin.sym} 1800 -220 0 0 {name=l29 lab=vss}
T {wire-load estimate} 1820 -210 0 0 0.2 0.2 {}
T {CML STAGE} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 450 0 0 {name=CI1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 420 0 0 {name=l30 lab=tp}
C {devices/lab_pin.sym} 0 480 0 0 {name=l31 lab=gatep}
T {100 fF, keeps 87 % of the tank swing on the gate, top plate on the tank} 20 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 750 0 0 {name=CI2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 720 0 0 {name=l32 lab=tn}
C {devices/lab_pin.sym} 0 780 0 0 {name=l33 lab=gaten}
T {matches CI1} 20 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 250 0 0 {name=RG1 L=9.06 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 220 0 0 {name=l34 lab=cmbias}
C {devices/lab_pin.sym} 300 280 0 0 {name=l35 lab=gatep}
C {devices/lab_pin.sym} 280 250 0 0 {name=l36 lab=vss}
T {10 kohm, high-pass near 140 MHz} 320 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 600 0 0 {name=RG2 L=9.06 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 570 0 0 {name=l37 lab=cmbias}
C {devices/lab_pin.sym} 300 630 0 0 {name=l38 lab=gaten}
C {devices/lab_pin.sym} 280 600 0 0 {name=l39 lab=vss}
T {matches RG1} 320 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 250 0 0 {name=RL1 L=4 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 220 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 900 280 0 0 {name=l41 lab=outn}
C {devices/lab_pin.sym} 880 250 0 0 {name=l42 lab=vss}
T {600 ohm for 0.3 V a side, W 2.85 for 0.5 mA} 920 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1500 250 0 0 {name=RL2 L=4 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 220 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1500 280 0 0 {name=l44 lab=outp}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l45 lab=vss}
T {matches RL1} 1520 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M1 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l46 lab=outn}
C {devices/lab_pin.sym} 880 500 0 0 {name=l47 lab=gatep}
C {devices/lab_pin.sym} 920 530 0 1 {name=l48 lab=tail}
C {devices/lab_pin.sym} 920 500 0 1 {name=l49 lab=vss}
T {10/0.15 steers 1 mA on 0.5 V and loads the tank node by about 15 fF} 940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M2 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l50 lab=outp}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l51 lab=gaten}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l52 lab=tail}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l53 lab=vss}
T {matches M1} 1540 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 250 0 0 {name=CW2 m=1 value=3f}
C {devices/lab_pin.sym} 1800 220 0 0 {name=l54 lab=outn}
C {devices/lab_pin.sym} 1800 280 0 0 {name=l55 lab=vss}
T {wire-load estimate} 1820 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 550 0 0 {name=CW3 m=1 value=3f}
C {devices/lab_pin.sym} 1800 520 0 0 {name=l56 lab=outp}
C {devices/lab_pin.sym} 1800 580 0 0 {name=l57 lab=vss}
T {wire-load estimate} 1820 590 0 0 0.2 0.2 {}
T {CML TO CMOS} 2400 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -450 0 0 {name=CC1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -480 0 0 {name=l58 lab=ina}
C {devices/lab_pin.sym} 2400 -420 0 0 {name=l59 lab=outn}
T {100 fF against about 15 fF of inverter gate, bottom plate on the CML side} 2420 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 350 0 0 {name=CC2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 320 0 0 {name=l60 lab=inb}
C {devices/lab_pin.sym} 2400 380 0 0 {name=l61 lab=outp}
T {matches CC1} 2420 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 -750 0 0 {name=RB1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -780 0 0 {name=l62 lab=a1}
C {devices/lab_pin.sym} 2400 -720 0 0 {name=l63 lab=ina}
C {devices/lab_pin.sym} 2380 -750 0 0 {name=l64 lab=vss}
T {21 kohm feedback, the input rests at the output mean} 2420 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 50 0 0 {name=RB2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 20 0 0 {name=l65 lab=b1}
C {devices/lab_pin.sym} 2400 80 0 0 {name=l66 lab=inb}
C {devices/lab_pin.sym} 2380 50 0 0 {name=l67 lab=vss}
T {matches RB1} 2420 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -700 0 0 {name=MA1 L=0.15 W=6.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -670 0 1 {name=l68 lab=a1}
C {devices/lab_pin.sym} 2980 -700 0 0 {name=l69 lab=ina}
C {devices/lab_pin.sym} 3020 -730 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 3020 -700 0 1 {name=l71 lab=vdd}
T {first inverter, a ratio of 2.7 puts its switching point near VDD/2} 3040 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -450 0 0 {name=MA2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -480 0 1 {name=l72 lab=a1}
C {devices/lab_pin.sym} 2980 -450 0 0 {name=l73 lab=ina}
C {devices/lab_pin.sym} 3020 -420 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 3020 -450 0 1 {name=l75 lab=vss}
T {2.5 wide, drives the second stage at a fan-out near 1.4 and stays small against CC1} 3040 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 100 0 0 {name=MB1 L=0.15 W=6.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 130 0 1 {name=l76 lab=b1}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l77 lab=inb}
C {devices/lab_pin.sym} 3020 70 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 3020 100 0 1 {name=l79 lab=vdd}
T {matches MA1} 3040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 350 0 0 {name=MB2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 320 0 1 {name=l80 lab=b1}
C {devices/lab_pin.sym} 2980 350 0 0 {name=l81 lab=inb}
C {devices/lab_pin.sym} 3020 380 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 3020 350 0 1 {name=l83 lab=vss}
T {matches MA2} 3040 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -700 0 0 {name=MA3 L=0.15 W=8.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -670 0 1 {name=l84 lab=a2}
C {devices/lab_pin.sym} 3580 -700 0 0 {name=l85 lab=a1}
C {devices/lab_pin.sym} 3620 -730 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 3620 -700 0 1 {name=l87 lab=vdd}
T {second inverter, same ratio} 3640 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -450 0 0 {name=MA4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -480 0 1 {name=l88 lab=a2}
C {devices/lab_pin.sym} 3580 -450 0 0 {name=l89 lab=a1}
C {devices/lab_pin.sym} 3620 -420 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 3620 -450 0 1 {name=l91 lab=vss}
T {3 wide, fan-out of 2 into the driver} 3640 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 100 0 0 {name=MB3 L=0.15 W=8.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 130 0 1 {name=l92 lab=b2}
C {devices/lab_pin.sym} 3580 100 0 0 {name=l93 lab=b1}
C {devices/lab_pin.sym} 3620 70 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 3620 100 0 1 {name=l95 lab=vdd}
T {matches MA3} 3640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 350 0 0 {name=MB4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 320 0 1 {name=l96 lab=b2}
C {devices/lab_pin.sym} 3580 350 0 0 {name=l97 lab=b1}
C {devices/lab_pin.sym} 3620 380 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 3620 350 0 1 {name=l99 lab=vss}
T {matches MA4} 3640 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 -200 0 0 {name=CW4 m=1 value=1f}
C {devices/lab_pin.sym} 3000 -230 0 0 {name=l100 lab=a1}
C {devices/lab_pin.sym} 3000 -170 0 0 {name=l101 lab=vss}
T {wire-load estimate} 3020 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 600 0 0 {name=CW5 m=1 value=1f}
C {devices/lab_pin.sym} 3000 570 0 0 {name=l102 lab=b1}
C {devices/lab_pin.sym} 3000 630 0 0 {name=l103 lab=vss}
T {wire-load estimate} 3020 640 0 0 0.2 0.2 {}
T {CROSS-COUPLED PAIR} 4200 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -700 0 0 {name=MX1 L=0.15 W=2.02 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -670 0 1 {name=l104 lab=b2}
C {devices/lab_pin.sym} 4180 -700 0 0 {name=l105 lab=a2}
C {devices/lab_pin.sym} 4220 -730 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 4220 -700 0 1 {name=l107 lab=vdd}
T {a quarter of the second inverter, pulls the two phases to opposite edges} 4240 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -450 0 0 {name=MX2 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -480 0 1 {name=l108 lab=b2}
C {devices/lab_pin.sym} 4180 -450 0 0 {name=l109 lab=a2}
C {devices/lab_pin.sym} 4220 -420 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 4220 -450 0 1 {name=l111 lab=vss}
T {0.75 wide, a quarter of MA4} 4240 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 100 0 0 {name=MX3 L=0.15 W=2.02 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 130 0 1 {name=l112 lab=a2}
C {devices/lab_pin.sym} 4180 100 0 0 {name=l113 lab=b2}
C {devices/lab_pin.sym} 4220 70 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 4220 100 0 1 {name=l115 lab=vdd}
T {matches MX1} 4240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 350 0 0 {name=MX4 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 320 0 1 {name=l116 lab=a2}
C {devices/lab_pin.sym} 4180 350 0 0 {name=l117 lab=b2}
C {devices/lab_pin.sym} 4220 380 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 4220 350 0 1 {name=l119 lab=vss}
T {matches MX2} 4240 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 -200 0 0 {name=CW6 m=1 value=2f}
C {devices/lab_pin.sym} 4200 -230 0 0 {name=l120 lab=a2}
C {devices/lab_pin.sym} 4200 -170 0 0 {name=l121 lab=vss}
T {wire-load estimate} 4220 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 600 0 0 {name=CW7 m=1 value=2f}
C {devices/lab_pin.sym} 4200 570 0 0 {name=l122 lab=b2}
C {devices/lab_pin.sym} 4200 630 0 0 {name=l123 lab=vss}
T {wire-load estimate} 4220 640 0 0 0.2 0.2 {}
T {CLOCK DRIVER} 4800 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -700 0 0 {name=MD1 L=0.15 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -670 0 1 {name=l124 lab=clk_out}
C {devices/lab_pin.sym} 4780 -700 0 0 {name=l125 lab=a2}
C {devices/lab_pin.sym} 4820 -730 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 4820 -700 0 1 {name=l127 lab=vdd}
T {15 wide, 2.5 ratio centres the duty cycle at tt} 4840 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -450 0 0 {name=MD2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -480 0 1 {name=l128 lab=clk_out}
C {devices/lab_pin.sym} 4780 -450 0 0 {name=l129 lab=a2}
C {devices/lab_pin.sym} 4820 -420 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 4820 -450 0 1 {name=l131 lab=vss}
T {6 wide for about 30 fF of serializer clock input and wire} 4840 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 100 0 0 {name=MD3 L=0.15 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 130 0 1 {name=l132 lab=clk_outb}
C {devices/lab_pin.sym} 4780 100 0 0 {name=l133 lab=b2}
C {devices/lab_pin.sym} 4820 70 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 4820 100 0 1 {name=l135 lab=vdd}
T {matches MD1} 4840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 350 0 0 {name=MD4 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 320 0 1 {name=l136 lab=clk_outb}
C {devices/lab_pin.sym} 4780 350 0 0 {name=l137 lab=b2}
C {devices/lab_pin.sym} 4820 380 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 4820 350 0 1 {name=l139 lab=vss}
T {matches MD2} 4840 390 0 0 0.2 0.2 {}
