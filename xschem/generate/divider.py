#!/usr/bin/env python3
from schematic import Schematic, main

SUPPLIES = [("vdd", "inout"), ("vss", "inout")]


def div_buffer():
    sheet = Schematic("div_buffer", __file__, ports=[("tp", "in"), ("tn", "in"), ("ck", "out")] + SUPPLIES)
    sheet.note("The tn side is a replica for balanced tank loading, kn drives nothing.")

    sheet.section("tp side")
    sheet.mim("Cp", "tp", "gp", W=7, L=7, reason="coupling, large against the gate so most of the swing reaches it")
    sheet.res("Rp", "op", "gp", L=40, reason="self-bias feedback, corner far below 2.3 GHz")
    sheet.pfet("MP1p", "op", "gp", "vdd", W=3.0, L=0.15, reason="first inverter, small to keep the tank load low")
    sheet.nfet("MN1p", "op", "gp", "vss", W=1.5, L=0.15, reason="first inverter, small to keep the tank load low")
    sheet.pfet("MP2p", "kp", "op", "vdd", W=6.0, L=0.15, reason="second inverter, restores full swing")
    sheet.nfet("MN2p", "kp", "op", "vss", W=3.0, L=0.15, reason="second inverter, restores full swing")

    sheet.section("tn replica")
    sheet.mim("Cn", "tn", "gn", W=7, L=7, reason="coupling, large against the gate so most of the swing reaches it")
    sheet.res("Rn", "on", "gn", L=40, reason="self-bias feedback, corner far below 2.3 GHz")
    sheet.pfet("MP1n", "on", "gn", "vdd", W=3.0, L=0.15, reason="first inverter, small to keep the tank load low")
    sheet.nfet("MN1n", "on", "gn", "vss", W=1.5, L=0.15, reason="first inverter, small to keep the tank load low")
    sheet.pfet("MP2n", "kn", "on", "vdd", W=6.0, L=0.15, reason="second inverter, restores full swing")
    sheet.nfet("MN2n", "kn", "on", "vss", W=3.0, L=0.15, reason="second inverter, restores full swing")

    sheet.section("clock driver")
    sheet.pfet("MP3", "ck", "kp", "vdd", W=12.0, L=0.15, reason="driver for the prescaler clock load")
    sheet.nfet("MN3", "ck", "kp", "vss", W=6.0, L=0.15, reason="driver for the prescaler clock load")

    sheet.section("wire loads")
    sheet.wire_load("C1", "op", "1f", reason="wire-load estimate, first to second inverter")
    sheet.wire_load("C2", "on", "1f", reason="wire-load estimate, replica side")
    sheet.wire_load("C3", "kp", "1f", reason="wire-load estimate, second inverter to driver")
    sheet.wire_load("C4", "ck", "3f", reason="wire-load estimate, driver output inside the cell")
    return sheet


def prescaler():
    sheet = Schematic("prescaler", __file__, ports=[("ck", "in"), ("mc", "in"), ("po", "out")] + SUPPLIES)

    sheet.section("ff1 input")
    sheet.pfet("M1", "a1", "q3", "vdd", W=3.0, L=0.15, reason="FF1 input stack, wide because three pfets are in series")
    sheet.pfet("M2", "b1", "q2", "a1", W=3.0, L=0.15, reason="FF1 input stack, q2 arrives last so it sits near x1")
    sheet.pfet("M3", "x1", "ck", "b1", W=3.0, L=0.15,
               reason="FF1 clock pfet, isolates x1 from the stack while ck is high")
    sheet.nfet("M4", "x1", "q2", "vss", W=0.65, L=0.15, model="nfet_01v8_lvt",
               reason="FF1 NOR pull-down, one device each input")
    sheet.nfet("M5", "x1", "q3", "vss", W=0.65, L=0.15, model="nfet_01v8_lvt",
               reason="FF1 NOR pull-down, one device each input")

    sheet.section("ff2 input")
    sheet.pfet("M6", "a2", "q1", "vdd", W=2.0, L=0.15, reason="FF2 input stack, two pfets in series")
    sheet.pfet("M7", "x2", "ck", "a2", W=2.0, L=0.15, reason="FF2 clock pfet, isolates x2 while ck is high")
    sheet.nfet("M8", "x2", "q1", "vss", W=0.65, L=0.15, model="nfet_01v8_lvt", reason="FF2 input pull-down")

    sheet.section("ff3 input")
    sheet.pfet("M9", "a3", "mcb", "vdd", W=3.0, L=0.15, reason="FF3 input stack, three pfets in series")
    sheet.pfet("M10", "b3", "q2b", "a3", W=3.0, L=0.15, reason="FF3 input stack, same width as the clock pfet")
    sheet.pfet("M11", "x3", "ck", "b3", W=3.0, L=0.15, reason="FF3 clock pfet, isolates x3 while ck is high")
    sheet.nfet("M12", "x3", "q2b", "vss", W=0.65, L=0.15, model="nfet_01v8_lvt",
               reason="FF3 NOR pull-down, one device each input")
    sheet.nfet("M13", "x3", "mcb", "vss", W=0.65, L=0.15, model="nfet_01v8_lvt",
               reason="FF3 NOR pull-down, one device each input")

    sheet.section("ff1 precharge and output")
    sheet.pfet("M14", "y1", "ck", "vdd", W=1.5, L=0.15, reason="FF1 precharge, restores y within the low half-cycle")
    sheet.nfet("M15", "y1", "x1", "c1", W=1.2, L=0.15, model="nfet_01v8_lvt",
               reason="FF1 evaluate, discharges y early in the high half-cycle")
    sheet.nfet("M16", "c1", "ck", "vss", W=1.2, L=0.15, model="nfet_01v8_lvt",
               reason="FF1 evaluate clock, same width as the data device")
    sheet.pfet("M17", "q1", "y1", "vdd", W=2.0, L=0.15, reason="FF1 output pull-up")
    sheet.nfet("M18", "q1", "ck", "d1", W=1.2, L=0.15, model="nfet_01v8_lvt", reason="FF1 output pull-down clock")
    sheet.nfet("M19", "d1", "y1", "vss", W=1.2, L=0.15, model="nfet_01v8_lvt", reason="FF1 output pull-down data")

    sheet.section("ff2 precharge and output")
    sheet.pfet("M20", "y2", "ck", "vdd", W=1.5, L=0.15, reason="FF2 precharge, restores y within the low half-cycle")
    sheet.nfet("M21", "y2", "x2", "c2", W=1.2, L=0.15, model="nfet_01v8_lvt",
               reason="FF2 evaluate, discharges y early in the high half-cycle")
    sheet.nfet("M22", "c2", "ck", "vss", W=1.2, L=0.15, model="nfet_01v8_lvt",
               reason="FF2 evaluate clock, same width as the data device")
    sheet.pfet("M23", "q2b", "y2", "vdd", W=2.0, L=0.15, reason="FF2 output pull-up")
    sheet.nfet("M24", "q2b", "ck", "d2", W=1.2, L=0.15, model="nfet_01v8_lvt", reason="FF2 output pull-down clock")
    sheet.nfet("M25", "d2", "y2", "vss", W=1.2, L=0.15, model="nfet_01v8_lvt", reason="FF2 output pull-down data")

    sheet.section("ff3 precharge and output")
    sheet.pfet("M26", "y3", "ck", "vdd", W=1.5, L=0.15, reason="FF3 precharge, restores y within the low half-cycle")
    sheet.nfet("M27", "y3", "x3", "c3", W=1.2, L=0.15, model="nfet_01v8_lvt",
               reason="FF3 evaluate, discharges y early in the high half-cycle")
    sheet.nfet("M28", "c3", "ck", "vss", W=1.2, L=0.15, model="nfet_01v8_lvt",
               reason="FF3 evaluate clock, same width as the data device")
    sheet.pfet("M29", "q3", "y3", "vdd", W=2.0, L=0.15, reason="FF3 output pull-up")
    sheet.nfet("M30", "q3", "ck", "d3", W=1.2, L=0.15, model="nfet_01v8_lvt", reason="FF3 output pull-down clock")
    sheet.nfet("M31", "d3", "y3", "vss", W=1.2, L=0.15, model="nfet_01v8_lvt", reason="FF3 output pull-down data")

    sheet.section("inverters and output driver")
    sheet.pfet("M32", "q2", "q2b", "vdd", W=2.0, L=0.15, reason="q2 inverter, drives FF1 only")
    sheet.nfet("M33", "q2", "q2b", "vss", W=1.5, L=0.15, model="nfet_01v8_lvt",
               reason="q2 inverter, its falling edge starts the critical FF1 pull-up")
    sheet.pfet("M34", "q1b", "q1", "vdd", W=0.84, L=0.15, reason="output pre-driver, small to spare q1")
    sheet.nfet("M35", "q1b", "q1", "vss", W=0.42, L=0.15, reason="output pre-driver, small to spare q1")
    sheet.pfet("M36", "po", "q1b", "vdd", W=3.0, L=0.15, reason="output driver for the counters' clock load")
    sheet.nfet("M37", "po", "q1b", "vss", W=1.5, L=0.15, reason="output driver for the counters' clock load")
    sheet.pfet("M38", "mcb", "mc", "vdd", W=0.84, L=0.15, reason="mc inverter, slow path, small")
    sheet.nfet("M39", "mcb", "mc", "vss", W=0.42, L=0.15, reason="mc inverter, slow path, small")

    sheet.section("wire loads")
    sheet.wire_load("C1", "q2", "1f", reason="wire-load estimate, q2 to FF1")
    sheet.wire_load("C2", "q2b", "1f", reason="wire-load estimate, q2b to FF3 and the q2 inverter")
    sheet.wire_load("C3", "po", "2f", reason="wire-load estimate, inside the cell only")
    sheet.wire_load("C7", "q1b", "1f", reason="wire-load estimate, pre-driver to driver")
    sheet.wire_load("C4", "q1", "1f", reason="wire-load estimate, q1 to FF2 and the pre-driver")
    sheet.wire_load("C5", "q3", "1f", reason="wire-load estimate, q3 to FF1")
    sheet.wire_load("C6", "ck", "2f", reason="wire-load estimate, clock spine over three flip-flops")
    return sheet


def main_counter():
    sheet = Schematic("main_counter", __file__, ports=[("po", "in")] + [(f"p{bit}", "in") for bit in range(4)]
                      + [("load", "out"), ("fdiv", "out")] + SUPPLIES)

    sheet.section("count register")
    sheet.gate("x0", "dfxbp_1", CLK="po", D="d0", Q="m0", Q_N="m0n",
               reason="smallest size, its Q_N is the decremented bit 0")
    sheet.gate("x1", "dfxtp_1", CLK="po", D="d1", Q="m1", reason="smallest size, bit 1")
    sheet.gate("x2", "dfxtp_1", CLK="po", D="d2", Q="m2", reason="smallest size, bit 2")
    sheet.gate("x3", "dfxtp_1", CLK="po", D="d3", Q="m3", reason="smallest size, bit 3")

    sheet.section("end of count")
    sheet.gate("x4", "nor4b_1", A="m0", B="m2", C="m3", D_N="m1", Y="two",
               reason="smallest size, count is 2 so the next edge ends the count")
    sheet.gate("x5", "dfxtp_2", CLK="po", D="two", Q="load", reason="load drives seven mux selects")
    sheet.gate("x6", "dfxtp_2", CLK="po", D="two", Q="fdiv",
               reason="retimed output, own register to keep the PFD load off load")

    sheet.section("decrement")
    sheet.gate("x7", "xnor2_1", A="m1", B="m0", Y="dec1", reason="smallest size, one mux input")
    sheet.gate("x8", "or2_1", A="m0", B="m1", X="low_any", reason="smallest size, one gate input")
    sheet.gate("x9", "xnor2_1", A="m2", B="low_any", Y="dec2", reason="smallest size, one mux input")
    sheet.gate("x10", "nor3_1", A="m0", B="m1", C="m2", Y="low_zero", reason="smallest size, one gate input")
    sheet.gate("x11", "xor2_1", A="m3", B="low_zero", X="dec3", reason="smallest size, one mux input")

    sheet.section("load select")
    sheet.gate("x12", "mux2_1", A0="m0n", A1="p0", S="load", X="d0",
               reason="smallest size, bit 0 takes P on load, else counts down")
    sheet.gate("x13", "mux2_1", A0="dec1", A1="p1", S="load", X="d1",
               reason="smallest size, bit 1 takes P on load, else counts down")
    sheet.gate("x14", "mux2_1", A0="dec2", A1="p2", S="load", X="d2",
               reason="smallest size, bit 2 takes P on load, else counts down")
    sheet.gate("x15", "mux2_1", A0="dec3", A1="p3", S="load", X="d3",
               reason="smallest size, bit 3 takes P on load, else counts down")

    sheet.section("wire loads")
    sheet.wire_load("C1", "load", "4f", reason="wire-load estimate, load to four mux selects")
    sheet.wire_load("C2", "fdiv", "2f", reason="wire-load estimate, inside the cell only")
    sheet.wire_load("C3", "two", "1f", reason="wire-load estimate, to two flip-flops")
    return sheet


def swallow_counter():
    sheet = Schematic("swallow_counter", __file__, ports=[
        ("po", "in"), ("load", "in"), ("s0", "in"), ("s1", "in"), ("mc", "out")] + SUPPLIES)

    sheet.section("count register")
    sheet.gate("x0", "dfxtp_1", CLK="po", D="d0", Q="c0", reason="smallest size, count bit 0")
    sheet.gate("x1", "dfxtp_1", CLK="po", D="d1", Q="c1", reason="smallest size, count bit 1")
    sheet.gate("x2", "dfxtp_1", CLK="po", D="dmc", Q="mc",
               reason="smallest size, mc straight from a register keeps the mode-control loop short")

    sheet.section("next state")
    sheet.gate("x3", "and2b_1", A_N="c0", B="c1", X="dec0", reason="smallest size, 3 to 2 and 2 to 1, stops at 0")
    sheet.gate("x4", "and2_1", A="c1", B="c0", X="dec1", reason="smallest size, one mux input")
    sheet.gate("x5", "or2_1", A="s0", B="s1", X="swallow",
               reason="smallest size, S above 0 makes the first cycle divide by 5")
    sheet.gate("x6", "mux2_1", A0="dec0", A1="s0", S="load", X="d0", reason="smallest size, one flip-flop input")
    sheet.gate("x7", "mux2_1", A0="dec1", A1="s1", S="load", X="d1", reason="smallest size, one flip-flop input")
    sheet.gate("x8", "mux2_1", A0="c1", A1="swallow", S="load", X="dmc",
               reason="mc stays high while the count is 2 or more")

    sheet.section("wire loads")
    sheet.wire_load("C1", "mc", "2f", reason="wire-load estimate, inside the cell only")
    return sheet


def cal_counter():
    sheet = Schematic("cal_counter", __file__, ports=[("po", "in"), ("cal_gate", "in")]
                      + [(f"q{bit}", "out") for bit in range(11)] + SUPPLIES)
    sheet.note("The clear is held well past the ripple edges it causes, "
               "because a stage clocked during the clear keeps that edge.")

    sheet.section("clear and clock gate")
    sheet.gate("x0", "dlygate4sd3_1", A="cal_gate", X="gate_d1",
               reason="first of three delays that set the clear pulse width")
    sheet.gate("x18", "dlygate4sd3_1", A="gate_d1", X="gate_d2", reason="second delay of the clear pulse")
    sheet.gate("x19", "dlygate4sd3_1", A="gate_d2", X="gate_late",
               reason="third delay, the clear outlasts the ripple it starts")
    sheet.gate("x1", "nand2b_2", A_N="gate_late", B="cal_gate", Y="clear_b",
               reason="clear pulse when the gate opens, drives eleven resets")
    sheet.gate("x2", "dlygate4sd1_1", A="gate_late", X="gate_count",
               reason="counting starts after the clear has released")
    sheet.gate("x3", "dlclkp_1", CLK="po", GATE="gate_count", GCLK="count_clock",
               reason="smallest size, latch-based gate, no runt pulse when cal_gate moves")

    sheet.section("ripple counter")
    sheet.gate("x4", "dfrbp_1", CLK="count_clock", D="qn0", RESET_B="clear_b", Q="q0", Q_N="qn0",
               reason="smallest size, toggles above 1 GHz at ss")
    for stage in range(1, 11):
        sheet.gate(f"x{4 + stage}", "dfrbp_1", CLK=f"qn{stage - 1}", D=f"qn{stage}", RESET_B="clear_b",
                   Q=f"q{stage}", Q_N=f"qn{stage}",
                   reason=f"smallest size, stage {stage} toggles when q{stage - 1} falls")

    sheet.section("wire loads")
    sheet.wire_load("C1", "clear_b", "5f", reason="wire-load estimate, clear routed to eleven flip-flops")
    sheet.wire_load("C2", "count_clock", "1f", reason="wire-load estimate, gate to first stage")
    return sheet


if __name__ == "__main__":
    main(div_buffer, prescaler, main_counter, swallow_counter, cal_counter)
