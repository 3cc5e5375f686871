import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_blocks  # noqa: E402
import model_linearity  # noqa: E402

NOMINAL = ROOT / "model" / "nominal.params"
SEED = 3
PERIOD_NS = 100
CYCLES = 26

# one 12-bit LSB is 1/16 of an MSB unit of 54.96 fF
UNIT_F = 54.96e-15
NOMINAL_B11_F = 128 * UNIT_F


def both(tmp_path, text=None):
    text = NOMINAL.read_text() if text is None else text
    return (model_blocks.Model(tmp_path / "icarus", text, simulator="icarus"),
            model_blocks.Model(tmp_path / "compiled", text))


# same codes in both simulators

def test_a_noisy_ramp_is_the_same_in_both(tmp_path):
    icarus, compiled = both(tmp_path)
    arguments = dict(start=-1.01, stop=1.01, conversions=6000)
    expected = icarus.codes("ramp", "ramp", SEED, noise=True, **arguments)
    found = compiled.codes("ramp", "ramp", SEED, noise=True, **arguments)
    assert len(found) == len(expected) == 6000
    assert found == expected
    # the noise acts, so the comparison covers the noise source's order of draws
    other = compiled.codes("ramp", "other", SEED + 1, noise=True, **arguments)
    assert sum(a != b for a, b in zip(found, other)) > 100
    assert min(found) == 0 and max(found) == 4095


def test_a_noisy_sine_is_the_same_in_both(tmp_path):
    icarus, compiled = both(tmp_path)
    arguments = dict(amplitude="0.89", frequency="1027.37", conversions=2048)
    expected = icarus.codes("sine", "sine", SEED, noise=True, **arguments)
    found = compiled.codes("sine", "sine", SEED, noise=True, **arguments)
    assert len(found) == 2048 and found == expected
    assert max(found) - min(found) > 3500


def offset_text(volts):
    text = re.sub(r"(?m)^cmp_offset_v 0$", f"cmp_offset_v {volts}", NOMINAL.read_text())
    assert text != NOMINAL.read_text()
    return text


def test_a_noisy_trim_search_and_the_dc_mode_are_the_same_in_both(tmp_path):
    icarus, compiled = both(tmp_path, offset_text(0.004))
    expected = icarus.run("trim", "trim", SEED, noise=True, decisions=65)
    assert compiled.run("trim", "trim", SEED, noise=True, decisions=65) == expected
    assert expected[-1] != "chosen 0"
    (tmp_path / "inputs.txt").write_text("-0.9475\n-0.475\n0\n0.475\n0.9475\n")
    expected = icarus.codes("dc", "dc", SEED, noise=False, trim=-3, inputs=tmp_path / "inputs.txt")
    assert compiled.codes("dc", "dc", SEED, noise=False, trim=-3, inputs=tmp_path / "inputs.txt") == expected


def replaced(text, changes):
    for name, value in changes.items():
        text, count = re.subn(rf"(?m)^{name} \S+$", f"{name} {value}", text)
        assert count == 1, name
    return text


DC_INPUTS = "-0.9475\n-0.475\n0\n0.475\n0.9475\n"


def test_the_offsets_near_the_flip_act_on_their_codes_only(tmp_path):
    (tmp_path / "inputs.txt").write_text(DC_INPUTS)
    plain = model_blocks.Model(tmp_path / "plain", NOMINAL.read_text())
    # 2 mV more offset at code -3, the third of the window from -5
    stepped = replaced(NOMINAL.read_text(), {"cmp_near_code": -5, "cmp_near_residual_2": "2e-3"})
    icarus, compiled = both(tmp_path, stepped)
    for code, moved in ((-3, True), (-6, False), (-2, False)):
        base = plain.codes("dc", f"dc{code}", SEED, noise=False, trim=code, inputs=tmp_path / "inputs.txt")
        found = compiled.codes("dc", f"dc{code}", SEED, noise=False, trim=code, inputs=tmp_path / "inputs.txt")
        assert icarus.codes("dc", f"dc{code}", SEED, noise=False, trim=code, inputs=tmp_path / "inputs.txt") == found
        if moved:
            # 2 mV at the comparator is about 4 LSB of input
            assert all(3 <= before - after <= 5 for before, after in zip(base, found)), (base, found)
        else:
            assert found == base


@pytest.mark.parametrize("text", ["cmp_near_code -2.5", "cmp_near_code 28", "cmp_near_code -32"])
def test_a_near_flip_window_outside_the_range_stops_the_model(tmp_path, text):
    model = model_blocks.Model(tmp_path, re.sub(r"(?m)^cmp_near_code -2$", text, NOMINAL.read_text()))
    with pytest.raises(model_blocks.BlockRunFailed):
        model.codes("ramp", "ramp", SEED, noise=False, start=-0.5, stop=0.5, conversions=2)


def test_hold_leakage_pulls_each_plate_towards_its_input(tmp_path):
    (tmp_path / "inputs.txt").write_text(DC_INPUTS)
    plain = model_blocks.Model(tmp_path / "plain", NOMINAL.read_text())
    base = plain.codes("dc", "dc", SEED, noise=False, inputs=tmp_path / "inputs.txt")
    # 20 nS over a 2.6 us conversion moves a plate 0.47 V from its input by about 1.6 mV
    icarus, compiled = both(tmp_path, replaced(NOMINAL.read_text(), {"hold_leak_p": "20e-9", "hold_leak_n": "20e-9"}))
    found = compiled.codes("dc", "dc", SEED, noise=False, inputs=tmp_path / "inputs.txt")
    assert icarus.codes("dc", "dc", SEED, noise=False, inputs=tmp_path / "inputs.txt") == found
    assert found[4] > base[4] and found[0] < base[0]
    assert (found[4] - base[4]) + (base[0] - found[0]) >= 5
    assert abs(found[2] - base[2]) <= 1


def conversions_run(log, cycles=CYCLES):
    """Conversion times from reset to the end of an Icarus run."""
    finish = re.search(r"\$finish called at (\d+) \(1ps\)", log.read_text())
    assert finish, "vvp printed no finish time"
    return int(finish[1]) / 1000 / (cycles * PERIOD_NS)


def test_the_record_starts_at_the_first_conversion_after_reset(tmp_path):
    icarus = model_blocks.Model(tmp_path, NOMINAL.read_text(), simulator="icarus")
    icarus.codes("ramp", "ramp", SEED, noise=False, start=-0.5, stop=0.5, conversions=20)
    # reset and half a cycle of read-out come on top of exactly 20 conversions
    assert 20 < conversions_run(tmp_path / "ramp.log") < 21


# 13-bit and 14-bit modes

@pytest.mark.parametrize("bits", [13, 14])
def test_a_noisy_ramp_and_sine_are_the_same_in_both_at_more_bits(tmp_path, bits):
    icarus, compiled = both(tmp_path)
    arguments = dict(start=-1.01, stop=1.01, conversions=4000)
    expected = icarus.codes("ramp", "ramp", SEED, noise=True, bits=bits, **arguments)
    assert compiled.codes("ramp", "ramp", SEED, noise=True, bits=bits, **arguments) == expected
    assert min(expected) == 0 and max(expected) == 2**bits - 1
    arguments = dict(amplitude="0.89", frequency="1027.37", conversions=1024)
    expected = icarus.codes("sine", "sine", SEED, noise=True, bits=bits, **arguments)
    assert compiled.codes("sine", "sine", SEED, noise=True, bits=bits, **arguments) == expected
    assert max(expected) - min(expected) > 3500 * 2 ** (bits - 12)


@pytest.mark.parametrize("bits", [13, 14])
def test_a_noisy_trim_search_and_the_dc_mode_are_the_same_in_both_at_more_bits(tmp_path, bits):
    icarus, compiled = both(tmp_path, offset_text(0.004))
    expected = icarus.run("trim", "trim", SEED, noise=True, bits=bits, decisions=33)
    assert compiled.run("trim", "trim", SEED, noise=True, bits=bits, decisions=33) == expected
    assert expected[-1] != "chosen 0"
    (tmp_path / "inputs.txt").write_text("-0.9475\n-0.475\n0\n0.475\n0.9475\n")
    expected = icarus.codes("dc", "dc", SEED, noise=False, trim=-3, bits=bits, inputs=tmp_path / "inputs.txt")
    assert compiled.codes("dc", "dc", SEED, noise=False, trim=-3, bits=bits, inputs=tmp_path / "inputs.txt") == expected


@pytest.mark.parametrize("bits", [12, 13, 14])
def test_the_dc_codes_follow_the_ideal_transfer_of_each_mode(tmp_path, bits):
    model = model_blocks.Model(tmp_path, NOMINAL.read_text())
    inputs = [-0.9475, -0.475, 0.0, 0.475, 0.9475]
    (tmp_path / "inputs.txt").write_text("".join(f"{value}\n" for value in inputs))
    codes = model.codes("dc", "dc", SEED, noise=False, bits=bits, inputs=tmp_path / "inputs.txt")
    lsb = 2.0 / 2**bits
    ideal = [math.floor(2 ** (bits - 1) + value / lsb) for value in inputs]
    # the nominal arrays lose about 0.4% of their weight to the top-plate parasitics
    assert all(abs(code - expected) <= 8 * 2 ** (bits - 12) for code, expected in zip(codes, ideal)), (codes, ideal)
    assert codes == sorted(codes) and len(set(codes)) == 5


def test_a_more_bits_ramp_splits_each_12_bit_code(tmp_path):
    model = model_blocks.Model(tmp_path, NOMINAL.read_text())
    arguments = dict(start=-0.3, stop=0.3, conversions=20000)
    twelve = np.array(model.codes("ramp", "ramp12", SEED, noise=False, **arguments))
    for bits in (13, 14):
        more = np.array(model.codes("ramp", f"ramp{bits}", SEED, noise=False, bits=bits, **arguments))
        coarse = more >> (bits - 12)
        # transitions of the finer mode may fall a fraction of a 12-bit LSB from the coarse one
        assert np.abs(coarse - twelve).max() <= 1
        assert np.mean(coarse == twelve) > 0.9
        assert len(np.unique(more)) > 1.9 ** (bits - 12) * len(np.unique(twelve))


@pytest.mark.parametrize("bits", [13, 14])
def test_the_record_of_a_mode_runs_at_its_own_conversion_length(tmp_path, bits):
    icarus = model_blocks.Model(tmp_path, NOMINAL.read_text(), simulator="icarus")
    icarus.codes("ramp", "ramp", SEED, noise=False, bits=bits, start=-0.5, stop=0.5, conversions=20)
    assert 20 < conversions_run(tmp_path / "ramp.log", CYCLES + bits - 12) < 21


@pytest.mark.parametrize("simulator", ["icarus", "compiled"])
@pytest.mark.parametrize("bits", ["11", "15", "13.0", "", "x"])
def test_a_mode_out_of_range_stops_both(tmp_path, simulator, bits):
    model = model_blocks.Model(tmp_path, NOMINAL.read_text(), simulator=simulator)
    model.command = model.command + [f"+bits={bits}"]
    with pytest.raises(model_blocks.BlockRunFailed):
        model.codes("ramp", "ramp", SEED, noise=False, bits=12, start=-0.5, stop=0.5, conversions=2)


def test_the_bench_refuses_a_mode_it_has_not(tmp_path):
    model = model_blocks.Model(tmp_path, NOMINAL.read_text())
    with pytest.raises(ValueError):
        model.codes("ramp", "ramp", SEED, noise=False, bits=16, start=-0.5, stop=0.5, conversions=2)


def test_the_trim_search_discards_one_conversion_after_each_change(tmp_path):
    icarus = model_blocks.Model(tmp_path, offset_text(0.004), simulator="icarus")
    visits = sum(line.startswith("visited") for line in icarus.run("trim", "trim", SEED, noise=True, decisions=9))
    assert visits >= 8
    assert visits * 10 < conversions_run(tmp_path / "trim.log") < visits * 10 + 1


# parameter file and build

@pytest.mark.parametrize("simulator", ["icarus", "compiled"])
@pytest.mark.parametrize("line", ["vref 1.0 2.0", "vref 1.0.0", "vref one", "vref", "vref 1e", "vreference 1.0", ""])
def test_a_garbled_or_missing_vref_stops_both(tmp_path, simulator, line):
    text = re.sub(r"(?m)^vref 1\.0$", line, NOMINAL.read_text())
    assert text != NOMINAL.read_text()
    model = model_blocks.Model(tmp_path, text, simulator=simulator)
    with pytest.raises(model_blocks.BlockRunFailed):
        model.codes("ramp", "ramp", SEED, noise=False, start=-0.5, stop=0.5, conversions=2)


@pytest.mark.parametrize("simulator", ["icarus", "compiled"])
@pytest.mark.parametrize("argument", [{"conversions": "12x"}, {"conversions": "0"}, {"start": "-0.5.1"}, {"start": ""}])
def test_a_garbled_argument_stops_both(tmp_path, simulator, argument):
    model = model_blocks.Model(tmp_path, NOMINAL.read_text(), simulator=simulator)
    arguments = {"start": "-0.5", "stop": "0.5", "conversions": "2"} | argument
    with pytest.raises(model_blocks.BlockRunFailed):
        model.codes("ramp", "ramp", SEED, noise=False, **arguments)


def test_a_missing_build_fails(tmp_path):
    with pytest.raises(model_blocks.BlockRunFailed, match="make model"):
        model_blocks.Model(tmp_path, NOMINAL.read_text(), binary=tmp_path / "daltrim_model")


def test_a_build_older_than_its_sources_fails(tmp_path):
    binary = tmp_path / "daltrim_model"
    binary.write_bytes(model_blocks.COMPILED_MODEL.read_bytes())
    binary.chmod(0o755)
    os.utime(binary, (0, 0))
    with pytest.raises(model_blocks.BlockRunFailed, match="older than"):
        model_blocks.Model(tmp_path, NOMINAL.read_text(), binary=binary)


def test_an_unknown_simulator_is_refused(tmp_path):
    with pytest.raises(ValueError):
        model_blocks.Model(tmp_path, NOMINAL.read_text(), simulator="xcelium")


# judged ramp against a real missing code

def light_msb(text, lsb):
    """The parameter file with bit 11 of both arrays lsb LSB light."""
    changed = text
    for side in ("p", "n"):
        line = f"c_{side}_b11 {NOMINAL_B11_F * 1e15:.2f}e-15"
        assert line in changed, f"{line} is not in the nominal parameter file"
        changed = changed.replace(line, f"c_{side}_b11 {NOMINAL_B11_F - lsb * UNIT_F / 16:.9g}")
    return changed


def test_the_judged_ramp_finds_no_missing_code_at_nominal(tmp_path):
    model = model_blocks.Model(tmp_path, NOMINAL.read_text())
    codes, linearity = model_linearity.judged_ramp(model, SEED)
    assert len(codes) == model_linearity.CONVERSIONS
    assert linearity.missing_codes == 0
    assert -0.2 < linearity.least_dnl < 0 and linearity.worst_inl < 0.5


def test_the_judged_ramp_finds_code_2047_missing_with_a_light_msb(tmp_path):
    text = light_msb(NOMINAL.read_text(), 1.3)
    assert text.count("7.0304145e-12") == 2
    model = model_blocks.Model(tmp_path, text)
    codes, linearity = model_linearity.judged_ramp(model, SEED)
    missing = np.flatnonzero(linearity.hits == 0)
    assert linearity.missing_codes >= 1
    assert set(missing.tolist()) & {2046, 2047, 2048}
    assert linearity.least_dnl == -1.0


def test_the_mode_ramps_find_what_a_light_msb_hides_at_12_bits(tmp_path):
    model = model_blocks.Model(tmp_path, light_msb(NOMINAL.read_text(), 0.4))
    _, twelve = model_linearity.judged_ramp(model, SEED)
    assert twelve.missing_codes == 0 and twelve.least_dnl > -0.9
    for bits in (13, 14):
        codes, linearity = model_linearity.mode_ramp(model, SEED, bits)
        assert len(codes) == model_linearity.MODE_CONVERSIONS[bits]
        assert linearity.hits[1:-1].mean() >= model_linearity.MODE_HITS
        # the dent is the same in volts, so it doubles in LSB with each bit until a code goes missing
        assert linearity.least_dnl <= max(-1.0, 2 ** (bits - 12) * twelve.least_dnl + 0.3)
    assert linearity.missing_codes >= 1


def test_the_mode_ramps_run_only_at_the_slow_corner():
    assert model_linearity.MODE_CORNERS == ("slow",)
    assert set(model_linearity.MODE_CONVERSIONS) == {13, 14}
