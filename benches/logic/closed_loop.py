"""cocotb side of the logic bench: the plant stepped once per reference cycle around synth_ctrl."""
from cocotb.triggers import FallingEdge

from dropinsynth.plant import Plant

NO_EDGE = 0xFFFF

# REGISTER MAP
CTRL, NINT, NFRAC, BAND, STATUS, BAND_RESULT, CAL_WINDOW = range(7)
ENABLE, START, FRACTIONAL, AUTO_RECAL, MANUAL_BAND = (1 << bit for bit in range(5))
LOCK, LOST, CAL_DONE, CAL_FAILED, OUT_OF_REACH, RETRIES_EXHAUSTED, WRITE_REFUSED = (1 << bit for bit in range(7))

# SEQUENCER STATES
OFF, WAIT, SEARCH, LOCK_WAIT, LOCKED, FAILED = range(6)


class ClosedLoop:
    """Steps the plant at every falling edge of clk_ref and records what the checks need."""

    def __init__(self, dut, parameters, **plant_options):
        self.dut = dut
        self.plant = Plant(parameters, **plant_options)
        self.cycle = 0
        self.serial = 0
        self.reset_cycle = None
        self.pd_fall = None        # first cycle with pd low after the reset's release
        self.windows = []          # (cycle opened, band, hold, count, loaded S in every cycle)
        self.lock_rises = []
        self.lock_falls = []
        self.searches = 0          # entries into the sequencer's SEARCH state
        self._state_was = None
        self.s_in_windows = set()
        self.pd_in_windows = set()
        self.controls = None
        self._gate_was = 0
        self._lock_was = 0
        self._window = None
        self.count_moduli = False
        self._observed = dut.observed
        self._stimulus = dut.stimulus
        self._state = dut.dut.sequencer.state
        self._window_sync = dut.dut.window_sync
        self._falling = FallingEdge(dut.clk_ref)
        self.moduli_sum = 0
        self.moduli_counted = 0

    # SIGNALS
    def decode(self, word):
        return {
            "div_s": word & 0x3, "div_p": (word >> 2) & 0xF, "band": (word >> 6) & 0x3F,
            "hold": (word >> 12) & 0x3, "cal_gate": (word >> 14) & 1, "pump_en": (word >> 15) & 1,
            "pd": (word >> 16) & 1, "lock": (word >> 17) & 1, "pslverr": (word >> 18) & 1,
        }

    @property
    def state(self):
        return int(self._state.value)

    @property
    def window_sync(self):
        return int(self._window_sync.value)

    async def reset(self, cycles=4):
        """Assert rst_n, release it, and return once the reset synchroniser has let the registers go."""
        self.dut.rst_n.value = 0
        await self.run(cycles)
        self.dut.rst_n.value = 1
        self.reset_cycle = self.cycle
        self.pd_fall = None
        await self.run(3)

    # ONE CYCLE AT A TIME
    async def run(self, cycles, until=None):
        """Run cycles; stop early, returning True, once until(self) holds."""
        plant = self.plant
        for _ in range(cycles):
            await self._falling
            controls = self.decode(int(self._observed.value))
            self.controls = controls
            edges, count, in_window = plant.step(controls["band"], controls["hold"], controls["cal_gate"],
                                                 controls["pump_en"], controls["pd"], controls["div_p"],
                                                 controls["div_s"])
            if self.count_moduli:
                for _ in edges:
                    self.moduli_sum += 4 * plant.p + plant.s
                    self.moduli_counted += 1
            fields = [NO_EDGE, NO_EDGE]
            for index, time in enumerate(edges[:2]):
                fields[index] = min(int(round(time * 1e12)), 9999)
            self.serial ^= 1
            self._stimulus.value = ((self.serial << 44) | (int(in_window) << 43) | (count << 32)
                                  | (fields[1] << 16) | fields[0])
            self._record(controls)
            self.cycle += 1
            if until is not None and until(self):
                return True
        return False

    def _record(self, controls):
        if self.pd_fall is None and self.reset_cycle is not None and not controls["pd"]:
            self.pd_fall = self.cycle
        # A search's neighbour check can count code 32 too, so searches are counted by state.
        state = self.state
        if state == SEARCH and self._state_was != SEARCH:
            self.searches += 1
        self._state_was = state

        gate = controls["cal_gate"]
        if gate:
            if not self._gate_was:
                self._window = {"cycle": self.cycle, "band": controls["band"], "hold": controls["hold"],
                                "loaded_s": set(), "pd": set(), "bands": set()}
            self._window["loaded_s"].add(self.plant.s)
            self._window["loaded_s"].add(controls["div_s"])
            self._window["pd"].add(controls["pd"])
            self._window["bands"].add(controls["band"])
        elif self._gate_was:
            self._window["count"] = self.plant.cal_count
            self._window["length"] = self.cycle - self._window["cycle"]
            self.windows.append(self._window)
            self.s_in_windows |= self._window["loaded_s"]
            self.pd_in_windows |= self._window["pd"]
        self._gate_was = gate

        lock = controls["lock"]
        if lock and not self._lock_was:
            self.lock_rises.append(self.cycle)
        if self._lock_was and not lock:
            self.lock_falls.append(self.cycle)
        self._lock_was = lock

    # APB
    async def write(self, address, data):
        """One APB write; returns pslverr as the access phase ended."""
        dut = self.dut
        dut.psel.value, dut.pwrite.value, dut.penable.value = 1, 1, 0
        dut.paddr.value, dut.pwdata.value = address, data
        await self.run(1)
        dut.penable.value = 1
        await self.run(1)
        error = self.controls["pslverr"]
        dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0
        return error

    async def read(self, address):
        dut = self.dut
        dut.psel.value, dut.pwrite.value, dut.penable.value = 1, 0, 0
        dut.paddr.value = address
        await self.run(1)
        dut.penable.value = 1
        await self.run(1)
        value = int(dut.prdata.value)
        dut.psel.value, dut.penable.value = 0, 0
        return value
