# Controller harness around the model

import json
import os

from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from logic.pattern import pack
from model.dll import DutyLoop, Loop

# Phases inside one reference period, as shares of T. The flops settle
# shortly after the reference edge, and clk_logic comes later through the
# divider, so the pattern never changes on a clk_logic edge.
FLOP_PHASE = 0.15
CLOCK_PHASE = 0.55

RESET_CYCLES = 4
STATUS = ("lock", "lol", "range_low", "range_high", "lock_fail")

# Register map of the controller
ADDRESS_CONTROL = 0x0
ADDRESS_BAND = 0x3
BAND_FIXED = 0x08
ENABLE = 0x01
RESTART = 0x02
RELOCK = 0x04
TRIM_START = 0x08
TRIM_DONE = 0x20
CONTROL_RUN = ENABLE | RELOCK


def fine_level(bit):
    # A set made for the search alone has no fine window, so its flops are driven unknown and any
    # use of them before pfd_en shows up as an unknown output.
    return "X" if bit is None else int(bit)


class HarnessError(Exception):
    """An output of the controller was unknown or broke the interface."""


class Bench:
    def __init__(self, dut, params, fref_hz, duty=0.5, lane_offsets=(0.0, 0.0, 0.0, 0.0), name=""):
        self.dut = dut
        self.name = name
        self.params = params
        self.fref_hz = fref_hz
        self.period_ps = 1e12 / fref_hz
        self.loop = Loop(params, fref_hz, duty=duty)
        # A parameter set made for the search alone has no duty section
        self.lanes = []
        if getattr(params, "has_duty", True):
            self.lanes = [DutyLoop(params, offset_pct=offset) for offset in lane_offsets]
        self.start_ps = int(round(get_sim_time("ps")))

        self.edges = 0
        self.release_ps = None
        self.release_edge = None
        self.out = None
        self.controls = (0, 0, 1, 0)
        self.status = dict.fromkeys(STATUS, 0)
        self.trims = [0, 0, 0, 0]
        self.dcc_hi = 0
        self.control = 0

        self.events = []
        self.enable_rises = []
        self.faults = []
        self.edge_hooks = []
        self.flag_override = None
        self.stop_at_enable = False
        self.writes = []
        self.writing = False
        self.verbose = True

    # Time keeping
    def now_ps(self):
        return self.edges * self.period_ps

    def since_release_us(self, time_ps=None):
        if self.release_ps is None:
            return None
        if time_ps is None:
            time_ps = self.now_ps()
        return (time_ps - self.release_ps) * 1e-6

    async def _at(self, time_ps):
        target = self.start_ps + int(round(time_ps))
        delay = target - int(round(get_sim_time("ps")))
        if delay > 0:
            await Timer(delay, "ps")

    def say(self, text):
        if self.verbose:
            print(f"  {self.name}: {text}", flush=True)

    # Controller access
    def read(self, name):
        value = getattr(self.dut, name).value
        try:
            return int(value)
        except ValueError:
            raise HarnessError(f"{name} is unknown ({value}) at {self.now_ps() * 1e-6:.3f} us") from None

    def write_register(self, address, data):
        self.writes.append((address, data))

    # Reset and first drive
    def reset(self):
        dut = self.dut
        dut.clk_logic.value = 0
        dut.rst_n.value = 0
        dut.q.value = 0
        dut.q8_early.value = 0
        dut.q8_late.value = 0
        dut.vc_lo.value = 0
        dut.vc_hi.value = 0
        dut.dcc_hi.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        self.release_edge = 8 * RESET_CYCLES + 4

    # One reference period
    async def step(self):
        dut = self.dut
        k = self.edges
        phase = k % 8
        period = self.period_ps

        await self._at((k + FLOP_PHASE) * period)

        band = self.read("band")
        enable = self.read("pfd_en")
        pre_hi = self.read("pre_hi")
        pre_lo = self.read("pre_lo")
        self._check_presets(enable, pre_hi, pre_lo)

        # Note each rise of pfd_en with the pattern and preset just before it
        if enable and not self.controls[1]:
            previous = self.out.q if self.out is not None else None
            self.enable_rises.append((self.now_ps(), band, previous, self.controls[2]))
            # The search alone ends here, before the model needs its detector figures
            if self.stop_at_enable:
                return

        self.controls = (band, enable, pre_hi, pre_lo)
        for hook in self.edge_hooks:
            hook(self)

        out = self.loop.edge(band, enable, pre_hi, pre_lo)
        self.out = out
        vc_lo, vc_hi = int(out.vc_lo), int(out.vc_hi)
        if self.flag_override is not None:
            vc_lo, vc_hi = self.flag_override(self, vc_lo, vc_hi)
        dut.q.value = pack(out.q)
        dut.q8_early.value = fine_level(out.early)
        dut.q8_late.value = fine_level(out.late)
        dut.vc_lo.value = vc_lo
        dut.vc_hi.value = vc_hi

        if phase == 1:
            self._read_status()

        # Advance the lane duty filters once a clk_logic period
        if phase == 3 and self.lanes:
            self.trims = [self.read(f"trim{lane}") for lane in range(4)]
            seconds = 8 * period * 1e-12
            bits = [int(self.lanes[lane].advance(self.trims[lane], seconds)) for lane in range(4)]
            self.dcc_hi = pack(bits)
            dut.dcc_hi.value = self.dcc_hi

        if phase == 0:
            await self._at((k + CLOCK_PHASE) * period)
            dut.clk_logic.value = 1
        elif phase == 4:
            await self._at((k + CLOCK_PHASE) * period)
            dut.clk_logic.value = 0
            self._falling_edge(k)

        self.edges += 1

    def _check_presets(self, enable, pre_hi, pre_lo):
        # pre_hi and pre_lo together select the search level, so a direct swap of the fast and
        # slow presets would pass through it, and a preset on a running pump fights the loop.
        when = f"{self.now_ps() * 1e-6:.3f} us"
        if enable and (pre_hi or pre_lo):
            self.faults.append(f"pfd_en high with a preset selected at {when}")
        if pre_hi != self.controls[2] and pre_lo != self.controls[3] and pre_hi != pre_lo:
            self.faults.append(f"pre_hi and pre_lo swapped in one step at {when}")

    def _falling_edge(self, k):
        dut = self.dut
        if k == self.release_edge:
            dut.rst_n.value = 1
            self.release_ps = (k + CLOCK_PHASE) * self.period_ps
        if self.writing:
            dut.reg_we.value = 0
            dut.reg_addr.value = ADDRESS_CONTROL
            self.writing = False
        elif self.writes and self.release_ps is not None:
            address, data = self.writes.pop(0)
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            dut.reg_we.value = 1
            self.writing = True

    def _read_status(self):
        # Status settles on the rising edge one reference period back
        edge_ps = (self.edges - 1 + CLOCK_PHASE) * self.period_ps
        for name in STATUS:
            value = self.read(name)
            if value != self.status[name]:
                self.events.append((edge_ps, name, value))
                if self.release_ps is not None:
                    self.say(f"{name} -> {value} at {self.since_release_us(edge_ps):.3f} us, band {self.controls[0]}")
                self.status[name] = value
        if not self.writing:
            self.control = self.read("reg_rdata")

    # Running
    async def run(self, edges, until=None):
        for _ in range(edges):
            await self.step()
            if until is not None and until(self):
                return True
        return False

    async def start(self):
        self.reset()
        await self.run(self.release_edge + 1)

    def first(self, name, value=1, after_ps=0.0):
        for time_ps, event, level in self.events:
            if event == name and level == value and time_ps >= after_ps:
                return time_ps
        return None


def record_verdict(name, passed, detail):
    path = os.environ.get("COUPE_VERDICTS")
    if not path:
        return
    with open(path, "a") as handle:
        handle.write(json.dumps({"case": name, "passed": bool(passed), "detail": detail}) + "\n")
