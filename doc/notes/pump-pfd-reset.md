# PFD reset pulse too long with kit flip-flops

Our first PFD used two sky130_fd_sc_hd__dfrtp_1 flip-flops with a NAND and two inverters in the reset path. With the output drivers and wire loads in place, the reset pulse was 335 ps at tt and 476 ps at ss, above the 400 ps limit. The flip-flop alone takes 164 ps from RESET_B to Q at tt, so the delay chain had almost nothing left to set. The larger dfrtp_2 and dfrtp_4 were slower still. We changed to the nine-gate NAND PFD of kit nand2, nand3 and nand4 cells, which clears its state in two gate delays, and set the pulse with four inv_1 in the reset line: 255 ps at tt, 330 ps at ss and 208 ps at ff with the pump as load.
