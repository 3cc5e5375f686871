import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dc  # noqa: E402
import modes  # noqa: E402

MODES = [bits for bits, _ in modes.CONVERSIONS]


def test_each_input_lands_mid_code_in_its_mode():
    for bits, code in modes.CONVERSIONS:
        vdiff = modes.mid_code_input(bits, code, 1.0)
        assert dc.ideal_code(vdiff, 1.0, bits) == code
        position = 2 ** (bits - 1) + vdiff / (2.0 / 2 ** bits)
        assert position - math.floor(position) == pytest.approx(0.5, abs=1e-6)


def test_mid_code_input_scales_with_the_mode():
    assert modes.mid_code_input(13, 4096, 1.0) == pytest.approx(122.0703125e-6)
    assert modes.mid_code_input(14, 8192, 1.0) == pytest.approx(61.03515625e-6)
    assert modes.mid_code_input(14, 0, 1.0) == pytest.approx(-1.0 + 61.03515625e-6)


def test_inputs_span_both_signs_away_from_the_dc_inputs():
    for bits in (13, 14):
        inputs = [modes.mid_code_input(width, code, 1.0) for width, code in modes.CONVERSIONS if width == bits]
        assert len(inputs) == 2
        assert min(inputs) < 0 < max(inputs)
    for bits, code in modes.CONVERSIONS:
        vdiff = modes.mid_code_input(bits, code, 1.0)
        assert min(abs(vdiff - other) for other in dc.INPUTS_V) > 0.04


def test_conversions_run_at_13_then_14_bits():
    assert MODES == [13, 13, 14, 14]
    assert modes.RES_CHANGE_CONVERSION == 1


def test_drdy_follows_27_and_28_cycles():
    assert modes.ready_cycles(MODES) == [27, 54, 82, 110]
    assert modes.ready_cycles([12, 14]) == [26, 54]
    starts = modes.starts_ns(MODES)
    assert starts == [1250, 3950, 6650, 9450, 12250]


def test_res_changes_inside_the_second_conversion_between_edges():
    starts = modes.starts_ns(MODES)
    change = modes.res_change_ns(MODES)
    assert starts[1] + 10 * dc.PERIOD_NS < change < starts[2] - 10 * dc.PERIOD_NS
    # rising edges at 50 ns and every period after, falling edges half a period later
    assert (change - 50) % dc.PERIOD_NS == pytest.approx(dc.PERIOD_NS / 4)


def schedule(high_cycles, total=110, vdd=1.2):
    return [vdd if cycle in high_cycles else 0.0 for cycle in range(total + 1)]


def test_the_right_drdy_schedule_passes():
    modes.check_ready(schedule({27, 54, 82, 110}), MODES, 1.2)


@pytest.mark.parametrize("high", [
    {27, 54, 82},            # last pulse lost
    {27, 55, 83, 111},       # second conversion taken at 14 bits
    {26, 52, 80, 108},       # a 12-bit first conversion
    {27, 28, 54, 82, 110},   # a pulse two cycles wide
    {0, 27, 54, 82, 110},    # a pulse at the first edge after reset
])
def test_a_wrong_drdy_schedule_fails(high):
    with pytest.raises(ValueError, match="DRDY"):
        modes.check_ready(schedule(high), MODES, 1.2)


def test_a_mid_rail_drdy_fails():
    levels = schedule({27, 54, 82, 110})
    levels[40] = 0.6
    with pytest.raises(ValueError, match="cycle 40"):
        modes.check_ready(levels, MODES, 1.2)


def complete(codes, vdd=1.2, ready=(27, 54, 82, 110)):
    values = {"power_avg": 1e-5, "reference_avg": 4e-6, "interface_avg": 2e-6}
    for conversion, code in enumerate(codes):
        for bit in range(dc.WIDTH):
            values[f"dout{conversion}_{bit}"] = vdd if (code >> bit) & 1 else 0.0
        for node in ("lsbp", "lsbn"):
            values[f"{node}_max{conversion}"] = 0.9
            values[f"{node}_min{conversion}"] = 0.1
    for cycle in range(111):
        values[f"drdy_cycle{cycle}"] = vdd if cycle in ready else 0.0
    return values


def test_results_read_each_mode_and_its_ideal_code():
    found = modes.results(complete([830, 5300, 5735, 15600]), 1.2, 1.0)
    assert [(bits, code, ideal) for bits, _, code, ideal in found] == [
        (13, 830, 819), (13, 5300, 5325), (14, 5735, 5735), (14, 15600, 15565)]
    assert modes.worst_error(found, 13) == 25
    assert modes.worst_error(found, 14) == 35


def test_worst_error_takes_the_larger_in_either_order():
    first = [(13, 0.0, 10, 4), (13, 0.0, 2, 5), (14, 0.0, 9, 9), (14, 0.0, 1, 8)]
    second = [first[1], first[0], first[3], first[2]]
    for found in (first, second):
        assert modes.worst_error(found, 13) == 6
        assert modes.worst_error(found, 14) == 7
    with pytest.raises(ValueError):
        modes.worst_error(first, 12)


def test_a_high_bit_above_13_bits_fails():
    # a 13-bit code with DOUT13 set reads as a 14-bit code of the same low bits
    values = complete([819 + 8192, 5325, 5735, 15565])
    with pytest.raises(ValueError, match="conversion 1: DOUT13"):
        modes.results(values, 1.2, 1.0)


def test_a_late_drdy_fails_in_results():
    with pytest.raises(ValueError, match="DRDY"):
        modes.results(complete([819, 5325, 5735, 15565], ready=(27, 55, 83, 111)), 1.2, 1.0)


def test_a_missing_measure_fails():
    for name in ("dout2_13", "drdy_cycle82", "power_avg", "lsbn_min3"):
        values = complete([819, 5325, 5735, 15565])
        del values[name]
        with pytest.raises(ValueError, match="measures found nothing"):
            modes.results(values, 1.2, 1.0)
    values = complete([819, 5325, 5735, 15565])
    values["dout0_0"] = math.nan
    with pytest.raises(ValueError):
        modes.results(values, 1.2, 1.0)


def test_deck_sets_res_reads_every_cycle_and_keeps_the_step_cap():
    text = modes.deck("header.spice", "cells.spice", "logic.spice", -4, 1.2, 1.0, 0.6)
    change = modes.res_change_ns(MODES)
    assert f"vres0 res0_s 0 pwl(0 0 {change:g}n 0 {change + 1:g}n 1.2)" in text
    assert f"vres1 res1_s 0 pwl(0 0 {dc.RAMP_NS}n 1.2)" in text
    assert len([line for line in text.splitlines() if line.startswith("meas tran drdy_cycle")]) == 111
    assert len([line for line in text.splitlines() if line.startswith("meas tran dout")]) == 4 * 14
    assert f"tran 0.2n {modes.starts_ns(MODES)[-1] + 60:g}n 0 0.5n uic" in text
    assert dc.DUT_LINE in text


def test_inputs_change_between_samplings():
    starts = modes.starts_ns(MODES)
    inputs = [modes.mid_code_input(bits, code, 1.0) for bits, code in modes.CONVERSIONS]
    words = modes.input_pwl(+1, 0.6, inputs, starts).split()
    times = [float(word.rstrip("n")) for word in words[0::2]]
    levels = [float(word) for word in words[1::2]]
    assert times == sorted(times)
    assert levels[0] == pytest.approx(0.6 + inputs[0] / 2)
    assert levels[-1] == pytest.approx(0.6 + inputs[-1] / 2)
    # each change falls after the previous conversion's sampling and before the next one's
    for conversion in range(1, 4):
        change = times[2 * conversion - 1]
        assert starts[conversion - 1] + 2 * dc.PERIOD_NS < change < starts[conversion] - 5
