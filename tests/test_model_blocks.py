import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_blocks  # noqa: E402
import model_figures  # noqa: E402

UNIT = 55e-15


def nominal_caps(top_wiring=8e-15, lsb_wiring=4e-15):
    caps = {f"b{bit}": UNIT * 2 ** (bit - 4) for bit in range(4, 12)}
    caps.update({f"b{bit}": UNIT * 2 ** bit for bit in range(4)})
    caps.update(bh=UNIT / 2, bq=UNIT / 4, bt=UNIT / 4, bridge=UNIT * 16 / 15, top_wiring=top_wiring, lsb_wiring=lsb_wiring)
    return caps


def step_gains(caps, top_parasitic, lsb_parasitic):
    """Top-node gains of a step on bit 10 and on the count, from the two-node charge equations."""
    total_top = sum(caps[f"b{bit}"] for bit in range(4, 12)) + caps["bridge"] + top_parasitic
    total_lsb = sum(caps[name] for name in model_blocks.LSB_NAMES) + caps["bridge"] + lsb_parasitic
    determinant = total_top * total_lsb - caps["bridge"] ** 2
    count = sum(caps[f"b{bit}"] for bit in range(4))
    return caps["b10"] * total_lsb / determinant, count * caps["bridge"] / determinant


# node parasitics

def test_parasitics_from_known_gains():
    caps = nominal_caps()
    for top, lsb in ((43e-15, 4.5e-15), (20e-15, 9e-15)):
        found = model_blocks.node_parasitics(caps, *step_gains(caps, top, lsb))
        assert found[0] == pytest.approx(top, abs=1e-18)
        assert found[1] == pytest.approx(lsb, abs=1e-18)


def test_parasitics_swapped_gains_are_not_a_fit():
    caps = nominal_caps()
    gain_msb, gain_count = step_gains(caps, 43e-15, 4.5e-15)
    top, lsb = model_blocks.node_parasitics(caps, gain_count, gain_msb)
    assert lsb < 0 or top < 0


def test_parasitics_refuse_a_dead_step():
    caps = nominal_caps()
    with pytest.raises(model_blocks.BlockRunFailed):
        model_blocks.node_parasitics(caps, 0.25, 0.0)
    with pytest.raises(model_blocks.BlockRunFailed):
        model_blocks.node_parasitics(caps, -0.25, 0.0036)


# capacitor listing

SHOWN = """
 Capacitor: Fixed capacitor
     device   c.xarrp.xcb11_0.c1   c.xarrp.xcb11_1.c1   c.xarrp.xwtop.c1
      model            cmim_core            cmim_core                    C
capacitance          5.49529e-14          5.48127e-14                8e-15

 Capacitor: Fixed capacitor
     device   c.xarrp.xcbridge.c1   c.xarrn.xcb11_0.c1
      model             cmim_core            cmim_core
capacitance            5.8694e-14          5.5e-14
"""


def test_shown_capacitances_read_every_table():
    values = model_blocks.shown_capacitances(SHOWN)
    assert values["c.xarrp.xcb11_1.c1"] == pytest.approx(5.48127e-14)
    assert values["c.xarrp.xcbridge.c1"] == pytest.approx(5.8694e-14)
    assert len(values) == 5


def test_shown_capacitances_refuse_garbled_rows():
    with pytest.raises(model_blocks.BlockRunFailed):
        model_blocks.shown_capacitances(SHOWN.replace("5.48127e-14                8e-15", "5.48127e-14"))
    with pytest.raises(model_blocks.BlockRunFailed):
        model_blocks.shown_capacitances("no capacitor here\n")


SCHEMATIC = Path(__file__).resolve().parent.parent / "cells" / "dac_array.spice"


def listing(instance, caps_per_unit=UNIT):
    """What 'show c' lists for one schematic instance, every unit at caps_per_unit."""
    values = {}
    for device, (_, minus, _) in model_blocks.subckt_devices(SCHEMATIC.read_text()).items():
        values[f"c.{instance}.{device}.c1"] = caps_per_unit if minus != "vssa" else UNIT / 4
    values[f"c.{instance}.xcbh.c1"] = UNIT / 2
    values[f"c.{instance}.xcbq.c1"] = UNIT / 4
    return values


def test_array_capacitances_sum_each_bit():
    devices = model_blocks.subckt_devices(SCHEMATIC.read_text())
    values = listing("xarrn")
    values.update(listing("xarrp", caps_per_unit=2 * UNIT))
    caps = model_blocks.array_capacitances(values, "xarrn", devices)
    assert caps["b11"] == pytest.approx(128 * UNIT)
    assert caps["b4"] == pytest.approx(UNIT)
    assert caps["b3"] == pytest.approx(8 * UNIT)
    assert caps["bt"] == pytest.approx(UNIT / 4)
    assert caps["bridge"] == pytest.approx(UNIT)
    assert caps["top_wiring"] == caps["lsb_wiring"] == 0
    assert model_blocks.array_capacitances(values, "xarrp", devices)["b11"] == pytest.approx(256 * UNIT)


def test_array_capacitances_refuse_a_missing_bit_or_a_stranger():
    devices = model_blocks.subckt_devices(SCHEMATIC.read_text())
    values = listing("xarrn")
    del values["c.xarrn.xcb4_0.c1"]
    with pytest.raises(model_blocks.BlockRunFailed):
        model_blocks.array_capacitances(values, "xarrn", devices)
    values = listing("xarrn")
    values["c.xarrn.xextra.c1"] = 1e-15
    with pytest.raises(model_blocks.BlockRunFailed):
        model_blocks.array_capacitances(values, "xarrn", devices)


EXTRACTED = """* dac_array, extracted
.subckt dac_array TOP LSB B11 B10 B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BH BQ VSSA
X0 TOP B11 cap_cmim l=6u w=6u
X1 TOP B10 cap_cmim l=6u w=6u
X2 TOP B9 cap_cmim l=6u w=6u
X3 TOP B8 cap_cmim l=6u w=6u
X4 TOP B7 cap_cmim l=6u w=6u
X5 TOP B6 cap_cmim l=6u w=6u
X6 TOP B5 cap_cmim l=6u w=6u
X7 TOP B4 cap_cmim l=6u w=6u
X8 VSSA VSSA cap_cmim l=6u w=6u
X9 TOP LSB cap_cmim l=6.26u
+ w=6u
X10 LSB B3 cap_cmim l=6u w=6u
X11 LSB B2 cap_cmim l=6u w=6u
X12 LSB B1 cap_cmim l=6u w=6u
X13 LSB B0 cap_cmim l=6u w=6u
X14 LSB BH cap_cmim l=3u w=6u
X15 LSB BQ cap_cmim l=1.5u w=6u
X16 LSB VSSA cap_cmim l=1.5u w=6u
Cw0 B11 TOP 1.5e-13
Cw1 B3 TOP 1e-16
Cw2 B11 LSB 2e-16
Cw3 LSB TOP 3e-15
Cw4 TOP VSSA 1.8e-14
Cw5 TOP untied_substrate 1.2e-14
Cw6 LSB untied_substrate 8e-15
Cw7 B11 B10 7e-13
Cw8 B0 VSSA 2e-15
Rsubstrate untied_substrate 0 1m
.ends dac_array
"""


def extracted_listing(instance):
    values = {f"c.{instance}.x{index}.c1": UNIT for index in range(16)}
    values.update({f"c.{instance}.x14.c1": UNIT / 2, f"c.{instance}.x15.c1": UNIT / 4, f"c.{instance}.x16.c1": UNIT / 4})
    for line in EXTRACTED.splitlines():
        if line.startswith("Cw"):
            name, _, _, farads = line.split()
            values[f"c.{instance}.{name.lower()}"] = float(farads)
    return values


def test_array_capacitances_place_extracted_devices_by_their_nets():
    devices = model_blocks.subckt_devices(EXTRACTED)
    assert devices["x9"] == ("top", "lsb", "cap_cmim")
    caps = model_blocks.array_capacitances(extracted_listing("xarrp"), "xarrp", devices)
    assert caps["b10"] == pytest.approx(UNIT)
    assert caps["bridge"] == pytest.approx(UNIT + 3e-15)
    assert caps["bt"] == pytest.approx(UNIT / 4)
    assert caps["top_wiring"] == pytest.approx(30e-15)
    assert caps["lsb_wiring"] == pytest.approx(8e-15)

    # couplings across the bridge count in their bit by the lsb node's total against the bridge
    total_lsb = UNIT + 3e-15 + 4 * UNIT + UNIT / 2 + UNIT / 4 + UNIT / 4 + 8e-15 + 2e-16
    ratio = total_lsb / (UNIT + 3e-15)
    assert caps["b11"] == pytest.approx(UNIT + 1.5e-13 + 2e-16 / ratio)
    assert caps["b3"] == pytest.approx(UNIT + 1e-16 * ratio)


def test_crossed_couplings_keep_the_top_node_steps():
    """The model's gains from the folded bits match the two-node equations with the couplings in place."""
    values = extracted_listing("xarrp")
    devices = model_blocks.subckt_devices(EXTRACTED)
    caps = model_blocks.array_capacitances(values, "xarrp", devices)
    bridge = UNIT + 3e-15
    top_outside, lsb_outside = 20e-15, 3e-15
    total_top = 8 * UNIT + 1.5e-13 + 1e-16 + bridge + 30e-15 + top_outside
    total_lsb = bridge + 4 * UNIT + UNIT + 2e-16 + 8e-15 + lsb_outside
    determinant = total_top * total_lsb - bridge ** 2
    true_gains = {"b10": UNIT * total_lsb / determinant,
                  "b11": ((UNIT + 1.5e-13) * total_lsb + 2e-16 * bridge) / determinant,
                  "count": (4 * UNIT * bridge + 1e-16 * total_lsb) / determinant,
                  "b3": (UNIT * bridge + 1e-16 * total_lsb) / determinant}

    top, lsb = model_blocks.node_parasitics(caps, true_gains["b10"], true_gains["count"])
    model_top = top + caps["bridge"] + sum(caps[f"b{bit}"] for bit in model_blocks.MSB_BITS)
    model_lsb = lsb + caps["bridge"] + sum(caps[name] for name in model_blocks.LSB_NAMES)
    model_determinant = model_top * model_lsb - caps["bridge"] ** 2
    assert model_top == pytest.approx(total_top, rel=1e-5)
    assert model_lsb == pytest.approx(total_lsb, rel=1e-5)
    assert caps["b11"] * model_lsb / model_determinant == pytest.approx(true_gains["b11"], rel=1e-5)
    # the fold reckons the lsb node without the 3 fF outside the array, 1% off on a 0.1 fF coupling
    assert caps["b3"] * caps["bridge"] / model_determinant == pytest.approx(true_gains["b3"], rel=2e-4)


def test_an_unknown_net_or_device_is_refused():
    text = EXTRACTED.replace("Cw8 B0 VSSA", "Cw8 TOP stray")
    values = extracted_listing("xarrp")
    with pytest.raises(model_blocks.BlockRunFailed):
        model_blocks.array_capacitances(values, "xarrp", model_blocks.subckt_devices(text))
    with pytest.raises(model_blocks.BlockRunFailed):
        model_blocks.array_capacitances({"c.xarrp.cw9": 1e-15, **values}, "xarrp", model_blocks.subckt_devices(EXTRACTED))
    with pytest.raises(model_blocks.BlockRunFailed):
        model_blocks.subckt_devices(EXTRACTED.replace(".ends dac_array", ""))


# sampler tracking

def tracking_values(error, residue, vcm=0.6):
    """Measures of the front-end deck for a static error e(vd) and a residue r(v) of each side's step."""
    values = {}
    held = {"p": vcm + model_blocks.START_LEVEL_V / 2, "n": vcm - model_blocks.START_LEVEL_V / 2}
    for index, level in enumerate(model_blocks.LEVELS_V):
        for side, sign in (("p", 1), ("n", -1)):
            source = vcm + sign * level / 2
            static = source + sign * error(level) / 2
            first = static + residue(source) * (held[side] - static)
            second = static + residue(source) * (first - static)
            values[f"source_{side}{2 * index}"] = values[f"source_{side}{2 * index + 1}"] = source
            values[f"held_{side}{2 * index}"], values[f"held_{side}{2 * index + 1}"] = first, second
            held[side] = second
    return values


def test_tracking_recovers_the_static_error_and_the_residue():
    def error(vd):
        return 1e-4 + 3e-4 * vd - 2e-4 * vd ** 3

    def residue(volts):
        return 1e-5 + 1.4e-3 * math.exp(-((volts - 0.6) / 0.1) ** 2)

    found = model_blocks.tracking(tracking_values(error, residue), 0.6)
    # the second window still holds the residue of the first window's own residue, under 1 uV here
    for vd, value in zip(found["levels"], found["errors"]):
        assert value == pytest.approx(error(vd), abs=1e-6)
    for volts, logarithm in found["settling"]:
        assert math.exp(logarithm) == pytest.approx(residue(volts), rel=2e-3)
    # the common mode settles slowest
    assert max(found["settling"], key=lambda point: point[1])[0] == pytest.approx(0.6)


def test_tracking_refuses_a_level_without_a_step():
    values = tracking_values(lambda vd: 0.0, lambda volts: 1e-4)
    for side in ("p", "n"):
        values[f"held_{side}1"] = values[f"held_{side}2"]
        values[f"held_{side}3"] = values[f"held_{side}2"]
    with pytest.raises(model_blocks.BlockRunFailed):
        model_blocks.tracking(values, 0.6)


# trip search about an estimate

class Offset:
    def __init__(self, trip):
        self.trip = trip

    def decide(self, code, vd):
        return 1 if vd > self.trip else -1


@pytest.mark.parametrize("trip", [24.3e-3, 22.0e-3, 27.9e-3, 10e-3])
def test_trip_near_finds_the_trip_inside_and_outside_the_bracket(trip):
    found = model_blocks.trip_near(Offset(trip).decide, 31, 24.5e-3)
    assert abs(found - trip) <= model_blocks.LAW_RESOLUTION_V


# hold leakage

def leak_values(caps, top_parasitic, lsb_parasitic, conductance, start_top, source):
    """Leakage window measures of one side, the top node moved by a conductance to its input."""
    total_top = sum(caps[f"b{bit}"] for bit in range(4, 12)) + caps["bridge"] + top_parasitic
    total_lsb = sum(caps[name] for name in model_blocks.LSB_NAMES) + caps["bridge"] + lsb_parasitic
    charge_per_volt = total_top - caps["bridge"] ** 2 / total_lsb
    start, end = model_blocks.leak_window()
    moved = conductance * (source - start_top) * (end - start) * 1e-9 / charge_per_volt
    return {"leak_top_p_from": start_top, "leak_top_p_to": start_top + moved, "leak_move_p": moved,
            "leak_src_p_from": source, "leak_src_p_to": source}, charge_per_volt


@pytest.mark.parametrize("conductance, start_top, source", [(2e-9, 0.82, 1.07375), (1.5e-9, 0.38, 0.12625),
                                                            (-0.4e-9, 0.38, 0.12625)])
def test_hold_leakage_recovers_the_conductance(conductance, start_top, source):
    caps = nominal_caps()
    values, charge_per_volt = leak_values(caps, 40e-15, 4.5e-15, conductance, start_top, source)
    leak, current, found_charge = model_blocks.hold_leakage(values, "p", caps, 40e-15, 4.5e-15)
    # the plate moves by under a microvolt, so the mean difference is the starting one
    assert leak == pytest.approx(conductance, rel=1e-4)
    assert current == pytest.approx(conductance * (source - start_top), rel=1e-4)
    assert found_charge == pytest.approx(charge_per_volt)
    # the bridge and the floating lsb node take a little of the top node's charge
    assert 0.99 * found_charge < sum(caps[f"b{bit}"] for bit in range(4, 12)) + caps["bridge"] + 40e-15


def test_hold_leakage_refuses_a_plate_at_its_input():
    caps = nominal_caps()
    values, _ = leak_values(caps, 40e-15, 4.5e-15, 2e-9, 0.6, 0.65)
    with pytest.raises(model_blocks.BlockRunFailed):
        model_blocks.hold_leakage(values, "p", caps, 40e-15, 4.5e-15)


def test_leak_droop_is_the_hold_bench_case():
    front = {side: {"leak": leak, "charge_per_volt": 15e-12} for side, leak in (("p", 1.4e-9), ("n", 2.1e-9))}
    # each plate moves by G 0.475 V 2.4 us / C, and the two moves add in the difference
    expected = (1.4e-9 + 2.1e-9) * 0.475 * 2.4e-6 / 15e-12 / (1.0 / 2048)
    assert model_blocks.leak_droop_lsb(front) == pytest.approx(expected)
    front["n"]["leak"] = -1.4e-9
    assert model_blocks.leak_droop_lsb(front) == pytest.approx(0.0)


# offsets near the flip

LAW = model_figures.TrimLaw(1.5e-3, 0.034, 0.033, 0.029, 0.0, 0.0)
STEPS = {-1: 0.3e-3, 0: -0.2e-3, 1: 0.5e-3, 2: -0.1e-3, 3: 0.0}


def measured(law, codes, residuals=None):
    residuals = residuals or {}
    return {code: model_figures.trim_law(code, *law[:4]) + residuals.get(code, 0.0) for code in codes}


def test_near_flip_keeps_the_measured_offsets_over_the_law():
    offsets = measured(LAW, range(-1, 4), STEPS)
    first, residuals = model_blocks.near_flip(LAW, offsets)
    assert first == -1
    assert residuals == pytest.approx([STEPS[code] for code in range(-1, 4)], abs=1e-15)
    for code in range(-1, 4):
        offset = model_figures.model_trim_offset(code, LAW, first, residuals)
        assert offset == pytest.approx(offsets[code], abs=1e-15)
    # codes outside the window follow the law
    assert model_figures.model_trim_offset(4, LAW, first, residuals) == model_figures.trim_law(4, *LAW[:4])


@pytest.mark.parametrize("flip, window", [(31, range(27, 32)), (-31, range(-31, -26)), (30, range(27, 32))])
def test_near_flip_at_an_end_of_the_range_keeps_the_law_where_nothing_was_measured(flip, window):
    codes = range(max(flip - 2, -31), min(flip + 2, 31) + 1)
    offsets = measured(LAW, codes, {code: 0.4e-3 for code in codes})
    first, residuals = model_blocks.near_flip(LAW, offsets)
    assert range(first, first + len(residuals)) == window
    for code, residual in zip(window, residuals):
        assert residual == pytest.approx(0.4e-3 if code in offsets else 0.0, abs=1e-15)


class Part:
    """A comparator whose decision flips at a given offset for each trim code."""

    def __init__(self, offsets):
        self.offsets = offsets
        self.runs = 0

    def decide(self, code, vd):
        self.runs += 1
        return 1 if vd > self.offsets[code] else -1


def test_the_offsets_at_the_condition_are_sought_about_the_moved_law():
    offsets = measured(LAW, range(-1, 4), STEPS)
    figures = {"flip": 1, "law_points": {**measured(LAW, (31, -31)), **offsets}}
    # hot: code 0 moves 0.9 mV, code 31 3 mV and the flip 0.4 mV
    hot = {0: offsets[0] + 0.9e-3, 1: offsets[1] + 0.4e-3, 31: figures["law_points"][31] + 3e-3,
           -31: figures["law_points"][-31] - 2e-3}
    part = Part(hot)
    points = model_blocks.condition_points(part.decide, figures, hot[0])
    assert set(points) == {0, 1, 31, -31} and points[0] == hot[0]
    for code in (1, 31, -31):
        assert abs(points[code] - hot[code]) <= model_blocks.LAW_RESOLUTION_V
    # with the flip at code 0 its offset is the one already measured there
    figures["flip"] = 0
    assert set(model_blocks.condition_points(Part(hot).decide, figures, hot[0])) == {0, 31, -31}


def test_the_law_at_the_condition_meets_the_flip_and_keeps_the_steps():
    first, residuals = model_blocks.near_flip(LAW, measured(LAW, range(-1, 4), STEPS))
    hot = model_figures.TrimLaw(2.4e-3, 0.039, 0.031, 0.030, 0.0, 0.0)
    points = measured(hot, (0, 31, -31))
    points[1] = model_figures.trim_law(1, *hot[:4]) + STEPS[1]
    law, moved = model_blocks.condition_law(LAW, first, residuals, 1, points)
    assert law.worst_residual < 1e-6
    assert model_figures.model_trim_offset(1, law, first, moved) == pytest.approx(points[1], abs=1e-12)
    for code in (0, 31, -31):
        assert model_figures.trim_law(code, *law[:4]) == pytest.approx(points[code], abs=1e-6)
    # the window's steps about the flip are those of the trim condition
    for code in range(-1, 4):
        step = model_figures.model_trim_offset(code, law, first, moved) - model_figures.model_trim_offset(1, law, first, moved)
        law_step = model_figures.trim_law(code, *law[:4]) - model_figures.trim_law(1, *law[:4])
        assert step - law_step == pytest.approx(STEPS[code] - STEPS[1], abs=1e-12)


def test_the_law_at_the_condition_with_the_flip_at_code_0_refits_intercept_and_slope():
    first, residuals = model_blocks.near_flip(LAW, measured(LAW, range(-2, 3), {0: 0.3e-3}))
    hot = LAW._replace(v0=2.4e-3, slope=0.039)
    points = measured(hot, (0, 31, -31), {0: 0.3e-3})
    law, moved = model_blocks.condition_law(LAW, first, residuals, 0, points)
    assert (law.u_pos, law.u_neg) == (LAW.u_pos, LAW.u_neg)
    assert law.v0 == pytest.approx(2.4e-3, abs=1e-9) and law.slope == pytest.approx(0.039, rel=1e-6)
    assert model_figures.model_trim_offset(0, law, first, moved) == pytest.approx(points[0], abs=1e-12)


def test_the_law_at_the_condition_refuses_a_bad_fit():
    first, residuals = model_blocks.near_flip(LAW, measured(LAW, range(-2, 3)))
    points = measured(LAW, (0, 31, -31))
    points[0] += 3e-3
    with pytest.raises(ValueError):
        model_blocks.condition_law(LAW, first, residuals, 0, points)


# drift of the trimmed offset

def trimmed_part(hot):
    offsets = measured(LAW, range(-1, 4), STEPS)
    comparator = {"flip": 1, "offsets": offsets, "law_points": {**measured(LAW, (31, -31)), **offsets},
                  "condition_points": {**measured(hot, (0, 31, -31)), 1: model_figures.trim_law(1, *hot[:4]) + STEPS[1]}}
    return comparator, model_blocks.trim_model(comparator)


def test_the_model_shift_follows_the_offsets_at_the_condition():
    comparator, trim = trimmed_part(LAW._replace(v0=2.4e-3, slope=0.031))
    moved = comparator["condition_points"]
    shift = model_figures.offset_shift(trim, comparator["offsets"][1], moved[1], comparator["law_points"][0], moved[0], 1, 85.0)
    assert shift.transistors == pytest.approx(moved[1] - comparator["offsets"][1])
    assert shift.model == pytest.approx(shift.transistors, abs=1e-9)
    # a held law moves with code 0 and scales its trim term by absolute temperature, where the
    # slope here fell
    held = trim.law.slope * (358.15 / 300.15 - 1) * math.log1p(trim.law.u_pos)
    assert shift.assumed == pytest.approx(moved[0] - comparator["law_points"][0] + held, abs=1e-12)
    assert abs(shift.assumed - shift.transistors) > 10 * abs(shift.model - shift.transistors)


def test_the_trim_condition_shifts_nothing():
    comparator, _ = trimmed_part(LAW)
    del comparator["condition_points"]
    trim = model_blocks.trim_model(comparator)
    assert trim.condition_law == trim.law and trim.condition_residuals == trim.residuals
    offset = comparator["offsets"][1]
    shift = model_figures.offset_shift(trim, offset, offset, comparator["law_points"][0], comparator["law_points"][0], 1, 27.0)
    assert shift == (0.0, 0.0, 0.0)


# parameter file against the model

def blocks():
    caps = nominal_caps()
    front = {"tracking": [0.0, 3e-4, 0.0, -2e-4], "errors": [1e-4] * 5,
             "settling": [(0.12625, -11.0), (0.3625, -10.0), (0.6, -6.6), (0.8375, -9.3), (1.07375, -10.4)]}
    for side in ("p", "n"):
        front[side] = {"caps": caps, "top_parasitic": 30e-15, "lsb_parasitic": 4.5e-15, "leak": 1.5e-9,
                       "leak_current": 0.4e-9, "charge_per_volt": 15e-12}
    comparator = {"input_capacitance": (11e-15, 11e-15), "offset_0": 2e-3, "noise": 110e-6, "flip": 1,
                  "offsets": {-1: 0.5e-3, 0: 1.9e-3, 1: 3e-3, 2: 4.1e-3, 3: 5.3e-3},
                  "law_points": {-1: 0.5e-3, 0: 1.9e-3, 1: 3e-3, 2: 4.1e-3, 3: 5.3e-3, 31: 26e-3, -31: -22e-3},
                  "decisions": 40}
    return front, comparator


def test_parameters_name_every_value_once():
    front, comparator = blocks()
    comparator["condition_points"] = {0: 2e-3, 1: 3.3e-3, 31: 27e-3, -31: -23e-3}
    trim = model_blocks.trim_model(comparator)
    text = model_blocks.parameters(front, comparator, 1.08, 0.0, 1.0, trim)
    names = [line.split()[0] for line in text.splitlines() if line and not line.startswith("#")]
    assert len(names) == len(set(names)) == 67
    values = dict(line.split() for line in text.splitlines() if line and not line.startswith("#"))
    # the law is the one refitted at the condition, at the run's own temperature
    assert float(values["cmp_offset_v"]) == pytest.approx(trim.condition_law.v0)
    assert float(values["cmp_offset_v"]) != pytest.approx(trim.law.v0)
    assert float(values["cmp_trim_temp_c"]) == 0.0
    assert int(values["cmp_near_code"]) == -1
    residuals = [float(values[f"cmp_near_residual_{point}"]) for point in range(5)]
    assert model_figures.model_trim_offset(1, trim.condition_law, -1, residuals) == pytest.approx(3.3e-3, abs=1e-9)
    assert float(values["hold_leak_n"]) == pytest.approx(1.5e-9)
    assert float(values["c_p_top_par"]) == pytest.approx(41e-15)


@pytest.mark.parametrize("simulator", ["compiled", "icarus"])
def test_the_model_reads_the_parameters_that_the_benches_write(tmp_path, simulator):
    front, comparator = blocks()
    model = model_blocks.Model(tmp_path, model_blocks.parameters(front, comparator, 1.2, 27.0, 1.0), simulator=simulator)
    (tmp_path / "inputs.txt").write_text("-0.9475\n0\n0.9475\n")
    codes = model.codes("dc", "dc", 1, noise=False, inputs=tmp_path / "inputs.txt")
    assert len(codes) == 3 and codes[0] < 200 and 2040 <= codes[1] <= 2050 and codes[2] > 3900
    broken = (tmp_path / "model.params").read_text().replace("track_2", "track_two")
    (tmp_path / "model.params").write_text(broken)
    with pytest.raises(model_blocks.BlockRunFailed):
        model.codes("dc", "dc", 1, noise=False, inputs=tmp_path / "inputs.txt")


def test_a_comparator_noise_failure_stops_the_model_and_not_the_session():
    with pytest.raises(model_blocks.BlockRunFailed, match="output noise"):
        model_blocks.model_around({"noise_failure": "transistors give 20% of the comparator's output noise"})
