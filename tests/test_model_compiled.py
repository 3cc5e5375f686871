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


def conversions_run(log):
    """Conversion times from reset to the end of an Icarus run."""
    finish = re.search(r"\$finish called at (\d+) \(1ps\)", log.read_text())
    assert finish, "vvp printed no finish time"
    return int(finish[1]) / 1000 / (CYCLES * PERIOD_NS)


def test_the_record_starts_at_the_first_conversion_after_reset(tmp_path):
    icarus = model_blocks.Model(tmp_path, NOMINAL.read_text(), simulator="icarus")
    icarus.codes("ramp", "ramp", SEED, noise=False, start=-0.5, stop=0.5, conversions=20)
    # reset and half a cycle of read-out come on top of exactly 20 conversions
    assert 20 < conversions_run(tmp_path / "ramp.log") < 21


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
