"""Figures that the model benches take from the real-number model's records and the transistors' offsets."""

import math
import re
from fractions import Fraction
from typing import NamedTuple

import numpy as np

TRIM_CODES = range(-31, 32)
NEIGHBOURHOOD = 5
KELVIN = 273.15

# trim law fit
UNIT_GRID = np.logspace(-4, 1, 61)
UNIT_LIMITS = (1e-6, 100.0)
FIT_ITERATIONS = 200


class Linearity(NamedTuple):
    hits: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    missing_codes: int
    least_dnl: float
    worst_inl: float


class SineFigures(NamedTuple):
    sinad_db: float
    enob_bits: float
    signal_dbfs: float
    spectrum_dbfs: np.ndarray


class TrimRecord(NamedTuple):
    chosen: int | None
    visited: list
    decisions: int


class TrimLaw(NamedTuple):
    v0: float
    slope: float
    u_pos: float
    u_neg: float
    rms_residual: float
    worst_residual: float


def integer_codes(codes, bits):
    """The codes as an integer array, refusing an empty record, non-integers and codes out of range."""
    values = np.asarray(codes)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("the record holds no codes")
    if values.dtype.kind == "f":
        if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
            raise ValueError("the record holds codes that are not integers")
        values = values.astype(np.int64)
    elif values.dtype.kind not in "iu":
        raise ValueError(f"the record holds {values.dtype} values, not integer codes")
    top = 2**bits - 1
    if values.min() < 0 or values.max() > top:
        raise ValueError(f"codes {values.min()} to {values.max()} lie outside 0..{top}")
    return values.astype(np.int64)


# code density

def code_density(codes, bits=12, min_hits=16):
    """DNL and INL (LSB) of the inner codes 1 .. 2^bits - 2 from the codes of a linear ramp.

    The ramp must run past both ends, so the end codes collect the over-range and are left out.
    The INL of code k is the distance of its lower transition from the line through the first and
    last inner transitions, with the transitions read from the cumulative histogram.
    """
    values = integer_codes(codes, bits)
    hits = np.bincount(values, minlength=2**bits)
    if hits[0] == 0 or hits[-1] == 0:
        raise ValueError("the ramp does not reach both end codes, so the end transitions are not in the record")

    inner = hits[1:-1].astype(float)
    mean = inner.mean()
    if mean < min_hits:
        raise ValueError(f"{mean:.3g} hits a code on average, fewer than {min_hits}")
    dnl = inner / mean - 1

    transitions = np.concatenate(([0.0], np.cumsum(inner)))
    line = np.arange(transitions.size) * (transitions[-1] / (transitions.size - 1))
    inl = (transitions[:-1] - line[:-1]) / mean

    return Linearity(hits, dnl, inl, int(np.count_nonzero(inner == 0)), float(dnl.min()), float(np.abs(inl).max()))


# coherent sine

def power_of_two(length):
    return isinstance(length, (int, np.integer)) and length > 0 and length & (length - 1) == 0


def coherent_sine(target_hz, sample_rate_hz, length):
    """The odd bin count nearest target_hz * length / sample_rate_hz and the frequency (Hz) it gives."""
    if not power_of_two(length):
        raise ValueError(f"record length {length} is not a power of two")
    if not (math.isfinite(target_hz) and math.isfinite(sample_rate_hz)) or target_hz <= 0 or sample_rate_hz <= 0:
        raise ValueError(f"no sine at {target_hz} Hz sampled at {sample_rate_hz} Hz")
    cycles = 2 * math.floor(target_hz * length / sample_rate_hz / 2) + 1
    if cycles >= length // 2:
        raise ValueError(f"{target_hz} Hz is at or past half the sample rate for {length} samples")
    return cycles, cycles * sample_rate_hz / length


def end_code_allowance(length, cycles, bits):
    """Samples allowed on each end code of a sine record before it counts as clipped.

    An end code's own bin is 1 LSB wide, so a sine of exactly full scale puts acos(1 - 2^(1 - bits)) / pi
    of its samples on each end code without clipping (41 of 4096 at 12 bits). One more sample a period
    covers the sampling phase. More than that means the input went past full scale.
    """
    share = math.acos(1 - 2.0 ** (1 - bits)) / math.pi
    return math.ceil(length * share) + cycles


def sinad(codes, cycles, bits=12):
    """SINAD (dB), ENOB (bits), signal level (dBFS) and spectrum (dBFS, bins 0 .. N/2) of a coherent record.

    No window. The signal is bin `cycles`, and noise and distortion are every other bin but DC. The
    spectrum is taken about the midscale code, so its DC bin shows the record's offset.
    """
    values = integer_codes(codes, bits)
    length = values.size
    if not power_of_two(length):
        raise ValueError(f"record length {length} is not a power of two")
    if not isinstance(cycles, (int, np.integer)) or not 0 < cycles < length // 2 or math.gcd(int(cycles), length) != 1:
        raise ValueError(f"{cycles} cycles is not coprime with the record length {length}")

    allowance = end_code_allowance(length, cycles, bits)
    for end in (0, 2**bits - 1):
        count = int(np.count_nonzero(values == end))
        if count > allowance:
            raise ValueError(f"the record is clipped: {count} samples on code {end}, at most {allowance} allowed")

    spectrum = np.fft.rfft(values - 2.0 ** (bits - 1))
    power = 2 * np.abs(spectrum) ** 2 / length**2
    power[0] /= 2
    power[-1] /= 2
    full_scale = 2.0 ** (2 * (bits - 1)) / 2

    if int(np.argmax(power[1:])) + 1 != cycles:
        raise ValueError(f"the largest tone is not at bin {cycles}")
    signal = power[cycles]
    noise = power[1:].sum() - signal
    if noise <= 0:
        raise ValueError("the record holds no noise or distortion to measure")
    ratio_db = 10 * math.log10(signal / noise)

    levels = 10 * np.log10(np.maximum(power / full_scale, 1e-30))
    return SineFigures(ratio_db, (ratio_db - 1.76) / 6.02, float(levels[cycles]), levels)


# noisy trim search

VISITED = re.compile(r"visited\s+([+-]?\d+)\s+(\d+)\s+(\d+)")
CHOSEN = re.compile(r"chosen\s+([+-]?\d+|none)")


def trim_code(text, line_number):
    code = int(text)
    if code not in TRIM_CODES:
        raise ValueError(f"line {line_number}: trim code {code} is outside -31..+31")
    return code


def split_even(lines):
    """The trim testbench's record: chosen code (None for a rejected part), [(code, share high)], decisions a code.

    Lines are "visited CODE HIGHS N" in the order visited and a last line "chosen CODE" or
    "chosen none". Blank lines are ignored. Shares are exact fractions.
    """
    if isinstance(lines, str):
        lines = lines.splitlines()
    visited = []
    decisions = None
    chosen_line = None
    chosen = None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        if chosen_line is not None:
            raise ValueError(f"line {number}: '{text}' follows the chosen line")
        found = VISITED.fullmatch(text)
        if found:
            code = trim_code(found[1], number)
            highs, count = int(found[2]), int(found[3])
            if count == 0:
                raise ValueError(f"line {number}: no decisions at code {code}")
            if decisions is not None and count != decisions:
                raise ValueError(f"line {number}: {count} decisions against {decisions} on the lines before")
            if highs > count:
                raise ValueError(f"line {number}: {highs} high decisions of {count}")
            decisions = count
            visited.append((code, Fraction(highs, count)))
            continue
        found = CHOSEN.fullmatch(text)
        if found:
            chosen_line = number
            chosen = None if found[1] == "none" else trim_code(found[1], number)
            continue
        raise ValueError(f"line {number}: '{text}' is not a trim record line")

    if not visited:
        raise ValueError("the trim record visits no code")
    if chosen_line is None:
        raise ValueError("the trim record has no chosen line")
    if chosen is not None and chosen not in [code for code, _ in visited]:
        raise ValueError(f"chosen code {chosen} was never visited")
    return TrimRecord(chosen, visited, decisions)


def even_code(visited, after=None):
    """The code of the neighbourhood whose share of high decisions is nearest one half.

    The neighbourhood is the last five visited codes, or every code visited after the first
    `after` (the bisection's), which holds fewer than five where the flip lies near an end of the
    range. The crossing is the least code of the neighbourhood whose share is one half or less.
    A tie goes to the code next to the crossing (crossing - 1 or the crossing itself), then to
    the code nearer 0, then to the lower code.
    """
    if after is None:
        if len(visited) < NEIGHBOURHOOD:
            raise ValueError(f"{len(visited)} codes visited, fewer than the {NEIGHBOURHOOD} of the neighbourhood")
        neighbourhood = visited[-NEIGHBOURHOOD:]
    else:
        neighbourhood = visited[after:]
        if not neighbourhood:
            raise ValueError(f"no code visited after the first {after}")
    half = Fraction(1, 2)
    low = [code for code, share in neighbourhood if Fraction(share) <= half]
    crossing = min(low) if low else max(code for code, _ in neighbourhood) + 1
    return min(neighbourhood, key=lambda entry: (abs(Fraction(entry[1]) - half), abs(2 * (entry[0] - crossing) + 1),
                                                 abs(entry[0]), entry[0]))[0]


# trim law

def trim_shape(codes, u_pos, u_neg):
    """sign(m) ln(1 + |m| u) for each code m, with u_pos above 0 and u_neg below."""
    codes = np.asarray(codes, dtype=float)
    unit = np.where(codes > 0, u_pos, u_neg)
    return np.sign(codes) * np.log1p(np.abs(codes) * unit)


def checked_trim_codes(code):
    values = np.asarray(code)
    if values.dtype.kind not in "iu" or values.size == 0:
        raise ValueError(f"trim codes {code} are not integers")
    if values.min() < TRIM_CODES.start or values.max() >= TRIM_CODES.stop:
        raise ValueError(f"trim codes {code} lie outside -31..+31")
    return values


def trim_law(code, v0, slope, u_pos, u_neg, temp_c=27.0, fit_temp_c=27.0):
    """Offset (volts) at a trim code or an array of codes, the trim term scaled by absolute temperature."""
    values = checked_trim_codes(code)
    if temp_c + KELVIN <= 0 or fit_temp_c + KELVIN <= 0:
        raise ValueError(f"temperatures {temp_c} and {fit_temp_c} C are below absolute zero")
    scale = (temp_c + KELVIN) / (fit_temp_c + KELVIN)
    offset = v0 + slope * scale * trim_shape(values, u_pos, u_neg)
    return float(offset) if offset.ndim == 0 else offset


def law_fit(codes, values, u_pos, u_neg):
    """v0 and slope by linear least squares at fixed units, and the residuals."""
    shape = trim_shape(codes, u_pos, u_neg)
    design = np.column_stack((np.ones_like(shape), shape))
    (v0, slope), *_ = np.linalg.lstsq(design, values, rcond=None)
    return v0, slope, values - design @ (v0, slope)


def fit_trim_law(offsets, max_residual):
    """Least-squares fit of Vos(m) = v0 + sign(m) slope ln(1 + |m| u) to {code: offset in volts}.

    u is u_pos above code 0 and u_neg below, and slope is shared. The units start from the best
    point of a log grid, then Levenberg-Marquardt refines all four parameters. A fit whose largest
    residual exceeds max_residual (volts) is refused.
    """
    if len(offsets) < 4:
        raise ValueError(f"{len(offsets)} distinct codes, fewer than the 4 that the law needs")
    for code in (0, 31, -31):
        if code not in offsets:
            raise ValueError(f"no offset at code {code:+d}")
    for code, value in offsets.items():
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in TRIM_CODES:
            raise ValueError(f"trim code {code} is not an integer in -31..+31")
        if value is None or not math.isfinite(value):
            raise ValueError(f"offset at code {code} is {value}")
    codes = np.array(sorted(offsets), dtype=float)
    values = np.array([offsets[code] for code in sorted(offsets)], dtype=float)

    # grid start
    grid_pos, grid_neg = np.meshgrid(UNIT_GRID, UNIT_GRID, indexing="ij")
    shapes = trim_shape(codes, grid_pos[..., None], grid_neg[..., None])
    centred = shapes - shapes.mean(axis=-1, keepdims=True)
    slopes = (centred * (values - values.mean())).sum(axis=-1) / (centred**2).sum(axis=-1)
    errors = ((values - values.mean()) - slopes[..., None] * centred) ** 2
    best = np.unravel_index(np.argmin(errors.sum(axis=-1)), slopes.shape)
    v0, slope, _ = law_fit(codes, values, grid_pos[best], grid_neg[best])

    # levenberg-marquardt in v0, slope, ln u_pos, ln u_neg
    positive, negative = codes > 0, codes < 0
    magnitude = np.abs(codes)
    parameters = np.array([v0, slope, math.log(grid_pos[best]), math.log(grid_neg[best])])
    limits = np.log(UNIT_LIMITS)

    def residuals(guess):
        return values - (guess[0] + guess[1] * trim_shape(codes, math.exp(guess[2]), math.exp(guess[3])))

    current = residuals(parameters)
    damping = 1e-3
    for _ in range(FIT_ITERATIONS):
        u_pos, u_neg = math.exp(parameters[2]), math.exp(parameters[3])
        jacobian = np.column_stack((
            np.ones_like(codes),
            trim_shape(codes, u_pos, u_neg),
            parameters[1] * positive * magnitude * u_pos / (1 + magnitude * u_pos),
            -parameters[1] * negative * magnitude * u_neg / (1 + magnitude * u_neg),
        ))
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        scale = np.diag(normal) + 1e-30
        accepted = False
        while not accepted and damping < 1e12:
            step = np.linalg.lstsq(normal + damping * np.diag(scale), gradient, rcond=None)[0]
            trial = parameters + step
            trial[2:] = np.clip(trial[2:], *limits)
            trial_residual = residuals(trial)
            accepted = trial_residual @ trial_residual <= current @ current
            damping = max(damping / 3, 1e-12) if accepted else damping * 4
        if not accepted:
            break
        change = np.abs(trial - parameters)
        parameters, current = trial, trial_residual
        if np.all(change <= 1e-12 * (1 + np.abs(parameters))):
            break

    return checked_law(parameters[0], parameters[1], math.exp(parameters[2]), math.exp(parameters[3]), current, max_residual)


def checked_law(v0, slope, u_pos, u_neg, misses, max_residual):
    """The law with its rms and worst miss, refused where a measured offset is missed by more than max_residual."""
    worst = float(np.abs(misses).max())
    if worst > max_residual:
        raise ValueError(f"the trim law misses a measured offset by {worst * 1e3:.3g} mV, "
                         f"more than {max_residual * 1e3:.3g} mV")
    return TrimLaw(float(v0), float(slope), float(u_pos), float(u_neg), float(np.sqrt(np.mean(misses**2))), worst)


def model_trim_offset(code, law, near_code, residuals, temp_c=27.0, law_temp_c=27.0):
    """The model comparator's offset (volts) at a trim code: the law, and the measured residual
    where the code lies in the window of len(residuals) codes from near_code."""
    offset = trim_law(code, *law[:4], temp_c=temp_c, fit_temp_c=law_temp_c)
    if near_code <= code < near_code + len(residuals):
        offset += residuals[code - near_code]
    return offset


class OffsetShift(NamedTuple):
    transistors: float
    model: float
    assumed: float


def offset_shift(trim, trimmed, moved, trimmed_0, moved_0, code, temp_c, trim_temp_c=27.0):
    """Offset shift (volts) at the trim code from 27 C and 1.2 V to the run's condition.

    transistors: the drift bench's figure, the offset at the trim code at the condition (moved)
    less the one at the trim condition (trimmed). model: the model comparator's shift, its law
    and near-flip residuals at the condition against those at the trim condition. assumed: the
    shift of a law held from the trim condition, its intercept moved as code 0 moved (trimmed_0
    to moved_0) and its trim term scaled by absolute temperature, with no supply term.
    """
    at_trim = model_trim_offset(code, trim.law, trim.near_code, trim.residuals)
    at_condition = model_trim_offset(code, trim.condition_law, trim.near_code, trim.condition_residuals)
    held = trim_law(code, *trim.law[:4], temp_c=temp_c, fit_temp_c=trim_temp_c) - trim_law(code, *trim.law[:4])
    return OffsetShift(moved - trimmed, at_condition - at_trim, moved_0 - trimmed_0 + held)


# model against transistors

def worst_difference(codes_a, codes_b):
    """Largest absolute difference of two equal-length lists of integer codes."""
    first, second = np.asarray(codes_a), np.asarray(codes_b)
    if first.ndim != 1 or second.ndim != 1 or first.size == 0 or second.size == 0:
        raise ValueError("both lists must hold codes")
    if first.size != second.size:
        raise ValueError(f"{first.size} codes against {second.size}")
    for values in (first, second):
        if values.dtype.kind not in "iu":
            raise ValueError(f"codes {values.tolist()} are not integers")
    return int(np.abs(first.astype(np.int64) - second.astype(np.int64)).max())
