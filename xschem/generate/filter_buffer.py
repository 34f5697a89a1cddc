#!/usr/bin/env python3
from schematic import Schematic, main


def loop_filter():
    sheet = Schematic("loop_filter", __file__, ports=[("pump", "in"), ("vctrl", "out"), ("vss", "inout")])

    # R3 takes its length as a string so the netlist keeps L=46.60
    sheet.section("filter")
    sheet.mim("C1", "pump", "vss", W=53.25, L=53.25,
              reason="5.70 pF at 2 fF/um2 on (W+0.15)(L+0.15),\na single plate, metal3 side (c1) on vss")
    sheet.res("R2", "pump", "zero", L=40.52, model="res_high_po_1p41",
              reason="9.6 kohm at 25 C from the 221 ohm head and\nthe 325 ohm/sq body. W 1.41 keeps the poly CD\n"
                     "corner under 1 % and the cap to substrate near 6 fF")
    sheet.mim("C2", "zero", "vss", W=30, L=30, MF=110,
              reason="200 pF in 110 units of 1.818 pF. The filter\nholds 0.102 mm2 of MIM, nearly all of it here")
    sheet.res("R3", "pump", "vctrl", L="46.60", model="res_high_po_1p41",
              reason="11 kohm, same width as R2 so the two track.\nIts 3.5 fF end cap adds to C3")
    sheet.mim("C3", "vctrl", "vss", W=9.85, L=9.85,
              reason="0.2 pF. The varactors add about 1 pF\non vctrl outside this cell")
    return sheet


def out_buffer():
    sheet = Schematic("out_buffer", __file__, ports=[
        ("tp", "in"), ("tn", "in"), ("iref_cml", "inout"), ("clk_out", "out"), ("clk_outb", "out"),
        ("vdd", "inout"), ("vss", "inout")])

    sheet.section("bias")
    sheet.pfet("MI1", "iref_cml", "iref_cml", "vdd", W=4, L=0.5, mult=4,
               reason="50 uA diode, four 4/0.5 units hold iref_cml near 0.65 V for the bias cell")
    sheet.pfet("MI2", "nbias", "iref_cml", "vdd", W=4, L=0.5, mult=4, reason="copies 50 uA to the tail diode")
    sheet.pfet("MI3", "cmbias", "iref_cml", "vdd", W=4, L=0.5, mult=4, reason="copies 50 uA to the gate bias")
    sheet.nfet("MI4", "nbias", "nbias", "vss", W=5, L=0.5, mult=2, reason="tail diode, two 5/0.5 units")
    sheet.nfet("MT", "tail", "nbias", "vss", W=5, L=0.5, mult=40,
               reason="40 units for 1 mA, the low current density keeps it saturated at 0.34 V")
    sheet.nfet("MI5", "cmbias", "cmbias", "shift", W=1, L=0.15,
               reason="pair replica at a tenth of its width and current")
    sheet.res("RS", "shift", "vss", L=11.6, model="res_high_po_0p69", reason="6 kohm, leaves 0.3 V across the tail")
    sheet.wire_load("CW1", "tail", "5f", reason="wire-load estimate")

    sheet.section("cml stage")
    sheet.mim("CI1", "tp", "gatep", W=6.92, L=6.92,
              reason="100 fF, keeps 87 % of the tank swing on the gate, top plate on the tank")
    sheet.mim("CI2", "tn", "gaten", W=6.92, L=6.92, reason="matches CI1")
    sheet.res("RG1", "cmbias", "gatep", L=9.06, reason="10 kohm, high-pass near 140 MHz")
    sheet.res("RG2", "cmbias", "gaten", L=9.06, reason="matches RG1")
    sheet.res("RL1", "vdd", "outn", L=4, model="res_high_po_2p85", reason="600 ohm for 0.3 V a side, W 2.85 for 0.5 mA")
    sheet.res("RL2", "vdd", "outp", L=4, model="res_high_po_2p85", reason="matches RL1")
    sheet.nfet("M1", "outn", "gatep", "tail", W=10, L=0.15, nf=2,
               reason="10/0.15 steers 1 mA on 0.5 V and loads the tank node by about 15 fF")
    sheet.nfet("M2", "outp", "gaten", "tail", W=10, L=0.15, nf=2, reason="matches M1")
    sheet.wire_load("CW2", "outn", "3f", reason="wire-load estimate")
    sheet.wire_load("CW3", "outp", "3f", reason="wire-load estimate")

    sheet.section("cml to cmos")
    sheet.mim("CC1", "ina", "outn", W=6.92, L=6.92,
              reason="100 fF against about 15 fF of inverter gate, bottom plate on the CML side")
    sheet.mim("CC2", "inb", "outp", W=6.92, L=6.92, reason="matches CC1")
    sheet.res("RB1", "a1", "ina", L=20, reason="21 kohm feedback, the input rests at the output mean")
    sheet.res("RB2", "b1", "inb", L=20, reason="matches RB1")
    sheet.pfet("MA1", "a1", "ina", "vdd", W=6.75, L=0.15,
               reason="first inverter, a ratio of 2.7 puts its switching point near VDD/2")
    sheet.nfet("MA2", "a1", "ina", "vss", W=2.5, L=0.15,
               reason="2.5 wide, drives the second stage at a fan-out near 1.4 and stays small against CC1")
    sheet.pfet("MB1", "b1", "inb", "vdd", W=6.75, L=0.15, reason="matches MA1")
    sheet.nfet("MB2", "b1", "inb", "vss", W=2.5, L=0.15, reason="matches MA2")
    sheet.pfet("MA3", "a2", "a1", "vdd", W=8.1, L=0.15, reason="second inverter, same ratio")
    sheet.nfet("MA4", "a2", "a1", "vss", W=3, L=0.15, reason="3 wide, fan-out of 2 into the driver")
    sheet.pfet("MB3", "b2", "b1", "vdd", W=8.1, L=0.15, reason="matches MA3")
    sheet.nfet("MB4", "b2", "b1", "vss", W=3, L=0.15, reason="matches MA4")
    sheet.wire_load("CW4", "a1", "1f", reason="wire-load estimate")
    sheet.wire_load("CW5", "b1", "1f", reason="wire-load estimate")

    sheet.section("cross-coupled pair")
    sheet.pfet("MX1", "b2", "a2", "vdd", W=2.02, L=0.15,
               reason="a quarter of the second inverter, pulls the two phases to opposite edges")
    sheet.nfet("MX2", "b2", "a2", "vss", W=0.75, L=0.15, reason="0.75 wide, a quarter of MA4")
    sheet.pfet("MX3", "a2", "b2", "vdd", W=2.02, L=0.15, reason="matches MX1")
    sheet.nfet("MX4", "a2", "b2", "vss", W=0.75, L=0.15, reason="matches MX2")
    sheet.wire_load("CW6", "a2", "2f", reason="wire-load estimate")
    sheet.wire_load("CW7", "b2", "2f", reason="wire-load estimate")

    sheet.section("clock driver")
    sheet.pfet("MD1", "clk_out", "a2", "vdd", W=15, L=0.15, reason="15 wide, 2.5 ratio centres the duty cycle at tt")
    sheet.nfet("MD2", "clk_out", "a2", "vss", W=6, L=0.15,
               reason="6 wide for about 30 fF of serializer clock input and wire")
    sheet.pfet("MD3", "clk_outb", "b2", "vdd", W=15, L=0.15, reason="matches MD1")
    sheet.nfet("MD4", "clk_outb", "b2", "vss", W=6, L=0.15, reason="matches MD2")
    return sheet


if __name__ == "__main__":
    main(loop_filter, out_buffer)
