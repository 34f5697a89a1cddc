#!/usr/bin/env python3
from schematic import Schematic, main


def pfd():
    sheet = Schematic("pfd", __file__, ports=[
        ("ref", "in"), ("fdiv", "in"), ("up", "out"), ("upb", "out"), ("dn", "out"), ("dnb", "out"),
        ("vdd", "inout"), ("vss", "inout")])

    sheet.section("reference side")
    sheet.gate("xa1", "inv_1", A="ref", Y="refb", reason="minimum size, input to rising-edge polarity")
    sheet.gate("xa2", "nand2_1", A="refb", B="ub", Y="a2", reason="minimum size, input gate")
    sheet.gate("xa3", "nand3_1", A="a2", B="a6", C="rd", Y="ub", reason="minimum size, output state (low = asserted)")
    sheet.gate("xa4", "nand2_1", A="a2", B="a7", Y="a6", reason="minimum size, hold latch")
    sheet.gate("xa5", "nand2_1", A="a6", B="rd", Y="a7", reason="minimum size, hold latch")

    sheet.section("divider side")
    sheet.gate("xb1", "inv_1", A="fdiv", Y="fdivb", reason="minimum size, input to rising-edge polarity")
    sheet.gate("xb2", "nand2_1", A="fdivb", B="db", Y="b2", reason="minimum size, input gate")
    sheet.gate("xb3", "nand3_1", A="b2", B="b6", C="rd", Y="db", reason="minimum size, output state (low = asserted)")
    sheet.gate("xb4", "nand2_1", A="b2", B="b7", Y="b6", reason="minimum size, hold latch")
    sheet.gate("xb5", "nand2_1", A="b6", B="rd", Y="b7", reason="minimum size, hold latch")

    sheet.section("reset")
    sheet.gate("xr0", "nand4_1", A="a2", B="a6", C="b2", D="b6", Y="r0",
               reason="minimum size, reset when both sides are set")
    sheet.gate("xr1", "inv_1", A="r0", Y="r1",
               reason="reset delay, four inv_1 give 255 ps at tt, 330 ps at ss, 208 ps at ff")
    sheet.gate("xr2", "inv_1", A="r1", Y="r2", reason="reset delay stage")
    sheet.gate("xr3", "inv_1", A="r2", Y="r3", reason="reset delay stage")
    sheet.gate("xr4", "inv_1", A="r3", Y="rd", reason="reset delay stage")

    sheet.section("up outputs")
    sheet.gate("xuo1", "inv_1", A="ub", Y="uq", reason="minimum size, true path")
    sheet.gate("xuo2", "inv_1", A="uq", Y="ui", reason="minimum size, true path")
    sheet.gate("xuo3", "inv_2", A="ui", Y="up", reason="x2 drives two 8 um switch gates")
    sheet.gate("xuo4", "inv_1", A="ub", Y="ux", reason="minimum size, complement path")
    sheet.gate("xuo5", "inv_2", A="ux", Y="upb", reason="x2, same load as the true output")
    sheet.gate("xuk1", "inv_1", A="ui", Y="ux",
               reason="cross-coupled pair aligns the crossings of the two paths, which differ by one stage")
    sheet.gate("xuk2", "inv_1", A="ux", Y="ui", reason="minimum size, weak against the path inverters")

    sheet.section("down outputs")
    sheet.gate("xdo1", "inv_1", A="db", Y="dq", reason="minimum size, true path")
    sheet.gate("xdo2", "inv_1", A="dq", Y="di", reason="minimum size, true path")
    sheet.gate("xdo3", "inv_2", A="di", Y="dn", reason="x2 drives two 8 um switch gates")
    sheet.gate("xdo4", "inv_1", A="db", Y="dx", reason="minimum size, complement path")
    sheet.gate("xdo5", "inv_2", A="dx", Y="dnb", reason="x2, same load as the true output")
    sheet.gate("xdk1", "inv_1", A="di", Y="dx",
               reason="cross-coupled pair aligns the crossings of the two paths, which differ by one stage")
    sheet.gate("xdk2", "inv_1", A="dx", Y="di", reason="minimum size, weak against the path inverters")

    sheet.section("wire loads")
    sheet.wire_load("C1", "refb", "1f", reason="wire-load estimate, 1f")
    sheet.wire_load("C2", "fdivb", "1f", reason="wire-load estimate, 1f")
    sheet.wire_load("C3", "a2", "1.5f", reason="wire-load estimate, 1.5f")
    sheet.wire_load("C4", "a6", "1.5f", reason="wire-load estimate, 1.5f")
    sheet.wire_load("C5", "a7", "1f", reason="wire-load estimate, 1f")
    sheet.wire_load("C6", "b2", "1.5f", reason="wire-load estimate, 1.5f")
    sheet.wire_load("C7", "b6", "1.5f", reason="wire-load estimate, 1.5f")
    sheet.wire_load("C8", "b7", "1f", reason="wire-load estimate, 1f")
    sheet.wire_load("C9", "ub", "1.5f", reason="wire-load estimate, 1.5f")
    sheet.wire_load("C10", "db", "1.5f", reason="wire-load estimate, 1.5f")
    sheet.wire_load("C11", "r0", "1f", reason="wire-load estimate, 1f")
    sheet.wire_load("C12", "r1", "1f", reason="wire-load estimate, 1f")
    sheet.wire_load("C13", "r2", "1f", reason="wire-load estimate, 1f")
    sheet.wire_load("C14", "r3", "1f", reason="wire-load estimate, 1f")
    sheet.wire_load("C15", "rd", "3f", reason="wire-load estimate, 3f")
    sheet.wire_load("C16", "uq", "1f", reason="wire-load estimate, 1f")
    sheet.wire_load("C17", "ui", "1.5f", reason="wire-load estimate, 1.5f")
    sheet.wire_load("C18", "ux", "1.5f", reason="wire-load estimate, 1.5f")
    sheet.wire_load("C19", "dq", "1f", reason="wire-load estimate, 1f")
    sheet.wire_load("C20", "di", "1.5f", reason="wire-load estimate, 1.5f")
    sheet.wire_load("C21", "dx", "1.5f", reason="wire-load estimate, 1.5f")
    sheet.wire_load("C22", "up", "4f", reason="wire-load estimate, 4f, route to the pump")
    sheet.wire_load("C23", "upb", "4f", reason="wire-load estimate, 4f, route to the pump")
    sheet.wire_load("C24", "dn", "4f", reason="wire-load estimate, 4f, route to the pump")
    sheet.wire_load("C25", "dnb", "4f", reason="wire-load estimate, 4f, route to the pump")
    return sheet


def charge_pump():
    sheet = Schematic("charge_pump", __file__, ports=[
        ("up", "in"), ("upb", "in"), ("dn", "in"), ("dnb", "in"), ("pump", "inout"), ("hold0", "in"),
        ("hold1", "in"), ("pump_en", "in"), ("iref", "inout"), ("vdd", "inout"), ("vss", "inout")])

    # NMOS unit W=5 L=1, PMOS unit W=20 L=1, cascodes at L=0.5, 10 uA each
    sheet.section("reference branches")
    sheet.pfet("MP0", "iref", "iref", "vdd", W=20, L=1, reason="input diode, PMOS unit at 10 uA")
    sheet.pfet("MP1", "nbias", "iref", "vdd", W=20, L=1, reason="unit, 10 uA into the NMOS reference")
    sheet.pfet("MP2", "vcn", "iref", "vdd", W=20, L=1, reason="unit, 10 uA into the NMOS cascode bias")
    sheet.nfet("MN1", "nref", "nbias", "vss", W=5, L=1, reason="NMOS unit, L=1 for matching and output resistance")
    sheet.nfet("MN2", "nbias", "vcn", "nref", W=5, L=0.5, reason="cascode unit, gives MN1 the Vds of the sinks")
    sheet.nfet("MN3", "vcn", "vcn", "vss", W=1, L=1.5, reason="W/L 1/7.5 of the unit, sinks sit near 0.2 V")
    sheet.nfet("MN4", "pn1", "nbias", "vss", W=5, L=1, reason="unit, pulls 10 uA from the PMOS reference")
    sheet.nfet("MN5", "pbias", "vcn", "pn1", W=5, L=0.5, reason="cascode unit")
    sheet.nfet("MN6", "pn2", "nbias", "vss", W=5, L=1, reason="unit, pulls 10 uA from the PMOS cascode bias")
    sheet.nfet("MN7", "vcp", "vcn", "pn2", W=5, L=0.5, reason="cascode unit")
    sheet.pfet("MP3", "pref", "pbias", "vdd", W=20, L=1, reason="PMOS unit, reference of the down source")
    sheet.pfet("MP4", "pbias", "vcp", "pref", W=20, L=0.5, reason="cascode unit, gives MP3 the Vds of the sources")
    sheet.pfet("MP5", "vcp", "vcp", "vdd", W=4, L=1, reason="W/L 1/5 of the unit, sources sit near 0.2 V below vdd")
    sheet.pfet("MP6", "pbias", "vcn", "vdd", W=0.42, L=4, model="pfet_01v8_hvt",
               reason="weak hvt pull-up, off in operation, parks pbias at vdd when iref is absent")

    sheet.section("up sink and steering")
    sheet.nfet("MN10", "nsrc", "nbias", "vss", W=5, L=1, mult=10, reason="ten units, 100 uA up sink")
    sheet.nfet("MN11", "tn", "vcng", "nsrc", W=5, L=0.5, mult=10, reason="ten cascode units, gate cut by the enable")
    sheet.nfet("MN12", "pump", "up", "tn", W=8, L=0.15, reason="8 um keeps the drop small at the low window edge")
    sheet.nfet("MN13", "dump", "upb", "tn", W=8, L=0.15, reason="same as MN12, equal load on up and upb")

    sheet.section("down source and steering")
    sheet.pfet("MP10", "psrc", "pbias", "vdd", W=20, L=1, mult=10, reason="ten units, 100 uA down source")
    sheet.pfet("MP11", "tp", "vcpg", "psrc", W=20, L=0.5, mult=10, reason="ten cascode units, gate cut by the enable")
    sheet.pfet("MP12", "pump", "dnb", "tp", W=8, L=0.15, reason="8 um, same gate load as the up switches")
    sheet.pfet("MP13", "dump", "dn", "tp", W=8, L=0.15, reason="same as MP12")

    sheet.section("cascode gate enables")
    sheet.nfet("MN20", "vcng", "en", "vcn", W=1, L=0.15, reason="minimum, passes vcn, carries no DC current")
    sheet.pfet("MP20", "vcng", "enb", "vcn", W=1, L=0.15, reason="minimum, other half of the gate")
    sheet.nfet("MN21", "vcng", "enb", "vss", W=1, L=0.15, reason="minimum, cuts the up cascode")
    sheet.nfet("MN22", "vcpg", "en", "vcp", W=1, L=0.15, reason="minimum, passes vcp, carries no DC current")
    sheet.pfet("MP22", "vcpg", "enb", "vcp", W=1, L=0.15, reason="minimum, other half of the gate")
    sheet.pfet("MP21", "vcpg", "en", "vdd", W=1, L=0.15, reason="minimum, cuts the down cascode")
    sheet.mim("C2", "vcng", "vss", W=20, L=20, reason="0.8 pF keeps the cascode gate still when tn swings")
    sheet.mim("C3", "vcpg", "vdd", W=20, L=20, reason="0.8 pF, same for the down cascode")
    sheet.mim("C4", "nbias", "vss", W=20, L=20, reason="0.8 pF steadies the sink gates")
    sheet.mim("C5", "pbias", "vdd", W=20, L=20, reason="0.8 pF steadies the source gates")

    sheet.section("control decode")
    sheet.gate("xl1", "nor2_1", A="hold0", B="hold1", Y="run", reason="minimum size, static control")
    sheet.gate("xl2", "and2_1", A="run", B="pump_en", X="en", reason="minimum size, static control")
    sheet.gate("xl3", "inv_1", A="en", Y="enb", reason="minimum size, static control")
    sheet.gate("xl4", "inv_1", A="run", Y="hold", reason="minimum size, static control")
    sheet.gate("xl5", "inv_1", A="hold0", Y="hold0b", reason="minimum size, static control")
    sheet.gate("xl6", "inv_1", A="hold1", Y="hold1b", reason="minimum size, static control")
    sheet.gate("xl7", "and2_1", A="hold0", B="hold1b", X="selc", reason="minimum size, hold 1 selects the centre")
    sheet.gate("xl8", "and2_1", A="hold1", B="hold0b", X="sell", reason="minimum size, hold 2 selects the low edge")
    sheet.gate("xl9", "and2_1", A="hold0", B="hold1", X="selh", reason="minimum size, hold 3 selects the high edge")
    sheet.gate("xl10", "inv_1", A="selc", Y="selcb", reason="minimum size, static control")
    sheet.gate("xl11", "inv_1", A="sell", Y="sellb", reason="minimum size, static control")
    sheet.gate("xl12", "inv_1", A="selh", Y="selhb", reason="minimum size, static control")

    # Taps at 4, 9 and 14 of 18 equal units
    sheet.section("window ladder")
    sheet.res("R1", "vdd", "v17", L=20,
              reason="equal units of about 21 kOhm, 4.8 uA through the ladder, taps fixed by unit count")
    for index in range(2, 18):
        sheet.res(f"R{index}", f"v{19 - index}", f"v{18 - index}", L=20, reason="ladder unit")
    sheet.res("R18", "v1", "vss", L=20, reason="ladder unit")

    sheet.section("amplifier input select")
    sheet.nfet("MN31", "ampin", "run", "pump", W=1, L=0.15, reason="minimum, drives a gate only")
    sheet.pfet("MP31", "ampin", "hold", "pump", W=1, L=0.15, reason="minimum, drives a gate only")
    sheet.nfet("MN32", "ampin", "selc", "v9", W=1, L=0.15, reason="minimum, drives a gate only")
    sheet.pfet("MP32", "ampin", "selcb", "v9", W=1, L=0.15, reason="minimum, drives a gate only")
    sheet.nfet("MN33", "ampin", "sell", "v4", W=1, L=0.15, reason="minimum, drives a gate only")
    sheet.pfet("MP33", "ampin", "sellb", "v4", W=1, L=0.15, reason="minimum, drives a gate only")
    sheet.nfet("MN34", "ampin", "selh", "v14", W=1, L=0.15, reason="minimum, drives a gate only")
    sheet.pfet("MP34", "ampin", "selhb", "v14", W=1, L=0.15, reason="minimum, drives a gate only")

    sheet.section("hold output switch")
    sheet.nfet("MN40", "pump", "hold", "dump", W=16, L=0.15,
               reason="16 um, about 500 Ohm with MP40, small drop while the filter charges in hold")
    sheet.pfet("MP40", "pump", "run", "dump", W=32, L=0.15, reason="32 um, twice MN40 for the weaker PMOS")

    sheet.section("amplifier")
    sheet.nfet("MA1", "an1", "ampin", "atn", W=40, L=2, reason="NMOS pair for the upper window, L=2 for gain")
    sheet.nfet("MA2", "dump", "dump", "atn", W=40, L=2, reason="same as MA1")
    sheet.pfet("MA3", "an1", "an1", "vdd", W=60, L=2, model="pfet_01v8_lvt",
               reason="lvt load, pfet_01v8 would drop 1.1 V and starve the pair at the high edge")
    sheet.pfet("MA4", "dump", "an1", "vdd", W=60, L=2, model="pfet_01v8_lvt", reason="same as MA3")
    sheet.nfet("MA5", "atn", "nbias", "vss", W=5, L=1, mult=12, reason="twelve units, 120 uA tail, more than Icp")
    sheet.pfet("MA6", "ap1", "ampin", "atp", W=80, L=2, model="pfet_01v8_lvt",
               reason="lvt pair for the lower window, pfet_01v8 needs 1.1 V of gate drive")
    sheet.pfet("MA7", "dump", "dump", "atp", W=80, L=2, model="pfet_01v8_lvt", reason="same as MA6")
    sheet.nfet("MA8", "ap1", "ap1", "vss", W=40, L=2, reason="wide load stays saturated with dump at 0.4 V")
    sheet.nfet("MA9", "dump", "ap1", "vss", W=40, L=2, reason="same as MA8")
    sheet.pfet("MA10", "atp", "pbias", "vdd", W=20, L=1, mult=12, reason="twelve units, 120 uA tail, more than Icp")
    sheet.mim("C1", "dump", "vss", W=30, L=30, reason="1.8 pF holds the dump node through the switching")

    sheet.section("wire loads")
    sheet.wire_load("C10", "pump", "10f", reason="wire-load estimate, 10f")
    sheet.wire_load("C11", "dump", "5f", reason="wire-load estimate, 5f")
    sheet.wire_load("C12", "tn", "3f", reason="wire-load estimate, 3f")
    sheet.wire_load("C13", "tp", "3f", reason="wire-load estimate, 3f")
    sheet.wire_load("C14", "nbias", "5f", reason="wire-load estimate, 5f")
    sheet.wire_load("C15", "pbias", "5f", reason="wire-load estimate, 5f")
    sheet.wire_load("C16", "vcn", "3f", reason="wire-load estimate, 3f")
    sheet.wire_load("C17", "vcp", "3f", reason="wire-load estimate, 3f")
    sheet.wire_load("C18", "ampin", "3f", reason="wire-load estimate, 3f")
    sheet.wire_load("C19", "iref", "5f", reason="wire-load estimate, 5f")
    return sheet


def bias():
    sheet = Schematic("bias", __file__, ports=[
        ("pd", "in"), ("iref_pump", "inout"), ("iref_cml", "inout"), ("vdd", "inout"), ("vss", "inout")])

    sheet.section("constant-gm core")
    sheet.nfet("MB1", "bn", "bn", "vss", W=4, L=2, reason="constant-gm diode at 10 uA, L=2 for output resistance")
    sheet.nfet("MB2", "bp", "bn", "rs", W=4, L=2, mult=4, reason="four times MB1, so gm of MB1 is 1/R")
    sheet.pfet("MB3", "bn", "bp", "vdd", W=20, L=2, reason="wide, L=2, mirror at 10 uA")
    sheet.pfet("MB4", "bp", "bp", "vdd", W=20, L=2, reason="same as MB3")
    sheet.res("R1", "rs", "vss", L=17, model="res_high_po_0p69", reason="about 8.5 kOhm sets 10 uA at tt")

    sheet.section("outputs")
    sheet.nfet("MB5", "iref_pump", "bn", "vss", W=4, L=2, reason="copy of MB1, 10 uA to the pump")
    sheet.nfet("MB6", "iref_cml", "bn", "vss", W=4, L=2, mult=5,
               reason="five copies of MB1, 50 uA to the output buffer")

    sheet.section("start-up and power-down")
    sheet.pfet("MS1", "sx", "vss", "vdd", W=0.42, L=10,
               reason="long pull-up, under 1 uA (L=20 has no valid model at ss)")
    sheet.nfet("MS2", "sx", "bn", "vss", W=1, L=1, reason="overpowers MS1 once bn is up")
    sheet.nfet("MS3", "bp", "sx", "bn", W=1, L=0.5, reason="injects start-up current while the loop is dead")
    sheet.nfet("MS4", "sx", "pd", "vss", W=1, L=0.15, reason="minimum, power-down holds start-up off")
    sheet.nfet("MS5", "bn", "pd", "vss", W=1, L=0.15, reason="minimum, power-down pulls bn low")
    sheet.pfet("MS6", "bp", "pdb", "vdd", W=1, L=0.15, reason="minimum, power-down pulls bp high")
    sheet.nfet("MS7", "pdb", "pd", "vss", W=1, L=0.15, reason="minimum, pd inverter")
    sheet.pfet("MS8", "pdb", "pd", "vdd", W=2, L=0.15, reason="twice MS7 for the weaker PMOS")

    sheet.section("wire loads")
    sheet.wire_load("C1", "bn", "5f", reason="wire-load estimate, 5f")
    sheet.wire_load("C2", "bp", "3f", reason="wire-load estimate, 3f")
    sheet.wire_load("C3", "rs", "2f", reason="wire-load estimate, 2f")
    sheet.wire_load("C4", "sx", "1f", reason="wire-load estimate, 1f")
    sheet.wire_load("C5", "pdb", "1f", reason="wire-load estimate, 1f")
    return sheet


if __name__ == "__main__":
    main(pfd, charge_pump, bias)
