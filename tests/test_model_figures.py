import math
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_figures  # noqa: E402

RAMP = np.arange(-2100, 2100, 1 / 64)
IDEAL_TRANSITIONS = np.arange(1, 4096) - 2048.0


def raises(error, function, *arguments, **keywords):
    try:
        function(*arguments, **keywords)
    except error:
        return True
    raise AssertionError(f"{function.__name__} did not raise {error.__name__}")


def ramp_codes(transitions):
    """Codes of a ramp past both ends, 64 steps a LSB; transitions[k - 1] is where code k begins."""
    return np.searchsorted(transitions, RAMP, side="right")


def histogram_codes(widths):
    """A ramp record from {code: hits}, 32 hits on every other inner code and 500 on each end."""
    hits = np.full(4096, 32)
    hits[0] = hits[-1] = 500
    for code, count in widths.items():
        hits[code] = count
    return np.repeat(np.arange(4096), hits)


def sine_codes(amplitude, cycles, length, noise=0.0, seed=1, harmonic_dbfs=None):
    samples = np.arange(length)
    phase = 2 * np.pi * cycles * samples / length + 0.3
    wave = 2048 + amplitude * np.sin(phase)
    if harmonic_dbfs is not None:
        wave += 2048 * 10 ** (harmonic_dbfs / 20) * np.sin(3 * phase)
    wave += noise * np.random.default_rng(seed).standard_normal(length)
    return np.clip(np.floor(wave), 0, 4095).astype(int)


# code density

def test_ideal_ramp_is_flat():
    figures = model_figures.code_density(ramp_codes(IDEAL_TRANSITIONS))
    assert figures.hits[1] == 64 and figures.hits[4094] == 64
    assert figures.dnl.size == 4094 and figures.inl.size == 4094
    assert figures.missing_codes == 0
    assert figures.least_dnl == 0.0 and figures.worst_inl == 0.0


def test_wide_code_then_missing_code():
    # code 1001 begins where code 1002 does, so code 1000 is 2 LSB wide and code 1001 is missing
    transitions = IDEAL_TRANSITIONS.copy()
    transitions[1000] = transitions[1001]
    figures = model_figures.code_density(ramp_codes(transitions))
    assert figures.dnl[999] == 1.0 and figures.dnl[1000] == -1.0
    assert figures.inl[999] == 0.0 and figures.inl[1000] == 1.0 and figures.inl[1001] == 0.0
    assert figures.missing_codes == 1
    assert figures.least_dnl == -1.0 and figures.worst_inl == 1.0


def test_missing_code_then_wide_code():
    transitions = IDEAL_TRANSITIONS.copy()
    transitions[1000] = transitions[999]
    figures = model_figures.code_density(ramp_codes(transitions))
    assert figures.dnl[999] == -1.0 and figures.dnl[1000] == 1.0
    assert figures.inl[1000] == -1.0
    assert figures.missing_codes == 1 and figures.worst_inl == 1.0


def test_a_zero_width_code_at_midscale_is_missing():
    # bit 11 1.3 LSB light: code 2048 begins 0.3 LSB below code 2047, which is never produced,
    # and code 2046 ends where code 2048 begins
    transitions = IDEAL_TRANSITIONS.copy()
    transitions[2047:] -= 1.3
    transitions[2046] = transitions[2047]
    figures = model_figures.code_density(ramp_codes(transitions))
    assert figures.hits[2047] == 0 and figures.hits[2046] == round(0.7 * 64)
    assert figures.missing_codes == 1 and figures.least_dnl == figures.dnl[2046] == -1.0
    assert figures.dnl[2045] == pytest.approx(-0.3, abs=0.02)


def test_least_dnl_and_worst_inl_first():
    # dnl +1.5 at 1000, -1 at 2000, -0.5 at 3000: inl +1.5 on 1001..2000 and +0.5 on 2001..3000
    figures = model_figures.code_density(histogram_codes({1000: 80, 2000: 0, 3000: 16}))
    assert figures.dnl[999] == 1.5 and figures.dnl[1999] == -1.0 and figures.dnl[2999] == -0.5
    assert figures.inl[1000] == 1.5 and figures.inl[1999] == 1.5 and figures.inl[2000] == 0.5 and figures.inl[3000] == 0.0
    assert figures.least_dnl == -1.0 and figures.worst_inl == 1.5
    assert figures.missing_codes == 1


def test_least_dnl_and_worst_inl_last():
    # dnl -0.5 at 1000, -1 at 2000, +1.5 at 3000: inl -0.5 on 1001..2000 and -1.5 on 2001..3000
    figures = model_figures.code_density(histogram_codes({1000: 16, 2000: 0, 3000: 80}))
    assert figures.inl[1000] == -0.5 and figures.inl[2000] == -1.5 and figures.inl[3000] == 0.0
    assert figures.least_dnl == -1.0 and figures.worst_inl == 1.5


def test_endpoint_fit_removes_gain_and_offset():
    figures = model_figures.code_density(ramp_codes(1.01 * IDEAL_TRANSITIONS + 3.0))
    assert figures.missing_codes == 0
    assert abs(figures.least_dnl) < 0.02 and figures.worst_inl < 0.02


def test_code_density_refuses_bad_records():
    codes = histogram_codes({})
    raises(ValueError, model_figures.code_density, [])
    raises(ValueError, model_figures.code_density, np.append(codes, 4096))
    raises(ValueError, model_figures.code_density, np.append(codes, -1))
    raises(ValueError, model_figures.code_density, np.append(codes, 7.5).astype(float))
    raises(ValueError, model_figures.code_density, codes.astype(str))
    raises(ValueError, model_figures.code_density, codes[codes > 0])
    raises(ValueError, model_figures.code_density, codes[codes < 4095])


def test_code_density_refuses_too_few_hits():
    codes = ramp_codes(IDEAL_TRANSITIONS)[::8]
    raises(ValueError, model_figures.code_density, codes)
    assert model_figures.code_density(codes, min_hits=8).missing_codes == 0


# coherent sine

def test_coherent_bins_are_odd_and_nearest():
    assert model_figures.coherent_sine(1000, 10e6 / 26, 4096)[0] == 11
    cycles, frequency = model_figures.coherent_sine(1000, 10e6 / 26, 8192)
    assert cycles == 21 and abs(frequency - 21 * 10e6 / 26 / 8192) < 1e-9
    assert model_figures.coherent_sine(3.9, 1024, 1024)[0] == 3
    assert model_figures.coherent_sine(4.2, 1024, 1024)[0] == 5


def test_coherent_sine_refuses_bad_requests():
    raises(ValueError, model_figures.coherent_sine, 1000, 384e3, 4000)
    raises(ValueError, model_figures.coherent_sine, 200e3, 384e3, 4096)
    raises(ValueError, model_figures.coherent_sine, -1000, 384e3, 4096)
    raises(ValueError, model_figures.coherent_sine, float("nan"), 384e3, 4096)


def test_enob_with_known_noise():
    # 1.5 LSB rms plus 1/12 LSB^2 of quantisation against a -1 dBFS sine gives 58.37 dB
    amplitude = 2048 * 10 ** (-1 / 20)
    figures = model_figures.sinad(sine_codes(amplitude, 41, 16384, noise=1.5), 41)
    expected = 10 * math.log10(amplitude**2 / 2 / (1.5**2 + 1 / 12))
    assert abs(figures.enob_bits - (expected - 1.76) / 6.02) < 0.03
    assert abs(figures.sinad_db - expected) < 0.15
    assert abs(figures.signal_dbfs + 1.0) < 0.01


def test_enob_of_a_clean_quantised_sine():
    figures = model_figures.sinad(sine_codes(2047, 41, 16384), 41)
    assert abs(figures.enob_bits - 12.0) < 0.02
    assert abs(figures.signal_dbfs) < 0.01


def test_spectrum_in_dbfs():
    # a -70 dBFS third harmonic, far above the quantisation floor of a bin
    figures = model_figures.sinad(sine_codes(2048 * 10 ** (-1 / 20), 21, 8192, harmonic_dbfs=-70), 21)
    assert figures.spectrum_dbfs.size == 4097
    assert abs(figures.spectrum_dbfs[21] + 1.0) < 0.01
    assert abs(figures.spectrum_dbfs[63] + 70.0) < 0.2
    expected = -1 - 10 * math.log10(10 ** -7 + 2 * (1 / 12) / 2048**2)
    assert abs(figures.sinad_db - expected) < 0.1


def test_full_scale_sine_is_not_clipped():
    figures = model_figures.sinad(sine_codes(2048, 41, 16384), 41)
    assert figures.enob_bits > 11.9


def test_sinad_refuses_bad_records():
    codes = sine_codes(1800, 41, 16384)
    raises(ValueError, model_figures.sinad, codes[:12000], 41)
    raises(ValueError, model_figures.sinad, codes, 40)
    raises(ValueError, model_figures.sinad, codes, 0)
    raises(ValueError, model_figures.sinad, codes, 8192)
    raises(ValueError, model_figures.sinad, codes, 43)
    raises(ValueError, model_figures.sinad, codes + 0.5, 41)
    raises(ValueError, model_figures.sinad, [], 41)
    raises(ValueError, model_figures.sinad, np.full(16384, 2048), 41)


def test_sinad_refuses_clipping_at_either_end():
    # 1 LSB over full scale puts 230 samples on each end code against 204 allowed, and 52 LSB over 1174
    raises(ValueError, model_figures.sinad, sine_codes(2049, 41, 16384), 41)
    raises(ValueError, model_figures.sinad, sine_codes(2100, 41, 16384), 41)
    codes = sine_codes(1800, 41, 16384)
    low, high = codes.copy(), codes.copy()
    low[:300] = 0
    high[-300:] = 4095
    raises(ValueError, model_figures.sinad, low, 41)
    raises(ValueError, model_figures.sinad, high, 41)


# noisy trim search

RECORD = """visited 0 40 40
visited 16 0 40
visited 8 20 40
visited 4 33 40
visited 6 15 40
visited 3 38 40
visited 4 33 40
visited 5 23 40
visited 6 15 40
visited 7 6 40
chosen 5
"""


def test_trim_record_parsed():
    record = model_figures.split_even(RECORD)
    assert record.chosen == 5 and record.decisions == 40
    assert len(record.visited) == 10
    assert record.visited[2] == (8, Fraction(1, 2))
    assert record.visited[-1] == (7, Fraction(6, 40))
    assert model_figures.split_even(RECORD.splitlines()) == record


def test_even_code_uses_the_last_five_only():
    # code 8 splits exactly evenly but was met in the search, not in the neighbourhood
    record = model_figures.split_even(RECORD)
    assert model_figures.even_code(record.visited) == record.chosen == 5


def test_even_code_in_both_orders():
    shares = [(3, Fraction(38, 40)), (4, Fraction(25, 40)), (5, Fraction(19, 40)), (6, Fraction(14, 40)), (7, Fraction(4, 40))]
    assert model_figures.even_code(shares) == 5
    assert model_figures.even_code(shares[::-1]) == 5
    shares = [(3, Fraction(38, 40)), (4, Fraction(22, 40)), (5, Fraction(13, 40)), (6, Fraction(8, 40)), (7, Fraction(4, 40))]
    assert model_figures.even_code(shares) == 4
    assert model_figures.even_code(shares[::-1]) == 4


def test_even_code_tie_goes_toward_zero():
    shares = [(-5, Fraction(9, 10)), (-4, Fraction(7, 10)), (-3, Fraction(3, 10)), (-2, Fraction(1, 10)), (-1, Fraction(0))]
    assert model_figures.even_code(shares) == -3
    shares = [(1, Fraction(1)), (2, Fraction(9, 10)), (3, Fraction(7, 10)), (4, Fraction(3, 10)), (5, Fraction(0))]
    assert model_figures.even_code(shares) == 3
    assert model_figures.even_code(shares[::-1]) == 3


def test_rejected_part():
    record = model_figures.split_even("visited 0 40 40\nvisited 31 40 40\nchosen none\n")
    assert record.chosen is None and record.visited == [(0, 1), (31, 1)]


def test_garbled_trim_records_fail():
    good = RECORD.splitlines()
    garbled = [
        good[:-1],
        good[:-1] + ["chosen 12"],
        good[:-1] + ["chosen"],
        good[:-1] + ["chosen 5 6"],
        good + ["chosen 5"],
        good + ["visited 5 20 40"],
        good[:3] + ["visited 4 33 50"] + good[4:],
        good[:3] + ["visited 4 41 40"] + good[4:],
        good[:3] + ["visited 4 three 40"] + good[4:],
        good[:3] + ["visited 4 33"] + good[4:],
        good[:3] + ["visited 32 33 40"] + good[4:],
        good[:3] + ["visited 4 -1 40"] + good[4:],
        good[:3] + ["decisions 4 33 40"] + good[4:],
        ["visited 0 0 0", "chosen 0"],
        ["chosen none"],
        [],
    ]
    for lines in garbled:
        raises(ValueError, model_figures.split_even, lines)


def test_even_code_needs_a_whole_neighbourhood():
    raises(ValueError, model_figures.even_code, [(0, Fraction(1, 2)), (1, Fraction(1, 4))])


def test_even_code_tie_of_whole_shares_goes_next_to_the_crossing():
    # noise well under the trim step: every share is 0 or 1, and the flip lies between 2 and 3
    shares = [(1, Fraction(1)), (2, Fraction(1)), (3, Fraction(0)), (4, Fraction(0)), (5, Fraction(0))]
    assert model_figures.even_code(shares) == 2
    assert model_figures.even_code(shares[::-1]) == 2
    shares = [(-6, Fraction(1)), (-5, Fraction(1)), (-4, Fraction(1)), (-3, Fraction(0)), (-2, Fraction(0))]
    assert model_figures.even_code(shares) == -3
    assert model_figures.even_code(shares[::-1]) == -3


def test_even_code_after_the_bisection_near_the_end():
    # the flip at +31 leaves three neighbours, and the bisection's own code 30 split evenly
    shares = [(0, Fraction(1)), (16, Fraction(1)), (24, Fraction(1)), (28, Fraction(1)), (30, Fraction(1, 2)), (31, Fraction(0)),
              (29, Fraction(1)), (30, Fraction(3, 5)), (31, Fraction(1, 5))]
    assert model_figures.even_code(shares, after=6) == 30
    assert model_figures.even_code(shares[:6] + shares[6:][::-1], after=6) == 30
    raises(ValueError, model_figures.even_code, shares[:6], after=6)


# trim law

LAW = {"v0": -5e-3, "slope": 35e-3, "u_pos": 0.032, "u_neg": 0.026}


def test_trim_law_values_and_sign():
    assert model_figures.trim_law(0, **LAW) == -5e-3
    assert abs(model_figures.trim_law(31, **LAW) - (-5e-3 + 35e-3 * math.log(1 + 31 * 0.032))) < 1e-15
    assert abs(model_figures.trim_law(-31, **LAW) - (-5e-3 - 35e-3 * math.log(1 + 31 * 0.026))) < 1e-15
    law = model_figures.trim_law(np.arange(-31, 32), **LAW)
    assert law.size == 63 and np.all(np.diff(law) > 0)


def test_trim_term_scales_with_absolute_temperature():
    term = 35e-3 * math.log(1 + 31 * 0.032)
    hot = model_figures.trim_law(31, **LAW, temp_c=85)
    assert abs(hot - (-5e-3 + term * 358.15 / 300.15)) < 1e-15
    assert model_figures.trim_law(0, **LAW, temp_c=85) == -5e-3
    assert abs(model_figures.trim_law(31, **LAW, temp_c=85, fit_temp_c=85) - model_figures.trim_law(31, **LAW)) < 1e-15


def test_trim_law_refuses_bad_codes():
    raises(ValueError, model_figures.trim_law, 32, **LAW)
    raises(ValueError, model_figures.trim_law, 1.5, **LAW)
    raises(ValueError, model_figures.trim_law, 3, **LAW, temp_c=-300)


def fitted(codes, **law):
    offsets = {code: model_figures.trim_law(code, **(law or LAW)) for code in codes}
    return model_figures.fit_trim_law(offsets, max_residual=1e-9)


def check_recovered(fit, law=LAW):
    for name, value in law.items():
        assert abs(getattr(fit, name) - value) <= 1e-6 * abs(value), name
    assert fit.worst_residual < 1e-12 and fit.rms_residual <= fit.worst_residual


def test_fit_recovers_the_law_with_the_flip_above_zero():
    check_recovered(fitted([0, 31, -31, 4, 5, 6, 7, 8]))


def test_fit_recovers_the_law_with_the_flip_below_zero():
    law = {"v0": 6e-3, "slope": 30e-3, "u_pos": 0.02, "u_neg": 0.04}
    check_recovered(fitted([0, 31, -31, -7, -6, -5, -4, -3], **law), law)


def test_fit_recovers_the_law_around_zero_and_at_four_codes():
    check_recovered(fitted([0, 31, -31, -2, -1, 1, 2]))
    check_recovered(fitted([0, 31, -31, 6]))


def test_fit_of_offsets_read_to_the_search_resolution():
    codes = [0, 31, -31, 4, 5, 6, 7, 8]
    offsets = {code: round(model_figures.trim_law(code, **LAW) / 5e-5) * 5e-5 for code in codes}
    fit = model_figures.fit_trim_law(offsets, max_residual=5e-5)
    model = model_figures.trim_law(np.arange(-31, 32), *fit[:4])
    exact = model_figures.trim_law(np.arange(-31, 32), **LAW)
    assert np.abs(model - exact).max() < 1e-4


def test_fit_refuses_incomplete_or_bad_sets():
    offsets = {code: model_figures.trim_law(code, **LAW) for code in [0, 31, -31, 4, 5, 6]}
    for missing in (0, 31, -31):
        partial = {code: value for code, value in offsets.items() if code != missing}
        raises(ValueError, model_figures.fit_trim_law, partial, max_residual=1e-3)
    raises(ValueError, model_figures.fit_trim_law, {0: 0.0, 31: 0.02, -31: -0.02}, max_residual=1e-3)
    raises(ValueError, model_figures.fit_trim_law, {**offsets, 5: float("nan")}, max_residual=1e-3)
    raises(ValueError, model_figures.fit_trim_law, {**offsets, 5: None}, max_residual=1e-3)
    raises(ValueError, model_figures.fit_trim_law, {**offsets, 40: 0.03}, max_residual=1e-3)
    raises(ValueError, model_figures.fit_trim_law, {**offsets, 2.5: 0.001}, max_residual=1e-3)


def test_fit_refuses_offsets_off_the_law():
    offsets = {code: model_figures.trim_law(code, **LAW) for code in [0, 31, -31, 4, 5, 6, 7, 8]}
    offsets[6] += 1e-3
    raises(ValueError, model_figures.fit_trim_law, offsets, max_residual=1e-4)
    assert model_figures.fit_trim_law(offsets, max_residual=1e-3).worst_residual > 1e-4


# model against transistors

def test_worst_difference_in_both_orders():
    assert model_figures.worst_difference([107, 1075, 2048], [110, 1076, 2048]) == 3
    assert model_figures.worst_difference([107, 1075, 2048], [108, 1078, 2048]) == 3
    assert model_figures.worst_difference([110, 1076, 2048], [107, 1075, 2048]) == 3
    assert model_figures.worst_difference([107, 1075, 2049], [107, 1077, 2045]) == 4


def test_worst_difference_refuses_bad_lists():
    raises(ValueError, model_figures.worst_difference, [1, 2], [1, 2, 3])
    raises(ValueError, model_figures.worst_difference, [], [])
    raises(ValueError, model_figures.worst_difference, [1.5, 2], [1, 2])
    raises(ValueError, model_figures.worst_difference, [None, 2], [1, 2])


if __name__ == "__main__":
    tests = [value for name, value in sorted(globals().items()) if name.startswith("test_")]
    for test in tests:
        test()
    print(f"{len(tests)} tests passed")
