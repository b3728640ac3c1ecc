"""Self-checking logic bench: eight DQ trained around the receiver model"""

import json
import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
sys.path.insert(0, str(HERE))

NUM_DQ = 8
UI = 500
DQS_PHASE = 1300
# two toggling preamble cycles ahead of the first data edge, after two static-low ones
TOGGLING_BITS = 4
READ_LATENCY = 24000 + DQS_PHASE
# the transistor gate passes a whole first strobe pulse only with this much enable lead at ss
GATE_SETUP = 140
MARGIN_CODES = 8
# deser4 output change after its decision, and strobe/4's rise after the strobe edge that clocks
# it, from the lane's read deck at tt
DESER_PS = 960
STROBE4_PS = 250
MM_PS = 5.6
SEED = 20240611
DEBUG = bool(os.environ.get("MULSTRO_LOGIC_DEBUG"))
ZQ_VDDQ = 1.2
ZQ_EXTERNAL = 240.0

# registers
CONTROL, STATUS, ZQ, GATE, DESKEW_FLAGS, VREF_FLAGS, RETRAIN, LATENCY = range(8)
CODE, EDGE_A, EDGE_B, VREF, CAPTURE, READ, PRBS_ERRORS = 0x10, 0x18, 0x20, 0x28, 0x30, 0x38, 0x40
FLAG_NAMES = ("zq", "gate", "deskew", "vref", "slip", "verify", "retrain")

PATTERN_1010, PATTERN_PRBS, PATTERN_RETRAIN, PATTERN_PROBE = range(4)


def prbs7(count):
    """PRBS7 from the all-ones seed, x^7 + x^6 + 1, bit 0 first."""
    state = [1] * 7
    out = []
    for _ in range(count):
        out.append(state[0])
        state = state[1:] + [state[0] ^ state[1]]
    return out


def now_ps():
    return round(get_sim_time("ps"))


def word_of(bits):
    return sum(bit << i for i, bit in enumerate(bits))


def load_backend():
    """The project's receiver model, or the stand-in when MULSTRO_LOGIC_STANDIN is set."""
    if os.environ.get("MULSTRO_LOGIC_STANDIN"):
        import standin
        return "stand-in (benches/logic/standin.py)", standin.load("tt"), standin.Receiver
    from mulstro.model import parameters, receiver
    return "mulstro.model, typical parameters", parameters.load("tt"), receiver.Receiver


class Checks:
    def __init__(self, log):
        self.log = log
        self.results = []

    def add(self, name, passed, detail=""):
        self.results.append((name, bool(passed), detail))
        self.log.info("check %-28s %s %s", name, "pass" if passed else "FAIL", detail)


class Analog:
    """The slice's analog side for eight DQ: DRAM, channel skew, strobe path and slicers."""

    def __init__(self, dut, log):
        self.dut = dut
        self.log = log
        self.source, base, receiver_class = load_backend()
        draw = random.Random(SEED)
        self.trace_mm = [draw.uniform(-25.0, 25.0) for _ in range(NUM_DQ)]
        self.insertion_s = [250e-12 + 500e-12 * i / (NUM_DQ - 1) for i in range(NUM_DQ)]
        draw.shuffle(self.insertion_s)
        self.offsets = [(draw.uniform(-0.01, 0.01), draw.uniform(-0.01, 0.01)) for _ in range(NUM_DQ)]
        # slicers far apart on two DQ, so that their votes tie over a span of codes
        self.offsets[2] = (0.025, -0.025)
        self.offsets[5] = (-0.022, 0.022)
        self.start_codes = [draw.randrange(256) for _ in range(NUM_DQ)]
        self.parameters = []
        self.receivers = []
        self.ideal = []
        for i in range(NUM_DQ):
            parameters = dict(base)
            parameters["pad_to_strobe_s"] = self.insertion_s[i]
            self.parameters.append(parameters)
            kwargs = {"offset_even_v": self.offsets[i][0], "offset_odd_v": self.offsets[i][1]}
            self.receivers.append(receiver_class(parameters, trace_mm=self.trace_mm[i], seed=SEED + i, **kwargs))
            self.ideal.append(receiver_class(parameters, trace_mm=self.trace_mm[i], seed=SEED + i,
                                             noise_v=0.0, jitter_s=0.0, **kwargs))
        self.strobe_ps = [[round(r.strobe_time(code) * 1e12) for code in range(256)] for r in self.receivers]

        # start four DQ at an end of the line where their first vote points out of it
        for i in range(4):
            for end, outward in ((0, 1), (255, 0)):
                even, _ = self.ideal[i].decide([1, 0] * 8, end, 32, 32, -2 * UI * 1e-12)
                if even[3] == outward:
                    self.start_codes[i] = end
                    break
        self.drift_ps = 0
        self.offset_ps = [0] * NUM_DQ
        self.scale = 1.0
        self.base_delay = [list(p["delay_s"]) for p in self.parameters]
        self.first_word_codes = [None] * NUM_DQ
        self.zq_resistor = True
        self.cache = [dict() for _ in range(NUM_DQ)]
        self.bursts = []
        self.last_frames = [None] * NUM_DQ
        self.strobe4_rises = [[] for _ in range(NUM_DQ)]
        self.aligner_margin = [4000] * NUM_DQ
        self.gate_offset = None
        self.toggles = [0] * NUM_DQ
        self.busy = False
        self.frames = [dut.gen_play[i].frame for i in range(NUM_DQ)]

    # decisions of one DQ for a whole burst at one code and pair of reference codes
    def decisions(self, i, key, bits, code, vref_a, vref_b):
        entry = (key, code, vref_a, vref_b, self.shift(i), self.scale)
        found = self.cache[i].get(entry)
        if found is None:
            first = -TOGGLING_BITS * UI * 1e-12 - self.shift(i) * 1e-12
            found = self.receivers[i].decide(bits, code, vref_a, vref_b, first)
            self.cache[i][entry] = found
        return found

    def strobe(self, i, code):
        return self.strobe_ps[i][code] + self.shift(i)

    def shift(self, i):
        """Strobe delay against the data of one DQ beyond its trace: the common drift and its own offset."""
        return self.drift_ps + self.offset_ps[i]

    def rescale(self, scale):
        """Delay per code of every line scaled from code 0, as a slower or faster line would be."""
        self.scale = scale
        for i in range(NUM_DQ):
            base = self.base_delay[i]
            self.parameters[i]["delay_s"] = [base[0] + (d - base[0]) * scale for d in base]
            self.strobe_ps[i] = [round(self.receivers[i].strobe_time(code) * 1e12) for code in range(256)]

    async def zq_comparator(self):
        """Pull-up and pull-down replica legs against the 240 ohm resistor, offset 4 mV."""
        dut = self.dut
        while True:
            await FallingEdge(dut.clk125)
            pu = int(dut.pu_code.value)
            pd = int(dut.pd_code.value)
            pull_up = 290.0 - 0.75 * pu
            pull_down = 290.0 - 0.75 * pd
            if int(dut.zq_select_pd.value):
                node = ZQ_VDDQ * pull_down / (pull_up + pull_down)
            elif self.zq_resistor:
                node = ZQ_VDDQ * ZQ_EXTERNAL / (ZQ_EXTERNAL + pull_up)
            else:
                node = ZQ_VDDQ
            offset = 0.004
            if int(dut.zq_swap.value):
                above = ZQ_VDDQ / 2 + offset > node
            else:
                above = node + offset > ZQ_VDDQ / 2
            dut.zq_above.value = int(above)

    async def dram(self):
        """Answer every read request with its burst after the read latency."""
        dut = self.dut
        while True:
            await RisingEdge(dut.read_en)
            await RisingEdge(dut.clk125)
            start = now_ps()
            await ReadOnly()
            if int(dut.dfi_rddata_en.value):
                pattern, words = PATTERN_PRBS, self.read_words
            else:
                pattern, words = int(dut.train_pattern.value), int(dut.train_words.value)
            await Timer(1, "ps")
            self.busy = True
            await self.burst(start, pattern, words)
            self.busy = False

    async def burst(self, start, pattern, words):
        dut = self.dut
        if pattern == PATTERN_PROBE:
            data, prefix = [1] * (16 * words), [1] * TOGGLING_BITS
        elif pattern == PATTERN_RETRAIN:
            data, prefix = [1, 0] * 32, [1, 0] * (TOGGLING_BITS // 2)
        elif pattern == PATTERN_1010:
            data, prefix = [1, 0] * (8 * words), [1, 0] * (TOGGLING_BITS // 2)
        else:
            data, prefix = prbs7(16 * words), [1] * TOGGLING_BITS
        bits = prefix + data
        key = (pattern, len(data))
        self.bursts.append((pattern, len(data)))
        zero = start + READ_LATENCY
        last = len(data) + 1

        # the gate passes rising strobe edges after it opens, while the strobe is low
        await Timer(zero - TOGGLING_BITS * UI - 60 - now_ps(), "ps")
        first = -TOGGLING_BITS
        if not int(dut.gate_en.value):
            await RisingEdge(dut.gate_en)
            opened = now_ps()
            while zero + first * UI - GATE_SETUP < opened:
                first += 2
        self.gate_offset = self.gate_opened - zero if first == -TOGGLING_BITS else None
        if DEBUG:
            self.log.info("burst pattern %d, %d bits, first strobe edge %d, gate at %s ps", pattern,
                          len(data), first, self.gate_opened - zero)
        if first > last:
            return

        # each DQ plays its own burst, one strobe/4 cycle at a time
        players = [cocotb.start_soon(self.play(i, key, bits, zero, first, last)) for i in range(NUM_DQ)]
        for player in players:
            await player
        await Timer(max(1, zero + (last + 2) * UI + 3000 - now_ps()), "ps")
        if DEBUG and pattern == PATTERN_PROBE:
            self.log.info("strobe/4 edges %s", [int(dut.dut.gen_dq[i].u_aligner.edges_q.value) for i in range(NUM_DQ)])

    async def play(self, i, key, bits, zero, first, last):
        """Deser4 outputs and strobe/4 edges of one DQ for one burst.

        Decision h is taken on the h-th strobe half edge through the gate, the even slicer's on the
        rising ones. Strobe/4 rises on rising edges 0, 4, 8 and so on, and word w holds decisions
        8w+1 (o0) to 8w+8 (e3). A code that the aligner registers on strobe/4 rising edge k reaches
        the slicers from decision 8k+3 (o1 of word k) on, the architecture's latency, so each group
        of eight decisions is scheduled just after that edge with the code and taps read then.
        """
        dut = self.dut
        frame = self.frames[i]
        count = last - first
        rising = last - 1 - first
        played = []
        first_codes = []
        low, high, k = 0, 3, 0
        while True:
            codes = int(dut.delay_code.value)
            vref_a = int(dut.vref_code_a.value)
            vref_b = int(dut.vref_code_b.value)
            code = (codes >> (8 * i)) & 0xFF
            if k < 2:
                first_codes.append(code)
            even, odd = self.decisions(i, key, bits, code, (vref_a >> (6 * i)) & 0x3F, (vref_b >> (6 * i)) & 0x3F)
            strobe = self.strobe(i, code)
            now = now_ps()
            values = mask = command = 0
            for h in range(low, min(high, count)):
                j = first + h
                m = (h - 1) % 8
                cycle = (j + TOGGLING_BITS) // 2
                value = even[cycle] if h % 2 == 0 else odd[cycle]
                change = zero + j * UI + strobe + DESER_PS
                values |= value << m
                mask |= 1 << m
                command |= (change - now) << (16 + 16 * m)
                played.append((m, change))
            # strobe/4 falls on rising strobe edge 4k+2, where the burst still has one
            more = 8 * k <= rising
            edge = zero + (first + 8 * k) * UI + strobe + STROBE4_PS - now if more else 0xFFFF
            fall = edge + 2000 if more and 8 * k + 4 <= rising else 0xFFFF
            if more:
                self.strobe4_rises[i].append(now + edge)
            self.toggles[i] ^= 1
            command |= values | (mask << 8) | (edge << 144) | (fall << 160) | (self.toggles[i] << 176)
            frame.value = command
            if not more:
                break

            # the next eight decisions follow the code that this edge registers
            await RisingEdge(dut.gen_play[i].strobe4_bit)
            await Timer(10, "ps")
            low, high, k = high, high + 8, k + 1
        if len(played) >= 8:
            self.last_frames[i] = (code, played[-8:])
        self.first_word_codes[i] = tuple(first_codes)
        self.aligner_margin[i] = min(self.aligner_margin[i], self.strobe4_margin(i, played))

    def strobe4_margin(self, i, played):
        """Least distance of an output's change from the strobe/4 edge that the aligner takes it on."""
        rises = self.strobe4_rises[i]
        self.strobe4_rises[i] = []
        if not rises:
            return 4000
        worst = 4000
        for m, change in played:
            # o0, e0, o1 and e1 are taken on the rising edge, the rest on the falling one
            edges = rises if m < 4 else [rise + 2000 for rise in rises]
            worst = min(worst, min(abs(change - edge) for edge in edges))
        return worst

    async def gate_watch(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.gate_en)
            self.gate_opened = now_ps()


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.log = dut._log
        self.checks = Checks(self.log)
        self.analog = Analog(dut, self.log)
        self.analog.read_words = 1
        self.analog.gate_opened = 0
        self.figures = {}

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk125)

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk125)
        dut.apb_paddr.value = address
        dut.apb_pwdata.value = data
        dut.apb_pwrite.value = 1
        dut.apb_psel.value = 1
        await FallingEdge(dut.clk125)
        dut.apb_penable.value = 1
        await FallingEdge(dut.clk125)
        dut.apb_psel.value = 0
        dut.apb_penable.value = 0
        dut.apb_pwrite.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk125)
        dut.apb_paddr.value = address
        dut.apb_pwrite.value = 0
        dut.apb_psel.value = 1
        await FallingEdge(dut.clk125)
        dut.apb_penable.value = 1
        await Timer(1, "ps")
        value = int(dut.apb_prdata.value)
        await FallingEdge(dut.clk125)
        dut.apb_psel.value = 0
        dut.apb_penable.value = 0
        return value

    async def wait_idle(self, limit_us):
        """Poll the busy bit; a run that never ends is a failure of the step that hangs."""
        waited = 0
        await self.cycles(4)
        while True:
            status = await self.read(STATUS)
            if not status & 1:
                return status
            await Timer(400, "ns")
            waited += 0.4
            if waited > limit_us:
                return None

    def flags(self, status):
        return {name: bool(status >> (2 + bit) & 1) for bit, name in enumerate(FLAG_NAMES)}

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        await Timer(20, "ns")
        await FallingEdge(dut.clk125)
        dut.rst_n.value = 1
        await self.cycles(4)

    async def write_burst(self, words):
        """A PRBS7 write burst; tx_data_o of DQ 0 and the driver enables at each clk250 edge."""
        dut = self.dut
        await self.write(CONTROL, 1 << 4)
        seen = []

        async def watch():
            while True:
                await RisingEdge(dut.clk250)
                await ReadOnly()
                seen.append((int(dut.tx_data.value) & 0xFF, int(dut.drive_en.value), int(dut.odt_en.value)))

        watcher = cocotb.start_soon(watch())
        await FallingEdge(dut.clk125)
        dut.dfi_wrdata_en.value = 1
        for _ in range(words):
            await FallingEdge(dut.clk125)
        dut.dfi_wrdata_en.value = 0
        await self.cycles(6)
        watcher.cancel()
        await self.write(CONTROL, 0)
        return seen

    async def prbs_read(self, words):
        """A PRBS7 read through dfi_rddata, compared word by word with what the DRAM sent."""
        dut = self.dut
        self.analog.read_words = words
        expected = [word_of(prbs7(16 * words)[16 * k:16 * k + 16]) for k in range(words)]
        await FallingEdge(dut.clk125)
        dut.dfi_rddata_en.value = 1
        received = [[] for _ in range(NUM_DQ)]
        for cycle in range(words + 48):
            await RisingEdge(dut.clk125)
            await ReadOnly()
            if int(dut.dfi_rddata_valid.value):
                data = int(dut.dfi_rddata.value)
                for i in range(NUM_DQ):
                    received[i].append((data >> (16 * i)) & 0xFFFF)
            await FallingEdge(dut.clk125)
            if cycle == words - 1:
                dut.dfi_rddata_en.value = 0
        await self.cycles(4)
        if DEBUG:
            self.log.info("read %s expected %s", [hex(w) for w in received[0]], [hex(w) for w in expected])
        errors = []
        for i in range(NUM_DQ):
            got = received[i]
            count = sum(bin(a ^ b).count("1") for a, b in zip(got, expected))
            count += 16 * abs(len(got) - len(expected))
            errors.append(count)
        return errors

    async def dq_registers(self, base):
        return [await self.read(base + i) for i in range(NUM_DQ)]

    def capture_margins(self, captures):
        """Distance of each output's change from its chosen clk250 edge, in ps."""
        worst = []
        for i in range(NUM_DQ):
            if self.analog.last_frames[i] is None:
                worst.append(-1)
                continue
            choice = captures[i] & 0xFF
            margins = []
            for m, change in self.analog.last_frames[i][1]:
                edge = 2000 if choice >> m & 1 else 0
                phase = (change - edge) % 4000
                margins.append(min(phase, 4000 - phase))
            worst.append(min(margins))
        return worst

    def bit_centre(self, i, code, vref_a, vref_b):
        """Noise-free centre of the two slicers' eyes around the code, from the model."""
        receiver = self.analog.ideal[i]
        bits = [1, 0] * 8
        first = -self.analog.shift(i) * 1e-12
        table = self.analog.strobe_ps[i]

        def sample(c, slicer):
            return receiver.decide(bits, c, vref_a, vref_b, first)[slicer][3]

        # 0.8 UI either side samples the neighbouring bits, which 1010 gives the other value
        # A kept edge may lie 8 codes from an end, less than 0.8 UI from the sampling code, so the
        # line's end stands in where it already samples the neighbouring bit.
        below = max((c for c in range(code) if table[code] - table[c] >= 0.8 * UI), default=0)
        above = min((c for c in range(code + 1, 256) if table[c] - table[code] >= 0.8 * UI), default=255)
        if below == code or above == code:
            return None
        centres = []
        for slicer in (0, 1):
            here = sample(code, slicer)
            crossings = []
            for far in (below, above):
                if sample(far, slicer) == here:
                    return None
                near = code
                while abs(far - near) > 1:
                    middle = (far + near) // 2
                    if sample(middle, slicer) == here:
                        near = middle
                    else:
                        far = middle
                crossings.append((far + near) / 2)
            centres.append(sum(crossings) / 2)
        return sum(centres) / 2

    def tap_centres(self, i, code, vref_a, vref_b):
        """Noise-free centre of each slicer's eye in reference codes on PRBS7, at the sampling code.

        An end tap that still reads the pattern counts as an edge just beyond it (64 or -1), as in
        the search. None where the trained taps do not read the pattern.
        """
        receiver = self.analog.ideal[i]
        bits = [1, 1] + prbs7(16 * 17)
        first = -2 * UI * 1e-12 - self.analog.shift(i) * 1e-12

        def stream(taps):
            even, odd = receiver.decide(bits, code, taps[0], taps[1], first)
            return [bit for pair in zip(even, odd) for bit in pair]

        # place the decisions against the sent bits at the trained taps
        trained = stream((vref_a, vref_b))
        inner = range(8, len(bits) - 8)
        shifts = [k for k in range(-8, 9) if all(trained[n] == bits[n - k] for n in inner)]
        if not shifts:
            return None
        shift = shifts[0]

        def fails(slicer, tap):
            taps = (tap, vref_b) if slicer == 0 else (vref_a, tap)
            decided = stream(taps)
            return any(decided[n] != bits[n - shift] for n in inner if n % 2 == slicer)

        # bisect for the first failing tap on either side
        centres = []
        for slicer, tap in ((0, vref_a), (1, vref_b)):
            below, above = tap, 64
            while above - below > 1:
                middle = (below + above) // 2
                below, above = (below, middle) if fails(slicer, middle) else (middle, above)
            high = above
            below, above = -1, tap
            while above - below > 1:
                middle = (below + above) // 2
                below, above = (middle, above) if fails(slicer, middle) else (below, middle)
            centres.append((high + below) / 2)
        return centres

    async def after_training(self, label, settle=True):
        """Checks that hold after every full deskew."""
        codes = await self.dq_registers(CODE)
        captures = await self.dq_registers(CAPTURE)
        margins = self.capture_margins(captures)
        self.checks.add(f"{label}: capture 1 ns", min(margins) >= 999,
                        f"worst {min(margins)} ps at codes {codes}")
        aligner = self.analog.aligner_margin
        self.checks.add(f"{label}: strobe/4 capture 1 ns", min(aligner) >= 1000,
                        f"worst {min(aligner)} ps over every burst so far")
        edges_a = await self.dq_registers(EDGE_A)
        edges_b = await self.dq_registers(EDGE_B)
        inside = all(2 * MARGIN_CODES <= e & 0x1FF <= 2 * (255 - MARGIN_CODES) for e in edges_a + edges_b)
        self.checks.add(f"{label}: kept edges {MARGIN_CODES} from ends", inside,
                        f"A {[e & 0x1FF for e in edges_a]} B {[e & 0x1FF for e in edges_b]} (half codes)")
        errors = await self.prbs_read(16)
        self.checks.add(f"{label}: PRBS read", sum(errors) == 0, f"bit errors per DQ {errors} of 256 each")
        return codes, edges_a, edges_b

    def lock_ui(self, started):
        """UI of 1010 sent for the locks of a deskew, up to its first PRBS burst."""
        total = 0
        for pattern, length in self.analog.bursts[started:]:
            if pattern == PATTERN_1010:
                total += length
            elif total and pattern == PATTERN_PRBS:
                break
        return total

    async def retrain(self):
        await self.write(CONTROL, 1 << 3)
        status = await self.wait_idle(30)
        codes = await self.dq_registers(CODE)
        return status, codes

    async def place_edges(self, edges_a, edges_b, edge_b_next):
        """Write the sequencer's kept edges (half codes) and the edge of the next retrain."""
        sequencer = self.dut.dut.u_sequencer
        await FallingEdge(self.dut.clk125)
        sequencer.edge_a_q.value = sum(int(e) << (9 * i) for i, e in enumerate(edges_a))
        sequencer.edge_b_q.value = sum(int(e) << (9 * i) for i, e in enumerate(edges_b))
        sequencer.edge_q.value = int(edge_b_next)
        await FallingEdge(self.dut.clk125)

    def strobe_at(self, i, code):
        """Strobe time of a fractional code, interpolated in the DQ's table."""
        table = self.analog.strobe_ps[i]
        low = min(254, max(0, int(code)))
        return table[low] + (code - low) * (table[low + 1] - table[low])

    def code_at(self, i, strobe):
        """Fractional code whose strobe time is the given one."""
        table = self.analog.strobe_ps[i]
        for low in range(255):
            if table[low] <= strobe <= table[low + 1]:
                return low + (strobe - table[low]) / max(1, table[low + 1] - table[low])
        return 0.0 if strobe < table[0] else 255.0

    def local_step(self, i, code):
        table = self.analog.strobe_ps[i]
        low, high = max(0, code - 4), min(255, code + 4)
        return (table[high] - table[low]) / (high - low)


@cocotb.test()
async def logic_bench(dut):
    """Missing ZQ resistor, full training, retraining with and without drift, read-back."""
    bench = Bench(dut)
    try:
        await scenarios(bench)
    finally:
        write_results(bench)


async def scenarios(bench):
    dut = bench.dut
    analog = bench.analog
    checks = bench.checks
    log = bench.log
    log.info("receiver: %s", analog.source)
    log.info("trace mismatch (mm): %s", [round(t, 1) for t in analog.trace_mm])
    log.info("strobe insertion (ps): %s", [round(t * 1e12) for t in analog.insertion_s])
    log.info("start codes: %s", analog.start_codes)
    cocotb.start_soon(analog.zq_comparator())
    cocotb.start_soon(analog.dram())
    cocotb.start_soon(analog.gate_watch())
    await bench.reset()

    # The enables must be up from the clk250 edge before the first byte to the one after the last,
    # because the serializer sends a byte's last bit up to 12 UI after the byte's edge.
    log.info("write burst")
    seen = await bench.write_burst(8)
    sent = [word_of(bits) for bits in zip(*[iter(prbs7(128))] * 8)]
    tx = [byte for byte, _, _ in seen]
    first = next((n for n in range(len(tx)) if tx[n:n + len(sent)] == sent), None)
    if first is None:
        checks.add("write burst: bytes and enables", False, f"tx_data {tx} does not hold the PRBS7 bytes {sent}")
    else:
        last = first + len(sent) - 1
        covered = all(d and o for _, d, o in seen[first - 1:last + 2])
        released = not any(d or o for _, d, o in seen[last + 3:])
        checks.add("write burst: bytes and enables", first >= 1 and covered and released,
                   f"bytes at clk250 edges {first} to {last}, drive_en {''.join(str(d) for _, d, _ in seen)}, "
                   f"odt_en {''.join(str(o) for _, _, o in seen)}")

    # ZQ with no resistor on the pin
    log.info("ZQ calibration without its resistor")
    analog.zq_resistor = False
    await bench.write(CONTROL, 1 << 1)
    status = await bench.wait_idle(100)
    zq = await bench.read(ZQ)
    flagged = status is not None and bench.flags(status)["zq"] and zq == (64 << 8 | 64)
    checks.add("missing ZQ: flag and reset codes", flagged, f"status {status} codes {zq & 0x7F}/{zq >> 8}")
    bench.figures["missing_zq_flagged"] = int(flagged)

    # full training from the start codes
    log.info("full training")
    analog.zq_resistor = True
    for i, code in enumerate(analog.start_codes):
        await bench.write(CODE + i, code)
    await bench.write(CONTROL, 1)
    started = len(analog.bursts)
    status = await bench.wait_idle(400)
    checks.add("training ends", status is not None, f"status {status}")
    if status is None:
        return bench
    flags = bench.flags(status)
    for name in FLAG_NAMES[:6]:
        checks.add(f"training: no {name} flag", not flags[name], f"status {status:#06x}")

    # ZQ against the replica model's own answer
    zq = await bench.read(ZQ)
    ideal = round((290.0 - ZQ_EXTERNAL) / 0.75)
    checks.add("ZQ codes", abs((zq & 0x7F) - ideal) <= 2 and abs((zq >> 8) - ideal) <= 2,
               f"pull-up {zq & 0x7F} pull-down {zq >> 8}, about {ideal} expected")

    # the gate opened inside the static part of the preamble
    offset = analog.gate_offset
    static = (-2 * TOGGLING_BITS * UI, -TOGGLING_BITS * UI)
    checks.add("gate inside static preamble", offset is not None and static[0] <= offset < static[1],
               f"gate opens {offset} ps from the first data edge, static part {static[0]} to {static[1]} ps")

    # settling: training pattern spent on the locks of the first deskew
    lock_ui = bench.lock_ui(started)
    bench.figures["settle_ui"] = lock_ui
    checks.add("first deskew within 8192 UI", 0 < lock_ui <= 8192, f"{lock_ui} UI of 1010 in six locks")

    codes, edges_a, edges_b = await bench.after_training("trained")
    vrefs = await bench.dq_registers(VREF)
    log.info("sampling codes %s", codes)
    log.info("reference codes %s", [(v & 0x3F, v >> 8) for v in vrefs])
    reads = await bench.dq_registers(READ)
    log.info("bit-slips %s", [r & 0xF for r in reads])

    # sampling code within one step of the bit centre
    worst = 0.0
    detail = []
    for i in range(NUM_DQ):
        centre = bench.bit_centre(i, codes[i], vrefs[i] & 0x3F, vrefs[i] >> 8)
        if centre is None:
            worst = 99.0
            detail.append(None)
            continue
        worst = max(worst, abs(codes[i] - centre))
        detail.append(round(centre, 1))
    checks.add("sampling code at bit centre", worst <= 1.0, f"worst {worst:.2f} codes, centres {detail}")

    # reference taps near each slicer's eye centre, within the 24 mV that the eye budget allows
    worst = 0.0
    detail = []
    for i in range(NUM_DQ):
        centres = bench.tap_centres(i, codes[i], vrefs[i] & 0x3F, vrefs[i] >> 8)
        if centres is None:
            worst = 99.0
            detail.append(None)
            continue
        worst = max(worst, abs((vrefs[i] & 0x3F) - centres[0]), abs((vrefs[i] >> 8) - centres[1]))
        detail.append(centres)
    checks.add("reference taps at eye centre", worst <= 3.0, f"worst {worst:.1f} codes, centres {detail}")

    # locks on the two slicers where their votes tie over a span of codes
    spacing = [abs((edges_b[i] & 0x1FF) - (edges_a[i] & 0x1FF)) / 2 for i in range(NUM_DQ)]
    per_ui = [UI / ((analog.strobe_ps[i][200] - analog.strobe_ps[i][50]) / 150) for i in range(NUM_DQ)]
    ratio = [spacing[i] / per_ui[i] for i in (2, 5)]
    checks.add("tied votes: locks one UI apart", all(0.85 < r < 1.15 for r in ratio),
               f"spacing over one UI {[round(r, 2) for r in ratio]}")

    # aligner reversal state at every change of edge kind and lock start
    kinds = int(dut.kind_changes.value)
    kept = int(dut.reversal_kept.value)
    checks.add("reversal state cleared", kept == 0 and kinds > 0,
               f"{kinds} edge-kind changes, {kept} with reversal state kept")

    # one isolated word: its first and last bits
    errors = await bench.prbs_read(1)
    checks.add("isolated word read", sum(errors) == 0, f"bit errors {errors}")

    # retraining with no drift moves the sampling code by one step at most, each time and in all
    log.info("retraining with no drift")
    before = codes
    moved = 0
    discarded = False
    for count in range(4):
        if count == 0:
            next_b = (await bench.read(RETRAIN)) >> 8 & 1
            kept = [(e & 0x1FF) // 2 + (e & 1) for e in await bench.dq_registers(EDGE_B if next_b else EDGE_A)]
        status, after = await bench.retrain()
        if count == 0:
            # the line takes the kept code while the gate is closed and keeps it for the first word
            first = analog.first_word_codes
            apart = [abs(k - c) for k, c in zip(kept, before)]
            checks.add("retrain starts at the kept code", all(f == (k, k) for f, k in zip(first, kept))
                       and min(apart) >= 16, f"kept codes {kept}, {apart} codes from the sampling codes, "
                       f"codes of the first word {first}")
        discarded |= status is None or bench.flags(status)["retrain"]
        moved = max(moved, max(abs(a - b) for a, b in zip(after, before)))
        log.info("retrain moves %s", [a - b for a, b in zip(after, before)])
        before = after
    wander = max(abs(a - b) for a, b in zip(after, codes))
    checks.add("retrain without drift", moved <= 1 and wander <= 1 and not discarded,
               f"largest move {moved} codes, {wander} from the trained codes after four retrains")
    errors = await bench.prbs_read(16)
    checks.add("read after retrain", sum(errors) == 0, f"bit errors {errors}")

    # drifts of one and three steps each way from the kept edges
    for steps in (1, -1, 3, -3):
        log.info("retraining after a drift of %d steps", steps)
        before = await bench.dq_registers(CODE)
        analog.drift_ps += -steps * round((analog.strobe_ps[0][200] - analog.strobe_ps[0][50]) / 150)
        discarded = False
        for _ in range(2):
            status, after = await bench.retrain()
            discarded |= status is None or bench.flags(status)["retrain"]
        shift = [a - b for a, b in zip(after, before)]
        checks.add(f"retrain drift {steps:+d} steps", not discarded and all(abs(s - steps) <= 1 for s in shift),
                   f"code moves {shift}")
        if abs(steps) == 3:
            errors = await bench.prbs_read(16)
            checks.add(f"read after drift {steps:+d}", sum(errors) == 0, f"bit errors {errors}")

    # a drift that walks the lower kept edge past code 0, three codes a retrain at most
    edges_a = await bench.dq_registers(EDGE_A)
    edges_b = await bench.dq_registers(EDGE_B)
    lowest = min(min(a & 0x1FF, b & 0x1FF) for a, b in zip(edges_a, edges_b)) // 2
    step = (analog.strobe_ps[0][200] - analog.strobe_ps[0][50]) / 150
    analog.drift_ps += round((lowest + 12) * step)
    log.info("retraining after a drift of %d codes toward code 0", lowest + 12)
    discarded = False
    for count in range(1, 49):
        status, _ = await bench.retrain()
        if status is None or bench.flags(status)["retrain"]:
            discarded = True
            break
    ended = await bench.read(RETRAIN)
    checks.add("retrain past an end", discarded and status is not None and not bench.flags(status)["deskew"]
               and ended & 0xFF != 0, f"discarded at retrain {count}, status {status}, ends {ended & 0xFF:#04x}")
    await bench.after_training("deskew after discard")

    # kept edges moved to either end of their allowed range, then drifted
    await retrain_at_ends(bench)

    # a drift larger than one burst can measure
    await retrain_agreed(bench)

    # a line that grows 6% slower over ten retrain bursts
    await retrain_slowing(bench)


async def retrain_at_ends(bench):
    """Retrain from a kept edge at code 8 or 247 with its data edge 0 to 3 steps away.

    A strobe offset per DQ moves the data edge of kept edge A to code 8 (or of B to 247), and the
    sequencer's kept edges are moved by the same codes. The reference is the kept edge, a full
    lock, moved with the data. One burst's error is noisy (the model's drift row judges it over
    16 seeds), so the check takes no discard and the byte's mean error within one step, which a
    lost or reversed step breaks, and prints every edge's error.
    """
    analog, checks, log = bench.analog, bench.checks, bench.log
    edges_a = [e & 0x1FF for e in await bench.dq_registers(EDGE_A)]
    edges_b = [e & 0x1FF for e in await bench.dq_registers(EDGE_B)]
    next_b = (await bench.read(RETRAIN)) >> 8 & 1
    for steps in (0, 1, -1, 2, -2, 3, -3):
        errors, failed = [], False
        for end, target in (("low", MARGIN_CODES), ("high", 255 - MARGIN_CODES)):
            expected = []
            for i in range(NUM_DQ):
                kept = (edges_a[i] if end == "low" else edges_b[i]) / 2
                analog.offset_ps[i] = round(bench.strobe_at(i, kept) - bench.strobe_at(i, target)
                                            - steps * bench.local_step(i, target))
                expected.append(bench.code_at(i, bench.strobe_at(i, kept) - analog.offset_ps[i]))
            moved = [2 * target - (edges_a[i] if end == "low" else edges_b[i]) for i in range(NUM_DQ)]
            await bench.place_edges([a + m for a, m in zip(edges_a, moved)],
                                    [b + m for b, m in zip(edges_b, moved)], end == "high")
            # the discard flag stays set from the retrain past an end, so each DQ's end bit is read
            status, _ = await bench.retrain()
            failed |= status is None or (await bench.read(RETRAIN)) & 0xFF != 0
            result = [(e & 0x1FF) / 2 for e in await bench.dq_registers(EDGE_A if end == "low" else EDGE_B)]
            errors += [round(r - x, 2) for r, x in zip(result, expected)]
            log.info("retrain at the %s end, drift %+d: kept %s, expected %s", end, steps, result,
                     [round(x, 1) for x in expected])
        low_mean = sum(errors[:NUM_DQ]) / NUM_DQ
        high_mean = sum(errors[NUM_DQ:]) / NUM_DQ
        checks.add(f"retrain at the ends, drift {steps:+d}",
                   not failed and abs(low_mean) <= 1 and abs(high_mean) <= 1,
                   f"{'an end reached, ' if failed else ''}mean error {low_mean:+.2f} and {high_mean:+.2f} codes, worst {max(abs(e) for e in errors):.2f}, "
                   f"low end {errors[:NUM_DQ]} high end {errors[NUM_DQ:]}")

    # back to the trained edges
    analog.offset_ps = [0] * NUM_DQ
    await bench.place_edges(edges_a, edges_b, next_b)


async def retrain_agreed(bench):
    """A 6-step drift: every vote agrees, the flag is set, and the edge moves 3.5 codes."""
    analog, checks = bench.analog, bench.checks
    edges_a = [e & 0x1FF for e in await bench.dq_registers(EDGE_A)]
    edges_b = [e & 0x1FF for e in await bench.dq_registers(EDGE_B)]
    next_b = (await bench.read(RETRAIN)) >> 8 & 1
    before = [(e + 1) // 2 for e in (edges_b if next_b else edges_a)]
    drift = analog.drift_ps
    analog.drift_ps = drift - round(6 * bench.local_step(0, 128))
    status, _ = await bench.retrain()
    flagged = status is not None and bool(status >> 9 & 1)
    after = [e & 0x1FF for e in await bench.dq_registers(EDGE_B if next_b else EDGE_A)]
    moved = [a / 2 - b for a, b in zip(after, before)]

    # the same edge again without the drift
    analog.drift_ps = drift
    await bench.place_edges(edges_a, edges_b, next_b)
    status, _ = await bench.retrain()
    cleared = status is not None and not status >> 9 & 1
    checks.add("retrain with every vote agreeing", flagged and cleared and all(m == 3.5 for m in moved),
               f"flag {int(flagged)} then {int(not cleared)} without the drift, "
               f"edge {moved} codes from the code it started at")


async def retrain_slowing(bench):
    """Delay per code 0.6% larger before each of ten retrain bursts; the code stays at the bit centre."""
    analog, checks, log = bench.analog, bench.checks, bench.log
    worst = []
    for burst in range(1, 11):
        analog.rescale(1 + 0.006 * burst)
        status, codes = await bench.retrain()
        vrefs = await bench.dq_registers(VREF)
        errors = []
        for i in range(NUM_DQ):
            centre = bench.bit_centre(i, codes[i], vrefs[i] & 0x3F, vrefs[i] >> 8)
            errors.append(99.0 if centre is None or status is None else abs(codes[i] - centre))
        worst.append(round(max(errors), 2))
        log.info("slowing line, burst %d: codes %s, worst %.2f codes from the bit centre", burst, codes, max(errors))
    checks.add("retrain on a line 6% slower", all(w <= 1.0 for w in worst[1:]),
               f"worst distance from the bit centre after each burst {worst} codes")


# Checks that fail on the present design, each with its open row in signoff/pending. A listed check
# still runs and prints its verdict; it is counted under listed_misses instead of failures.
LISTED_MISSES = {
    "retrain on a line 6% slower": "review-retrain-loop",
}


def write_results(bench):
    results = bench.checks.results
    misses = [name for name, passed, _ in results if not passed and name in LISTED_MISSES]
    out = {
        "source": bench.analog.source,
        "checks": len(results),
        "failures": sum(1 for name, passed, _ in results if not passed and name not in LISTED_MISSES),
        "listed_misses": misses,
        "missing_zq_flagged": bench.figures.get("missing_zq_flagged", 0),
        "settle_ui": bench.figures.get("settle_ui", 0),
        "results": results,
    }
    path = Path(os.environ.get("MULSTRO_LOGIC_RESULTS", "logic_results.json"))
    path.write_text(json.dumps(out, indent=1))
