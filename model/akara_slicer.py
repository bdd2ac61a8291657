"""Behavioural model of the akara-slicer receiver: trim offset, noise, delay, metastability, BER.

Every voltage is referred to the pins (differential, volts) and every time is in seconds. The
parameters come from model/bench.py, which fits them to transistor runs at one corner.

    python3 model/akara_slicer.py params FIT.json [OUT.svh]   writes the logic bench's parameters
"""

import json
import math
import sys

import numpy as np

CODES = np.arange(-16, 16)
BIT_NAMES = ("t0", "t1", "t2", "t3", "t4")
PARAMS_FILE = "benches/logic/comparator_params.svh"


# offset against trim code

def code_bits(code):
    """Two's complement bits T0..T4 of a trim code in -16..15."""
    code = int(code)
    if not -16 <= code <= 15:
        raise ValueError("trim code %d outside -16..15" % code)
    return [((code & 31) >> bit) & 1 for bit in range(5)]


def trim_offset(code, raw, bit_weights, search=False, half_step=0.5):
    """Threshold at the pins for a code: raw + drop(-1)/2 - drop(code) + search h step_mid.

    bit_weights are the threshold's drops for T0..T4 set alone (T4 negative: it is the sign),
    and drop(code) is the sum of the set bits' weights. raw lies midway between codes 0 and -1,
    as the trim bench defines it, and the search adds half_step mid-scale steps (-1 to 0).
    With equal binary weights w, 2w, .., -16w this is raw - (code + 1/2 - h search) w, the
    DAC's ideal law; measured weights carry its DNL.
    """
    weights = check_weights(bit_weights)
    middle = mid_step(weights)
    return raw - middle / 2 - code_drop(code, weights) + (half_step * middle if search else 0.0)


def check_weights(bit_weights):
    """Five finite bit weights as an array, or ValueError."""
    weights = np.asarray(bit_weights, dtype=float)
    if weights.shape != (5,) or not np.all(np.isfinite(weights)):
        raise ValueError("five finite bit weights are needed")
    return weights


def code_drop(code, bit_weights):
    """Sum of the set bits' weights: the threshold's drop from code 0 (codes may be an array)."""
    codes = np.asarray(code)
    if codes.dtype.kind not in "iu" and not np.all(codes == np.round(codes)):
        raise ValueError("trim codes must be integers")
    codes = codes.astype(int)
    if np.any(codes < -16) or np.any(codes > 15):
        raise ValueError("trim code outside -16..15")
    bits = (np.asarray(codes & 31)[..., None] >> np.arange(5)) & 1
    drop = bits @ np.asarray(bit_weights, dtype=float)
    return float(drop) if np.ndim(drop) == 0 else drop


def mid_step(bit_weights):
    """Mid-scale step, code -1 to 0: minus the sum of all five weights."""
    return float(-np.sum(bit_weights))


def lsb_step(bit_weights):
    """Mean step of the DAC: the span from code -16 to 15 over its 31 steps."""
    weights = np.asarray(bit_weights, dtype=float)
    return float((weights[:4].sum() - weights[4]) / 31.0)


def trim_range(bit_weights):
    """Correction on each side of the raw offset: 15.5 mean steps, half of codes -16 to 15.

    With the law of trim_offset, code -16 lies this far above raw and code 15 as far below.
    """
    return 15.5 * lsb_step(bit_weights)


def dnl(bit_weights):
    """Differential non-linearity of each step c to c+1 (c = -16..14), in mean steps."""
    weights = check_weights(bit_weights)
    return np.diff(code_drop(CODES, weights)) / lsb_step(weights) - 1.0


# input-referred noise

def noise_rms(output_noise, gain):
    """Input-referred rms noise: the latch inputs' integrated .noise over the midband gain."""
    if gain <= 0 or output_noise < 0:
        raise ValueError("noise needs a positive gain and a non-negative output noise")
    return output_noise / gain


# clock-to-output delay

def delay(overdrive, t0, tau, v1):
    """t_cq = t0 + tau ln(1 + V1/Vod): regeneration from Vod, flat at t0 for large inputs."""
    overdrive = np.asarray(overdrive, dtype=float)
    if np.any(overdrive <= 0):
        raise ValueError("the overdrive must be positive")
    return t0 + tau * np.log1p(v1 / overdrive)


def fit_delay(overdrives, delays, edges):
    """Least-squares t0 (one an edge), tau and V1 (shared) of the delay law on the points.

    edges is 0 (rising DEC) or 1 (falling) for each point; V1 is searched on a log grid, and
    t0 and tau are linear for each V1.
    """
    overdrives = np.asarray(overdrives, dtype=float)
    delays = np.asarray(delays, dtype=float)
    edges = np.asarray(edges, dtype=int)
    if overdrives.size < 4 or np.any(overdrives <= 0) or not np.all(np.isfinite(delays)):
        raise ValueError("the delay fit needs four or more finite points at positive overdrives")
    if set(edges.tolist()) != {0, 1}:
        raise ValueError("the delay fit needs points of both edges")
    best = None
    for v1 in np.logspace(-5, 0, 501):
        columns = np.column_stack([edges == 0, edges == 1, np.log1p(v1 / overdrives)])
        solution, _, _, _ = np.linalg.lstsq(columns.astype(float), delays, rcond=None)
        error = float(np.sum((columns @ solution - delays) ** 2))
        if solution[2] > 0 and (best is None or error < best[0]):
            best = (error, solution, v1)
    if best is None:
        raise ValueError("no delay law with a positive tau fits the points")
    _, (t0_rise, t0_fall, tau), v1 = best
    return {"t0_rise": float(t0_rise), "t0_fall": float(t0_fall), "tau": float(tau), "v1": float(v1)}


# metastability

def unresolved_level(time_left, t0, tau, v1):
    """Largest input whose decision is still unresolved when the retiming flop samples."""
    if time_left <= t0:
        return math.inf
    return v1 / math.expm1((time_left - t0) / tau)


def normal_cdf(x):
    """Standard normal distribution function, accurate far into the tails (until underflow)."""
    return 0.5 * math.erfc(-x / math.sqrt(2.0))


def log_tail(x):
    """Natural log of the Gaussian tail Q(x) = P(N(0,1) > x), a real number for every finite x.

    Beyond x = 20, where erfc nears its underflow, the asymptotic series
    Q(x) = phi(x)/x (1 - 1/x^2 + 3/x^4 - 15/x^6 + 105/x^8) is used; its next term is 1e-10.
    """
    x = float(x)
    if not math.isfinite(x):
        raise ValueError("the tail needs a finite argument")
    if x < 20.0:
        return math.log(0.5 * math.erfc(x / math.sqrt(2.0)))
    inverse = 1.0 / (x * x)
    series = 1.0 - inverse * (1.0 - 3.0 * inverse * (1.0 - 5.0 * inverse * (1.0 - 7.0 * inverse)))
    return -0.5 * x * x - math.log(x) - 0.5 * math.log(2.0 * math.pi) + math.log(series)


def log_sum(logs):
    """log(sum(exp(logs))) without underflow."""
    logs = [value for value in logs if value != -math.inf]
    if not logs:
        return -math.inf
    top = max(logs)
    return top + math.log(sum(math.exp(value - top) for value in logs))


def log_metastable_probability(signal, sigma, level):
    """Log of the probability that signal plus Gaussian noise lands within +-level of the threshold.

    P = Q((|s| - L)/sigma) - Q((|s| + L)/sigma); a window much narrower than the noise's scale
    there is its width times the density at its middle.
    """
    if level <= 0:
        return -math.inf
    if math.isinf(level):
        return 0.0
    signal = abs(signal)
    if sigma <= 0:
        return 0.0 if signal < level else -math.inf
    low, high = (signal - level) / sigma, (signal + level) / sigma
    width = 2.0 * level / sigma
    if width * max(1.0, abs(low), abs(high)) < 1e-3:
        middle = signal / sigma
        return math.log(width) - 0.5 * middle * middle - 0.5 * math.log(2.0 * math.pi)
    log_low, log_high = log_tail(low), log_tail(high)
    return log_low + math.log(-math.expm1(log_high - log_low))


def metastable_probability(signal, sigma, level):
    """Probability that signal plus Gaussian noise lands within +-level of the threshold."""
    return math.exp(log_metastable_probability(signal, sigma, level))


# eye at the sampling instant

def prbs7():
    """One period of PRBS7 (x^7 + x^6 + 1) as +-1."""
    state = 0x7F
    bits = []
    for _ in range(127):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(1.0 if new else -1.0)
    return np.array(bits)


def eye_samples(bits, bit_time, bandwidth, phase):
    """Single-pole front end: each bit's level at the sampling phase, in the periodic steady state.

    phase is the sampling instant in unit intervals after the bit's start at the latch inputs
    (0.5 is mid-eye); the result is in units of the amplitude.
    """
    if bandwidth <= 0 or bit_time <= 0 or not 0.0 < phase <= 1.0:
        raise ValueError("bandwidth and bit time must be positive, phase in (0, 1]")
    decay = 2.0 * math.pi * bandwidth
    level = 0.0
    for _ in range(3):
        samples = []
        for bit in bits:
            samples.append(bit + (level - bit) * math.exp(-decay * phase * bit_time))
            level = bit + (level - bit) * math.exp(-decay * bit_time)
    return np.array(samples)


# bit error rate

def log10_bit_error_rate(amplitude, rate, phase, fit, offset=0.0, setup=None):
    """log10 of the BER for PRBS7 at +-amplitude (pins), rate and phase: noise plus metastability.

    A bit is wrong when signal plus noise falls on the wrong side of the threshold (offset),
    and counted wrong when it lands where the comparator has not resolved by the next rising
    clock edge less the retiming flop's setup time (fit["setup"] unless given). Each bit's
    probability is kept as a logarithm, so a BER far below the doubles' range is still a number.
    """
    setup = fit["setup"] if setup is None else setup
    bits = prbs7()
    samples = amplitude * eye_samples(bits, 1.0 / rate, fit["bandwidth"], phase)
    sigma = fit["noise"]
    level = unresolved_level(1.0 / rate - setup, max(fit["t0_rise"], fit["t0_fall"]), fit["tau"], fit["v1"])
    logs = []
    for bit, sample in zip(bits, samples):
        margin = bit * (sample - offset)
        if sigma > 0:
            wrong = log_tail(margin / sigma)
        else:
            wrong = 0.0 if margin <= 0 else -math.inf
        logs.append(min(0.0, log_sum([wrong, log_metastable_probability(sample - offset, sigma, level)])))
    return (log_sum(logs) - math.log(len(bits))) / math.log(10.0)


def bit_error_rate(amplitude, rate, phase, fit, offset=0.0, setup=None):
    """BER for PRBS7 at +-amplitude (pins), rate and phase; 0.0 where it is below the doubles' range."""
    return 10.0 ** log10_bit_error_rate(amplitude, rate, phase, fit, offset, setup)


# the tester's trim search, replayed

def trim_search(raw, bit_weights, half_step, noise, rng, count=16, majority=8):
    """Codes that the trim search finds for parts of raw offsets raw (an array, volts at the pins).

    As logic/trim_search.sv does it: the code runs in offset binary (code + 16) from the MSB
    down, starting at code 0 with the MSB on trial; the samples after a code change that SETTLE
    drops carry no information here and are left out; of the next count decisions, each the
    sign of the zero input less the threshold plus Gaussian noise, majority or more ones mean
    the code is too high and clear the trial bit. The DAC adds half_step mid-scale steps while
    searching.
    """
    raw = np.asarray(raw, dtype=float)
    weights = check_weights(bit_weights)
    if noise < 0 or count < 1 or not 0 < majority <= count:
        raise ValueError("the search needs a non-negative noise and a majority within the count")
    offset_binary = np.full(raw.shape, 16, dtype=int)
    for trial in (16, 8, 4, 2, 1):
        threshold = trim_offset(offset_binary - 16, raw, weights, search=True, half_step=half_step)
        decisions = rng.standard_normal(raw.shape + (count,)) * noise > threshold[..., None]
        ones = np.count_nonzero(decisions, axis=-1)
        offset_binary = np.where(ones >= majority, offset_binary & ~trial, offset_binary)
        if trial > 1:
            offset_binary = offset_binary | (trial >> 1)
    return offset_binary - 16


def trim_yield(raw, bit_weights, half_step, noise, rng, limit=3e-3):
    """Shares of parts trimmed within +-limit and with a residual beyond half a mean step.

    The residual is the threshold at the found code with the search's half step off.
    """
    codes = trim_search(raw, bit_weights, half_step, noise, rng)
    residual = trim_offset(codes, np.asarray(raw, dtype=float), bit_weights)
    half = 0.5 * lsb_step(bit_weights)
    return {"within": float(np.mean(np.abs(residual) <= limit)),
            "over_half_step": float(np.mean(np.abs(residual) > half)),
            "residual": residual, "codes": codes}


def draw_raw(fit, parts, rng):
    """Raw offsets of parts: the nominal raw offset plus Gaussian mismatch of the seeds' sigma."""
    if parts < 1 or not fit["sigma_raw"] > 0:
        raise ValueError("the draw needs parts and a positive raw offset sigma")
    return fit["raw"] + fit["sigma_raw"] * rng.standard_normal(parts)


def replay(fit, parts, rng, limit=3e-3):
    """The trim search on parts drawn from a fit's raw spread, with its noise and DAC.

    The search's shift is the measured one in volts (search_shift), so in the DAC law it is
    that shift over the weights' mid-scale step.
    """
    half_step = fit["search_shift"] / mid_step(fit["bit_weights"])
    return trim_yield(draw_raw(fit, parts, rng), fit["bit_weights"], half_step, fit["noise"], rng, limit)


# the production trim: once at room temperature, then held over temperature

HELD_ENDS = ("cold", "hot")


def draw_held(mean, seeds, parts, rng):
    """Parts' raw offsets at room and their drifts to each end, Gaussian about mean.

    seeds: one row a mismatch seed, [raw offset at room, raw offset at each end]; the parts'
    raw offset at room and drifts (end less room) have the seeds' covariance (n - 1), and mean
    is [raw offset at room, drift to each end]. Returns the parts' raw offsets, a row each,
    [at room, at each end].
    """
    seeds = np.asarray(seeds, dtype=float)
    mean = np.asarray(mean, dtype=float)
    if seeds.ndim != 2 or seeds.shape[1] < 2 or seeds.shape[0] <= seeds.shape[1] or not np.all(np.isfinite(seeds)):
        raise ValueError("the draw needs more seeds than columns, each a finite row [room, ends...]")
    if mean.shape != (seeds.shape[1],) or not np.all(np.isfinite(mean)) or parts < 1:
        raise ValueError("the draw needs parts and a finite mean of one value a column")
    spread = np.column_stack([seeds[:, 0], seeds[:, 1:] - seeds[:, :1]])
    covariance = np.atleast_2d(np.cov(spread, rowvar=False, ddof=1))
    drawn = mean + rng.multivariate_normal(np.zeros(len(mean)), covariance, size=parts)
    return np.column_stack([drawn[:, 0], drawn[:, 1:] + drawn[:, :1]])


def held_yield(room, ends, raw, noise, rng, limit=3e-3):
    """Parts trimmed once at room, read at each end: the share within +-limit at every end.

    room: the DAC at room ({"bit_weights", "search_shift"}), with which the search runs with
    its noise; ends: the DAC at each end ({"bit_weights"}); raw: the parts' raw offsets, a row
    each, [at room, at each end] (draw_held). Each part keeps the code found at room; at an end
    its threshold is that end's DAC law on its raw offset there.
    """
    raw = np.asarray(raw, dtype=float)
    if raw.ndim != 2 or raw.shape[1] != 1 + len(ends) or not ends:
        raise ValueError("raw offsets need a column at room and one at each end")
    half_step = room["search_shift"] / mid_step(room["bit_weights"])
    codes = trim_search(raw[:, 0], room["bit_weights"], half_step, noise, rng)
    residuals = np.column_stack([trim_offset(codes, raw[:, 1 + k], end["bit_weights"]) for k, end in enumerate(ends)])
    at_room = trim_offset(codes, raw[:, 0], room["bit_weights"])
    return {"within": float(np.mean(np.all(np.abs(residuals) <= limit, axis=1))),
            "within_room": float(np.mean(np.abs(at_room) <= limit)),
            "within_each": [float(np.mean(np.abs(residuals[:, k]) <= limit)) for k in range(len(ends))],
            "worst": float(np.max(np.abs(residuals))), "residuals": residuals, "codes": codes}


def held_replay(fit, parts, rng, limit=3e-3):
    """The production trim on parts drawn from a fit: its conditions "room", "cold" and "hot"
    (each the DAC's "raw", "bit_weights", "search_shift" and the seeds' "seed_raw") and
    "noise_room", the search's noise at room."""
    try:
        conditions = fit["conditions"]
        room = conditions["room"]
        ends = [conditions[name] for name in HELD_ENDS]
        seeds = np.column_stack([room["seed_raw"]] + [end["seed_raw"] for end in ends])
        mean = [room["raw"]] + [end["raw"] - room["raw"] for end in ends]
        noise = fit["noise_room"]
    except (KeyError, TypeError) as error:
        raise ValueError("the fit lacks the held trim's %s" % error)
    return held_yield(room, ends, draw_held(mean, seeds, parts, rng), noise, rng, limit)


# parameters for the logic bench

def write_params(fit_path, out_path=PARAMS_FILE):
    """Write the logic bench's comparator parameters (integers in uV) from a model_fit.json."""
    with open(fit_path) as handle:
        fit = json.load(handle)
    try:
        values = {
            "STEP_UV": fit["model"]["step"],
            "HALF_STEP_UV": fit["model"]["search_shift"],
            "NOISE_UV": fit["model"]["noise"],
            "SIGMA_RAW_UV": fit["model"]["sigma_raw"],
        }
        run = "%s corner %s" % (fit["run"], fit["corner"])
    except (KeyError, TypeError) as error:
        raise ValueError("%s lacks %s" % (fit_path, error))
    lines = ["// Generated by model/akara_slicer.py from %s (%s); do not edit." % (fit_path, run)]
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError("%s is not a positive number in %s" % (name, fit_path))
        lines.append("localparam int %s = %d;" % (name, round(value * 1e6)))
    with open(out_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return values


def main(argv):
    if len(argv) in (3, 4) and argv[1] == "params":
        write_params(*argv[2:])
        return 0
    sys.stderr.write(__doc__)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
