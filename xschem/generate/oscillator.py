#!/usr/bin/env python3
from schematic import Schematic, main

SUPPLIES = [("vdd", "inout"), ("vss", "inout")]
BANK_LINES = [("b0", 1), ("b1", 2), ("b2", 4)] + [(f"t{band}", 8) for band in range(1, 8)]  # line, weight in LSB
VARACTOR_UNITS = [(14.0, 3), (11.7, 2), (12.4, 2), (15.0, 3), (12.4, 2), (12.9, 3), (14.7, 3)]  # W, fingers


def vco_core():
    sheet = Schematic("vco_core", __file__, ports=[("tp", "inout"), ("tn", "inout")] + SUPPLIES)

    sheet.section("cross-coupled pairs")
    sheet.pfet("MP1", "tp", "tn", "vdd", W=160, L=0.15, nf=32,
               reason="160/0.15, 32 fingers: loop gain above 3 at code 63 at ss, 6.4 mA at tt")
    sheet.pfet("MP2", "tn", "tp", "vdd", W=160, L=0.15, nf=32,
               reason="160/0.15, 32 fingers: loop gain above 3 at code 63 at ss, 6.4 mA at tt")
    sheet.nfet("MN1", "tp", "tn", "vss", W=80, L=0.15, nf=16, model="nfet_01v8_lvt",
               reason="80/0.15 lvt, 16 fingers: half the PMOS width puts the tank near 0.85 V, lvt for gm at ss")
    sheet.nfet("MN2", "tn", "tp", "vss", W=80, L=0.15, nf=16, model="nfet_01v8_lvt",
               reason="80/0.15 lvt, 16 fingers: half the PMOS width puts the tank near 0.85 V, lvt for gm at ss")
    return sheet


def cap_bank():
    sheet = Schematic("cap_bank", __file__, ports=[("tp", "inout"), ("tn", "inout")]
                      + [(line, "in") for line, _ in BANK_LINES] + SUPPLIES)

    # Every line is its weight in parallel LSB units
    for line, weight in BANK_LINES:
        unit = "1 LSB" if weight == 1 else f"{weight} LSB"
        sheet.section(f"line {line}")
        sheet.gate(f"x{line}", "inv_1", A=line, Y=f"{line}_bar",
                   reason="complement for the off bias, static, minimum size")
        sheet.mim(f"C{line}p", "tp", f"{line}_p", W=3.64, L=3.64, MF=weight,
                  reason=f"{unit}: 28 fF a side per LSB, 12.5 fF differential step with the switch off")
        sheet.nfet(f"M{line}", f"{line}_p", line, f"{line}_n", W=6, L=0.15, nf=2, mult=weight,
                   reason="6 um per LSB, about 120 ohm on, unit Q near 30 at 3 GHz")
        sheet.mim(f"C{line}n", "tn", f"{line}_n", W=3.64, L=3.64, MF=weight,
                  reason=f"{unit}: 28 fF a side per LSB, 12.5 fF differential step with the switch off")
        sheet.res(f"R{line}p", f"{line}_p", f"{line}_bar", L=100, mult=weight,
                  reason="about 93 kohm over mult, holds the off switch at vdd with little tank loss")
        sheet.res(f"R{line}n", f"{line}_n", f"{line}_bar", L=100, mult=weight,
                  reason="about 93 kohm over mult, holds the off switch at vdd with little tank loss")
        sheet.wire_load(f"CW{line}p", f"{line}_p", f"{0.5 * weight}f", reason="wire-load estimate, unit node")
        sheet.wire_load(f"CW{line}n", f"{line}_n", f"{0.5 * weight}f", reason="wire-load estimate, unit node")

    sheet.section("fixed capacitance")
    sheet.mim("CF1", "tp", "tn", W=9.03, L=9.03, reason="170 fF fixed, puts code 32 at 3.0 GHz at the window centre")
    sheet.mim("CF2", "tn", "tp", W=9.03, L=9.03, reason="170 fF fixed, puts code 32 at 3.0 GHz at the window centre")
    return sheet


def band_decoder():
    sheet = Schematic("band_decoder", __file__, ports=[("b3", "in"), ("b4", "in"), ("b5", "in")]
                      + [(f"t{band}", "out") for band in range(1, 8)] + SUPPLIES)

    sheet.section("thermometer decode")
    sheet.gate("x1", "or3_1", A="b3", B="b4", C="b5", X="t1", reason="t1: code >= 8, static lines, minimum drive")
    sheet.gate("x2", "or2_1", A="b4", B="b5", X="t2", reason="t2: code >= 16, static lines, minimum drive")
    sheet.gate("x3", "a21o_1", A1="b3", A2="b4", B1="b5", X="t3", reason="t3: code >= 24, static lines, minimum drive")
    sheet.gate("x4", "buf_1", A="b5", X="t4",
               reason="t4: code >= 32, buffered like the others, static lines, minimum drive")
    sheet.gate("x5", "o21a_1", A1="b3", A2="b4", B1="b5", X="t5", reason="t5: code >= 40, static lines, minimum drive")
    sheet.gate("x6", "and2_1", A="b4", B="b5", X="t6", reason="t6: code >= 48, static lines, minimum drive")
    sheet.gate("x7", "and3_1", A="b3", B="b4", C="b5", X="t7", reason="t7: code >= 56, static lines, minimum drive")
    return sheet


def varactor_bank():
    sheet = Schematic("varactor_bank", __file__, ports=[("tp", "inout"), ("tn", "inout"), ("vctrl", "in")]
                      + [(f"t{band}", "in") for band in range(1, 8)] + SUPPLIES)

    sheet.section("coupling and gate bias")
    sheet.mim("CCp", "tp", "gp", W=15.7, L=15.7, MF=4,
              reason="1.99 pF a side, 2.6 x the varactors, about 0.7 V of gate swing")
    sheet.mim("CCn", "tn", "gn", W=15.7, L=15.7, MF=4,
              reason="1.99 pF a side, 2.6 x the varactors, about 0.7 V of gate swing")
    sheet.res("RGp", "gp", "vss", L=20, reason="about 19 kohm, holds the gates at vss, far above the bus impedance")
    sheet.res("RGn", "gn", "vss", L=20, reason="about 19 kohm, holds the gates at vss, far above the bus impedance")
    sheet.wire_load("CWp", "gp", "10f", reason="wire-load estimate, varactor bus")
    sheet.wire_load("CWn", "gn", "10f", reason="wire-load estimate, varactor bus")
    sheet.wire_load("CWc", "vctrl", "10f", reason="wire-load estimate, varactor bus")

    sheet.section("main pair")
    sheet.pfet("MV1", "vctrl", "gp", "vctrl", "vctrl", W=89, L=0.5, nf=18,
               reason="89/0.5, 18 fingers: 100 MHz/V at the window centre in band 0")
    sheet.pfet("MV2", "vctrl", "gn", "vctrl", "vctrl", W=89, L=0.5, nf=18,
               reason="89/0.5, 18 fingers: 100 MHz/V at the window centre in band 0")

    sheet.section("park bias")
    sheet.res("RP1", "vdd", "park", L=10.5, reason="about 10 kohm a side, vdd/2 for parked units, recovers in a few ns")
    sheet.res("RP2", "park", "vss", L=10.5, reason="about 10 kohm a side, vdd/2 for parked units, recovers in a few ns")
    sheet.mim("CP", "park", "vss", W=10, L=10, reason="200 fF, holds the park node against the 2f common-mode current")

    # A unit sits on vctrl while its band line is high, else on the park node
    for band, (width, fingers) in enumerate(VARACTOR_UNITS, start=1):
        line, unit = f"t{band}", f"u{band}"
        sheet.section(f"band {band} unit")
        sheet.gate(f"x{band}", "inv_1", A=line, Y=f"{line}_bar",
                   reason="complement for the transmission gates, static, minimum size")
        sheet.nfet(f"MA{band}", "vctrl", line, unit, W=2, L=0.15,
                   reason="passes 0.4 to 1.5 V, unit node settles in under 0.5 ns")
        sheet.pfet(f"MB{band}", "vctrl", f"{line}_bar", unit, W=4, L=0.15,
                   reason="passes 0.4 to 1.5 V, unit node settles in under 0.5 ns")
        sheet.nfet(f"MC{band}", "park", f"{line}_bar", unit, W=2, L=0.15,
                   reason="passes 0.4 to 1.5 V, unit node settles in under 0.5 ns")
        sheet.pfet(f"MD{band}", "park", line, unit, W=4, L=0.15,
                   reason="passes 0.4 to 1.5 V, unit node settles in under 0.5 ns")
        sheet.pfet(f"MV{band}p", unit, "gp", unit, unit, W=width, L=0.5, nf=fingers,
                   reason=f"{width}/0.5: band {band} step, total slope grows as C^1.5 to hold Kvco")
        sheet.pfet(f"MV{band}n", unit, "gn", unit, unit, W=width, L=0.5, nf=fingers,
                   reason=f"{width}/0.5: band {band} step, total slope grows as C^1.5 to hold Kvco")
    return sheet


if __name__ == "__main__":
    main(vco_core, cap_bank, band_decoder, varactor_bank)
