v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -140 0 0 0.3 0.3 {}
C {devices/ipin.sym} -380 -80 0 0 {name=p1 lab=pump}
C {devices/opin.sym} -380 -40 0 0 {name=p2 lab=vctrl}
C {devices/iopin.sym} -380 0 0 0 {name=p3 lab=vss}
T {FILTER} -40 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=53.25 L=53.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=pump}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {5.70 pF at 2 fF/um2 on (W+0.15)(L+0.15),
a single plate, metal3 side (c1) on vss} 20 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 0 0 0 {name=R2 L=40.52 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=pump}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=zero}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=vss}
T {9.6 kohm at 25 C from the 221 ohm head and
the 325 ohm/sq body. W 1.41 keeps the poly CD
corner under 1 % and the cap to substrate near 6 fF} 320 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 160 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=110 spiceprefix=X}
C {devices/lab_pin.sym} 300 130 0 0 {name=l6 lab=zero}
C {devices/lab_pin.sym} 300 190 0 0 {name=l7 lab=vss}
T {200 pF in 110 units of 1.818 pF. The filter
holds 0.102 mm2 of MIM, nearly all of it here} 320 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 0 0 0 {name=R3 L=46.60 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l8 lab=pump}
C {devices/lab_pin.sym} 700 30 0 0 {name=l9 lab=vctrl}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=vss}
T {11 kohm, same width as R2 so the two track.
Its 3.5 fF end cap adds to C3} 720 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 160 0 0 {name=C3 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 130 0 0 {name=l11 lab=vctrl}
C {devices/lab_pin.sym} 700 190 0 0 {name=l12 lab=vss}
T {0.2 pF. The varactors add about 1 pF
on vctrl outside this cell} 720 200 0 0 0.2 0.2 {}
