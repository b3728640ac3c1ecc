"""Bang-bang aligner mirror"""

from dataclasses import dataclass, field

import numpy as np

CODES = 256
TOP = CODES - 1
WORD_BITS = 16
CAPTURE_BITS = 8
CYCLES_PER_CAPTURE = 4
LOCK_VOTES = 16
LOCK_SPREAD = 2
SECOND_LOCK_OFFSET = 12
END_MARGIN = 8
PREDICTION_SPARE = 4
FINAL_MOVES = 3
LOCK_WORDS = 1024
PRBS_PERIOD = 127
RISING, FALLING = "rising", "falling"

# A step reaches the slicers after the first even and odd pair of the second strobe/4 word
# after the voted one, because each deser4 output is captured on its farther strobe/4 edge and
# the code register steps on the rising edge after the word's last capture.
STEP_WORDS = 2
STEP_PAIRS = 1

# the lock's running sum is registered one strobe/4 edge after its last vote
SUM_DELAY_UI = CAPTURE_BITS

# The first strobe/4 word of a retrain burst is captured before its third edge, and its last
# word is judged after the burst.
RETRAIN_FIRST_WORD = 1


def other(kind):
    return FALLING if kind == RISING else RISING


class TrainingSampler:
    """Slicer decisions on the 1010 training pattern at any code, from tables built once.

    The pattern is periodic in one strobe cycle, so each code has one noiseless DQ voltage per
    slicer. The neighbours' crosstalk repeats every 127 strobe cycles, and noise and jitter are
    drawn for every sample. Bit 0 of the pattern is a 1 launched with a rising DQS edge.
    """

    def __init__(self, receiver, first_bit_time=0.0, vref_codes=(32, 32), seed=1, codes=None):
        self.receiver = receiver
        self.random = np.random.default_rng(seed)
        self.thresholds = (receiver.threshold(0, vref_codes[0]), receiver.threshold(1, vref_codes[1]))
        self.codes = np.arange(CODES) if codes is None else np.asarray(sorted(codes))
        t0 = receiver.data_start(first_bit_time)
        start = 40
        count = 2 * (start + PRBS_PERIOD + 40)
        pattern = [1 - n % 2 for n in range(count)]
        neighbours = receiver.neighbour_bits(count)
        cycles = start + np.arange(PRBS_PERIOD)
        response = receiver.response
        self.level, self.slope, self.crosstalk = [], [], []
        for slicer in (0, 1):
            times = np.array([receiver.sampling_times(int(code))[slicer] for code in self.codes]) + start * 1e-9
            level = np.full(CODES, np.nan)
            slope = np.full(CODES, np.nan)
            crosstalk = np.full((CODES, PRBS_PERIOD), np.nan)
            level[self.codes] = response.voltage(times, pattern, t0)
            slope[self.codes] = (response.voltage(times + 1e-12, pattern, t0)
                                 - response.voltage(times - 1e-12, pattern, t0)) / 2e-12
            grid = (times[:, None] + (cycles[None, :] - start) * 1e-9).ravel()
            if neighbours is None:
                crosstalk[self.codes] = 0.0
            else:
                both = response.voltage(grid, pattern, t0, neighbours) - response.voltage(grid, pattern, t0)
                crosstalk[self.codes] = both.reshape(len(self.codes), PRBS_PERIOD)
            self.level.append(level)
            self.slope.append(slope)
            self.crosstalk.append(crosstalk)

    def capture(self, codes, cycle):
        """Four even and four odd decisions from strobe cycle `cycle` on, each cycle at its own code."""
        codes = np.asarray(codes)
        out = []
        for slicer in (0, 1):
            cycles = (cycle + np.arange(CYCLES_PER_CAPTURE)) % PRBS_PERIOD
            v = (self.level[slicer][codes] + self.crosstalk[slicer][codes, cycles]
                 + self.receiver.noise_v * self.random.standard_normal(CYCLES_PER_CAPTURE)
                 + self.slope[slicer][codes] * self.receiver.jitter_s * self.random.standard_normal(CYCLES_PER_CAPTURE))
            out.append((v > self.thresholds[slicer]).astype(int))
        return out

    def edge_code(self, slicer, kind, near):
        """Fractional code nearest `near` at which the noiseless decision of one slicer changes on an edge of kind."""
        margin = self.level[slicer] - self.thresholds[slicer]
        want = 1 if (kind == RISING) == (slicer == 0) else -1
        best = None
        for code in self.codes[:-1]:
            a, b = margin[code], margin[code + 1]
            if np.isnan(a) or np.isnan(b):
                continue
            if (a < 0 <= b and want > 0) or (a >= 0 > b and want < 0):
                found = code + a / (a - b)
                if best is None or abs(found - near) < abs(best - near):
                    best = found
        return best


def count(bits, value):
    """Number of bits equal to value, in a list or an array."""
    if isinstance(bits, list):
        return bits.count(value)
    return int(np.sum(np.asarray(bits) == value))


def early_count(samples, kind):
    """Samples still showing the previous bit. On a rising data edge the even slicer's previous bit is 0."""
    even, odd = samples
    previous_even = 0 if kind == RISING else 1
    return count(even, previous_even), count(odd, 1 - previous_even)


def decide(even_early, odd_early, even_total, odd_total, kind, swap=False):
    """Vote from the early counts and sample counts of each slicer."""
    early = even_early + odd_early
    total = even_total + odd_total
    if 2 * early != total:
        return 1 if 2 * early > total else -1
    even_decides = (kind == RISING) != swap
    own = even_early if even_decides else odd_early
    own_total = even_total if even_decides else odd_total
    return 0 if 2 * own == own_total else (1 if 2 * own > own_total else -1)


def vote(samples, kind, swap=False):
    """+1 (strobe early, more delay), -1 (late) or 0 from one 16-bit word.

    A tie follows the even slicer's own majority while locking on a rising data edge and the odd
    slicer's on a falling one, or the other slicer's with swap. A tie of that slicer too holds the code.
    """
    return decide(*early_count(samples, kind), len(samples[0]), len(samples[1]), kind, swap)


@dataclass
class Lock:
    start: int
    kind: str
    swap: bool = False
    mean: float = None
    final_kind: str = None
    words: int = 0
    settled_word: int = 0
    codes: list = field(default_factory=list)
    spread: int = 0
    timed_out: bool = False


class Loop:
    """The delay code register and step rules of one DQ, strobe cycle by strobe cycle."""

    def __init__(self, sampler, code, kind, cycle=0):
        self.sampler = sampler
        self.kind = kind
        self.swap = False
        self.cycle = cycle
        self.words = 0
        self.history = []
        self.preset(code)
        self.clear()

    def clear(self):
        self.reversed = False
        self.last = 0
        self.skip = False

    def preset(self, code):
        """Load the code while the gate is closed, so the slicers take it from the next cycle on."""
        self.code = code
        self.at_slicers = code
        self.pending = []

    def step(self, direction):
        """Step the code register at the end of the voted word; the slicers follow STEP_WORDS words later."""
        self.code += direction
        reach = self.cycle + CYCLES_PER_CAPTURE * (STEP_WORDS - 1) + STEP_PAIRS
        self.pending.append((reach, self.code))

    def capture(self):
        """Four strobe cycles of decisions, with the code at the slicers in each cycle."""
        codes = []
        for cycle in range(self.cycle, self.cycle + CYCLES_PER_CAPTURE):
            while self.pending and self.pending[0][0] <= cycle:
                self.at_slicers = self.pending.pop(0)[1]
            codes.append(self.at_slicers)
        even, odd = self.sampler.capture(codes, self.cycle)
        self.cycle += CYCLES_PER_CAPTURE
        return even, odd, codes

    def word(self):
        """One 16-bit vote word of a lock: two captures, one vote, maybe one step."""
        first_even, first_odd, first_codes = self.capture()
        second_even, second_odd, second_codes = self.capture()
        self.words += 1
        judged_at = self.code if first_codes[0] == second_codes[-1] == self.code else None

        # vote on all sixteen decisions
        even = list(first_even) + list(second_even)
        odd = list(first_odd) + list(second_odd)
        direction = vote((even, odd), self.kind, self.swap)

        # skip the word after a step once reversed, because the step reached it part way
        if self.reversed and self.skip:
            self.skip = False
            return None
        if direction and self.last and direction != self.last:
            self.reversed = True

        # change the kind of edge at an end stop that the vote points out of
        if (self.code == TOP and direction > 0) or (self.code == 0 and direction < 0):
            self.kind = other(self.kind)
            self.clear()
            return None
        if direction:
            self.step(direction)
            self.last = direction
            self.skip = self.reversed
        return judged_at if self.reversed else None

    def lock(self, start, kind, swap=False):
        """Run to a lock: the mean of the last 16 judged codes once they dither within one step either way.

        A reversal can come from noise at the start (a start code on the other kind's edge), and the
        code then walks at one step every second word, so the codes of a walk are not a lock.
        """
        self.preset(start)
        self.kind = kind
        self.swap = swap
        self.clear()
        lock = Lock(start=start, kind=kind, swap=swap)
        begin = self.words
        trail, window = [], []
        while len(window) < LOCK_VOTES or max(window) - min(window) > LOCK_SPREAD:
            if self.words - begin >= LOCK_WORDS:
                lock.timed_out = True
                window = []
                break
            kind_before = self.kind
            judged = self.word()
            trail.append(self.code)
            self.history.append((self.words, self.code, self.kind))
            if self.kind != kind_before:
                window = []
            if judged is not None:
                window = (window + [judged])[-LOCK_VOTES:]
        lock.words = self.words - begin
        lock.final_kind = self.kind
        lock.codes = window
        if window:
            lock.mean = round(2 * sum(window) / len(window)) / 2
            lock.spread = max(window) - min(window)

            # find the word from which the code stays within one step
            outside = [n for n, code in enumerate(trail) if abs(code - lock.mean) > 1]
            lock.settled_word = (outside[-1] + 1 if outside else 0) + 1
        return lock


@dataclass
class Training:
    locks: list
    sampling_code: int = None
    kept: tuple = None
    pair: tuple = None
    split: float = 0.0
    words: int = 0
    settle_ui: int = 0
    error: str = ""
    history: list = field(default_factory=list)


def predict(first, second):
    """Centre and edges of the final locks, moved by whole lock spacings clear of both ends."""
    spacing = abs(second.mean - first.mean)
    if spacing < 2:
        return None
    middle = (first.mean + second.mean) / 2
    # keep a few codes more than the margin, for the final locks to settle away from the prediction
    lowest = END_MARGIN + PREDICTION_SPARE + spacing / 2
    centre = middle + spacing * np.ceil((lowest - middle) / spacing)
    if centre + spacing / 2 > TOP - END_MARGIN - PREDICTION_SPARE:
        return None
    edges = []
    for position in (centre - spacing / 2, centre + spacing / 2):
        index = int(round((position - first.mean) / spacing))
        edges.append((position, first.final_kind if index % 2 == 0 else second.final_kind))
    return centre, edges


def preset(position):
    """Start code of a lock from a position in half codes, rounded half up as the sequencer does."""
    return int(min(TOP, max(0, np.floor(position + 0.5))))


def centre_code(pair, swapped, split=None):
    """Sampling code from the final pair and the same two edges locked with swapped ties.

    Each tie rule puts a lock on one slicer's crossing, so the mean of the four locks lies between
    both slicers' crossings on both edges. The split (swapped pair less final pair, in codes) is
    kept for a retrain, which moves only the final pair.
    """
    if split is None:
        split = sum(lock.mean for lock in swapped) - sum(lock.mean for lock in pair)
    return sampling_code((pair[0].mean, pair[1].mean), split), split


def sampling_code(kept, split):
    """Mean of the kept edges and their swapped locks, rounded half up as the sequencer does."""
    total = 2 * (kept[0] + kept[1]) + split
    return int(min(TOP, max(0, np.floor(total / 4 + 0.5))))


def train(sampler, start, kind=RISING):
    """Full deskew from a start code: two locks, the prediction, two final locks, both again with ties swapped."""
    loop = Loop(sampler, start, kind)
    first = loop.lock(start, kind)
    if first.mean is None:
        return Training([first], words=loop.words, error="first lock timed out")

    # start the second lock a few codes inward, on the other kind of edge
    toward = SECOND_LOCK_OFFSET if first.mean < TOP / 2 else -SECOND_LOCK_OFFSET
    second_start = int(min(TOP, max(0, round(first.mean) + toward)))
    second = loop.lock(second_start, other(first.final_kind))
    if second.mean is None:
        return Training([first, second], words=loop.words, error="second lock timed out")

    guess = predict(first, second)
    if guess is None:
        return Training([first, second], words=loop.words, error="no bit centre with both edges clear of the ends")
    _, edges = guess

    # lock again on the two edges around the predicted centre
    locks = [first, second]
    pair = []
    for position, edge_kind in edges:
        pair.append(loop.lock(int(min(TOP, max(0, round(position)))), edge_kind))
        locks.append(pair[-1])

    # move one UI further in while a final edge lies too near an end, keeping the inner lock
    for _ in range(FINAL_MOVES):
        if any(lock.mean is None for lock in pair):
            return Training(locks, words=loop.words, error="a final lock timed out")
        low, high = pair
        spacing = high.mean - low.mean
        if low.mean >= END_MARGIN and high.mean <= TOP - END_MARGIN:
            break
        if low.mean < END_MARGIN:
            pair = [high, loop.lock(int(min(TOP, round(high.mean + spacing))), low.final_kind)]
            locks.append(pair[1])
        else:
            pair = [loop.lock(int(max(0, round(low.mean - spacing))), high.final_kind), low]
            locks.append(pair[0])
    else:
        return Training(locks, words=loop.words, error="no final edges clear of the ends")
    if any(lock.mean is None for lock in pair):
        return Training(locks, words=loop.words, error="a final lock timed out")

    # lock both final edges again with ties to the other slicer
    swapped = [loop.lock(preset(lock.mean), lock.final_kind, swap=True) for lock in pair]
    locks += swapped
    if any(lock.mean is None for lock in swapped):
        return Training(locks, words=loop.words, error="a swapped lock timed out")

    training = Training(locks, words=loop.words, history=loop.history)
    training.kept = (pair[0].mean, pair[1].mean)
    training.pair = tuple(pair)
    training.sampling_code, training.split = centre_code(pair, swapped)
    training.settle_ui = (WORD_BITS * (sum(lock.words for lock in locks[:-1]) + locks[-1].settled_word)
                          + SUM_DELAY_UI * (len(locks) - 1))
    ends = [lock.mean for lock in locks]
    if min(ends) <= 0 or max(ends) >= TOP:
        training.error = "a lock ended at an end of the line"
    return training


@dataclass
class Retrain:
    start: int
    kind: str
    result: float = None
    votes: list = field(default_factory=list)
    agreed: bool = False
    end: bool = False


def retrain_result(votes):
    """Kept edge from the judged votes, each (vote, code), and whether every vote agreed.

    The edge lies between the two judged codes around the last change of vote (a tie counts as a
    vote of its own). Where every vote agreed it lies beyond the last judged code, taken as half a
    step onward.
    """
    changes = [n for n in range(1, len(votes)) if votes[n][0] != votes[n - 1][0]]
    if changes:
        before, after = votes[changes[-1] - 1], votes[changes[-1]]
        return (before[1] + after[1]) / 2, False
    direction, code = votes[-1]
    return code + direction / 2, True


def move_kept(kept, edge, result):
    """Kept edges after a retrain of one of them, which moves only its own edge."""
    return tuple(result if index == edge else code for index, code in enumerate(kept))


def retrain(sampler, kept, kind, preamble_ui=64, cycle=0):
    """One retrain burst of preamble_ui UI of 1010 from a kept edge, on 8-bit strobe/4 words.

    The loop judges a word only on decisions taken at its own code: after a step it skips the
    words that the step has not reached and drops the first pairs of the one it reaches.
    """
    loop = Loop(sampler, preset(kept), kind, cycle)
    run = Retrain(start=loop.code, kind=kind)
    words = preamble_ui // CAPTURE_BITS
    skip, drop = 0, 0
    for word in range(words):
        even, odd, _ = loop.capture()

        # skip the first word and the words captured at a code the loop has left
        if word < RETRAIN_FIRST_WORD:
            continue
        if skip:
            skip -= 1
            continue

        # vote on the pairs taken at the present code
        direction = vote((even[drop:], odd[drop:]), kind)
        run.votes.append((direction, loop.code))
        drop = 0

        # step, except on the last word, which is judged after the burst
        if word == words - 1 or not direction:
            continue
        if not 0 < loop.code + direction < TOP:
            run.end = True
            break
        loop.step(direction)
        skip, drop = STEP_WORDS - 1, STEP_PAIRS
    if run.votes and not run.end:
        run.result, run.agreed = retrain_result(run.votes)
        run.agreed = run.agreed and run.votes[-1][0] != 0
    return run
