import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dc  # noqa: E402


def test_ideal_codes_of_the_five_inputs():
    assert [dc.ideal_code(volts, 1.0) for volts in dc.INPUTS_V] == [107, 1075, 2048, 3020, 3988]


def test_ideal_code_follows_the_reference_and_clips():
    assert dc.ideal_code(-0.9475, 0.5) == 0
    assert dc.ideal_code(0.9475, 0.5) == 4095
    assert dc.ideal_code(0.25, 0.5) == 3072


def test_bits_are_read_msb_first():
    low, high = 0.0, 1.2
    assert dc.code_from_bits([high] + [low] * 11, 1.2) == 2048
    assert dc.code_from_bits([low] * 11 + [high], 1.2) == 1
    assert dc.code_from_bits([high] * 12, 1.2) == 4095


def test_a_mid_rail_bit_fails():
    with pytest.raises(ValueError):
        dc.code_from_bits([0.0] * 11 + [0.6], 1.2)


def test_measures_parse_and_mark_garbage():
    found = dc.measures("dout1_11            =  1.199e+00 at= 5.5e-06\npower_avg = failed\n")
    assert found["dout1_11"] == pytest.approx(1.199)
    assert math.isnan(found["power_avg"])


def complete(codes, vdd=1.2):
    values = {"power_avg": 1e-5, "reference_avg": 4e-6, "interface_avg": 2e-6}
    for conversion, code in enumerate(codes):
        for bit in range(dc.WIDTH):
            values[f"dout{conversion}_{bit}"] = vdd if (code >> bit) & 1 else 0.0
        values[f"drdy{conversion}"] = vdd
        for node in ("lsbp", "lsbn"):
            values[f"{node}_max{conversion}"] = 0.9
            values[f"{node}_min{conversion}"] = 0.1
    return values


def test_results_pair_each_code_with_its_input():
    found = dc.results(complete([100, 1075, 2050, 3020, 3990]), 1.2, 1.0)
    assert [(code, ideal) for _, code, ideal in found] == [(100, 107), (1075, 1075), (2050, 2048), (3020, 3020), (3990, 3988)]


def test_a_missing_measure_fails():
    values = complete([107, 1075, 2048, 3020, 3988])
    del values["dout2_4"]
    with pytest.raises(ValueError):
        dc.results(values, 1.2, 1.0)


def test_a_high_pin_above_twelve_bits_fails():
    for bit in (13, 12):
        values = complete([107, 1075, 2048, 3020, 3988])
        values[f"dout3_{bit}"] = 1.2
        with pytest.raises(ValueError, match=f"DOUT{bit}"):
            dc.results(values, 1.2, 1.0)


def test_pins_are_read_right_justified():
    low, high = 0.0, 1.2
    assert dc.code_from_pins([low, low, high] + [low] * 11, 12, 1.2) == 2048
    assert dc.code_from_pins([low, high] + [low] * 12, 13, 1.2) == 4096
    assert dc.code_from_pins([high] + [low] * 12 + [high], 14, 1.2) == 8193
    with pytest.raises(ValueError, match="DOUT13"):
        dc.code_from_pins([high, low, high] + [low] * 11, 12, 1.2)
    with pytest.raises(ValueError, match="DOUT13"):
        dc.code_from_pins([high] + [low] * 13, 13, 1.2)
    with pytest.raises(ValueError):
        dc.code_from_pins([low] * 12, 12, 1.2)


def test_ideal_code_of_the_wider_modes():
    # 13 bits: 244.1 uV; 14 bits: 122.1 uV
    assert dc.ideal_code(0.0, 1.0, 13) == 4096
    assert dc.ideal_code(0.0, 1.0, 14) == 8192
    assert dc.ideal_code(0.001, 1.0, 13) == 4100
    assert dc.ideal_code(0.001, 1.0, 14) == 8200
    assert dc.ideal_code(-0.001, 1.0, 14) == 8183
    assert dc.ideal_code(0.99999, 1.0, 14) == 16383
    assert dc.ideal_code(-1.5, 1.0, 13) == 0


def test_a_low_drdy_fails():
    values = complete([107, 1075, 2048, 3020, 3988])
    values["drdy2"] = 0.0
    with pytest.raises(ValueError):
        dc.results(values, 1.2, 1.0)


def test_inputs_change_half_a_conversion_before_sampling():
    points = dc.input_pwl(+1, 0.6).split()
    times = [float(word.rstrip("n")) for word in points[0::2]]
    assert times == sorted(times)
    assert times[1] == dc.start_ns(1) - dc.CYCLES * dc.PERIOD_NS / 2
    assert float(points[-1]) == pytest.approx(0.6 + 0.9475 / 2)


def test_the_first_conversion_is_judged():
    values = complete([116, 1075, 2048, 3020, 3988])
    found = dc.results(values, 1.2, 1.0)
    assert found[0] == (-0.9475, 116, 107)
    values["drdy0"] = 0.0
    with pytest.raises(ValueError):
        dc.results(values, 1.2, 1.0)


def test_reset_is_released_after_the_supplies_and_before_a_rising_edge():
    assert dc.RAMP_NS < dc.RESET_RELEASE_NS < dc.FIRST_EDGE_NS
    # rising clock edges at 50 ns and every period after
    assert (dc.FIRST_EDGE_NS - 50) % dc.PERIOD_NS == 0
    assert dc.FIRST_EDGE_NS - dc.PERIOD_NS < dc.RESET_RELEASE_NS


def test_deck_reads_each_conversion_once_and_ramps_the_supplies():
    text = dc.deck("header.spice", "cells.spice", "logic.spice", 3, 1.2, 1.0, 0.6)
    assert [line.split()[2] for line in text.splitlines() if line.startswith("meas tran drdy")] == [f"drdy{k}" for k in range(5)]
    assert f"vvdda vdda_s 0 pwl(0 0 {dc.RAMP_NS}n 1.2)" in text
    assert f"vvref vref_s 0 pwl(0 0 {dc.RAMP_NS}n 1.0)" in text
    assert f"tran 0.2n {dc.start_ns(5) + 60:g}n 0 0.5n uic" in text


def test_deck_ties_res_low_and_reads_every_pin():
    text = dc.deck("header.spice", "cells.spice", "logic.spice", 3, 1.2, 1.0, 0.6)
    assert "rres1 res1 0 1k" in text and "rres0 res0 0 1k" in text
    assert " clk rst_n res1 res0 trim5 " in text
    assert " dout13 dout12 dout11 " in text
    for conversion in range(5):
        assert f"meas tran dout{conversion}_13 find v(dout13)" in text
        assert f"meas tran dout{conversion}_12 find v(dout12)" in text


def test_the_model_runs_only_at_each_corners_own_condition():
    assert dc.at_own_condition("tt", 1.2, 27.0)
    assert dc.at_own_condition("slow", 1.08, 0.0)
    assert dc.at_own_condition("fast", 1.32, 85.0)
    assert not dc.at_own_condition("slow", 1.32, 0.0)
    assert not dc.at_own_condition("fast", 1.08, 85.0)
    assert not dc.at_own_condition("tt", 1.08, 27.0)
    assert not dc.at_own_condition("unknown", 1.2, 27.0)
