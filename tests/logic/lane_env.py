import collections
import functools
import json
import math
import os
import random

import cocotb
from cocotb.triggers import FallingEdge

import bench_params as parameters
from model.port import PortModel

PREAMBLE = 0xAAAA
FRAME = 0xF628
ZERO_WORDS = 4
PREAMBLE_WORDS = 2

# register map
CONTROL, STATUS, ERRORS, TRIM, ALIGNMENT, PRBS_ERRORS, LOCK_LIMIT, SETTLE = range(8)
TIMEOUT_POWERUP, TIMEOUT_TRAIN, TIMEOUT_SLEEP, TIMEOUT_WAKE, TIMEOUT_BURST, TRAIN_TIME, TIMEOUT_LOCK = range(8, 15)

# sequencer states
OFF, POWERUP, CAL, TRAIN, BURST, SLEEP, WAKE, FAIL = range(8)
STATE_NAMES = ["off", "powerup", "cal", "train", "burst", "sleep", "wake", "fail"]

# error flags
ERR_POWERUP, ERR_TRAIN, ERR_SLEEP, ERR_WAKE, ERR_BURST, ERR_CAL, ERR_ALIGN, ERR_LOCK = (1 << n for n in range(8))
ALL_ERRORS = 0xFF

# word clocks from the clock's enable to the master DLL's lock flag, bench mdll's slowest start (125 ns) rounded up
MASTER_LOCK_CLOCKS = 13

# UI from the master's lock flag to the park release it held: two synchronising flops and park's own
RELEASE_AFTER_LOCK_UI = 48

MODE_DATA, MODE_PRBS7, MODE_PRBS15 = 0, 1, 2
CHECK_REFERENCE = 1 << 6

# line controls read just after each word clock edge
Controls = collections.namedtuple("Controls", "word state clk_en tx_en park pdrst mdll_lock side_en")

# a rising edge passed by the side comparator's clock gate; margin is UI from the preamble's last bit
SideEdge = collections.namedtuple("SideEdge", "word state burst settled margin")


def bench_params():
    return parameters.load(os.environ.get("LOGIC_PARAMS") or parameters.GENERATED)


@functools.lru_cache(maxsize=1)
def bench_port():
    # built once a run, since the pad model behind the preamble's edges takes a second or two
    return PortModel(bench_params())


def detector_wrap(model, points=40):
    """Arrival at which the lane's lock jumps from the short side of park to the long side.

    The preamble's first edges come late, so the wrap lies a little before Loop.wrap_arrival. The side
    also turns back to short, with no jump, where the lock delay passes park, so the jump is found on a
    grid over one UI and then bisected.
    """
    first = model.loop.wrap_arrival() - 0.5
    grid = [first + n / points for n in range(points + 1)]
    sides = [model.lock(arrival).long_side for arrival in grid]
    for n in range(points):
        if sides[n + 1] and not sides[n]:
            low, high = grid[n], grid[n + 1]
            break
    else:
        raise ValueError("the lock never moves from the short side to the long side")
    for _ in range(30):
        middle = 0.5 * (low + high)
        if model.lock(middle).long_side:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def bench_offset_mv(params):
    value = os.environ.get("LOGIC_OFFSET_MV")
    return params.amp_offset_mv if value in (None, "") else float(value)


def line_latency(phase, arrival, delay, pipeline):
    """UI from launch to the sampler edge, that edge being half a UI after the locked transition."""
    latency = phase + math.floor(arrival + delay + 0.5) + pipeline
    if latency < 0:
        raise ValueError(f"line latency {latency} UI is negative at arrival {arrival}")
    return latency


def code_value(code):
    return code - 64 if code & 0x20 else code


class Checks:
    def __init__(self, name, log):
        self.name = name
        self.log = log
        self.items = []
        self.figures = {}

    def check(self, ok, what):
        self.items.append((bool(ok), what))
        if not ok:
            self.log.error("check failed: %s", what)
        return bool(ok)

    @property
    def failures(self):
        return sum(1 for ok, _ in self.items if not ok)

    def record(self):
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            entry = {"case": self.name, "checks": len(self.items), "failures": self.failures,
                     "failed": [what for ok, what in self.items if not ok], "figures": self.figures}
            with open(path, "a") as handle:
                handle.write(json.dumps(entry) + "\n")

    def finish(self):
        self.record()
        assert self.items, f"{self.name}: no check was made"
        assert self.failures == 0, f"{self.name}: {self.failures} failed checks"


class Burst:
    def __init__(self, index, start_bit, start_word, arrival, lock, latency):
        self.index = index
        self.start_bit = start_bit
        self.start_word = start_word
        self.arrival = arrival
        self.lock = lock
        self.latency = latency
        self.tx_words = []
        self.rx_words = []
        self.enable_sample = None
        self.release_sample = None
        self.lock_sample = None
        self.flips = set()
        self.slip_bit = None
        self.dead = False
        self.side = bool(lock.long_side)

    def flip_mask(self, first_bit):
        return sum(1 << (15 - n) for n in range(16) if first_bit + n in self.flips)

    @property
    def zero_words(self):
        """Words of static 0 before the preamble, four unless the opening waited for the master's lock."""
        for n, (_, word, _) in enumerate(self.tx_words):
            if word:
                return n
        return max(ZERO_WORDS, len(self.tx_words))

    @property
    def preamble_bit(self):
        return self.start_bit + 16 * self.zero_words

    @property
    def preamble_end_bit(self):
        return self.preamble_bit + 16 * PREAMBLE_WORDS - 1

    @property
    def training(self):
        words = [word for _, word, _ in self.tx_words]
        frame = self.zero_words + PREAMBLE_WORDS
        return len(words) > frame + 1 and words[frame] == FRAME and words[frame + 1] == 0

    @property
    def payload(self):
        first = self.zero_words + PREAMBLE_WORDS + (2 if self.training else 0)
        return self.tx_words[first:]


class LaneEnv:
    """The lane's analog side around the logic: serialiser, channel, loop and deserialiser as a bit stream."""

    def __init__(self, dut, checks, phase=0, offset_mv=None, seed=1, trace=None, master=True):
        self.dut = dut
        self.checks = checks
        port = bench_port()
        self.params = port.params
        if offset_mv is None:
            offset_mv = bench_offset_mv(self.params)
        self.offset_mv = offset_mv
        self.model = port.lane(offset_mv, seed=seed)
        self.wrap_ui = detector_wrap(self.model)
        self.random = random.Random(seed)
        self.phase = phase
        self.arrival = self.wrap_ui - 0.14
        self.tx_bits = []
        self.tx_driven = []
        self.bursts = []
        self.byte_index = 0
        self.word_index = 0
        self.first_byte = None
        self.pending_flips = set()
        self.pending_dead = False
        self.pending_side = None
        self.slip_bits = 0
        self.side_value = 0
        self.last_tx_en = 0
        self.last_park = 1
        self.last_term_en = 0
        self.enable_sample = None
        self.trace = trace
        self.task = None
        self.user_data = False
        self.cal_pattern = None
        self.cal_codes = []
        # the master DLL runs on the forwarded clock, so it locks only while clk_en is high and mdll_rst low;
        # without a master the case drives mdll_lock itself
        self.master = master
        self.master_lock_clocks = MASTER_LOCK_CLOCKS
        self.master_clocks = 0
        self.lock_rise_sample = None
        self.side_latch = 0
        self.side_edges = []
        self.controls = []

    # stimulus

    def latency_bits(self, arrival, lock):
        return line_latency(self.phase, arrival, lock.delay_ui, self.params.pipeline_latency_ui) + self.slip_bits

    def start_burst(self, start_bit):
        lock = self.model.lock(self.arrival)
        burst = Burst(len(self.bursts), start_bit, self.word_index, self.arrival, lock,
                      self.latency_bits(self.arrival, lock))
        burst.enable_sample = self.enable_sample
        burst.lock_sample = self.lock_rise_sample
        burst.flips = {start_bit + offset for offset in self.pending_flips}
        burst.dead = self.pending_dead
        if self.pending_side is not None:
            burst.side = self.pending_side
        self.pending_flips = set()
        self.pending_dead = False
        self.pending_side = None
        self.bursts.append(burst)
        return burst

    def received_bit(self, sample, code):
        burst = self.bursts[-1] if self.bursts else None
        if burst is not None and not burst.dead:
            bit = sample - burst.latency
            if burst.slip_bit is not None and bit >= burst.slip_bit:
                bit -= 1
            if 0 <= bit < len(self.tx_bits) and self.tx_driven[bit]:
                return self.tx_bits[bit] ^ (1 if bit in burst.flips else 0)
        # an undriven pad sits near vref, so the front end chatters
        return self.model.sample_at_vref(code)

    def pattern_ones(self, code):
        # odd counts alternate between bytes, so every word of two bytes holds exactly the count
        ones = self.cal_pattern(code)
        return ones // 2 + (ones % 2) * (self.byte_index % 2)

    async def run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk_byte)
            word_high = int(dut.clk_word.value)

            # transmitted byte
            tx_byte = int(dut.tx_byte.value)
            tx_en = int(dut.tx_en.value)
            start_bit = len(self.tx_bits)
            if tx_en and not self.last_tx_en:
                self.start_burst(start_bit)
            self.last_tx_en = tx_en
            for n in range(8):
                self.tx_bits.append((tx_byte >> (7 - n)) & 1)
                self.tx_driven.append(tx_en)
            if not word_high:
                self.first_byte = (tx_byte, tx_en)
            elif self.first_byte is not None:
                high, high_en = self.first_byte
                if high_en and tx_en and self.bursts:
                    self.bursts[-1].tx_words.append((self.word_index, (high << 8) | tx_byte, start_bit - 8))
                self.first_byte = None

            # word-clock outputs, read just after the word edge
            if word_high:
                self.word_index += 1
                if self.user_data:
                    dut.tx_data.value = self.random.getrandbits(16)
                if int(dut.rx_valid.value) and self.bursts:
                    self.bursts[-1].rx_words.append((self.word_index, int(dut.rx_data.value)))
                if self.trace is not None:
                    self.trace.append((self.word_index, int(dut.dut.state.value), code_value(int(dut.ofs.value)),
                                       int(dut.lock.value)))
                self.controls.append(Controls(self.word_index, int(dut.dut.state.value), int(dut.clk_en.value),
                                              tx_en, int(dut.park.value), int(dut.pdrst.value),
                                              int(dut.mdll_lock.value), int(dut.side_en.value)))
                if self.master:
                    self.run_master()

            # received byte
            rx_en = int(dut.rx_en.value)
            term_en = int(dut.term_en.value)
            cal_en = int(dut.cal_en.value)
            park = int(dut.park.value)
            code = code_value(int(dut.ofs.value))
            first_sample = 8 * self.byte_index
            # the pad leaves vref for the line when the termination comes on, a byte before the driver
            if term_en and not self.last_term_en:
                self.enable_sample = first_sample
            burst = self.bursts[-1] if self.bursts else None
            if burst is not None:
                if not park and self.last_park and burst.release_sample is None:
                    burst.release_sample = first_sample
            self.last_term_en = term_en
            self.last_park = park
            value = 0
            for n in range(8):
                sample = first_sample + n
                if not rx_en:
                    bit = 0
                elif cal_en and self.cal_pattern is not None:
                    bit = int(n < self.pattern_ones(code))
                elif cal_en:
                    bit = self.model.sample_at_vref(code)
                else:
                    bit = self.received_bit(sample, code)
                value = (value << 1) | bit
            dut.rx_byte.value = value
            if cal_en and (not self.cal_codes or self.cal_codes[-1][1] != code):
                self.cal_codes.append((self.word_index, code))

            # lock side: the comparator's clock gate latches side_en while clk_word is low and passes the
            # next rising edge; the comparator decides on that edge and holds its output until the next
            # gated edge. vctl is settled once the preamble has passed the loop; before that, or parked, it
            # sits near vpark and the decision is noise. It reads 0 on the long side (vctl below vpark).
            if not word_high:
                self.side_latch = int(dut.side_en.value)
            elif self.side_latch:
                margin = None
                if burst is not None and not park and not burst.dead:
                    margin = first_sample - burst.latency - burst.preamble_end_bit
                settled = margin is not None and margin > 0
                self.side_value = int(not burst.side) if settled else self.random.getrandbits(1)
                self.side_edges.append(SideEdge(self.word_index, int(dut.dut.state.value), len(self.bursts) - 1,
                                                settled, margin))
            dut.lock_side.value = self.side_value
            self.byte_index += 1

    def run_master(self):
        dut = self.dut
        clocked = int(dut.clk_en.value) and not int(dut.mdll_rst.value)
        self.master_clocks = self.master_clocks + 1 if clocked else 0
        locked = self.master_lock_clocks is not None and self.master_clocks >= self.master_lock_clocks
        if locked and not int(dut.mdll_lock.value):
            self.lock_rise_sample = 8 * self.byte_index
            if self.bursts and self.bursts[-1].release_sample is None:
                self.bursts[-1].lock_sample = self.lock_rise_sample
        dut.mdll_lock.value = int(locked)

    def relock(self, clocks):
        """The master drops its lock flag and sets it again after clocks word clocks, or never with None."""
        self.master_clocks = 0
        self.master_lock_clocks = clocks
        self.dut.mdll_lock.value = 0

    def plant_slip(self):
        """A one-bit slip with lock_side unchanged: the receiver samples a UI later from the next byte on, for good."""
        burst = self.bursts[-1]
        burst.slip_bit = 8 * self.byte_index - burst.latency
        self.slip_bits += 1

    # control

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("power_req", "wake_req", "sleep_req", "bus_we", "bus_re", "lock_side"):
            getattr(dut, name).value = 0
        dut.tx_data.value = 0
        dut.rx_byte.value = 0
        dut.bus_addr.value = 0
        dut.bus_wdata.value = 0
        dut.mdll_lock.value = 0 if self.master else 1
        for _ in range(4):
            await FallingEdge(dut.clk_word)
        dut.rst_n.value = 1
        await FallingEdge(dut.clk_word)
        self.task = cocotb.start_soon(self.run())
        await FallingEdge(dut.clk_word)

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    async def clocks(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk_word)

    async def write(self, address, data):
        dut = self.dut
        dut.bus_addr.value = address
        dut.bus_wdata.value = data & 0xFFFF
        dut.bus_we.value = 1
        await FallingEdge(dut.clk_word)
        dut.bus_we.value = 0
        await FallingEdge(dut.clk_word)

    async def read(self, address):
        dut = self.dut
        dut.bus_addr.value = address
        dut.bus_re.value = 1
        await FallingEdge(dut.clk_word)
        dut.bus_re.value = 0
        value = int(dut.bus_rdata.value)
        await FallingEdge(dut.clk_word)
        return value

    async def pulse(self, name):
        getattr(self.dut, name).value = 1
        await FallingEdge(self.dut.clk_word)
        getattr(self.dut, name).value = 0

    async def wait_for(self, condition, limit):
        for count in range(limit):
            if condition():
                return count
            await FallingEdge(self.dut.clk_word)
        return None

    def state(self):
        return int(self.dut.dut.state.value)

    async def power_up(self, arrival, limit=3000):
        """Cold training from the power request, arrival in UI after the wrap; returns word clocks to done, or None."""
        self.arrival = self.wrap_ui + arrival
        start = self.word_index
        self.dut.power_req.value = 1
        waited = await self.wait_for(lambda: int(self.dut.done.value) == 1, limit)
        if waited is None:
            return None
        return self.word_index - start

    async def sleep(self, clocks=6):
        await self.pulse("sleep_req")
        await self.clocks(clocks)

    async def wake(self, arrival, words=12, limit=200):
        """A warm burst, arrival in UI after the wrap; returns after words received words or the limit."""
        self.arrival = self.wrap_ui + arrival
        count = len(self.bursts)
        await self.pulse("wake_req")
        waited = await self.wait_for(
            lambda: len(self.bursts) > count and len(self.bursts[-1].rx_words) >= words, limit)
        return self.bursts[-1] if waited is not None and len(self.bursts) > count else None

    async def received(self, words, limit=200):
        burst = self.bursts[-1]
        await self.wait_for(lambda: len(burst.rx_words) >= words, limit)
        return burst

    # checks

    def check_burst(self, burst, what, latency=None, min_words=8):
        """Words sent against words received at one word latency; returns the latency seen."""
        checks = self.checks
        if not checks.check(burst is not None, f"{what}: the burst opened"):
            return None
        words = [word for _, word, _ in burst.tx_words]
        zeros = burst.zero_words
        checks.check(zeros >= ZERO_WORDS and words[zeros:zeros + PREAMBLE_WORDS] == [PREAMBLE] * PREAMBLE_WORDS,
                     f"{what}: static 0 and preamble sent ({['%04x' % w for w in words[zeros - 4:zeros + 4]]})")
        payload = burst.payload
        received = burst.rx_words
        if not checks.check(len(received) >= min_words,
                            f"{what}: {len(received)} words received, {min_words} wanted"):
            return None
        seen = received[0][0] - payload[0][0] if payload else None
        expected = seen if latency is None else latency
        wrong = 0
        late = 0
        for n, (rx_clock, rx_word) in enumerate(received):
            if n >= len(payload):
                wrong += 1
                continue
            tx_clock, tx_word, tx_bit = payload[n]
            wrong += rx_word != tx_word ^ burst.flip_mask(tx_bit)
            late += rx_clock - tx_clock != expected
        checks.check(wrong == 0, f"{what}: {wrong} of {len(received)} received words differ from those sent "
                                 f"(first sent {payload[0][1]:04x}, first received {received[0][1]:04x})")
        checks.check(late == 0, f"{what}: word latency {seen} word clocks, {expected} expected")
        self.check_wake_timing(burst, what)
        return seen

    def side_edges_of(self, burst):
        return [edge for edge in self.side_edges if edge.burst == burst.index]

    def check_wake_timing(self, burst, what):
        """Park and detector reset released inside the static 0, after the front end is enabled and once the
        master is locked; the side comparator clocked once in the burst, after the preamble."""
        checks = self.checks
        edges = self.side_edges_of(burst)
        checks.check(len(edges) == 1 and edges[0].settled,
                     f"{what}: side comparator clocked {len(edges)} times, "
                     f"{sum(edge.settled for edge in edges)} of them after the preamble, once wanted")
        if burst.release_sample is None or burst.enable_sample is None:
            checks.check(False, f"{what}: front end enable and park release seen")
            return
        zeros_arrive = burst.start_bit + burst.latency
        preamble_arrives = burst.preamble_bit + burst.latency
        release = burst.release_sample
        wanted = burst.enable_sample + 32
        if burst.lock_sample is not None:
            wanted = max(wanted, burst.lock_sample + RELEASE_AFTER_LOCK_UI)
        checks.check(release == wanted,
                     f"{what}: park released {release - burst.enable_sample} UI after enable, "
                     f"{wanted - burst.enable_sample} expected")
        checks.check(zeros_arrive <= release < preamble_arrives,
                     f"{what}: release at UI {release}, static 0 arriving over [{zeros_arrive}, {preamble_arrives})")
        figures = checks.figures
        figures["zeros_before_release_ui"] = min(figures.get("zeros_before_release_ui", 999), release - zeros_arrive)
        figures["release_before_preamble_ui"] = min(figures.get("release_before_preamble_ui", 999),
                                                    preamble_arrives - release)
        checks.check(preamble_arrives - burst.enable_sample >= 49,
                     f"{what}: {preamble_arrives - burst.enable_sample} UI from enable to preamble, 49 wanted")
