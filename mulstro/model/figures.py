"""Model bench figures"""

import numpy as np

from mulstro import measure
from mulstro.model import aligner, eye
from mulstro.model.aligner import FALLING, RISING
from mulstro.model.batch import BatchSampler
from mulstro.model.receiver import Receiver

MIDDLE_VREF = 32
DRIFTS = (-3, -2, -1, 0, 1, 2, 3)
DRIFT_SEEDS = (11, 12, 13, 14)
DRIFT_WINDOW = 12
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


def drift(receiver, vref_codes, positions=(aligner.END_MARGIN, aligner.TOP - aligner.END_MARGIN)):
    """Worst error in steps after one 64-UI retrain burst from kept edges at the allowed extremes.

    The data is moved so that an edge of each kind sits exactly at the kept code, then by the
    drift in steps of the line at that code. The error is the distance from the code the burst
    leaves to the moved edge (true_edge). The distance to the mean of a full lock on the moved
    edge, with the same noise, is kept beside it.
    """
    delay = receiver.parameters["delay_s"]
    cases = []
    reference = BatchSampler(receiver, vref_codes=vref_codes, seed=DRIFT_SEEDS[0])
    for position in positions:
        for kind in (RISING, FALLING):
            here = true_edge(reference, kind, position)
            base = np.interp(position, np.arange(256), delay) - np.interp(here, np.arange(256), delay)
            # take a step as the mean over one coarse step of codes, because a single step at
            # 239 or 247 crosses a coarse-to-fine boundary and can be three times the mean
            low, high = max(0, position - 4), min(255, position + 4)
            step = (delay[high] - delay[low]) / (high - low)
            for steps in DRIFTS:
                shift = base + steps * step
                window = range(max(0, position - DRIFT_WINDOW), min(256, position + DRIFT_WINDOW + 1))
                tables = BatchSampler(receiver, first_bit_time=shift, vref_codes=vref_codes, seed=DRIFT_SEEDS[0],
                                      codes=window)
                for seed in DRIFT_SEEDS:
                    sampler = tables.reseeded(seed)
                    truth = true_edge(sampler, kind, position + steps)
                    lock = aligner.Loop(sampler, position, kind).lock(int(round(truth)), kind)
                    for lands, rule in ((False, False), (True, False), (False, True)):
                        final = aligner.retrain(sampler, position, kind, last_vote_lands=lands,
                                                second_capture_rule=rule)
                        cases.append({"position": position, "kind": kind, "drift": steps, "seed": seed,
                                      "lands": lands, "rule": rule, "final": final, "lock": lock.mean,
                                      "edge": truth, "error": abs(final - truth),
                                      "lock_error": abs(final - lock.mean)})
    worst = max(case["error"] for case in contract(cases))
    return worst, cases


def contract(cases):
    """Drift cases under the contract's rules: last vote not landing, no second-capture rule."""
    return [case for case in cases if not case["lands"] and not case["rule"]]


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
    vref_codes, sampling_code, finals, _ = final_training(receiver, statistical, typical)
    kept = (finals[0].mean, finals[1].mean)
    log(f"references: codes {vref_codes}, sampling code {sampling_code}, kept edges {kept}")

    # retrain after drift, then margin and latency
    worst_drift, cases = drift(receiver, vref_codes)
    landing = max(case["error"] for case in cases if case["lands"])
    proposed = max(case["error"] for case in cases if case["rule"])
    over = [case for case in contract(cases) if case["error"] > 1]
    lock_worst = max(case["lock_error"] for case in contract(cases))
    log(f"drift: {len(contract(cases))} retrain bursts, {len(over)} end more than one step from the edge"
        + "".join(f"; {case['kind']} edge at {case['position']}, drift {case['drift']:+d}, seed {case['seed']}: "
                  f"code {case['final']}, edge {case['edge']:.2f}, {case['error']:.2f} steps" for case in over[:4]))
    best, both = timing_margin(receiver, statistical, sampling_code, vref_codes)
    latency, parts = read_latency(receiver, sampling_code, logic_latency_s)
    eye_now = model_eye(parameters)
    errors = [centre_error(found["sampler"], run) for found in every for run in found["runs"].values()
              if not run.error]
    return {
        "read_latency_ns": latency * 1e9,
        "aligner_settle_ui": max(found["settle_ui"] for found in every),
        "aligner_failed_starts": sum(len(found["failed"]) for found in every),
        # round to 0.01 step, the resolution to which the edge is placed
        "aligner_drift_steps": round(worst_drift, 2),
        "aligner_drift_steps_last_vote_landing": round(landing, 2),
        "aligner_drift_lock_steps": lock_worst,
        "aligner_drift_steps_second_capture_rule": round(proposed, 2),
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
