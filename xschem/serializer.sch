v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Both inputs are sampled on the rising edge of clk.
d0 reaches dout while clk is high, d1 while clk is low.} 40 -760 0 0 0.3 0.3 {}
T {WIRE LOADS} 200 -560 0 0 0.4 0.4 {}
T {CW1, CW2 10 fF: route from out_buffer,
CW3 to CW6 on the fast nodes.
All wire-load estimates.
Each clock phase sees 13.6 um of gate,
6.5 um in the mux and 7.1 um in the latches,
about 24 fF with the wire} 600 -640 0 0 0.2 0.2 {}
T {D0 PATH} 40 -200 0 0 0.4 0.4 {}
T {MI1, MI2 4/1.5: inverts d0 so that
both paths end in the same latch
and mx carries true data} 420 -260 0 0 0.2 0.2 {}
T {MA1, MA2 2.5/2.5: open on clk low and
charge the gate of MA3, MA4 well
within the half period at ss} 660 -260 0 0 0.2 0.2 {}
T {MA3, MA4 6/2: drive the mux and mx,
ratio 3 so m0 rises as fast as it falls} 1000 -260 0 0 0.2 0.2 {}
T {MA5 to MA8 0.42/0.15: minimum keeper.
MA7, MA8 cut it off while the latch is open} 760 440 0 0 0.2 0.2 {}
T {D1 PATH} 40 500 0 0 0.4 0.4 {}
T {MB1, MB2 0.84/0.84: master, open on
clk low. d1 has settled before it opens,
so small pass gates will do} 100 1140 0 0 0.2 0.2 {}
T {MB3, MB4 4/1.5: drive the slave's
wide gate within the half period} 400 1140 0 0 0.2 0.2 {}
T {MC1 to MC8: slave, open on clk high,
sized as MA1 to MA8 so that m0 and m1
reach the mux with the same edge} 760 1140 0 0 0.2 0.2 {}
T {MUX} 1200 -200 0 0 0.4 0.4 {}
T {MM1 to MM4 2.5/4: pmos wider so that
rising and falling data pass alike} 1300 -160 0 0 0.2 0.2 {}
T {OUTPUT} 1400 160 0 0 0.4 0.4 {}
T {MO1, MO2 2.7/1.2: keep the load on mx small.
MO3, MO4 7.5/2.5: drive about 10 fF of
driver input. Ratios set so that rising and
falling crossings of dout line up at ss} 1400 500 0 0 0.2 0.2 {}
N 40 -640 120 -640 {lab=vdd}
N 40 -560 120 -560 {lab=vss}
N 40 -440 360 -440 {lab=clk}
N 40 -320 520 -320 {lab=clkb}
N 40 0 520 0 {lab=d0}
N 540 -60 520 -60 {lab=d0}
N 520 -60 520 0 {lab=d0}
N 520 0 520 60 {lab=d0}
N 520 60 540 60 {lab=d0}
N 580 -30 580 0 {lab=d0b}
N 580 0 580 30 {lab=d0b}
N 580 -90 580 -110 {lab=vdd}
N 580 -60 600 -60 {lab=vdd}
N 580 90 580 110 {lab=vss}
N 580 60 600 60 {lab=vss}
N 580 0 640 0 {lab=d0b}
N 640 0 690 0 {lab=d0b}
N 690 -60 690 0 {lab=d0b}
N 690 0 690 60 {lab=d0b}
N 750 -60 750 0 {lab=s0}
N 750 0 750 60 {lab=s0}
N 720 -60 720 -30 {lab=vdd}
N 720 60 720 30 {lab=vss}
N 720 -100 720 -120 {lab=clk}
N 720 100 720 120 {lab=clkb}
N 750 0 850 0 {lab=s0}
N 850 0 1000 0 {lab=s0}
N 850 0 850 220 {lab=s0}
N 850 220 850 340 {lab=s0}
N 880 220 880 250 {lab=vdd}
N 880 340 880 310 {lab=vss}
N 880 180 880 160 {lab=clkb}
N 880 380 880 400 {lab=clk}
N 910 220 910 280 {lab=f0}
N 910 280 910 340 {lab=f0}
N 910 280 960 280 {lab=f0}
N 960 280 1020 280 {lab=f0}
N 1020 -60 1000 -60 {lab=s0}
N 1000 -60 1000 0 {lab=s0}
N 1000 0 1000 60 {lab=s0}
N 1000 60 1020 60 {lab=s0}
N 1060 -30 1060 0 {lab=m0}
N 1060 0 1060 30 {lab=m0}
N 1060 -90 1060 -110 {lab=vdd}
N 1060 -60 1080 -60 {lab=vdd}
N 1060 90 1060 110 {lab=vss}
N 1060 60 1080 60 {lab=vss}
N 1060 0 1120 0 {lab=m0}
N 1120 0 1120 280 {lab=m0}
N 1120 280 1080 280 {lab=m0}
N 1060 220 1080 220 {lab=m0}
N 1080 220 1080 280 {lab=m0}
N 1080 280 1080 340 {lab=m0}
N 1080 340 1060 340 {lab=m0}
N 1020 250 1020 280 {lab=f0}
N 1020 280 1020 310 {lab=f0}
N 1020 190 1020 170 {lab=vdd}
N 1020 220 1000 220 {lab=vdd}
N 1020 370 1020 390 {lab=vss}
N 1020 340 1000 340 {lab=vss}
N 1120 0 1210 0 {lab=m0}
N 1210 -60 1210 0 {lab=m0}
N 1210 0 1210 60 {lab=m0}
N 1270 -60 1270 0 {lab=mx}
N 1270 0 1270 60 {lab=mx}
N 1240 -60 1240 -30 {lab=vdd}
N 1240 60 1240 30 {lab=vss}
N 1240 -100 1240 -120 {lab=clkb}
N 1240 100 1240 120 {lab=clk}
N 1270 0 1310 0 {lab=mx}
N 1310 0 1310 350 {lab=mx}
N 1310 350 1310 700 {lab=mx}
N 1310 700 1270 700 {lab=mx}
N 40 700 130 700 {lab=d1}
N 130 640 130 700 {lab=d1}
N 130 700 130 760 {lab=d1}
N 190 640 190 700 {lab=s1}
N 190 700 190 760 {lab=s1}
N 160 640 160 670 {lab=vdd}
N 160 760 160 730 {lab=vss}
N 160 600 160 580 {lab=clk}
N 160 800 160 820 {lab=clkb}
N 190 700 290 700 {lab=s1}
N 290 700 440 700 {lab=s1}
N 290 700 290 920 {lab=s1}
N 290 920 290 1040 {lab=s1}
N 320 920 320 950 {lab=vdd}
N 320 1040 320 1010 {lab=vss}
N 320 880 320 860 {lab=clkb}
N 320 1080 320 1100 {lab=clk}
N 350 920 350 980 {lab=f1}
N 350 980 350 1040 {lab=f1}
N 350 980 400 980 {lab=f1}
N 400 980 460 980 {lab=f1}
N 460 640 440 640 {lab=s1}
N 440 640 440 700 {lab=s1}
N 440 700 440 760 {lab=s1}
N 440 760 460 760 {lab=s1}
N 500 670 500 700 {lab=h1}
N 500 700 500 730 {lab=h1}
N 500 610 500 590 {lab=vdd}
N 500 640 520 640 {lab=vdd}
N 500 790 500 810 {lab=vss}
N 500 760 520 760 {lab=vss}
N 500 700 560 700 {lab=h1}
N 560 700 560 980 {lab=h1}
N 560 980 520 980 {lab=h1}
N 500 920 520 920 {lab=h1}
N 520 920 520 980 {lab=h1}
N 520 980 520 1040 {lab=h1}
N 520 1040 500 1040 {lab=h1}
N 460 950 460 980 {lab=f1}
N 460 980 460 1010 {lab=f1}
N 460 890 460 870 {lab=vdd}
N 460 920 440 920 {lab=vdd}
N 460 1070 460 1090 {lab=vss}
N 460 1040 440 1040 {lab=vss}
N 560 700 690 700 {lab=h1}
N 690 640 690 700 {lab=h1}
N 690 700 690 760 {lab=h1}
N 750 640 750 700 {lab=s2}
N 750 700 750 760 {lab=s2}
N 720 640 720 670 {lab=vdd}
N 720 760 720 730 {lab=vss}
N 720 600 720 580 {lab=clkb}
N 720 800 720 820 {lab=clk}
N 750 700 850 700 {lab=s2}
N 850 700 1000 700 {lab=s2}
N 850 700 850 920 {lab=s2}
N 850 920 850 1040 {lab=s2}
N 880 920 880 950 {lab=vdd}
N 880 1040 880 1010 {lab=vss}
N 880 880 880 860 {lab=clk}
N 880 1080 880 1100 {lab=clkb}
N 910 920 910 980 {lab=f2}
N 910 980 910 1040 {lab=f2}
N 910 980 960 980 {lab=f2}
N 960 980 1020 980 {lab=f2}
N 1020 640 1000 640 {lab=s2}
N 1000 640 1000 700 {lab=s2}
N 1000 700 1000 760 {lab=s2}
N 1000 760 1020 760 {lab=s2}
N 1060 670 1060 700 {lab=m1}
N 1060 700 1060 730 {lab=m1}
N 1060 610 1060 590 {lab=vdd}
N 1060 640 1080 640 {lab=vdd}
N 1060 790 1060 810 {lab=vss}
N 1060 760 1080 760 {lab=vss}
N 1060 700 1120 700 {lab=m1}
N 1120 700 1120 980 {lab=m1}
N 1120 980 1080 980 {lab=m1}
N 1060 920 1080 920 {lab=m1}
N 1080 920 1080 980 {lab=m1}
N 1080 980 1080 1040 {lab=m1}
N 1080 1040 1060 1040 {lab=m1}
N 1020 950 1020 980 {lab=f2}
N 1020 980 1020 1010 {lab=f2}
N 1020 890 1020 870 {lab=vdd}
N 1020 920 1000 920 {lab=vdd}
N 1020 1070 1020 1090 {lab=vss}
N 1020 1040 1000 1040 {lab=vss}
N 1120 700 1210 700 {lab=m1}
N 1210 640 1210 700 {lab=m1}
N 1210 700 1210 760 {lab=m1}
N 1270 640 1270 700 {lab=mx}
N 1270 700 1270 760 {lab=mx}
N 1240 640 1240 670 {lab=vdd}
N 1240 760 1240 730 {lab=vss}
N 1240 600 1240 580 {lab=clk}
N 1240 800 1240 820 {lab=clkb}
N 1310 350 1360 350 {lab=mx}
N 1380 290 1360 290 {lab=mx}
N 1360 290 1360 350 {lab=mx}
N 1360 350 1360 410 {lab=mx}
N 1360 410 1380 410 {lab=mx}
N 1420 320 1420 350 {lab=mxb}
N 1420 350 1420 380 {lab=mxb}
N 1420 260 1420 240 {lab=vdd}
N 1420 290 1440 290 {lab=vdd}
N 1420 440 1420 460 {lab=vss}
N 1420 410 1440 410 {lab=vss}
N 1420 350 1470 350 {lab=mxb}
N 1470 350 1520 350 {lab=mxb}
N 1540 290 1520 290 {lab=mxb}
N 1520 290 1520 350 {lab=mxb}
N 1520 350 1520 410 {lab=mxb}
N 1520 410 1540 410 {lab=mxb}
N 1580 320 1580 350 {lab=dout}
N 1580 350 1580 380 {lab=dout}
N 1580 260 1580 240 {lab=vdd}
N 1580 290 1600 290 {lab=vdd}
N 1580 440 1580 460 {lab=vss}
N 1580 410 1600 410 {lab=vss}
N 1580 350 1700 350 {lab=dout}
C {devices/ipin.sym} 40 0 0 0 {name=p1 lab=d0}
C {devices/ipin.sym} 40 700 0 0 {name=p2 lab=d1}
C {devices/ipin.sym} 40 -440 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} 40 -320 0 0 {name=p4 lab=clkb}
C {devices/opin.sym} 1700 350 0 0 {name=p5 lab=dout}
C {devices/iopin.sym} 40 -640 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} 40 -560 0 1 {name=p7 lab=vss}
C {devices/lab_pin.sym} 120 -640 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 -560 0 1 {name=l2 lab=vss}
C {devices/capa.sym} 360 -410 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 360 -380 0 0 {name=l3 lab=vss}
C {devices/capa.sym} 520 -290 0 0 {name=CW2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 -260 0 0 {name=l4 lab=vss}
C {devices/capa.sym} 760 -410 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 760 -440 0 0 {name=l5 lab=mx}
C {devices/lab_pin.sym} 760 -380 0 0 {name=l6 lab=vss}
C {devices/capa.sym} 880 -410 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 880 -440 0 0 {name=l7 lab=dout}
C {devices/lab_pin.sym} 880 -380 0 0 {name=l8 lab=vss}
C {devices/capa.sym} 1000 -410 0 0 {name=CW5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 -440 0 0 {name=l9 lab=m0}
C {devices/lab_pin.sym} 1000 -380 0 0 {name=l10 lab=vss}
C {devices/capa.sym} 1120 -410 0 0 {name=CW6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1120 -440 0 0 {name=l11 lab=m1}
C {devices/lab_pin.sym} 1120 -380 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 -60 0 0 {name=MI1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 60 0 0 {name=MI2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -110 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 600 -60 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 580 110 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 600 60 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 640 0 0 0 {name=l17 lab=d0b}
C {sky130_fd_pr/nfet_01v8.sym} 720 80 1 1 {name=MA1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -80 3 1 {name=MA2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -60 0 0 {name=MA3 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 60 0 0 {name=MA4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 220 0 1 {name=MA5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 340 0 1 {name=MA6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 200 3 1 {name=MA7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 360 1 1 {name=MA8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 3 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 720 30 1 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 720 -120 3 0 {name=l20 lab=clk}
C {devices/lab_pin.sym} 720 120 1 0 {name=l21 lab=clkb}
C {devices/lab_pin.sym} 850 0 3 0 {name=l22 lab=s0}
C {devices/lab_pin.sym} 880 250 1 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 880 310 3 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 880 160 3 0 {name=l25 lab=clkb}
C {devices/lab_pin.sym} 880 400 1 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} 960 280 1 0 {name=l27 lab=f0}
C {devices/lab_pin.sym} 1060 -110 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1080 -60 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1060 110 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1080 60 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1020 390 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1000 340 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1120 0 3 0 {name=l36 lab=m0}
C {sky130_fd_pr/nfet_01v8.sym} 1240 80 1 1 {name=MM1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -80 3 1 {name=MM2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -30 3 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1240 30 1 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1240 -120 3 0 {name=l39 lab=clkb}
C {devices/lab_pin.sym} 1240 120 1 0 {name=l40 lab=clk}
C {devices/lab_pin.sym} 1310 350 0 0 {name=l41 lab=mx}
C {sky130_fd_pr/nfet_01v8.sym} 160 780 1 1 {name=MB1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 620 3 1 {name=MB2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 640 0 0 {name=MB3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 760 0 0 {name=MB4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 920 0 1 {name=MB5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 1040 0 1 {name=MB6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 900 3 1 {name=MB7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 1060 1 1 {name=MB8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 670 1 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 160 730 3 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 160 580 3 0 {name=l44 lab=clk}
C {devices/lab_pin.sym} 160 820 1 0 {name=l45 lab=clkb}
C {devices/lab_pin.sym} 290 700 3 0 {name=l46 lab=s1}
C {devices/lab_pin.sym} 320 950 1 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 320 1010 3 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 320 860 3 0 {name=l49 lab=clkb}
C {devices/lab_pin.sym} 320 1100 1 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 400 980 1 0 {name=l51 lab=f1}
C {devices/lab_pin.sym} 500 590 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 520 640 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 500 810 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 520 760 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 460 870 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 440 920 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 460 1090 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 440 1040 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 560 700 3 0 {name=l60 lab=h1}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 1 1 {name=MC1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 620 3 1 {name=MC2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 640 0 0 {name=MC3 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 760 0 0 {name=MC4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 920 0 1 {name=MC5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1040 0 1 {name=MC6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 900 3 1 {name=MC7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 1060 1 1 {name=MC8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 1 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 720 730 3 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 720 580 3 0 {name=l63 lab=clkb}
C {devices/lab_pin.sym} 720 820 1 0 {name=l64 lab=clk}
C {devices/lab_pin.sym} 850 700 3 0 {name=l65 lab=s2}
C {devices/lab_pin.sym} 880 950 1 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 880 1010 3 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 880 860 3 0 {name=l68 lab=clk}
C {devices/lab_pin.sym} 880 1100 1 0 {name=l69 lab=clkb}
C {devices/lab_pin.sym} 960 980 1 0 {name=l70 lab=f2}
C {devices/lab_pin.sym} 1060 590 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1080 640 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 1060 810 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1080 760 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1000 920 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 1020 1090 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1000 1040 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1120 700 3 0 {name=l79 lab=m1}
C {sky130_fd_pr/nfet_01v8.sym} 1240 780 1 1 {name=MM3 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 620 3 1 {name=MM4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 670 1 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1240 730 3 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1240 580 3 0 {name=l82 lab=clk}
C {devices/lab_pin.sym} 1240 820 1 0 {name=l83 lab=clkb}
C {sky130_fd_pr/pfet_01v8.sym} 1400 290 0 0 {name=MO1 L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 410 0 0 {name=MO2 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1440 290 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1420 460 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1440 410 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1470 350 3 0 {name=l88 lab=mxb}
C {sky130_fd_pr/pfet_01v8.sym} 1560 290 0 0 {name=MO3 L=0.15 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 410 0 0 {name=MO4 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1600 290 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1580 460 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1600 410 0 1 {name=l92 lab=vss}
