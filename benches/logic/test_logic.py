"""Logic bench cases: synth_ctrl in Icarus with the plant closing each loop."""
import json
import os

import cocotb

from closed_loop import (AUTO_RECAL, BAND, BAND_RESULT, CAL_DONE, CAL_FAILED, CAL_WINDOW, CTRL, ENABLE, FAILED,
                         FRACTIONAL, LOCK_WAIT, LOCKED, MANUAL_BAND, NFRAC, NINT, OFF, OUT_OF_REACH, RETRIES_EXHAUSTED,
                         SEARCH, START, STATUS, WAIT, WRITE_REFUSED, ClosedLoop)
from dropinsynth.plant import load_parameters

PARAMETERS = load_parameters(os.environ["LOGIC_PLANT"])
FREF = 100e6
CENTRE = PARAMETERS["vdd"] / 2
SEARCH_LIMIT = 3000          # cycles from reset to the end of a search
LOCK_LIMIT = 4096            # the sequencer's lock timeout
SEARCH_ERROR = 10.6e6        # largest distance of the chosen code from the request, at the window centre
KICK = 3e-9                  # phase step that takes a locked loop out of the window


def figure(name, value):
    """Append a figure for the bench runner to print."""
    with open(os.environ.get("LOGIC_FIGURES", "logic_figures.jsonl"), "a") as file:
        file.write(json.dumps({"name": name, "value": value}) + "\n")


def centre_frequency(loop, code):
    return loop.plant.frequency(code, CENTRE) - loop.plant.offset_hz


def request(frequency):
    """Integer and fraction for a frequency, and the frequency the modulator's mean gives."""
    ratio = frequency / FREF
    nint = int(ratio)
    nfrac = round((ratio - nint) * 65536)
    if nfrac == 65536:
        nint, nfrac = nint + 1, 0
    return nint, nfrac, FREF * (nint + (2 * nfrac + 1) / 131072)


def frequency_at(parameters, position):
    volts = parameters["oscillator"]["vctrl_v"]
    index = volts.index(CENTRE)
    centres = [row[index] for row in parameters["oscillator"]["frequency_hz"]]
    low = int(position)
    share = position - low
    return centres[low] + share * (centres[min(low + 1, 63)] - centres[low])


async def start_up(dut, nint=30, nfrac=0, fractional=False, auto_recal=False, **options):
    """Reset, then set the ratio and mode during the start-up wait."""
    offset = options.pop("offset_hz", 0.0)
    loop = ClosedLoop(dut, PARAMETERS, **options)
    loop.plant.offset_hz = offset
    dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0
    await loop.reset()
    if nint != 30:
        await loop.write(NINT, nint)
    if nfrac:
        await loop.write(NFRAC, nfrac)
    if fractional or auto_recal:
        await loop.write(CTRL, ENABLE | (FRACTIONAL if fractional else 0) | (AUTO_RECAL if auto_recal else 0))
    return loop


async def finish_search(loop):
    await loop.run(SEARCH_LIMIT, until=lambda l: l.cycle > l.reset_cycle + 110
                   and l.state in (LOCK_WAIT, LOCKED, FAILED))
    return loop.state


async def wait_lock(loop, limit=LOCK_LIMIT + SEARCH_LIMIT):
    return await loop.run(limit, until=lambda l: l.controls["lock"] == 1)


def kick(loop, seconds=KICK):
    """Move the divided clock's phase by a step (positive: later)."""
    plant = loop.plant
    plant.count_phase -= seconds * plant.frequency(loop.controls["band"], plant.vctrl)


def report(dut, failures, name):
    for line in failures[:20]:
        dut._log.error(line)
    assert not failures, f"{name}: {len(failures)} failed checks"


# CASES
@cocotb.test()
async def r1_p2_search_error(dut):
    """Requests 0.5, 1, 5 and 7 codes from an SAR threshold, and near halfway between two codes,
    at 8 fdiv start phases each."""
    failures, worst = [], 0.0
    positions = [32 + d for d in (0.5, 1, 5, 7)] + [40 - d for d in (0.5, 1, 5, 7)] + [36.4, 36.6]
    for position in positions:
        nint, nfrac, target = request(frequency_at(PARAMETERS, position))
        for phase in range(8):
            loop = await start_up(dut, nint, nfrac, fractional=True, start_phase=phase / 8)
            state = await finish_search(loop)
            code = loop.controls["band"]
            error = abs(centre_frequency(loop, code) - target)
            best = min(range(64), key=lambda c: abs(centre_frequency(loop, c) - target))
            worst = max(worst, error)
            dut._log.info(f"request {target / 1e9:.5f} GHz (code {position}), phase {phase}/8: code {code}, "
                          f"best {best}, error {error / 1e6:.2f} MHz")
            if state not in (LOCK_WAIT, LOCKED):
                failures.append(f"request {target:.0f}: search ended in state {state}")
            if error > SEARCH_ERROR:
                failures.append(f"request {target / 1e9:.5f} GHz, phase {phase}/8: code {code} is "
                                f"{error / 1e6:.2f} MHz off (best {best})")
    figure("search_error_worst_mhz", round(worst / 1e6, 3))
    report(dut, failures, "R1/P2")


@cocotb.test()
async def c1_s_forced_zero(dut):
    """S stays 0 at the divider and at its input through every calibration window."""
    failures = []
    cases = [(30, 0, False), (31, 0, False), (30, 32768, True), (29, 13107, True)]
    for nint, nfrac, fractional in cases:
        loop = await start_up(dut, nint, nfrac, fractional)
        await finish_search(loop)
        if len(loop.windows) < 8:
            failures.append(f"N {nint}+{nfrac}: only {len(loop.windows)} windows")
        for window in loop.windows:
            if window["loaded_s"] != {0}:
                failures.append(f"N {nint}+{nfrac}: S took {sorted(window['loaded_s'])} in the window "
                                f"at cycle {window['cycle']} (code {window['band']})")
    report(dut, failures, "C1")


@cocotb.test()
async def r8_start_up(dut):
    """pd falls on the third edge after rst_n rises, with hold 1; 100 cycles later the first count is nonzero."""
    failures = []
    loop = await start_up(dut)
    seen, opening_vctrl = [], None
    while not loop.windows and len(seen) < 400:
        await loop.run(1)
        seen.append(dict(loop.controls))
        if opening_vctrl is None and loop.controls["cal_gate"]:
            opening_vctrl = loop.plant.vctrl
    first = loop.cycle - len(seen)
    released = None if loop.pd_fall is None else loop.pd_fall - loop.reset_cycle
    if released is None or released > 3:
        failures.append(f"pd released {released} cycles after rst_n")
    if any(c["hold"] != 1 for c in seen):
        failures.append("hold left 1 before the first window")
    opened = next((first + i for i, c in enumerate(seen) if c["cal_gate"]), None)
    if opened is None or loop.pd_fall is None or opened - loop.pd_fall < 100:
        failures.append(f"first window opened at cycle {opened}, pd released at {loop.pd_fall}")
    if not loop.windows or loop.windows[0]["count"] == 0 or loop.windows[0]["pd"] != {0}:
        failures.append(f"first window: {loop.windows[:1]}")
    else:
        figure("first_count", loop.windows[0]["count"])
        figure("first_window_vctrl_v", round(opening_vctrl, 3))
    report(dut, failures, "R8")


@cocotb.test()
async def p1_integer_start_ups(dut):
    """Start phases -5 to +5 ns and frequency errors to 10 MHz: no loss once lock is declared."""
    failures, slowest = [], 0
    for phase in (-5e-9, -2.5e-9, 0.0, 2.5e-9, 5e-9):
        for offset in (-10e6, -5e6, 0.0, 5e6, 10e6):
            loop = await start_up(dut)
            loop.plant.release_phase = phase
            loop.plant.release_offset_hz = offset
            await finish_search(loop)
            released = loop.cycle
            if not await wait_lock(loop):
                failures.append(f"phase {phase * 1e9:+.1f} ns, {offset / 1e6:+.0f} MHz: no lock")
                continue
            slowest = max(slowest, loop.cycle - released)
            await loop.run(3000)
            if loop.lock_falls or loop.searches != 1:
                failures.append(f"phase {phase * 1e9:+.1f} ns, {offset / 1e6:+.0f} MHz: lock at "
                                f"{loop.lock_rises}, lost at {loop.lock_falls}, {loop.searches} searches")
            dut._log.info(f"phase {phase * 1e9:+.1f} ns, {offset / 1e6:+.0f} MHz: lock after "
                          f"{loop.lock_rises[0] - released} cycles, falls {loop.lock_falls}")
    figure("p1_slowest_lock_cycles", slowest)
    report(dut, failures, "P1")


@cocotb.test()
async def c2_fractional_hold(dut):
    """N = 30.5 locked for 2 ms without a loss; a real loss is flagged within 8 cycles."""
    failures = []
    loop = await start_up(dut, 30, 32768, fractional=True)
    if not await wait_lock(loop):
        report(dut, ["no lock at N = 30.5"], "C2")
    held_from = len(loop.plant.phase_errors)
    loop.count_moduli = True
    await loop.run(200_000)
    loop.count_moduli = False
    errors = [e for e in loop.plant.phase_errors[held_from:] if e is not None]
    excursion = max(abs(e) for e in errors)
    mean = loop.moduli_sum / loop.moduli_counted
    figure("c2_phase_excursion_ns", round(excursion * 1e9, 3))
    figure("c2_mean_ratio", round(mean, 6))
    if loop.lock_falls:
        failures.append(f"lock lost at cycles {loop.lock_falls} while held at N = 30.5")
    if abs(mean - (30 + 65537 / 131072)) > 2e-4:
        failures.append(f"mean ratio {mean:.6f} over {loop.moduli_counted} counts")

    kick(loop)
    kicked = loop.cycle
    await loop.run(40, until=lambda l: l.window_sync == 0)
    synchronised = loop.cycle
    await loop.run(40, until=lambda l: l.controls["lock"] == 0)
    flagged = loop.cycle - synchronised
    figure("c2_loss_cycles_after_sync", flagged)
    figure("c2_loss_cycles_after_step", loop.cycle - kicked)
    if loop.controls["lock"] or flagged > 8:
        failures.append(f"loss flagged {flagged} cycles after the synchronised window flag fell")
    report(dut, failures, "C2")


@cocotb.test()
async def c5_attempts(dut):
    """Three failed attempts end in FAILED; recoveries separated by held lock do not."""
    failures = []

    # A pump that never corrects: every attempt times out.
    loop = await start_up(dut, auto_recal=True)
    loop.plant.pump_scale = 0.0
    loop.plant.release_offset_hz = 20e6
    await loop.run(20_000, until=lambda l: l.state == FAILED)
    await loop.run(5000)
    status = await loop.read(STATUS)
    if loop.state != FAILED or loop.searches != 3 or not status & RETRIES_EXHAUSTED:
        failures.append(f"dead pump: state {loop.state}, {loop.searches} searches, STATUS {status:#06x}")

    # Four losses, each after lock has held for 10,000 cycles.
    loop = await start_up(dut, auto_recal=True)
    for recovery in range(4):
        if not await wait_lock(loop):
            failures.append(f"no lock before loss {recovery + 1}")
            break
        await loop.run(10_200)
        kick(loop)
        await loop.run(300, until=lambda l: l.state == WAIT)
    if not await wait_lock(loop):
        failures.append("no lock after the last recovery")
    status = await loop.read(STATUS)
    if loop.searches != 5 or loop.state != LOCKED or status & RETRIES_EXHAUSTED:
        failures.append(f"recoveries: {loop.searches} searches, state {loop.state}, STATUS {status:#06x}")

    # Three losses with no held lock between them use up the attempts.
    loop = await start_up(dut, auto_recal=True)
    for loss in range(3):
        if not await wait_lock(loop):
            failures.append(f"no lock before quick loss {loss + 1}")
            break
        await loop.run(500)
        kick(loop)
        await loop.run(300, until=lambda l: l.state in (WAIT, FAILED))
    await loop.run(5000)
    status = await loop.read(STATUS)
    if loop.state != FAILED or loop.searches != 3 or not status & RETRIES_EXHAUSTED:
        failures.append(f"quick losses: state {loop.state}, {loop.searches} searches, STATUS {status:#06x}")
    report(dut, failures, "C5")


def reach_offsets(parameters):
    """Bank shifts that put a 3.00 GHz request 8 MHz inside and outside the reach at each end."""
    volts = parameters["oscillator"]["vctrl_v"]
    table = parameters["oscillator"]["frequency_hz"]
    low_edge, high_edge = volts.index(0.4), volts.index(round(parameters["vdd"] - 0.4, 2))
    top, bottom = table[0][low_edge], table[63][high_edge]
    return {"top inside": 3.0e9 - (top - 8e6), "top outside": 3.0e9 - (top + 8e6),
            "bottom inside": 3.0e9 - (bottom + 8e6), "bottom outside": 3.0e9 - (bottom - 8e6)}


@cocotb.test()
async def r4_reach(dut):
    """Just inside and outside the reach at both ends, with automatic recalibration set."""
    failures = []
    for name, offset in reach_offsets(PARAMETERS).items():
        loop = await start_up(dut, auto_recal=True, offset_hz=offset)
        end_code = 0 if name.startswith("top") else 63
        if name.endswith("inside"):
            locked = await wait_lock(loop)
            status = await loop.read(STATUS)
            if not locked or loop.controls["band"] != end_code or status & CAL_FAILED:
                failures.append(f"{name}: lock {locked}, code {loop.controls['band']}, STATUS {status:#06x}")
            dut._log.info(f"{name}: locked with vctrl {loop.plant.vctrl:.3f} V at code {loop.controls['band']}")
        else:
            await finish_search(loop)
            windows = len(loop.windows)
            await loop.run(20_000)
            status = await loop.read(STATUS)
            c = loop.controls
            if (loop.state != FAILED or len(loop.windows) != windows or c["band"] != end_code
                    or c["pump_en"] or c["lock"] or not status & OUT_OF_REACH or not status & CAL_FAILED):
                failures.append(f"{name}: state {loop.state}, {len(loop.windows) - windows} windows after "
                                f"the search, code {c['band']}, pump {c['pump_en']}, STATUS {status:#06x}")

    # A loss of lock after a held lock restarts the search.
    loop = await start_up(dut, auto_recal=True)
    await wait_lock(loop)
    await loop.run(1000)
    kick(loop)
    await loop.run(300, until=lambda l: l.state == WAIT)
    relocked = await wait_lock(loop)
    if loop.searches != 2 or not relocked:
        failures.append(f"loss after held lock: {loop.searches} searches, relocked {relocked}")
    report(dut, failures, "R4")


@cocotb.test()
async def out_of_reach(dut):
    """A request beyond the bank at either end sets calibration failed and out of reach."""
    failures = []
    for nint, offset, end_code in ((32, -600e6, 0), (28, 600e6, 63)):
        loop = await start_up(dut, nint, offset_hz=offset)
        await finish_search(loop)
        await loop.run(50)
        status = await loop.read(STATUS)
        result = await loop.read(BAND_RESULT)
        c = loop.controls
        if (not status & OUT_OF_REACH or not status & CAL_FAILED or status & CAL_DONE or result != end_code
                or c["pump_en"] or c["lock"] or loop.state != FAILED):
            failures.append(f"N {nint}, bank {offset / 1e6:+.0f} MHz: STATUS {status:#06x}, code {result}, "
                            f"pump {c['pump_en']}, state {loop.state}")

        # Only a CTRL write leaves FAILED.
        await loop.write(NFRAC, 0x0100)
        await loop.run(200)
        stayed = loop.state == FAILED
        await loop.write(CTRL, ENABLE | START)
        await loop.run(SEARCH_LIMIT, until=lambda l: l.searches == 2 and l.state == FAILED)
        if not stayed or loop.searches != 2 or loop.state != FAILED:
            failures.append(f"N {nint}: FAILED left on another write ({not stayed}), or a restart ran "
                            f"{loop.searches - 1} searches and ended in state {loop.state}")
    report(dut, failures, "out of reach")


@cocotb.test()
async def register_writes(dut):
    """With the loop open: refused writes answer pslverr, set write refused and change nothing else."""
    failures = []
    loop = await start_up(dut)
    await loop.write(CTRL, 0)
    await loop.run(20)
    if loop.state != OFF:
        failures.append(f"enable cleared: state {loop.state}")

    async def snapshot():
        return {address: await loop.read(address) for address in (CTRL, NINT, NFRAC, BAND, BAND_RESULT)}

    async def attempt(address, data, refused, label):
        before = await snapshot()
        error = await loop.write(address, data)
        status = await loop.read(STATUS)
        after = await snapshot()
        if error != refused:
            failures.append(f"{label}: pslverr {error}")
        if refused:
            if not status & WRITE_REFUSED:
                failures.append(f"{label}: not flagged")
            changed = sorted(key for key in before if before[key] != after[key])
            if changed:
                failures.append(f"{label}: changed {changed}")
            if await loop.write(STATUS, WRITE_REFUSED):
                failures.append(f"{label}: clearing the flag answered pslverr")
            if await loop.read(STATUS) & WRITE_REFUSED:
                failures.append(f"{label}: flag did not clear")
        elif status & WRITE_REFUSED:
            failures.append(f"{label}: refused")

    await attempt(NINT, 27, True, "integer NINT 27")
    await attempt(NINT, 33, True, "integer NINT 33")
    await attempt(NINT, 0x101E, True, "NINT with high bits")
    await attempt(NINT, 28, False, "integer NINT 28")
    await attempt(NINT, 32, False, "integer NINT 32")
    await attempt(CTRL, FRACTIONAL, True, "fractional with NINT 32")
    await attempt(NINT, 30, False, "integer NINT 30")
    await attempt(CTRL, FRACTIONAL, False, "fractional with NINT 30")
    for nint, refused in ((31, True), (28, True), (32, True), (29, False), (30, False)):
        await attempt(NINT, nint, refused, f"fractional NINT {nint}")
    await attempt(NFRAC, 0x4000, False, "NFRAC")
    await attempt(BAND, 64, True, "BAND 64")
    for address in (BAND_RESULT, CAL_WINDOW, 7, 9, 15):
        await attempt(address, 0x0001, True, f"write to address {address}")
    if await loop.read(NINT) != 30 or await loop.read(NFRAC) != 0x4000:
        failures.append("accepted writes did not stick")

    # Manual band: no search, the loop closes on the written code.
    windows = len(loop.windows)
    await attempt(BAND, 40, False, "BAND 40")
    await loop.write(CTRL, ENABLE | MANUAL_BAND | START)
    await loop.run(300, until=lambda l: l.state == LOCK_WAIT)
    if loop.controls["band"] != 40 or len(loop.windows) != windows or loop.state != LOCK_WAIT:
        failures.append(f"manual band: code {loop.controls['band']}, {len(loop.windows) - windows} windows, "
                        f"state {loop.state}")
    report(dut, failures, "registers")


async def mean_ratio(loop, cycles):
    loop.moduli_sum, loop.moduli_counted, loop.count_moduli = 0, 0, True
    await loop.run(cycles)
    loop.count_moduli = False
    return loop.moduli_sum / loop.moduli_counted


@cocotb.test()
async def closed_loop_writes(dut):
    """NINT and NFRAC written while the loop is closed answer pslverr and leave the lock alone."""
    failures = []
    loop = await start_up(dut, 30, 16384, fractional=True)
    if not await wait_lock(loop):
        report(dut, ["no lock at N = 30.25"], "closed-loop writes")
    for address, data, label in ((NINT, 29, "NINT 29"), (NINT, 30, "NINT at its own value"),
                                 (NFRAC, 0x8000, "NFRAC 0x8000")):
        error = await loop.write(address, data)
        status = await loop.read(STATUS)
        ratio = (await loop.read(NINT), await loop.read(NFRAC))
        if not error or not status & WRITE_REFUSED or ratio != (30, 16384):
            failures.append(f"{label}: pslverr {error}, STATUS {status:#06x}, NINT and NFRAC {ratio}")
        await loop.write(STATUS, WRITE_REFUSED)
    if await loop.write(BAND, 20):
        failures.append("BAND written while locked answered pslverr")
    mean = await mean_ratio(loop, 20_000)
    if abs(mean - (30 + 32769 / 131072)) > 2e-4 or loop.lock_falls or loop.state != LOCKED:
        failures.append(f"after the refused writes: mean ratio {mean:.6f}, lock lost at {loop.lock_falls}, "
                        f"state {loop.state}")
    report(dut, failures, "closed-loop writes")


@cocotb.test()
async def next_calibration_ratio(dut):
    """A ratio written during the search is taken, but reaches the search and the loop at the next calibration."""
    failures = []
    loop = await start_up(dut)
    await loop.run(SEARCH_LIMIT, until=lambda l: l.state == SEARCH)
    errors = [await loop.write(NINT, 29), await loop.write(NFRAC, 32768),
              await loop.write(CTRL, ENABLE | FRACTIONAL)]
    if any(errors):
        failures.append(f"writes during the search answered pslverr {errors}")

    first = 3.0e9
    if not await wait_lock(loop):
        report(dut, failures + ["no lock after the search at N = 30"], "next calibration")
    mean = await mean_ratio(loop, 5000)
    code = loop.controls["band"]
    if mean != 30 or abs(centre_frequency(loop, code) - first) > SEARCH_ERROR:
        failures.append(f"first calibration: mean ratio {mean:.6f}, code {code}")

    await loop.write(CTRL, ENABLE | FRACTIONAL | START)
    if not await wait_lock(loop):
        report(dut, failures + ["no lock after the restart at N = 29.5"], "next calibration")
    second = FREF * (29 + 65537 / 131072)
    mean = await mean_ratio(loop, 20_000)
    code = loop.controls["band"]
    if abs(mean - second / FREF) > 2e-4 or abs(centre_frequency(loop, code) - second) > SEARCH_ERROR:
        failures.append(f"second calibration: mean ratio {mean:.6f}, code {code} at "
                        f"{centre_frequency(loop, code) / 1e9:.4f} GHz")
    report(dut, failures, "next calibration")


@cocotb.test()
async def s9_fraction_targets(dut):
    """Every fractional request with NFRAC mod 2048 at 1023 or 1024 across codes 32 to 43."""
    failures, worst = [], (0.0, None)
    high, low = frequency_at(PARAMETERS, 32), frequency_at(PARAMETERS, 43)
    requests = [(nint, 2048 * step + rest) for nint in (29, 30) for step in range(32) for rest in (1023, 1024)]
    requests = [(nint, nfrac) for nint, nfrac in requests if low <= FREF * (nint + nfrac / 65536) <= high]
    for index, (nint, nfrac) in enumerate(requests):
        target = FREF * (nint + (2 * nfrac + 1) / 131072)
        loop = await start_up(dut, nint, nfrac, fractional=True, start_phase=(index % 8) / 8)
        state = await finish_search(loop)
        code = loop.controls["band"]
        error = abs(centre_frequency(loop, code) - target)
        if error > worst[0]:
            worst = (error, f"N {nint} + {nfrac}/65536, code {code}")
        if state not in (LOCK_WAIT, LOCKED) or error > SEARCH_ERROR:
            failures.append(f"N {nint} + {nfrac}/65536: code {code} is {error / 1e6:.2f} MHz off, state {state}")
    dut._log.info(f"{len(requests)} requests, worst {worst[0] / 1e6:.2f} MHz at {worst[1]}")
    if len(requests) < 40:
        failures.append(f"only {len(requests)} requests between codes 32 and 43")
    figure("search_error_fraction_mhz", round(worst[0] / 1e6, 3))
    report(dut, failures, "S9")


@cocotb.test()
async def lock_time(dut):
    """One start-up from reset at N = 30.25 with the search; time from reset release to lock."""
    loop = await start_up(dut, 30, 16384, fractional=True)
    locked = await wait_lock(loop, limit=20_000)
    assert locked, "no lock within 200 us"
    assert loop.searches == 1, f"{loop.searches} searches"
    figure("lock_us", round((loop.lock_rises[0] - loop.reset_cycle) / FREF * 1e6, 2))
