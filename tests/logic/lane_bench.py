"""Lane logic testbench with the slicer model in the loop"""

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, Lock, RisingEdge, Timer

CLOCK_PS = 500
HALF_PS = CLOCK_PS // 2
DOUT_DELAY_PS = 30
STATES = ("RESET", "SETTLE", "CAL", "SEARCH", "APPLY", "READY", "FAIL")
READY = 5
FAIL = 6
TRIM_WIDTH = 7
PATH_WIDTH = 8
CONTROLS = ("ctle_code", "trim_even", "trim_odd", "trim_range", "path_code", "mute", "zero", "idle_req", "scan")

# register addresses
CONTROL = 0x00
STATUS = 0x01
CODES = 0x02
CAL_RESULT = 0x03
OVERRIDE = 0x04
OVERRIDE_MODE = 0x05
SETTLE = 0x06
TIMEOUT_CAL = 0x07
TIMEOUT_SEARCH = 0x08
TIMEOUT_APPLY = 0x09
ERRORS_EVEN = 0x0A
ERRORS_ODD = 0x0B
TRAIN_CYCLES = 0x0C
CHECK_DISTANCE = 0x0D
TRIMS = 0x0E
OVERRIDE_TRIMS = 0x0F
OPENING = 0x10
EDGES_EVEN = 0x20
EDGES_ODD = 0x21
PATH = 0x22
OVERRIDE_PATH = 0x23
PATH_CHECK_DISTANCE = 0x24
MIDPOINTS = 0x25
SPAN = 0x30


class BenchError(RuntimeError):
    """A port or register that the bench cannot read."""


def signed(value, width):
    value &= (1 << width) - 1
    return value - (1 << width) if value >> (width - 1) else value


def state_name(state):
    return STATES[state] if 0 <= state < len(STATES) else f"UNKNOWN{state}"


def decode_status(word):
    return {"state": word & 7, "cause": (word >> 4) & 0xF, "locked": bool(word >> 8 & 1),
            "clipped": bool(word >> 9 & 1)}


def decode_codes(word):
    return {"ctle_code": word & 0xF, "trim_range": word >> 4 & 1, "mute": word >> 5 & 1, "zero": word >> 6 & 1,
            "idle_req": word >> 7 & 1, "scan": word >> 8 & 1}


def decode_path(word):
    """PATH: CAL's path code in [7:0] and the driven one in [15:8]."""
    return {"found": signed(word, PATH_WIDTH), "driven": signed(word >> PATH_WIDTH, PATH_WIDTH)}


def decode_trims(word):
    """A pair of trims as CAL_RESULT, TRIMS and OVERRIDE_TRIMS hold them: even in [6:0], odd in [13:7]."""
    return {"even": signed(word, TRIM_WIDTH), "odd": signed(word >> TRIM_WIDTH, TRIM_WIDTH)}


def decode_opening(word):
    """OPENING[c]: the even and odd inner openings, a clipped edge and the lock."""
    return {"even": word & 0x7F, "odd": word >> 7 & 0x7F, "clipped": bool(word >> 14 & 1),
            "locked": bool(word >> 15 & 1)}


def decode_span(word):
    """SPAN[c]: the even and odd spans between the outer edges."""
    return {"even": word & 0x7F, "odd": word >> 7 & 0x7F, "spare": word >> 14}


def decode_edges(word):
    return {"lower": signed(word, TRIM_WIDTH), "upper": signed(word >> TRIM_WIDTH, TRIM_WIDTH),
            "lower_clipped": bool(word >> 14 & 1), "upper_clipped": bool(word >> 15 & 1)}


class LaneBench:
    """Drives clk_2g and dout from the model, and reaches the registers over APB."""

    def __init__(self, dut, model, partner_idles=True):
        self.dut = dut
        self.model = model
        self.partner_idles = partner_idles
        self.bit = 0
        self.lock = Lock()
        self.trace = []
        self.state = None
        self.controls = None
        self.unknown_controls = 0
        self.unknown_note = ""
        self.periods = 0
        self.polling = False
        self.release_index = 0
        self._tasks = []

    # time in seconds of simulation
    @staticmethod
    def now_s():
        return get_sim_time("ps") * 1e-12

    def read_controls(self):
        values = []
        for name in CONTROLS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                return None
            values.append(int(value))
        ctle_code, trim_even, trim_odd, trim_range, path_code, mute, zero, idle_req, scan = values
        return (ctle_code, signed(trim_even, TRIM_WIDTH), signed(trim_odd, TRIM_WIDTH), trim_range,
                signed(path_code, PATH_WIDTH), mute, zero, idle_req, scan)

    def record(self):
        controls = self.controls or (None,) * len(CONTROLS)
        entry = {"time_s": self.now_s(), "state": state_name(self.state) if self.state is not None else None}
        entry.update(zip(CONTROLS, controls))
        if self.trace and all(self.trace[-1][key] == entry[key] for key in entry if key != "time_s"):
            return
        self.trace.append(entry)

    async def drive(self):
        """Clock clk_2g, and after each falling edge put the next eight decisions on dout."""
        dut = self.dut
        while True:
            dut.clk_2g.value = 1
            await Timer(HALF_PS, unit="ps")
            dut.clk_2g.value = 0
            await Timer(DOUT_DELAY_PS, unit="ps")

            # decide the next eight bits under the controls of this moment
            controls = self.read_controls()
            if controls is None:
                self.unknown_controls += 1
                if not self.unknown_note:
                    self.unknown_note = f"at {self.now_s() * 1e9:.3f} ns"
                decisions = self.model.rng.random(8) < 0.5
            else:
                if controls != self.controls:
                    self.controls = controls
                    self.record()
                # a partner that honours idle_req sends nothing while it is high
                quiet = bool(controls[7]) and self.partner_idles
                decisions = self.model.decide(self.bit, 8, *controls[:7], quiet, scan=bool(controls[8]))
            self.bit += 8
            self.periods += 1

            # even bits to dout[3:0], odd bits to dout[7:4], oldest first
            word = 0
            for index in range(4):
                word |= int(decisions[2 * index]) << index
                word |= int(decisions[2 * index + 1]) << (index + 4)
            dut.dout.value = word
            await Timer(HALF_PS - DOUT_DELAY_PS, unit="ps")

    def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.dout.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        self.state = 0
        self._tasks.append(cocotb.start_soon(self.drive()))

    async def reset(self, periods=16):
        """Hold rst_n low for some clk_2g periods and release it just after a falling edge."""
        self.dut.rst_n.value = 0
        self.state = 0
        self.record()
        for _ in range(periods):
            await FallingEdge(self.dut.clk_2g)
        await Timer(100, unit="ps")
        self.dut.rst_n.value = 1
        self.state = 0
        self.record()
        self.release_index = len(self.trace) - 1

    # APB, driven on the falling edge of clk_1g and sampled on its rising edge
    async def _transfer(self, address, data=None):
        dut = self.dut
        async with self.lock:
            await FallingEdge(dut.clk_1g)
            dut.psel.value = 1
            dut.penable.value = 0
            dut.paddr.value = address
            dut.pwrite.value = int(data is not None)
            dut.pwdata.value = data if data is not None else 0
            await FallingEdge(dut.clk_1g)
            dut.penable.value = 1
            await RisingEdge(dut.clk_1g)
            value = dut.prdata.value
            ready = dut.pready.value
            await FallingEdge(dut.clk_1g)
            dut.psel.value = 0
            dut.penable.value = 0
            dut.pwrite.value = 0
        if not ready.is_resolvable or int(ready) != 1:
            raise BenchError(f"pready not high in the access phase at address 0x{address:02X}")
        if data is None:
            if not value.is_resolvable:
                raise BenchError(f"prdata unknown ({value}) at address 0x{address:02X}")
            return int(value)
        return None

    async def read(self, address):
        return await self._transfer(address)

    async def write(self, address, data):
        await self._transfer(address, data & 0xFFFF)

    def _note_state(self, status):
        if status["state"] != self.state:
            self.state = status["state"]
            self.record()

    async def status(self):
        status = decode_status(await self.read(STATUS))
        self._note_state(status)
        return status

    async def poll_status(self):
        # a read still in flight when polling stops is dropped, so that it cannot undo the end state
        while self.polling:
            status = decode_status(await self.read(STATUS))
            if self.polling:
                self._note_state(status)

    def start_polling(self):
        self.polling = True
        task = cocotb.start_soon(self.poll_status())
        self._tasks.append(task)
        return task

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk_1g)

    async def wait_end(self, limit_cycles):
        """Wait for ready or fail to rise; return the name of what rose, or None at the limit."""
        dut = self.dut
        if self.port("ready") == 1:
            return "ready"
        if self.port("fail") == 1:
            return "fail"
        ready = RisingEdge(dut.ready)
        fail = RisingEdge(dut.fail)
        limit = Timer(limit_cycles * 2 * CLOCK_PS, unit="ps")
        fired = await First(ready, fail, limit)
        if fired is ready:
            return "ready"
        if fired is fail:
            return "fail"
        return None

    async def wait_state(self, states, limit_cycles):
        """Poll STATUS until the state is one of states; return the status, or None at the limit."""
        start = get_sim_time("ps")
        while get_sim_time("ps") - start < limit_cycles * 2 * CLOCK_PS:
            status = await self.status()
            if status["state"] in states:
                return status
        return None

    async def hold(self, cycles):
        """Watch ready, fail and the controls for cycles of clk_1g; return the changes seen."""
        dut = self.dut
        changes = []
        first = (self.port("ready"), self.port("fail"), self.controls)
        for _ in range(cycles):
            await RisingEdge(dut.clk_1g)
            now = (self.port("ready"), self.port("fail"), self.controls)
            if now != first:
                changes.append((self.now_s(), now))
                first = now
        return changes

    def port(self, name):
        value = getattr(self.dut, name).value
        return int(value) if value.is_resolvable else None

    def stop(self):
        for task in self._tasks:
            task.cancel()
        self._tasks = []

