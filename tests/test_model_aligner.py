"""Aligner mirror"""

import copy

import numpy as np
import pytest

from mulstro.model import aligner
from mulstro.model.aligner import FALLING, RISING


class EdgeSampler:
    """1010 through a line whose even strobe meets a rising data edge at code `rising`, an edge every `spacing` codes.

    With width > 0 the decision near an edge is random, with a logistic spread of that many codes.
    """

    def __init__(self, rising, spacing, width=0.0, seed=3):
        self.rising, self.spacing, self.width = rising, spacing, width
        self.random = np.random.default_rng(seed)

    def level(self, code):
        position = (code - self.rising + 0.5) % (2 * self.spacing)
        distance = min(position, abs(position - self.spacing), 2 * self.spacing - position)
        if self.width == 0:
            return 1.0 if position < self.spacing else 0.0
        sign = 1 if position < self.spacing else -1
        return 1 / (1 + np.exp(-sign * distance / self.width))

    def capture(self, codes, cycle):
        p = np.array([self.level(code) for code in codes])
        even = (self.random.random(4) < p).astype(int)
        return [even, 1 - even]

    def reseeded(self, seed):
        twin = copy.copy(self)
        twin.random = np.random.default_rng(seed)
        return twin


class ApartSampler(EdgeSampler):
    """EdgeSampler whose odd slicer crosses rising_apart codes later on rising edges, falling_apart on falling."""

    def __init__(self, rising, spacing, rising_apart, falling_apart, width=0.0, seed=3):
        super().__init__(rising, spacing, width, seed)
        self.apart = (rising_apart, falling_apart)

    def odd_level(self, code):
        position = (code - self.rising + 0.5) % (2 * self.spacing)
        if position < self.spacing:
            return 1.0 if position >= self.apart[0] else 0.0
        return 0.0 if position >= self.spacing + self.apart[1] else 1.0

    def capture(self, codes, cycle):
        even = (self.random.random(4) < np.array([self.level(code) for code in codes])).astype(int)
        odd = (self.random.random(4) >= np.array([self.odd_level(code) for code in codes])).astype(int)
        return [even, odd]


def test_vote_counts_early_and_late_by_edge_kind():
    zeros, ones = np.zeros(8, int), np.ones(8, int)
    assert aligner.vote((zeros, ones), RISING) == 1
    assert aligner.vote((ones, zeros), RISING) == -1
    assert aligner.vote((zeros, ones), FALLING) == -1
    assert aligner.vote((ones, zeros), FALLING) == 1


def test_tied_vote_follows_the_even_slicer_on_rising_and_the_odd_on_falling():
    # even: six of eight early on a rising edge; odd: two of eight early, a tie of eight
    even = np.array([0, 0, 0, 0, 0, 0, 1, 1])
    odd = np.array([1, 1, 0, 0, 0, 0, 0, 0])
    assert aligner.early_count((even, odd), RISING) == (6, 2)
    assert aligner.vote((even, odd), RISING) == 1

    # the same samples on a falling edge: even two early, odd six early, the odd slicer decides
    assert aligner.early_count((even, odd), FALLING) == (2, 6)
    assert aligner.vote((even, odd), FALLING) == 1
    swapped = (np.array([1, 1, 1, 1, 1, 1, 0, 0]), np.array([0, 0, 1, 1, 1, 1, 1, 1]))
    assert aligner.vote(swapped, FALLING) == -1

    # swapped ties go to the other slicer
    assert aligner.vote((even, odd), RISING, swap=True) == -1
    assert aligner.vote(swapped, FALLING, swap=True) == 1

    # both slicers tied as well: the code holds
    even = np.array([0, 0, 0, 0, 1, 1, 1, 1])
    assert aligner.vote((even, 1 - even), RISING) == 0


@pytest.mark.parametrize("start", [60, 100, 140, 150])
def test_lock_within_one_step_of_a_known_edge_from_both_sides(start):
    sampler = EdgeSampler(rising=120, spacing=90, width=0.7)
    loop = aligner.Loop(sampler, start, RISING)
    lock = loop.lock(start, RISING)
    print("start", start, "lock", lock.mean, "spread", lock.spread, "words", lock.words)
    assert lock.final_kind == RISING
    assert abs(lock.mean - 119.5) <= 1
    assert lock.spread <= 2


def test_steps_every_word_until_the_first_reversal():
    sampler = EdgeSampler(rising=120, spacing=90)
    loop = aligner.Loop(sampler, 100, RISING)
    codes = []
    for _ in range(20):
        loop.word()
        codes.append(loop.code)
    print("codes", codes)
    assert codes[:19] == list(range(101, 120))

    # after the reversal the code moves on every second word at most
    later = []
    for _ in range(40):
        loop.word()
        later.append(loop.code)
    moves = [n for n in range(1, len(later)) if later[n] != later[n - 1]]
    assert all(b - a >= 2 for a, b in zip(moves, moves[1:]))
    assert max(later) - min(later) <= 2


def test_end_stop_changes_the_kind_of_edge():
    # rising edges at 300 (past the top) and 100, falling edges at 200 and 0
    sampler = EdgeSampler(rising=300, spacing=100)
    loop = aligner.Loop(sampler, 240, RISING)
    lock = loop.lock(240, RISING)
    print("lock", lock.mean, lock.final_kind, lock.words)
    assert lock.final_kind == FALLING
    assert abs(lock.mean - 199.5) <= 1
    assert aligner.TOP - lock.mean <= 100


def test_end_stop_at_code_zero():
    sampler = EdgeSampler(rising=-40, spacing=100)
    loop = aligner.Loop(sampler, 20, RISING)
    lock = loop.lock(20, RISING)
    print("lock", lock.mean, lock.final_kind)
    assert lock.final_kind == FALLING
    assert abs(lock.mean - 59.5) <= 1


@pytest.mark.parametrize("start", [0, 37, 128, 200, 255])
def test_training_centres_between_the_final_edges(start):
    sampler = EdgeSampler(rising=80, spacing=100, width=0.7)
    training = aligner.train(sampler, start)
    print("start", start, "locks", [(lock.start, lock.mean, lock.final_kind) for lock in training.locks],
          "sampling", training.sampling_code, "settle", training.settle_ui, training.error)
    assert not training.error
    low, high = training.kept
    assert low >= aligner.END_MARGIN and high <= aligner.TOP - aligner.END_MARGIN
    assert abs(training.sampling_code - 129.5) <= 1
    assert abs(high - low - 100) <= 1.5


@pytest.mark.parametrize("start", [0, 90, 200])
def test_training_centres_between_both_slicers_crossings(start):
    # the odd slicer crosses 8 codes after the even one on falling edges only
    sampler = ApartSampler(rising=80, spacing=100, rising_apart=0, falling_apart=8)
    training = aligner.train(sampler, start)
    assert not training.error

    # the kept falling edge is the odd slicer's crossing, and both slicers' crossings lie 4 codes before it
    centre = np.mean([lock.mean - 4 if lock.final_kind == FALLING else lock.mean for lock in training.pair])
    print("start", start, "kept", training.kept, "split", training.split, "sampling", training.sampling_code,
          "centre", centre)
    assert abs(training.split + 8) <= 1
    assert abs(training.sampling_code - centre) <= 1


def test_prediction_moves_by_whole_spacings_clear_of_both_ends():
    first = aligner.Lock(start=0, kind=RISING, mean=10.0, final_kind=RISING)
    second = aligner.Lock(start=14, kind=FALLING, mean=60.0, final_kind=FALLING)
    centre, edges = aligner.predict(first, second)
    assert centre == 85.0
    assert edges == [(60.0, FALLING), (110.0, RISING)]
    # an edge inside the prediction's spare codes but outside the margin still moves one spacing
    near = aligner.Lock(start=14, kind=FALLING, mean=40.0, final_kind=FALLING)
    assert aligner.END_MARGIN <= 10 < aligner.END_MARGIN + aligner.PREDICTION_SPARE
    assert aligner.predict(first, near) == (55.0, [(40.0, FALLING), (70.0, RISING)])
    crowded = aligner.Lock(start=0, kind=FALLING, mean=250.0, final_kind=FALLING)
    assert aligner.predict(aligner.Lock(0, RISING, mean=10.0, final_kind=RISING), crowded) is None


@pytest.mark.parametrize("drift", [-3, -2, -1, 0, 1, 2, 3])
def test_retrain_corrects_a_three_step_drift_in_64_ui(drift):
    kept = aligner.END_MARGIN
    sampler = EdgeSampler(rising=kept + drift, spacing=80)
    run = aligner.retrain(sampler, kept, RISING)
    error = abs(run.result - (kept + drift - 0.5))
    print("drift", drift, "votes", run.votes, "result", run.result, "error", error)
    assert error <= 0.5
    assert len(run.votes) == 4 if drift else len(run.votes) >= 4

    # the edge lies half a code below a whole code, so only the drift down votes the same way four times
    assert run.agreed == (drift == -3) and not run.end


def test_retrain_beyond_three_steps_flags_every_vote_agreeing():
    kept = aligner.TOP - aligner.END_MARGIN
    for drift, result in ((5, kept + 3.5), (-5, kept - 3.5)):
        run = aligner.retrain(EdgeSampler(rising=kept + drift, spacing=80), kept, RISING)
        print("drift", drift, "votes", run.votes, "result", run.result)
        assert run.agreed
        assert run.result == result
        assert [code for _, code in run.votes] == [kept + n * np.sign(drift) for n in range(4)]


def test_retrain_reaching_an_end_is_discarded():
    run = aligner.retrain(EdgeSampler(rising=-5, spacing=80), 2, RISING)
    print("votes", run.votes)
    assert run.end and run.result is None


def test_step_reaches_the_slicers_after_the_first_pair_of_the_second_word():
    loop = aligner.Loop(EdgeSampler(rising=100, spacing=80), 50, RISING)
    first = loop.capture()[2]
    loop.step(1)
    after = [loop.capture()[2] for _ in range(3)]
    print("codes", first, after)
    assert first == [50] * 4
    assert after == [[50] * 4, [50, 51, 51, 51], [51] * 4]


class ScriptedSampler:
    """Decisions on a rising edge from a table of early even and odd bits by code and cycle in the word."""

    def __init__(self, early):
        self.early = early
        self.codes = []

    def capture(self, codes, cycle):
        self.codes.append(list(codes))
        even, odd = [], []
        for place, code in enumerate(codes):
            early_even, early_odd = self.early(code, place)
            even.append(0 if early_even else 1)
            odd.append(1 if early_odd else 0)
        return [even, odd]


def test_retrain_skips_the_word_after_a_step_and_drops_the_first_pair_of_the_next():
    # all early at code 40, all late at 42; at 41 the even slicer is early in cycles 1 and 2 only,
    # so 2 of the 6 decisions at 41 are early (down), but 4 of 8 with the pair taken at 40 (a tie
    # that the even slicer's 3 of 4 turns up)
    def early(code, place):
        if code <= 40:
            return True, True
        if code == 41:
            return place in (1, 2), False
        return False, False

    sampler = ScriptedSampler(early)
    run = aligner.retrain(sampler, 40, RISING)
    print("codes", sampler.codes, "votes", run.votes, "result", run.result)
    assert len(sampler.codes) == 8
    assert sampler.codes[3] == [40, 41, 41, 41]
    assert run.votes[:2] == [(1, 40), (-1, 41)]
    assert run.result == 40.5


def test_retrain_result_takes_the_last_change_of_vote():
    assert aligner.retrain_result([(1, 10), (1, 11), (-1, 12), (1, 11)]) == (11.5, False)
    assert aligner.retrain_result([(-1, 10), (1, 9), (-1, 10), (-1, 9)]) == (9.5, False)
    assert aligner.retrain_result([(1, 10), (0, 11), (0, 11), (-1, 11)]) == (11.0, False)
    assert aligner.retrain_result([(-1, 20), (-1, 19), (-1, 18), (-1, 17)]) == (16.5, True)
    assert aligner.retrain_result([(1, 20), (1, 21), (1, 22), (1, 23)]) == (23.5, True)


def test_retrain_moves_only_its_own_kept_edge():
    assert aligner.move_kept((20.5, 110.0), 0, 22.0) == (22.0, 110.0)
    assert aligner.move_kept((20.5, 110.0), 1, 104.5) == (20.5, 104.5)
    # the sampling code follows half of one edge's move, and the split a quarter
    assert aligner.sampling_code((20.5, 110.0), 0) == 65
    assert aligner.sampling_code((22.0, 110.0), 0) == 66
    assert aligner.sampling_code((20.5, 104.5), -3) == 62


def test_garbled_lock_start_fails():
    with pytest.raises((IndexError, ValueError, TypeError)):
        aligner.Loop(EdgeSampler(80, 100), "low", RISING).word()


def test_training_on_the_model_finds_the_known_bit_centre():
    from test_model import checked
    from mulstro.model import figures
    from mulstro.model.receiver import Receiver

    # strobe 3 ps + code * 10 ps after the DQS edge, data edges every 500 ps: edges at codes 49.7, 99.7, ...
    receiver = Receiver(checked(pad_to_strobe_s=3e-12), noise_v=0.5e-3, jitter_s=0.0, neighbours=False)
    sampler = aligner.TrainingSampler(receiver, vref_codes=(31, 31), seed=5)
    assert figures.true_edge(sampler, RISING, 100) == pytest.approx(99.7, abs=0.1)
    assert figures.true_edge(sampler, FALLING, 150) == pytest.approx(149.7, abs=0.1)
    for start in (0, 90, 255):
        training = aligner.train(sampler, start)
        print("start", start, "kept", training.kept, "sampling", training.sampling_code, "settle", training.settle_ui)
        assert not training.error
        assert abs(training.sampling_code - 74.7) <= 1


class ListedEdgeSampler(EdgeSampler):
    """Edges at listed codes, alternating kind from a falling first edge, so the spacing can change along the line."""

    def __init__(self, edges):
        super().__init__(0, 1)
        self.edges = sorted(edges)

    def level(self, code):
        passed = sum(1 for edge in self.edges if code >= edge)
        return 1.0 if passed % 2 == 0 else 0.0


def test_final_edge_too_near_the_end_moves_one_ui_in():
    # spacing 38 codes where the first locks settle, 41 near the bottom: the prediction lands low
    sampler = ListedEdgeSampler([6, 47, 88, 129, 170, 208, 246])
    training = aligner.train(sampler, 202)
    print("locks", [(lock.start, lock.mean, lock.final_kind) for lock in training.locks], "kept", training.kept,
          "sampling", training.sampling_code, training.error)
    assert not training.error
    assert training.kept[0] >= aligner.END_MARGIN
    assert abs(training.kept[0] - 46.5) <= 1 and abs(training.kept[1] - 87.5) <= 1
    assert abs(training.sampling_code - 67) <= 1


def test_batch_sampler_decides_exactly_as_the_training_sampler():
    from mulstro.model import parameters
    from mulstro.model.batch import BatchSampler
    from mulstro.model.receiver import Receiver

    # train from a few starts on both samplers and compare every code
    receiver = Receiver(parameters.load("tt"), seed=1)
    plain = aligner.TrainingSampler(receiver, first_bit_time=0.3e-9, vref_codes=(30, 34), seed=3)
    batch = BatchSampler(receiver, first_bit_time=0.3e-9, vref_codes=(30, 34), seed=3)
    for start in (0, 97, 255):
        expected, found = aligner.train(plain, start), aligner.train(batch, start)
        assert found.history == expected.history
        assert (found.sampling_code, found.settle_ui) == (expected.sampling_code, expected.settle_ui)
    for kind in (RISING, FALLING):
        for slicer in (0, 1):
            for near in (0, 128.3, 255):
                assert batch.edge_code(slicer, kind, near) == plain.edge_code(slicer, kind, near)

    # a reseeded twin draws as a new sampler of that seed
    twin = batch.reseeded(7)
    fresh = aligner.TrainingSampler(receiver, first_bit_time=0.3e-9, vref_codes=(30, 34), seed=7)
    assert aligner.retrain(twin, 100, RISING) == aligner.retrain(fresh, 100, RISING)
    codes = [5, 5, 6, 6]
    assert [list(side) for side in twin.capture(codes, 3)] == [list(side) for side in fresh.capture(codes, 3)]
