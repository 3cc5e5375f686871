import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim_search  # noqa: E402


def raises(error, function, *arguments, **keywords):
    try:
        function(*arguments, **keywords)
    except error:
        return True
    raise AssertionError(f"{function.__name__} did not raise {error.__name__}")


class LogComparator:
    """Offset of code m is offset0 + s ln(1 + m u) with the sign of m, decisions with no noise."""

    def __init__(self, offset0_mv, slope_mv=35.0, unit=0.03):
        self.offset0, self.slope, self.unit = offset0_mv * 1e-3, slope_mv * 1e-3, unit
        self.runs = 0

    def offset(self, code):
        return self.offset0 + math.copysign(self.slope * math.log(1 + abs(code) * self.unit), code)

    def decide(self, code, vd):
        self.runs += 1
        assert code in trim_search.CODES
        return 1 if vd > self.offset(code) else -1


# trim pins

def test_pins_positive_code():
    assert trim_search.trim_pins(5) == [0, 0, 0, 1, 0, 1]
    assert trim_search.trim_pins(31) == [0, 1, 1, 1, 1, 1]


def test_pins_negative_code_sets_sign():
    assert trim_search.trim_pins(-5) == [1, 0, 0, 1, 0, 1]
    assert trim_search.trim_pins(-16) == [1, 1, 0, 0, 0, 0]


def test_pins_zero_and_out_of_range():
    assert trim_search.trim_pins(0) == [0] * 6
    raises(ValueError, trim_search.trim_pins, 32)
    raises(ValueError, trim_search.trim_pins, -32)


# header

HEADER = ".lib models.lib mos_ss_mismatch\n.option seed=3\n.temp 85\n.param vdd=1.08\n.param vref=1.0\n.param vcm=0.6\n"


def test_condition_replaces_temperature_and_sets_supply_last():
    text = trim_search.at_condition(HEADER)
    assert ".temp 27\n" in text and ".temp 85" not in text
    assert trim_search.header_param(text, "vdd") == 1.2
    assert trim_search.header_param(text, "vcm") == 0.6


def test_condition_at_a_given_supply_and_temperature():
    text = trim_search.at_condition(HEADER, vdd=1.32, temp=0)
    assert ".temp 0\n" in text
    assert trim_search.header_param(text, "vdd") == 1.32


def test_header_without_temperature_or_parameter_fails():
    raises(ValueError, trim_search.at_condition, ".param vdd=1.2\n")
    raises(ValueError, trim_search.header_param, HEADER, "vbias")


# decision printout

def test_decision_high_low_and_unresolved():
    assert trim_search.decision("decision 1.1 1.2e-08\n", 1.2, 31e-9) == 1
    assert trim_search.decision("decision -1.19 9e-09\n", 1.2, 31e-9) == -1
    assert trim_search.decision("decision 0.02 3.1e-08\n", 1.2, 31e-9) == 0


def test_decision_missing_or_garbled_fails():
    raises(trim_search.SimulationFailed, trim_search.decision, "", 1.2, 31e-9)
    raises(trim_search.SimulationFailed, trim_search.decision, "decision nan 1e-08\n", 1.2, 31e-9)
    raises(trim_search.SimulationFailed, trim_search.decision, "decision 1.1 1e-8\ndecision -1.1 1e-8\n", 1.2, 31e-9)


# searches

def test_flip_code_of_a_negative_offset():
    # -5 mV needs 35 mV ln(1 + 0.03 m) >= 5 mV, so m >= 5.12 and the flip is +6
    comparator = LogComparator(-5.0)
    assert trim_search.find_flip(comparator.decide) == 6
    assert comparator.runs <= 6


def test_flip_code_of_a_positive_offset():
    assert trim_search.find_flip(LogComparator(5.0).decide) == -5


def test_flip_code_clipped_at_both_ends():
    assert trim_search.find_flip(LogComparator(-40.0).decide) == 31
    assert trim_search.find_flip(LogComparator(40.0).decide) == -31


def test_trip_found_either_sign():
    comparator = LogComparator(1.234, unit=0.0)
    assert abs(trim_search.find_trip(comparator.decide, 0) - 1.234e-3) <= trim_search.RESOLUTION_MV * 1e-3
    comparator = LogComparator(-7.5, unit=0.0)
    assert abs(trim_search.find_trip(comparator.decide, 3) + 7.5e-3) <= trim_search.RESOLUTION_MV * 1e-3


def test_trip_from_a_known_end_and_beyond_the_first_guess():
    comparator = LogComparator(-20.0)
    trip = trim_search.find_trip(comparator.decide, 0, above=0.0, guess=1e-3)
    assert abs(trip + 20e-3) <= trim_search.RESOLUTION_MV * 1e-3


def test_trip_that_never_flips_fails():
    raises(trim_search.SimulationFailed, trim_search.find_trip, lambda code, vd: 1, 0)


def test_least_offset_code_in_both_orders():
    assert trim_search.least_offset_code({0: -0.3e-3, 1: 0.6e-3}) == 0
    assert trim_search.least_offset_code({1: 0.6e-3, 0: -0.3e-3}) == 0
    assert trim_search.least_offset_code({0: -0.7e-3, 1: 0.4e-3}) == 1
    assert trim_search.least_offset_code({1: 0.4e-3, 0: -0.7e-3}) == 1


def test_least_offset_code_tie_and_bad_input():
    assert trim_search.least_offset_code({-3: 0.5e-3, -4: -0.5e-3}) == -3
    raises(ValueError, trim_search.least_offset_code, {})
    raises(ValueError, trim_search.least_offset_code, {2: float("nan"), 3: 0.1e-3})


def test_trim_figures_landing_one_code_off():
    # offsets -5 + 35 ln(1.15) = -0.108 mV at +5 and -5 + 35 ln(1.18) = +0.793 mV at +6
    figures = trim_search.landing_figures(*trim_search.trim_procedure(LogComparator(-5.0).decide))
    assert figures["trim_code"] == 6
    assert figures["trim_code_error"] == 1
    assert abs(figures["offset_after_trim_mv"] - 0.793) < 0.03
    assert abs(figures["offset_before_trim_mv"] + 5.0) < 0.03


def test_trim_figures_landing_on_the_least_offset():
    # offsets -0.608 mV at +5 and +0.293 mV at +6
    figures = trim_search.landing_figures(*trim_search.trim_procedure(LogComparator(-5.5).decide))
    assert figures["trim_code"] == 6
    assert figures["trim_code_error"] == 0
    assert abs(figures["offset_after_trim_mv"] - 0.293) < 0.03


def test_trim_figures_of_a_positive_offset():
    # +4 mV: -35 ln(1 + 0.03 m) reaches -4 mV only at m = 4.03, so -4 is the first code that reads low
    figures = trim_search.landing_figures(*trim_search.trim_procedure(LogComparator(4.0).decide))
    assert figures["trim_code"] == -4
    assert abs(figures["offset_before_trim_mv"] - 4.0) < 0.03


if __name__ == "__main__":
    tests = [value for name, value in sorted(globals().items()) if name.startswith("test_")]
    for test in tests:
        test()
    print(f"{len(tests)} tests passed")
