"""Resolution modes bench: trim search on the comparator, then 13-bit and 14-bit conversions on the transistors from power-up."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dc  # noqa: E402
import trim_search  # noqa: E402

# (bits, code) of each conversion in order; every input sits in the middle of its code
CONVERSIONS = [(13, 819), (13, 5325), (14, 5735), (14, 15565)]
CYCLES = {12: 26, 13: 27, 14: 28}
# RES1 is high from power-up and RES0 rises in this conversion, a quarter cycle after the rising
# edge at its middle, so the conversion must still end at 13 bits and the next start at 14
RES_CHANGE_CONVERSION = 1


def mid_code_input(bits, code, vref):
    """Differential input (V) in the middle of an N-bit code."""
    lsb = 2 * vref / 2 ** bits
    return (code + 0.5 - 2 ** (bits - 1)) * lsb


def starts_ns(modes):
    """Rising edge (ns) that starts each conversion of the given widths, and the one after the last."""
    starts = [dc.FIRST_EDGE_NS]
    for bits in modes:
        starts.append(starts[-1] + CYCLES[bits] * dc.PERIOD_NS)
    return starts


def ready_cycles(modes):
    """Clock cycles, counted from the first conversion's start edge, in which DRDY must be high."""
    cycles, total = [], 0
    for bits in modes:
        total += CYCLES[bits]
        cycles.append(total)
    return cycles


def res_change_ns(modes):
    starts = starts_ns(modes)
    middle = CYCLES[modes[RES_CHANGE_CONVERSION]] // 2
    return starts[RES_CHANGE_CONVERSION] + middle * dc.PERIOD_NS + dc.PERIOD_NS / 4


def input_pwl(sign, vcm, inputs, starts):
    """PWL points for one input pin: the first input from power-up, each later one half a conversion before its sampling starts."""
    points = [(0.0, vcm + sign * inputs[0] / 2)]
    for conversion, vdiff in enumerate(inputs[1:], start=1):
        change = starts[conversion] - (starts[conversion] - starts[conversion - 1]) / 2
        points.append((change, points[-1][1]))
        points.append((change + 5, vcm + sign * vdiff / 2))
    return " ".join(f"{time:g}n {volts:.7f}" for time, volts in points)


def deck(header, netlist, logic, code, vdd, vref, vcm):
    modes = [bits for bits, _ in CONVERSIONS]
    inputs = [mid_code_input(bits, target, vref) for bits, target in CONVERSIONS]
    starts = starts_ns(modes)
    change = res_change_ns(modes)
    reads = []
    for conversion in range(len(CONVERSIONS)):
        at = starts[conversion + 1] + dc.PERIOD_NS / 2
        reads += [f"meas tran dout{conversion}_{bit} find v(dout{bit}) at={at:g}n" for bit in range(dc.WIDTH - 1, -1, -1)]
    # drdy in the middle of every cycle from the first start edge to the end
    cycles = ready_cycles(modes)[-1]
    reads += [f"meas tran drdy_cycle{cycle} find v(drdy) at={starts[0] + (cycle + 0.5) * dc.PERIOD_NS:g}n" for cycle in range(cycles + 1)]
    reads += dc.lsb_node_reads(starts)
    return f"""{dc.converter(header, netlist, logic, code, vdd, vref, f"daltrim 13-bit and 14-bit conversions at {vdd} V")}
* inputs
vinp inp_s 0 pwl({input_pwl(+1, vcm, inputs, starts)})
rinp inp_s vinp 1k
vinn inn_s 0 pwl({input_pwl(-1, vcm, inputs, starts)})
rinn inn_s vinn 1k

* resolution: 13 bits from reset, 14 bits from the edge after the change
vres1 res1_s 0 pwl(0 0 {dc.RAMP_NS}n {vdd})
rres1 res1_s res1 1k
vres0 res0_s 0 pwl(0 0 {change:g}n 0 {change + 1:g}n {vdd})
rres0 res0_s res0 1k

{dc.DUT_LINE}

.control
save {dc.SAVED}
{dc.transient(starts[-1] + 60)}
{chr(10).join(reads)}
{dc.power_reads(starts[0], starts[-1])}
.endc
.end
"""


def check_ready(levels, modes, vdd):
    """Raises ValueError unless DRDY (levels by cycle) is high exactly in the cycle after each conversion."""
    high = set(ready_cycles(modes))
    for cycle, level in enumerate(levels):
        if abs(level - vdd / 2) < 0.2 * vdd:
            raise ValueError(f"DRDY level {level:.3f} V in cycle {cycle} is neither low nor high")
        if (level > vdd / 2) != (cycle in high):
            state = "high" if level > vdd / 2 else "low"
            raise ValueError(f"DRDY is {state} in cycle {cycle}; it must be high in cycles {sorted(high)} alone")


def results(values, vdd, vref):
    """(bits, input, code, ideal code) for each conversion from power-up, from the run's measures."""
    modes = [bits for bits, _ in CONVERSIONS]
    conversions = range(len(CONVERSIONS))
    cycles = ready_cycles(modes)[-1]
    wanted = [f"dout{conversion}_{bit}" for conversion in conversions for bit in range(dc.WIDTH)]
    wanted += [f"drdy_cycle{cycle}" for cycle in range(cycles + 1)]
    wanted += ["power_avg", "reference_avg", "interface_avg"]
    wanted += [f"{node}_{kind}{conversion}" for node in ("lsbp", "lsbn") for kind in ("max", "min") for conversion in conversions]
    if missing := [name for name in wanted if not math.isfinite(values.get(name, math.nan))]:
        raise ValueError(f"measures found nothing: {', '.join(missing[:6])}")
    check_ready([values[f"drdy_cycle{cycle}"] for cycle in range(cycles + 1)], modes, vdd)
    found = []
    for conversion, (bits, target) in enumerate(CONVERSIONS):
        vdiff = mid_code_input(bits, target, vref)
        levels = [values[f"dout{conversion}_{bit}"] for bit in range(dc.WIDTH - 1, -1, -1)]
        try:
            code = dc.code_from_pins(levels, bits, vdd)
        except ValueError as error:
            raise ValueError(f"conversion {conversion + 1}: {error}") from None
        found.append((bits, vdiff, code, dc.ideal_code(vdiff, vref, bits)))
    return found


def worst_error(found, bits):
    """Largest distance from the ideal code, in LSB of the mode, over the conversions of that width."""
    errors = [abs(code - ideal) for width, _, code, ideal in found if width == bits]
    if not errors:
        raise ValueError(f"no {bits}-bit conversion to judge")
    return max(errors)


def main():
    folder, header_path, netlist = trim_search.bench_files()
    header = header_path.read_text()
    vdd, vref, vcm = (float(os.environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_VCM"))

    code = trim_search.flip_code(header, netlist, folder / "trim")
    print(f"trim_code = {code}")

    try:
        logic = dc.logic_view(folder)
        values = dc.simulate(folder / "conversions", "modes", deck(header_path, netlist, logic, code, vdd, vref, vcm))
    except dc.ConversionFailed as error:
        sys.exit(str(error))

    try:
        found = results(values, vdd, vref)
        errors = {bits: worst_error(found, bits) for bits in (13, 14)}
    except ValueError as error:
        sys.exit(f"modes: {error}")

    for conversion, (bits, vdiff, code_out, expected) in enumerate(found, start=1):
        print(f"bits_{conversion} = {bits}")
        print(f"input_{conversion}_v = {vdiff:.7f}")
        print(f"code_{conversion} = {code_out}")
        print(f"ideal_{conversion} = {expected}")
    print(f"code_error_13bit_lsb = {errors[13]}")
    print(f"code_error_14bit_lsb = {errors[14]}")
    dc.print_power_and_nodes(values, len(CONVERSIONS))


if __name__ == "__main__":
    main()
