"""Whole-converter DC bench: trim search on the comparator, then five conversions on the transistors from power-up.

At each corner's own supply and temperature the comparator's characterising session gives the
trim code, and the model, run on that session and the front end's block run, converts the same
five inputs with noise off beside the transistors. Its figures are printed after the transistors'.
"""

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_blocks  # noqa: E402
import model_figures  # noqa: E402
import trim_search  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 100
CYCLES = 26
# supplies and reference ramp from zero with RST_N low, which is released after them, and the first
# rising clock edge after release starts the first conversion
RAMP_NS = 1000
RESET_RELEASE_NS = 1180
FIRST_EDGE_NS = 1250
# a larger step cap lets the second-stage latch sit at balance (1 ns missed 20 uV at slow)
MAX_STEP_NS = 0.5
INPUTS_V = [-0.9475, -0.475, 0.0, 0.475, 0.9475]
BITS = 12
# DOUT pins, DOUT13 to DOUT0
WIDTH = 14


def ideal_code(vdiff, vref, bits=BITS):
    """Integer part of 2^(bits-1) + vdiff / lsb with lsb = 2 vref / 2^bits, clipped to the mode's range."""
    lsb = 2 * vref / 2 ** bits
    return min(max(math.floor(2 ** (bits - 1) + vdiff / lsb + 1e-9), 0), 2 ** bits - 1)


def start_ns(conversion):
    return FIRST_EDGE_NS + conversion * CYCLES * PERIOD_NS


def code_from_bits(levels, vdd):
    """DOUT pin voltages, bit 11 first, as an offset-binary code. A level near mid-rail is an error."""
    code = 0
    for level in levels:
        if abs(level - vdd / 2) < 0.2 * vdd:
            raise ValueError(f"DOUT level {level:.3f} V is neither low nor high")
        code = code * 2 + (level > vdd / 2)
    return code


def code_from_pins(levels, bits, vdd):
    """DOUT13 to DOUT0 pin voltages as the right-justified code of a bits-wide mode; a high pin above it is an error."""
    if len(levels) != WIDTH:
        raise ValueError(f"{len(levels)} DOUT levels where {WIDTH} were expected")
    above = levels[:WIDTH - bits]
    if above and code_from_bits(above, vdd):
        high = [WIDTH - 1 - index for index, level in enumerate(above) if level > vdd / 2]
        raise ValueError(f"DOUT{', DOUT'.join(map(str, high))} high in {bits}-bit mode")
    return code_from_bits(levels[WIDTH - bits:], vdd)


def input_pwl(sign, vcm):
    """PWL points for one input pin: the first input from power-up, each later one half a conversion before its sampling starts."""
    points = [(0.0, vcm + sign * INPUTS_V[0] / 2)]
    for conversion, vdiff in enumerate(INPUTS_V[1:], start=1):
        change = start_ns(conversion) - CYCLES * PERIOD_NS / 2
        points.append((change, points[-1][1]))
        points.append((change + 5, vcm + sign * vdiff / 2))
    return " ".join(f"{time:g}n {volts:.6f}" for time, volts in points)


def trim_sources(code, vdd):
    """Static TRIM pin levels for a sign-magnitude code, TRIM5 first."""
    bits = [code < 0] + [(abs(code) >> bit) & 1 for bit in range(4, -1, -1)]
    return "\n".join(f"vtrim{5 - index} trim{5 - index}_s 0 {vdd if bit else 0}\nrtrim{5 - index} trim{5 - index}_s trim{5 - index} 10k"
                     for index, bit in enumerate(bits))


def lsb_node_reads(starts):
    """Extremes of both LSB nodes while they float, from the end of sampling to the next sample.

    starts: the rising edge (ns) that starts each conversion, and the one after the last.
    """
    reads = []
    for conversion, (start, end) in enumerate(zip(starts, starts[1:])):
        phase = f"from={start + 2 * PERIOD_NS:g}n to={end:g}n"
        reads += [f"meas tran {node}_{kind}{conversion} {kind} v(xdut.{node}) {phase}" for node in ("lsbp", "lsbn") for kind in ("max", "min")]
    return reads


def power_reads(start, end):
    """Average analog, reference and interface power over whole conversions."""
    window = f"from={start:g}n to={end:g}n"
    return f"""let analog_power = -v(vdda)*i(vvdda) - v(vref)*i(vvref)
meas tran power_avg avg analog_power {window}
let reference_power = -v(vref)*i(vvref)
meas tran reference_avg avg reference_power {window}
let interface_power = -v(vddd)*i(vvddd)
meas tran interface_avg avg interface_power {window}"""


def converter(header, netlist, logic, code, vdd, vref, title):
    """Deck lines up to the inputs: includes, supplies and reference from zero, clock, reset and trim.

    The bench adds its own input and RES sources and instantiates DUT_LINE.
    """
    return f"""* {title}
.include {header}
.include {netlist}
.include {logic}
.include {ROOT}/cells/daltrim.spice

* supplies and reference from zero
vvdda vdda_s 0 pwl(0 0 {RAMP_NS}n {vdd})
rvdda vdda_s vdda 1
vvddd vddd_s 0 pwl(0 0 {RAMP_NS}n {vdd})
rvddd vddd_s vddd 1
vvref vref_s 0 pwl(0 0 {RAMP_NS}n {vref})
rvref vref_s vref 10

* clock, reset and trim
vclk clk_s 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + 1}n {vdd})
rrst rst_s rst_n 1k
{trim_sources(code, vdd)}
"""


DOUT_PINS = " ".join(f"dout{bit}" for bit in range(WIDTH - 1, -1, -1))
DUT_LINE = f"xdut vinp vinn vref vdda 0 vddd 0 clk rst_n res1 res0 trim5 trim4 trim3 trim2 trim1 trim0 {DOUT_PINS} drdy daltrim"
SAVED = (" ".join(f"v(dout{bit})" for bit in range(WIDTH - 1, -1, -1)) + " v(drdy)\n"
         "+ v(vdda) v(vref) v(vddd) i(vvdda) i(vvref) i(vvddd) v(xdut.lsbp) v(xdut.lsbn)")


def transient(stop_ns):
    """The converter's transient: from reset with no operating point, steps capped at MAX_STEP_NS."""
    return f"tran 0.2n {stop_ns:g}n 0 {MAX_STEP_NS:g}n uic"


def deck(header, netlist, logic, code, vdd, vref, vcm):
    conversions = len(INPUTS_V)
    starts = [start_ns(conversion) for conversion in range(conversions + 1)]
    reads = []
    for conversion in range(conversions):
        at = starts[conversion + 1] + PERIOD_NS / 2
        reads += [f"meas tran dout{conversion}_{bit} find v(dout{bit}) at={at:g}n" for bit in range(WIDTH - 1, -1, -1)]
        reads.append(f"meas tran drdy{conversion} find v(drdy) at={at:g}n")
    reads += lsb_node_reads(starts)
    return f"""{converter(header, netlist, logic, code, vdd, vref, f"daltrim conversions at {vdd} V")}
* inputs
vinp inp_s 0 pwl({input_pwl(+1, vcm)})
rinp inp_s vinp 1k
vinn inn_s 0 pwl({input_pwl(-1, vcm)})
rinn inn_s vinn 1k

* 12 bits
rres1 res1 0 1k
rres0 res0 0 1k

{DUT_LINE}

.control
save {SAVED}
{transient(starts[-1] + 60)}
{chr(10).join(reads)}
{power_reads(starts[0], starts[-1])}
.endc
.end
"""


def measures(text):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            found[name.lower()] = math.nan
    return found


def results(values, vdd, vref):
    """(input, code, ideal code) for each conversion from power-up, from the run's measures."""
    conversions = range(len(INPUTS_V))
    wanted = [f"dout{conversion}_{bit}" for conversion in conversions for bit in range(WIDTH)]
    wanted += [f"drdy{conversion}" for conversion in conversions]
    wanted += ["power_avg", "reference_avg", "interface_avg"]
    wanted += [f"{node}_{kind}{conversion}" for node in ("lsbp", "lsbn") for kind in ("max", "min") for conversion in conversions]
    if missing := [name for name in wanted if not math.isfinite(values.get(name, math.nan))]:
        raise ValueError(f"measures found nothing: {', '.join(missing[:6])}")
    found = []
    for conversion, vdiff in enumerate(INPUTS_V):
        if values[f"drdy{conversion}"] < vdd / 2:
            raise ValueError(f"DRDY is low where conversion {conversion} should be ready")
        code = code_from_pins([values[f"dout{conversion}_{bit}"] for bit in range(WIDTH - 1, -1, -1)], BITS, vdd)
        found.append((vdiff, code, ideal_code(vdiff, vref)))
    return found


class ConversionFailed(RuntimeError):
    pass


def logic_view(folder):
    """The logic's netlist with its compiled model named by the project's root."""
    logic = folder / "daltrim_logic.spice"
    logic.write_text((ROOT / "cells" / "daltrim_logic.spice").read_text().replace("$ROOT", str(ROOT)))
    return logic


def simulate(run, name, text):
    """Runs a deck in the folder run and returns its measures; an ngspice error is ConversionFailed."""
    run.mkdir(exist_ok=True)
    (run / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, capture_output=True, text=True)
    (run / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", done.stdout + done.stderr):
        raise ConversionFailed(f"ngspice failed on the conversions; see {run / (name + '.log')}")
    return measures(done.stdout)


def convert(folder, header_path, netlist, code, vdd, vref, vcm):
    """The whole converter's conversions at a trim code; returns the run's measures."""
    logic = logic_view(folder)
    return simulate(folder / "conversions", "dc", deck(header_path, netlist, logic, code, vdd, vref, vcm))


def at_own_condition(corner, vdd, temp, limits=ROOT / "signoff" / "daltrim.limits.toml"):
    """True where the run sits at its corner's own supply and temperature."""
    for entry in tomllib.loads(Path(limits).read_text()).get("corner", []):
        if entry["name"] == corner:
            return math.isclose(entry["vdd"], vdd) and math.isclose(entry["temp"], temp)
    return False


def model_codes(comparator, code):
    """The model's codes for the five inputs with noise off, on this run's block runs."""
    front, trim, model = model_blocks.model_around(comparator)
    (model.folder / "inputs.txt").write_text("".join(f"{vdiff:.9g}\n" for vdiff in INPUTS_V))
    seed = model_blocks.bench_condition()[4]
    codes = model.codes("dc", "dc", seed, noise=False, trim=code, inputs=model.folder / "inputs.txt")
    return codes, model_blocks.block_figures(front, comparator, trim)


def main():
    folder, header_path, netlist = trim_search.bench_files()
    header = header_path.read_text()
    vdd, temp, vref, vcm = (float(os.environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VREF", "SIGNOFF_VCM"))
    own = at_own_condition(os.environ.get("SIGNOFF_CORNER", ""), vdd, temp)

    if own:
        try:
            comparator = model_blocks.comparator_session(search=True)
        except (model_blocks.BlockRunFailed, trim_search.SimulationFailed, ValueError) as error:
            sys.exit(f"dc: {error}")
        code = comparator["flip"]
    else:
        code = trim_search.flip_code(header, netlist, folder / "trim")
    print(f"trim_code = {code}")

    try:
        values = convert(folder, header_path, netlist, code, vdd, vref, vcm)
    except ConversionFailed as error:
        sys.exit(str(error))

    try:
        found = results(values, vdd, vref)
    except ValueError as error:
        sys.exit(f"dc: {error}")

    for conversion, (vdiff, code_out, expected) in enumerate(found, start=1):
        print(f"input_{conversion}_v = {vdiff}")
        print(f"code_{conversion} = {code_out}")
        print(f"ideal_{conversion} = {expected}")
        print(f"code_error_lsb = {abs(code_out - expected)}")
    print_power_and_nodes(values, len(INPUTS_V))

    if own:
        try:
            modelled, block_lines = model_codes(comparator, code)
            difference = model_figures.worst_difference(modelled, [code_out for _, code_out, _ in found])
        except (model_blocks.BlockRunFailed, trim_search.SimulationFailed, ValueError) as error:
            print(f"dc: the model did not run to its figures: {error}", file=sys.stderr)
            return
        for conversion, code_model in enumerate(modelled, start=1):
            print(f"model_code_{conversion} = {code_model}")
        print(f"model_code_difference_lsb = {difference}")
        for line in block_lines:
            print(line)


def print_power_and_nodes(values, conversions):
    """Prints the power by supply over whole conversions and both LSB nodes' extremes; a wrong-signed supply exits."""
    power = values["power_avg"] * 1e6
    if power <= 0:
        sys.exit(f"analog power came out as {power:.3g} uW, so a supply current has the wrong sign")
    print(f"analog_power_uw = {power:.4g}")
    # by supply; the logic's own power is not simulated here, only the kit cells of its interface
    print(f"reference_power_uw = {values['reference_avg'] * 1e6:.4g}")
    print(f"interface_power_uw = {values['interface_avg'] * 1e6:.4g}")
    for node in ("lsbp", "lsbn"):
        for kind, pick in (("max", max), ("min", min)):
            extreme = pick(values[f"{node}_{kind}{conversion}"] for conversion in range(conversions))
            print(f"{node}_{kind}_v = {extreme:.4f}")


if __name__ == "__main__":
    main()
