"""Model bench figures"""

import copy

import numpy as np

from mulstro import measure
from mulstro.model import aligner, eye
from mulstro.model.aligner import FALLING, RISING
from mulstro.model.batch import BatchSampler
from mulstro.model.receiver import Receiver

MIDDLE_VREF = 32
DRIFTS = (-3, -2, -1, 0, 1, 2, 3)
DRIFT_SEEDS = tuple(range(11, 27))
LOCK_SEEDS = tuple(range(31, 47))
DRIFT_WINDOW = 12
PLACE_PASSES = 10
PLACE_TOLERANCE = 1 / 32
SPACING_CHANGE = 0.06
SPACING_BURSTS = 10
SKEWS_UI = (0.5, 1.0, 1.5, 2.0)

# logic cycles after the deser4 word, worst phase each (architecture, Budgets)
CAPTURE_S = 4e-9
GEARBOX_S = 4e-9
WORD_S = 8e-9
REGISTER_S = 8e-9
WORD_UI = 16


def deskew_all(receiver, vref_codes=(MIDDLE_VREF, MIDDLE_VREF), starts=range(256), seed=1, skew_s=0.0):
    """Full deskew from every start code; worst settling, spread after lock and the final codes."""
    sampler = BatchSampler(receiver, first_bit_time=skew_s, vref_codes=vref_codes, seed=seed)
    runs = {start: aligner.train(sampler, start) for start in starts}
    failed = {start: run.error for start, run in runs.items() if run.error}
    good = [run for run in runs.values() if not run.error]
    worst = max(runs, key=lambda start: runs[start].settle_ui if not runs[start].error else np.inf)
    # count a failed start as one lock's time-out, since it never settles
    settle = [run.settle_ui if not run.error else max(WORD_UI * run.words, WORD_UI * aligner.LOCK_WORDS)
              for run in runs.values()]
    return {
        "sampler": sampler, "runs": runs, "failed": failed, "settle_ui": max(settle),
        "worst_start": worst,
        "spread_steps": max((lock.spread for run in good for lock in run.locks), default=0),
        "sampling_codes": sorted({run.sampling_code for run in good}),
    }


def centre_error(sampler, run):
    """Distance in steps from the trained sampling code to the middle of the two final edges' true codes."""
    truths = [true_edge(sampler, lock.final_kind, lock.mean) for lock in run.pair]
    return abs(run.sampling_code - np.mean(truths))


def train_references(receiver, statistical, sampling_code):
    """Each slicer's tap nearest the middle of its noiseless eye at its own sampling phase, less its offset."""
    lowest_one, highest_zero = statistical.inner_levels()
    codes = []
    for slicer, when in enumerate(receiver.sampling_times(sampling_code)):
        phase = (when - receiver.data_start(0.0)) % receiver.response.ui
        index = int(np.argmin(np.abs(statistical.phases - phase)))
        middle = (lowest_one[index] + highest_zero[index]) / 2 - receiver.offsets[slicer]
        codes.append(int(np.argmin(np.abs(receiver.parameters["vref_v"] - middle))))
    return tuple(codes)


def true_edge(sampler, kind, near):
    """Code of an edge of the given kind: the mean of the codes where each slicer's noiseless decision changes."""
    found = [sampler.edge_code(slicer, kind, near) for slicer in (0, 1)]
    if None in found:
        raise ValueError(f"no {kind} edge near code {near}")
    return float(np.mean(found))


def settled_lock(tables, kind, near, swap=False, seeds=LOCK_SEEDS):
    """Where a full 16-vote lock settles: the mean over noise seeds of locks started at a code."""
    means = []
    for seed in seeds:
        lock = aligner.Loop(tables.reseeded(seed), near, kind).lock(near, kind, swap)
        if lock.mean is None or lock.final_kind != kind:
            raise ValueError(f"no {kind} lock from code {near}")
        means.append(lock.mean)
    return float(np.mean(means))


def mean_step(delay, position):
    """Step of the line at a code, as the mean over one coarse step of codes.

    A single step at 239 or 247 crosses a coarse-to-fine boundary and can be three times the mean.
    """
    low, high = max(0, position - 4), min(aligner.TOP, position + 4)
    return (delay[high] - delay[low]) / (high - low)


def place(receiver, vref_codes, kind, position):
    """Data delay at which a full lock on an edge of the given kind settles at a code, by bisection.

    A noiseless lock dithers between two codes, so its mean moves in half codes as the data moves.
    The data is placed where the mean over the lock seeds meets the code.
    """
    if not 0 <= position <= aligner.TOP:
        raise ValueError(f"no code {position} on the line")
    delay = receiver.parameters["delay_s"]
    window = range(max(0, position - DRIFT_WINDOW), min(aligner.CODES, position + DRIFT_WINDOW + 1))
    step = mean_step(delay, position)

    # start where the slicer that decides ties crosses at the code
    slicer = 0 if kind == RISING else 1
    whole = BatchSampler(receiver, vref_codes=vref_codes, seed=LOCK_SEEDS[0])
    here = whole.edge_code(slicer, kind, position)
    if here is None:
        raise ValueError(f"no {kind} crossing of slicer {slicer} on the line")
    codes = np.arange(aligner.CODES)
    middle = np.interp(position, codes, delay) - np.interp(here, codes, delay)

    # halve a bracket of two steps each way
    def settled_at(shift):
        tables = BatchSampler(receiver, first_bit_time=shift, vref_codes=vref_codes, seed=LOCK_SEEDS[0],
                              codes=window)
        return settled_lock(tables, kind, position)

    low, high = middle - 2 * step, middle + 2 * step
    if not settled_at(low) < position < settled_at(high):
        raise ValueError(f"no data delay within two steps puts a {kind} lock at code {position}")
    for _ in range(PLACE_PASSES):
        middle = (low + high) / 2
        settled = settled_at(middle)
        if abs(settled - position) <= PLACE_TOLERANCE:
            break
        low, high = (middle, high) if settled < position else (low, middle)
    return middle, step, settled


def drift(receiver, vref_codes, positions=(aligner.END_MARGIN, aligner.TOP - aligner.END_MARGIN)):
    """Worst error in steps after one 64-UI retrain burst from kept edges at the allowed extremes.

    The data is placed so that a full lock on an edge of each kind settles at the kept code, then
    moved by the drift in steps of the line at that code. The error is the distance from the code
    that the burst leaves to where a full lock settles on the moved data.
    """
    cases, placed = [], []
    for position in positions:
        for kind in (RISING, FALLING):
            shift, step, settled = place(receiver, vref_codes, kind, position)
            placed.append({"position": position, "kind": kind, "settled": settled, "step_s": step})
            window = range(max(0, position - DRIFT_WINDOW), min(aligner.CODES, position + DRIFT_WINDOW + 1))
            for steps in DRIFTS:
                tables = BatchSampler(receiver, first_bit_time=shift + steps * step, vref_codes=vref_codes,
                                      seed=DRIFT_SEEDS[0], codes=window)
                edge = settled_lock(tables, kind, position + steps)
                for seed in DRIFT_SEEDS:
                    # start each burst at its own place in the neighbours' PRBS, drawn from its seed,
                    # because the crosstalk outweighs the noise and would repeat every burst's votes
                    sampler = tables.reseeded(seed)
                    phase = int(sampler.random.integers(aligner.PRBS_PERIOD))
                    run = aligner.retrain(sampler, position, kind, cycle=phase)
                    error = abs(run.result - edge) if run.result is not None else np.inf
                    cases.append({"position": position, "kind": kind, "drift": steps, "seed": seed,
                                  "result": run.result, "edge": edge, "error": error, "agreed": run.agreed,
                                  "votes": run.votes})
    return max(case["error"] for case in cases), cases, placed


def spacing_change(receiver, vref_codes, finals, split, change=SPACING_CHANGE, bursts=SPACING_BURSTS,
                   move=aligner.move_kept, seed=DRIFT_SEEDS[0]):
    """Sampling code against the bit centre over retrain bursts while the code size grows by `change`.

    The size of every code grows in equal parts before each burst, and the bursts alternate between
    the two kept edges, lower edge first. The bit centre is the mean of the four locks (both edges,
    ties either way) that a full deskew would settle on at that size.
    """
    kept = tuple(lock.mean for lock in finals)
    kinds = tuple(lock.final_kind for lock in finals)
    delay = np.asarray(receiver.parameters["delay_s"])
    reach = 2 * DRIFT_WINDOW
    codes = sorted({code for edge in kept for code in range(int(edge) - reach, int(edge) + reach + 1)
                    if 0 <= code < aligner.CODES})
    out = []
    for burst in range(1, bursts + 1):
        # grow the line's code size about code 0
        scaled = copy.copy(receiver)
        scaled.parameters = {**receiver.parameters,
                             "delay_s": delay[0] + (delay - delay[0]) * (1 + change * burst / bursts)}
        tables = BatchSampler(scaled, vref_codes=vref_codes, seed=seed, codes=codes)

        # retrain one kept edge and set the sampling code from both
        edge = (burst - 1) % 2
        sampler = tables.reseeded(seed + burst)
        phase = int(sampler.random.integers(aligner.PRBS_PERIOD))
        run = aligner.retrain(sampler, kept[edge], kinds[edge], cycle=phase)
        if run.result is None:
            raise ValueError(f"retrain burst {burst} reached an end of the line")
        kept = move(kept, edge, run.result)
        code = aligner.sampling_code(kept, split)

        # find the bit centre at this size
        locks = [settled_lock(tables, kind, aligner.preset(position), swap, seeds=LOCK_SEEDS[:4])
                 for position, kind in zip(kept, kinds) for swap in (False, True)]
        centre = float(np.mean(locks))
        out.append({"burst": burst, "edge": edge, "result": run.result, "kept": kept, "sampling_code": code,
                    "centre": centre, "error": abs(code - centre)})
    return out


def timing_margin(receiver, statistical, sampling_code, vref_codes):
    """Timing margin at 1e-12 of the worse slicer, and its bathtub."""
    delay = receiver.parameters["delay_s"]
    dither = max(delay[min(sampling_code + 1, 255)] - delay[sampling_code],
                 delay[sampling_code] - delay[max(sampling_code - 1, 0)])
    out = []
    for slicer, when in enumerate(receiver.sampling_times(sampling_code)):
        phase = (when - receiver.data_start(0.0)) % receiver.response.ui
        rate = eye.bathtub(statistical, receiver.threshold(slicer, vref_codes[slicer]), dither,
                           receiver.noise_v, receiver.jitter_s, receiver.supply_jitter_s)
        found = eye.margins(statistical.phases, rate, phase, receiver.response.ui)
        out.append({**found, "slicer": slicer, "phase_s": phase, "rate": rate, "dither_s": dither})
    return min(out, key=lambda item: item["margin_ui"]), out


def read_latency(receiver, sampling_code, logic_s=None):
    """Pad crossing of a word's first bit to the clk125 edge at which dfi_rddata holds the word.

    logic_s is the logic's part, from the last deser4 output change of a word to that clk125 edge,
    as the read path's test bench measures it at its worst phase. Without it the architecture's
    worst-phase cycles stand in.
    """
    parameters = receiver.parameters
    ui = parameters["ui_s"]
    odd_sample = receiver.sampling_times(sampling_code)[1]
    phase = (odd_sample - receiver.data_start(0.0)) % ui
    last_decision = (WORD_UI - 1) * ui + phase
    word = last_decision - parameters["slicer_sampling_s"] + parameters["deser_delay_s"]
    parts = {"pad_to_last_sample_s": last_decision, "deser4_word_s": word - last_decision}
    if logic_s is None:
        parts.update({"capture_s": CAPTURE_S, "gearbox_s": GEARBOX_S, "word_s": WORD_S, "register_s": REGISTER_S})
        return word + CAPTURE_S + GEARBOX_S + WORD_S + REGISTER_S, parts
    parts["logic_s"] = logic_s
    return word + logic_s, parts


def model_eye(parameters, bits=None, threshold=None, neighbours=None, lead=0):
    """The model's PRBS7 read eye at the slicer input over every bit, noise and jitter off, by the lane's eye code.

    neighbours, where given, hold lead more bits than bits: those the neighbours send while DQ
    still idles high before its first bit.
    """
    bits = bits or measure.prbs7(144, seed=0x35)
    if threshold is None:
        threshold = (parameters["high_v"] + parameters["low_v"]) / 2
    ui = parameters["ui_s"]

    # Fold from the first bit on, because the first bit after the idle line is the worst zero of
    # the complemented data, and an eye that skipped it read 29 mV taller at ss.
    t = lead * ui + np.arange(0, len(bits) * ui + 1e-12, 2e-12)
    v = eye.waveform(parameters, [1] * lead + list(bits), t, neighbour_bits=neighbours)
    return measure.eye(t, v, ui, t[0], threshold=threshold, bits=bits)


def final_training(receiver, statistical, training, references=None):
    """References trained at a deskew's sampling code, then the final locks again on those references.

    references, where given, maps (receiver, sampling code) to the two taps in place of the
    model's own reference training.
    """
    if references is None:
        vref_codes = train_references(receiver, statistical, training.sampling_code)
    else:
        vref_codes = tuple(references(receiver, training.sampling_code))
    sampler = BatchSampler(receiver, vref_codes=vref_codes, seed=2)
    loop = aligner.Loop(sampler, 0, RISING)
    finals = [loop.lock(int(round(lock.mean)), lock.final_kind) for lock in training.pair]
    if any(lock.mean is None for lock in finals):
        raise ValueError("a final lock on the trained references timed out")
    swapped = [loop.lock(aligner.preset(lock.mean), lock.final_kind, swap=True) for lock in finals]
    if any(lock.mean is None for lock in swapped):
        raise ValueError("a swapped lock on the trained references timed out")
    sampling_code, split = aligner.centre_code(finals, swapped)
    return vref_codes, sampling_code, finals, split


def train(parameters, start=0, references=None):
    """Codes that the training leaves from one start code with no DQ skew, as the lane uses them."""
    receiver = Receiver(parameters, seed=1)
    sampler = BatchSampler(receiver, vref_codes=(MIDDLE_VREF, MIDDLE_VREF), seed=1)
    training = aligner.train(sampler, start)
    if training.error:
        raise ValueError(f"the deskew from code {start} failed: {training.error}")
    vref_codes, sampling_code, finals, split = final_training(receiver, eye.statistical_eye(parameters), training,
                                                              references)
    return {"delay": sampling_code, "vref_a": vref_codes[0], "vref_b": vref_codes[1],
            "first_sampling_code": training.sampling_code,
            "kept": (finals[0].mean, finals[1].mean), "kinds": (finals[0].final_kind, finals[1].final_kind),
            "split": split, "settle_ui": training.settle_ui,
            "pu": parameters["pu_code"], "pd": parameters["pd_code"]}


def run(parameters, log=print, logic_latency_s=None):
    """Every figure of the model bench at the parameters' corner."""
    receiver = Receiver(parameters, seed=1)

    # deskew at the middle reference code from every start code, then at skews up to 2 UI
    first = deskew_all(receiver)
    log(f"deskew: {len(first['runs'])} start codes, {len(first['failed'])} failed, "
        f"worst settling {first['settle_ui']} UI from code {first['worst_start']}, "
        f"sampling codes {first['sampling_codes']}")
    skewed = []
    for skew in SKEWS_UI:
        found = deskew_all(receiver, skew_s=skew * parameters["ui_s"], seed=3)
        log(f"deskew with DQ {skew:g} UI late: {len(found['failed'])} failed "
            f"({sorted(set(found['failed'].values()))}), worst settling {found['settle_ui']} UI, "
            f"sampling codes {found['sampling_codes']}")
        skewed.append(found)
    every = [first] + skewed

    # train the references, then deskew again from the kept edges
    typical = first["runs"][first["worst_start"]]
    if typical.error:
        typical = next(run for run in first["runs"].values() if not run.error)
    statistical = eye.statistical_eye(parameters)
    vref_codes, sampling_code, finals, split = final_training(receiver, statistical, typical)
    kept = (finals[0].mean, finals[1].mean)
    log(f"references: codes {vref_codes}, sampling code {sampling_code}, kept edges {kept}")

    # retrain after drift, then while the code size changes
    worst_drift, cases, placed = drift(receiver, vref_codes)
    for item in placed:
        log(f"drift: {item['kind']} edge placed at {item['position']}, full lock settles at {item['settled']:.2f}, "
            f"step {item['step_s'] * 1e12:.2f} ps")
    over = [case for case in cases if case["error"] > 1]
    log(f"drift: {len(cases)} retrain bursts, {len(over)} end more than one step from a full lock, "
        f"{sum(case['agreed'] for case in cases)} with every vote agreeing, worst {worst_drift:.2f} steps"
        + "".join(f"; {case['kind']} edge at {case['position']}, drift {case['drift']:+d}, seed {case['seed']}: "
                  f"result {case['result']}, lock {case['edge']:.2f}, votes {case['votes']}" for case in over[:4]))
    spacing_worst = 0.0
    for change in (SPACING_CHANGE, -SPACING_CHANGE):
        tracked = spacing_change(receiver, vref_codes, finals, split, change=change)
        worst = max(item["error"] for item in tracked[1:])
        spacing_worst = max(spacing_worst, worst)
        log(f"code size {change:+.0%} over {SPACING_BURSTS} retrain bursts from kept edges {kept}: "
            f"sampling code from the bit centre " + ", ".join(f"{item['error']:.2f}" for item in tracked)
            + f" steps; worst from the second burst on {worst:.2f}")
    best, both = timing_margin(receiver, statistical, sampling_code, vref_codes)
    latency, parts = read_latency(receiver, sampling_code, logic_latency_s)
    eye_now = model_eye(parameters)
    errors = [centre_error(found["sampler"], run) for found in every for run in found["runs"].values()
              if not run.error]
    return {
        "read_latency_ns": latency * 1e9,
        "aligner_settle_ui": max(found["settle_ui"] for found in every),
        "aligner_failed_starts": sum(len(found["failed"]) for found in every),
        "aligner_drift_steps": round(worst_drift, 2),
        "aligner_drift_bursts_over_one_step": len(over),
        "aligner_spacing_change_steps": round(spacing_worst, 2),
        "aligner_lock_spread_steps": max(found["spread_steps"] for found in every),
        "aligner_centre_error_steps": max(errors) if errors else float("nan"),
        "timing_margin_ui": best["margin_ui"],
        "bathtub_opening_ui": min(item["opening_ui"] for item in both),
        "sampling_code": sampling_code,
        "kept_edge_low": kept[0], "kept_edge_high": kept[1],
        "vref_code_a": vref_codes[0], "vref_code_b": vref_codes[1],
        "pu_code": parameters["pu_code"], "pd_code": parameters["pd_code"],
        "eye_height_mv": eye_now["height_v"] * 1e3, "eye_width_ui": eye_now["width_ui"],
        "jitter_ps_rms": receiver.jitter_s * 1e12, "noise_mv_rms": receiver.noise_v * 1e3,
        "supply_jitter_ps_peak": receiver.supply_jitter_s * 1e12,
    }, {"first": first, "statistical": statistical, "margins": both, "latency_parts": parts,
        "finals": finals}
