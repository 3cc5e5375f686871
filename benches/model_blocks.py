"""Block runs that give the real-number model its parameters at the run's own corner and seed.

The front end (sampler, both arrays and the bottom-plate drivers that switch) runs as one
transient. It samples five DC levels for the sampler's tracking error, then steps one MSB bit and
the LSB count on each side in hold for the parasitics of the top and LSB nodes, holds on for the
leakage through the open switches, and lists every capacitor of the arrays as drawn for this
sample. The comparator's figures come from one ngspice session of the comparator, which serves
every comparator figure of the run.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_figures  # noqa: E402
import noise  # noqa: E402
import trim_search  # noqa: E402

SIDES = ("p", "n")
MSB_BITS = range(11, 3, -1)
LSB_BITS = range(3, -1, -1)
LSB_NAMES = [f"b{bit}" for bit in LSB_BITS] + ["bh", "bq", "bt"]

# every level is sampled twice: the first window starts from the level before, for the
# settling residue, and the second from its own level, for the static tracking error
LEVELS_V = [-0.9475, -0.475, 0.0, 0.475, 0.9475]
START_LEVEL_V = 0.9475
PERIOD_NS = 260
SAMPLE_START_NS = 20
SAMPLE_NS = 200
HOLD_READ_NS = 40
STEP_BIT = 10
STEP_READ_NS = 55
STEPS = [("n", "msb"), ("n", "count"), ("p", "msb"), ("p", "count")]
STEP_SPACING_NS = 70
# leakage read over the hold after the steps, with the inputs at +0.9475 V and each plate about
# 0.25 V from its input
LEAK_DELAY_NS = 90
LEAK_NS = 400
# the hold bench's case, for comparison: 24 cycles with each plate 0.475 V from its input
HOLD_DROOP_S = 2.4e-6
HOLD_DROOP_ACROSS_V = 0.475
LEAST_RESIDUE = 1e-6
TRAN_STEP_NS = 0.2
# a larger step cap halves the run; the held levels moved by at most 2 uV against a 0.2 ns cap at fast
TRAN_MAX_STEP_NS = 1.0

FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector")


class BlockRunFailed(RuntimeError):
    pass


def windows():
    return 2 * len(LEVELS_V)


def read_ns(window):
    return window * PERIOD_NS + SAMPLE_START_NS + SAMPLE_NS + HOLD_READ_NS


def step_start_ns(index):
    return windows() * PERIOD_NS + 10 + index * STEP_SPACING_NS


def leak_window():
    start = step_start_ns(len(STEPS)) + LEAK_DELAY_NS
    return start, start + LEAK_NS


def pwl(points):
    return " ".join(f"{time:g}n {value:.6g}" for time, value in points)


def front_end_deck(header_path, netlist_path, vdd, vref, vcm):
    """Sampler, both arrays and the stepped bits' drivers, with the inputs through 1 kOhm."""
    stop = leak_window()[1] + 10

    # inputs, each level applied in the hold before its first window
    points_p, points_n = [(0.0, vcm + LEVELS_V[0] / 2)], [(0.0, vcm - LEVELS_V[0] / 2)]
    for index, level in enumerate(LEVELS_V[1:], start=1):
        change = 2 * index * PERIOD_NS + 5
        points_p += [(change, points_p[-1][1]), (change + 2, vcm + level / 2)]
        points_n += [(change, points_n[-1][1]), (change + 2, vcm - level / 2)]

    sample = [(0.0, 0.0)]
    for window in range(windows()):
        start = window * PERIOD_NS + SAMPLE_START_NS
        sample += [(start, 0.0), (start + 1, vdd), (start + SAMPLE_NS, vdd), (start + SAMPLE_NS + 1, 0.0)]

    # driver inputs are the inverse of the bottom plate: high puts the plate at VSSA
    drive = {}
    for index, (side, group) in enumerate(STEPS):
        at = step_start_ns(index)
        rising_plate = side == "n"
        start, end = (vdd, 0.0) if rising_plate else (0.0, vdd)
        drive[(side, group)] = pwl([(0.0, start), (at, start), (at + 1, end)])

    lines = [
        "model front end",
        f'.include "{header_path}"',
        f'.include "{netlist_path}"',
        "",
        "* supplies and reference",
        f"vsup sup 0 {vdd:g}", "rsup sup vdda 1",
        f"vref ref 0 {vref:g}", "rref ref vrefa 10",
        "",
        "* inputs",
        f"vinp srcp 0 pwl({pwl(points_p)})", "rinp srcp vinp 1k",
        f"vinn srcn 0 pwl({pwl(points_n)})", "rinn srcn vinn 1k",
        "",
        "* sampling clock from a standard cell",
        f"vsample samplesrc 0 pwl({pwl(sample)})", "rsample samplesrc samplein 50",
        "xbufs sample samplein vdda 0 sg13g2_buf_2",
        "xsampler vinp vinn topp topn lsbp lsbn sample vrefa vdda 0 sampler",
        "",
        "* arrays at the midscale trial, n side code 0x800 and p side its complement",
        "* bits that stay put sit on the rail that their driver would connect",
        "xarrp topp lsbp 0 bp10 vrefa vrefa vrefa vrefa vrefa vrefa bp3 bp2 bp1 bp0 vrefa vrefa 0 dac_array",
        "xarrn topn lsbn vrefa bn10 0 0 0 0 0 0 bn3 bn2 bn1 bn0 0 0 0 dac_array",
        "",
        "* drivers of the stepped bits",
    ]
    for side in SIDES:
        lines.append(f"vd{side}msb d{side}msbs 0 pwl({drive[(side, 'msb')]})")
        lines.append(f"rd{side}msb d{side}msbs d{side}msb 50")
        lines.append(f"vd{side}count d{side}counts 0 pwl({drive[(side, 'count')]})")
        lines.append(f"rd{side}count d{side}counts d{side}count 50")
        lines.append(f"xd{side}10 d{side}msb b{side}10 vrefa vdda 0 dac_driver units=64")
        for bit, units in zip(LSB_BITS, (8, 4, 2, 1)):
            lines.append(f"xd{side}{bit} d{side}count b{side}{bit} vrefa vdda 0 dac_driver units={units}")

    reads = []
    for window in range(windows()):
        reads += [f"meas tran held_{side}{window} find v(top{side}) at={read_ns(window):g}n" for side in SIDES]
        reads += [f"meas tran source_{side}{window} find v(src{side}) at={read_ns(window):g}n" for side in SIDES]
    for index, (side, group) in enumerate(STEPS):
        plate = f"b{side}{STEP_BIT}" if group == "msb" else f"b{side}3"
        before, after = step_start_ns(index) - 3, step_start_ns(index) + STEP_READ_NS
        for name, at in (("before", before), ("after", after)):
            reads.append(f"meas tran top_{side}{group}_{name} find v(top{side}) at={at:g}n")
            reads.append(f"meas tran plate_{side}{group}_{name} find v({plate}) at={at:g}n")
    for name, at in zip(("from", "to"), leak_window()):
        reads += [f"meas tran leak_{kind}_{side}_{name} find v({kind}{side}) at={at:g}n"
                  for kind in ("top", "src") for side in SIDES]
    # the move is a few microvolts, below what meas prints, so it is read from the uniform steps
    # of a linearized copy at full precision
    first, last = (round(at / TRAN_STEP_NS) for at in leak_window())
    reads.append("linearize v(topp) v(topn)")
    for side in SIDES:
        reads += [f"let leak_move_{side} = v(top{side})[{last}] - v(top{side})[{first}]", f"print leak_move_{side}"]

    lines += [
        "",
        "* top plates start where the last level leaves them",
        f".ic v(lsbp)={vref:g} v(lsbn)=0 v(topp)={vcm + START_LEVEL_V / 2:g} v(topn)={vcm - START_LEVEL_V / 2:g}",
        ".control",
        "save v(topp) v(topn) v(srcp) v(srcn) v(bp10) v(bn10) v(bp3) v(bn3)",
        f"tran {TRAN_STEP_NS:g}n {stop:g}n 0 {TRAN_MAX_STEP_NS:g}n",
        *reads,
        "show c : capacitance",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def measures(text):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            found[name.lower()] = math.nan
    return found


def shown_capacitances(text):
    """{device name: farads} from the tables that 'show c : capacitance' prints."""
    values = {}
    devices = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            devices = fields[1:]
        elif fields[0] == "capacitance" and devices is not None:
            if len(fields) - 1 != len(devices):
                raise BlockRunFailed(f"a capacitance row does not match its device row: {line.strip()}")
            for device, value in zip(devices, fields[1:]):
                values[device.lower()] = float(value)
            devices = None
    if not values:
        raise BlockRunFailed("ngspice listed no capacitor")
    return values


def subckt_devices(netlist_text, name="dac_array"):
    """{device name: (first node, second node, model)} of one subcircuit's capacitors and instances, in lower case."""
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = None
    for line in lines:
        fields = line.lower().split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == name.lower():
            devices = {}
        elif devices is not None and fields[0].startswith(".ends"):
            return devices
        elif devices is not None and fields[0][0] in "cx" and len(fields) >= 3:
            model = [field for field in fields[1:] if "=" not in field][-1] if fields[0][0] == "x" else "c"
            devices[fields[0]] = (fields[1], fields[2], model)
    raise BlockRunFailed(f"the netlist holds no complete subcircuit {name}")


def port_of(node):
    """The array's port that a node belongs to (pieces of an rc extraction included), else None."""
    base = node.split("__")[0]
    if base in ("top", "lsb", "vssa") or re.fullmatch(r"b(1[01]|\d|h|q)", base):
        return base
    if base in ("0", "gnd") or "substrate" in base:
        return "vssa"
    return None


def array_capacitances(values, instance, devices):
    """Each bit's capacitance, the bridge and the wiring to ground of one dac_array instance.

    Every capacitor is placed by the two nets that it joins, so the schematic's names and the
    extraction's serve alike. A coupling between the top node and an LSB bit's plate counts in that
    bit A_L / C_bridge times, and one between the LSB node and an MSB bit's plate C_bridge / A_L
    times, which moves the top node alike. The node parasitics that the steps give then lose what
    the bits gained, so both node totals stay as measured.
    """
    prefix = f"c.{instance}."
    msb = {f"b{bit}" for bit in MSB_BITS}
    bits = {"top_wiring": 0.0, "lsb_wiring": 0.0}
    crossed = []
    for device, farads in values.items():
        if not device.startswith(prefix):
            continue
        local = device[len(prefix):].split(".")[0]
        if local not in devices:
            raise BlockRunFailed(f"unexpected capacitor {device}: the netlist's dac_array has no {local}")
        *nodes, model = devices[local]
        ends = [port_of(node) for node in nodes]
        array = [end for end in ends if end in ("top", "lsb")]
        if not array:
            continue
        if None in ends or ends[0] == ends[1]:
            raise BlockRunFailed(f"unexpected capacitor {device} between {' and '.join(nodes)}")
        node = array[0]
        other = ends[1] if ends[0] == node else ends[0]
        if other in ("top", "lsb"):
            key = "bridge"
        elif other == "vssa" and node == "lsb" and model == "cap_cmim":
            key = "bt"
        elif other == "vssa":
            key = f"{node}_wiring"
        elif (node == "top") == (other in msb):
            key = other
        else:
            crossed.append((node, other, farads))
            continue
        bits[key] = bits.get(key, 0.0) + farads
    wanted = [f"b{bit}" for bit in range(11, -1, -1)] + ["bh", "bq", "bt", "bridge"]
    if missing := [key for key in wanted if key not in bits]:
        raise BlockRunFailed(f"{instance} lacks {', '.join(missing)}")

    # lsb node total less the sampler's reset switch, a few fF, so within 1% for these small terms
    ratio = (bits["bridge"] + bits["lsb_wiring"] + sum(bits[name] for name in LSB_NAMES)
             + sum(farads for node, _, farads in crossed if node == "lsb")) / bits["bridge"]
    for node, other, farads in crossed:
        bits[other] += farads * ratio if node == "top" else farads / ratio
    return bits


def node_parasitics(caps, gain_msb, gain_count):
    """Capacitance from the top node and from the LSB node to ground, beyond the array's own caps.

    With A_T and A_L the total capacitance on each node and D = A_T A_L - C_bridge^2, a step on
    an MSB bit k moves the top node by C_k A_L / D and a step on the LSB count (bits 3 to 0) by
    C_count C_bridge / D. Their ratio gives A_L, and either gain then gives D and A_T.
    """
    bridge = caps["bridge"]
    msb = caps[f"b{STEP_BIT}"]
    count = sum(caps[f"b{bit}"] for bit in LSB_BITS)
    if not (gain_msb > 0 and gain_count > 0):
        raise BlockRunFailed(f"step gains {gain_msb:.4g} and {gain_count:.4g} are not both positive")
    total_lsb = gain_msb / gain_count * count * bridge / msb
    determinant = msb * total_lsb / gain_msb
    total_top = (determinant + bridge ** 2) / total_lsb
    lsb_parasitic = total_lsb - bridge - sum(caps[name] for name in LSB_NAMES)
    top_parasitic = total_top - bridge - sum(caps[f"b{bit}"] for bit in MSB_BITS)
    return top_parasitic, lsb_parasitic


def tracking(values, vcm):
    """Static tracking error against the differential level, and each side's settling residue.

    The second window of each level gives the static error. The first starts from the level
    before, and the share of that step still left at its end is the residue. Both sides pass the
    same five input voltages, so the residue is kept as ln(residue) at each of them, the mean of
    the two sides, for the model to interpolate.
    """
    held = {side: [values[f"held_{side}{window}"] for window in range(windows())] for side in SIDES}
    source = {side: [values[f"source_{side}{window}"] for window in range(windows())] for side in SIDES}
    levels = np.array([source["p"][2 * index + 1] - source["n"][2 * index + 1] for index in range(len(LEVELS_V))])
    errors = np.array([held["p"][2 * index + 1] - held["n"][2 * index + 1] for index in range(len(LEVELS_V))]) - levels
    inputs, residues = [], []
    for side in SIDES:
        start = vcm + (START_LEVEL_V if side == "p" else -START_LEVEL_V) / 2
        for index in range(len(LEVELS_V)):
            first, second = held[side][2 * index], held[side][2 * index + 1]
            before = start if index == 0 else held[side][2 * index - 1]
            step = before - second
            if abs(step) < 0.1:
                raise BlockRunFailed(f"the {side} side's step into level {index} is only {step:.3g} V")
            inputs.append(source[side][2 * index + 1])
            residues.append(max((first - second) / step, LEAST_RESIDUE))
    count = len(LEVELS_V)
    voltages = [(inputs[index] + inputs[2 * count - 1 - index]) / 2 for index in range(count)]
    settling = [float(np.mean(np.log([residues[index], residues[2 * count - 1 - index]]))) for index in range(count)]
    if any(b <= a for a, b in zip(voltages, voltages[1:])):
        raise BlockRunFailed(f"the settling table's voltages {voltages} do not rise")
    return {"tracking": [float(value) for value in np.polynomial.polynomial.polyfit(levels, errors, 3)],
            "levels": levels.tolist(), "errors": errors.tolist(), "settling": list(zip(voltages, settling)),
            "residues": list(zip(inputs, residues))}


def front_end(header_path, netlist_path, folder, vdd, vref, vcm):
    """Tracking polynomial, each side's capacitances and node parasitics, from one transient."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "front_end.sp").write_text(front_end_deck(Path(header_path).resolve(), Path(netlist_path).resolve(), vdd, vref, vcm))
    done = subprocess.run(["ngspice", "-b", "front_end.sp"], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "front_end.log").write_text(text)
    if done.returncode != 0 or FAILURE.search(text):
        raise BlockRunFailed(f"ngspice failed on the front end; see {folder / 'front_end.log'}")
    values = measures(done.stdout)
    wanted = [f"{kind}_{side}{window}" for kind in ("held", "source") for side in SIDES for window in range(windows())]
    wanted += [f"{kind}_{side}{group}_{name}" for kind in ("top", "plate") for side, group in STEPS for name in ("before", "after")]
    wanted += [f"leak_{kind}_{side}_{name}" for kind in ("top", "src") for side in SIDES for name in ("from", "to")]
    wanted += [f"leak_move_{side}" for side in SIDES]
    if missing := [name for name in wanted if not math.isfinite(values.get(name, math.nan))]:
        raise BlockRunFailed(f"front-end measures found nothing: {', '.join(missing[:6])}")
    result = tracking(values, vcm)
    shown = shown_capacitances(text)
    devices = subckt_devices(Path(netlist_path).read_text())
    for side in SIDES:
        caps = array_capacitances(shown, f"xarr{side}", devices)
        gains = {}
        for group in ("msb", "count"):
            top = values[f"top_{side}{group}_after"] - values[f"top_{side}{group}_before"]
            plate = values[f"plate_{side}{group}_after"] - values[f"plate_{side}{group}_before"]
            if abs(plate) < 0.5 * vref:
                raise BlockRunFailed(f"{side} side {group} plate moved only {plate:.3g} V")
            gains[group] = top / plate
        top_parasitic, lsb_parasitic = node_parasitics(caps, gains["msb"], gains["count"])
        leak, leak_current, charge_per_volt = hold_leakage(values, side, caps, top_parasitic, lsb_parasitic)
        result[side] = {"caps": caps, "gain_msb": gains["msb"], "gain_count": gains["count"],
                        "top_parasitic": top_parasitic, "lsb_parasitic": lsb_parasitic,
                        "leak": leak, "leak_current": leak_current, "charge_per_volt": charge_per_volt}
    return result


def hold_leakage(values, side, caps, top_parasitic, lsb_parasitic):
    """Leakage conductance (S) from a side's input into its floating top node, the current (A), and
    the charge that moves the top node by one volt (F).

    The LSB node floats in hold too, so a charge on the top node moves it by A_L / D. The
    conductance puts the measured current through the input-to-plate difference, which is zero
    leakage with the plate at its input.
    """
    total_top = top_parasitic + caps["bridge"] + sum(caps[f"b{bit}"] for bit in MSB_BITS)
    total_lsb = lsb_parasitic + caps["bridge"] + sum(caps[name] for name in LSB_NAMES)
    charge_per_volt = total_top - caps["bridge"] ** 2 / total_lsb
    start, end = leak_window()
    current = values[f"leak_move_{side}"] / ((end - start) * 1e-9) * charge_per_volt
    across = (values[f"leak_src_{side}_to"] + values[f"leak_src_{side}_from"]
              - values[f"leak_top_{side}_to"] - values[f"leak_top_{side}_from"]) / 2
    if abs(across) < 0.1:
        raise BlockRunFailed(f"the {side} side's plate is only {across:.3g} V from its input in the leakage window")
    return current / across, current, charge_per_volt


# comparator session
LAW_RESOLUTION_V = 0.1e-3
LAW_HALF_WIDTH_V = 1.5e-3
NOMINAL_RANGE_V = 24.5e-3
TRIM_HIGHEST = 31


def trip_near(decide, code, estimate, half_width=LAW_HALF_WIDTH_V, resolution=LAW_RESOLUTION_V):
    """The trip point at a code by bisection, starting from a bracket about an estimate."""
    low, high = estimate - half_width, estimate + half_width
    below = above = None
    result = decide(code, low)
    if result == 0:
        return low
    if result > 0:
        above = low
    else:
        below = low
        result = decide(code, high)
        if result == 0:
            return high
        if result > 0:
            above = high
        else:
            below = high
    return trim_search.find_trip(decide, code, below=below, above=above, guess=2 * half_width, resolution=resolution)


def condition_points(decide, figures, offset_0):
    """Offsets at codes 0, +31, -31 and the flip code at the session's present condition.

    Each trip is sought about the offset at 27 C and 1.2 V moved by the shift of code 0.
    """
    points = {0: offset_0}
    drift = offset_0 - figures["law_points"][0]
    for code in (figures["flip"], 31, -31):
        if code not in points:
            points[code] = trip_near(decide, code, figures["law_points"][code] + drift)
    return points


def comparator_figures(header_text, netlist_path, folder, vdd, temp, search=True, with_noise=True):
    """The comparator's figures for the model, all from one ngspice session of one mismatch sample.

    With search, the tester's search runs at 27 C and 1.2 V, the offsets at the flip code and two
    codes each side, at code 0 and at codes +31 and -31 are measured there and fitted to the trim
    law; otherwise the trim code is 0. Then the session moves to the run's supply and
    temperature for the input capacitance, the offset at code 0 and the noise at the trim code,
    and with search for the offsets at the flip code and at codes +31 and -31 there.
    """
    folder = Path(folder)
    figures = {}
    with trim_search.Comparator(header_text, netlist_path, folder, name="comparator", characterise=True) as comparator:
        decide = comparator.decide
        if search:
            flip, offsets, untrimmed = trim_search.trim_procedure(decide)
            best = trim_search.least_offset_code(offsets)
            law = dict(offsets)
            law[0] = untrimmed
            for code, sign in ((31, 1), (-31, -1)):
                if code not in law:
                    law[code] = trip_near(decide, code, untrimmed + sign * NOMINAL_RANGE_V)
            figures.update(flip=flip, best=best, offsets=offsets, law_points=law, trim_offset=offsets[flip])
            code = flip
        else:
            code = 0
        figures["code"] = code
        figures["trim_condition_offset_0"] = figures.get("law_points", {}).get(0)
        if (vdd, temp) != (trim_search.TRIM_VDD, trim_search.TRIM_TEMP):
            comparator.set_condition(vdd, temp)
            figures["offset_0"] = trim_search.find_trip(decide, 0, guess=8e-3)
            if search:
                figures["condition_points"] = condition_points(decide, figures, figures["offset_0"])
        elif search:
            figures["offset_0"] = figures["law_points"][0]
        else:
            figures["offset_0"] = trim_search.find_trip(decide, 0, guess=8e-3)
        figures["input_capacitance"] = comparator.input_capacitance()
        if with_noise:
            text, window = comparator.noise(code, folder)
            spectrum = np.loadtxt(folder / "noise_spectrum.txt", ndmin=2)
            figures["noise"] = noise.integrated_noise(spectrum[:, 0], spectrum[:, 1], window)
            figures["noise_window"] = window
            shares = noise.device_shares(text)
            # kept for the model to refuse, so the session's transistor figures still stand
            if shares.get("n", 0.0) < 0.5:
                figures["noise_failure"] = f"transistors give {shares.get('n', 0.0):.0%} of the comparator's output noise"
        figures["decisions"] = comparator.runs
    return figures


# model parameters and runs
ROOT = Path(__file__).resolve().parent.parent
NOMINAL_SLOPE_V = 0.0356
NOMINAL_UNIT = 0.032
LAW_LARGEST_RESIDUAL_V = 1e-3
NEAR_CODES = 5
NOMINAL_NEAR_CODE = -2


class TrimModel(NamedTuple):
    law: model_figures.TrimLaw
    near_code: int
    residuals: list
    condition_law: model_figures.TrimLaw
    condition_residuals: list


def near_flip(law, offsets):
    """The first of the five codes about the flip, and the measured offsets there less the law.

    offsets holds the flip code and two codes each side. Where the flip lies next to an end of
    the range, the window's codes that were not measured keep the law.
    """
    first = min(min(offsets), TRIM_HIGHEST - NEAR_CODES + 1)
    residuals = [offsets[code] - model_figures.trim_law(code, *law[:4]) if code in offsets else 0.0
                 for code in range(first, first + NEAR_CODES)]
    return first, residuals


def condition_law(law, first, residuals, flip, points):
    """The law refitted to the offsets at the run's condition, and the near-flip residuals there.

    points holds codes 0, +31, -31 and the flip. The flip's residual at 27 C and 1.2 V comes off its
    offset before the fit, and the window keeps those residuals, moved together so that the flip's
    offset is met exactly. With fewer than four distinct codes (the flip at 0 or at an end) the
    units stay those of 27 C and 1.2 V, and the intercept and slope are refitted.
    """
    corrected = dict(points)
    corrected[flip] = points[flip] - residuals[flip - first]
    if len(corrected) >= 4:
        refit = model_figures.fit_trim_law(corrected, LAW_LARGEST_RESIDUAL_V)
    else:
        codes = np.array(sorted(corrected))
        v0, slope, misses = model_figures.law_fit(codes, np.array([corrected[code] for code in codes]), law.u_pos, law.u_neg)
        refit = model_figures.checked_law(v0, slope, law.u_pos, law.u_neg, misses, LAW_LARGEST_RESIDUAL_V)
    anchor = corrected[flip] - model_figures.trim_law(flip, *refit[:4])
    return refit, [residual + anchor for residual in residuals]


def trim_model(comparator):
    """The trim law and near-flip residuals at 27 C and 1.2 V, and both again at the run's condition."""
    law = model_figures.fit_trim_law(comparator["law_points"], LAW_LARGEST_RESIDUAL_V)
    first, residuals = near_flip(law, comparator["offsets"])
    if "condition_points" in comparator:
        moved, moved_residuals = condition_law(law, first, residuals, comparator["flip"], comparator["condition_points"])
    else:
        moved, moved_residuals = law, residuals
    return TrimModel(law, first, residuals, moved, moved_residuals)


def parameters(front, comparator, vdd, temp, vref, trim=None):
    """The model's parameter file as text, every value from this run's block simulations.

    Without a trim model the trim code is 0, where the trim term vanishes, so the law's slope and
    unit take their nominal values and act on nothing.
    """
    lines = [f"# block runs at {vdd:g} V and {temp:g} C, this run's mismatch sample",
             f"vref {vref:.9g}", f"vdd {vdd:.9g}", f"temp_c {temp:.9g}"]
    for side, probe in zip(SIDES, comparator["input_capacitance"]):
        block = front[side]
        caps = block["caps"]
        for name in [f"b{bit}" for bit in range(11, -1, -1)] + ["bh", "bq", "bt", "bridge"]:
            lines.append(f"c_{side}_{name} {caps[name]:.9g}")
        lines.append(f"c_{side}_lsb_par {block['lsb_parasitic']:.9g}")
        lines.append(f"# {side} top node: {block['top_parasitic'] * 1e15:.3f} fF from the front end, "
                     f"{probe * 1e15:.3f} fF of comparator input")
        lines.append(f"c_{side}_top_par {block['top_parasitic'] + probe:.9g}")
    for order, value in enumerate(front["tracking"]):
        lines.append(f"track_{order} {value:.9g}")
    for point, (volts, residue) in enumerate(front["settling"]):
        lines += [f"settle_v_{point} {volts:.9g}", f"settle_ln_{point} {residue:.9g}"]
    if trim is None:
        lines += ["# trim code 0: nominal law, unused", f"cmp_offset_v {comparator['offset_0']:.9g}",
                  f"cmp_slope_v {NOMINAL_SLOPE_V:.9g}", f"cmp_unit_pos {NOMINAL_UNIT:.9g}", f"cmp_unit_neg {NOMINAL_UNIT:.9g}"]
        near_code, residuals = NOMINAL_NEAR_CODE, [0.0] * NEAR_CODES
    else:
        law = trim.condition_law
        lines += [f"# law fitted here, worst residual {law.worst_residual * 1e3:.4f} mV",
                  f"cmp_offset_v {law.v0:.9g}", f"cmp_slope_v {law.slope:.9g}",
                  f"cmp_unit_pos {law.u_pos:.9g}", f"cmp_unit_neg {law.u_neg:.9g}"]
        near_code, residuals = trim.near_code, trim.condition_residuals
    # the law is given at the run's own temperature, so the model does not rescale it
    lines += [f"cmp_trim_temp_c {temp:.9g}", f"cmp_noise_v {comparator['noise']:.9g}",
              "# measured offsets less the law at the five codes from cmp_near_code up",
              f"cmp_near_code {near_code:d}"]
    lines += [f"cmp_near_residual_{point} {value:.9g}" for point, value in enumerate(residuals)]
    lines += [f"hold_leak_{side} {front[side]['leak']:.9g}" for side in SIDES]
    return "\n".join(lines) + "\n"


COMPILED_MODEL = ROOT / "build" / "model" / "daltrim_model"
RESOLUTIONS = (12, 13, 14)


def model_sources():
    return sorted((ROOT / "model").glob("*.sv")) + [ROOT / "rtl" / "daltrim_ctrl.sv"]


def compiled_model(binary=COMPILED_MODEL):
    """The Verilator build of the model, refused when missing or older than a source."""
    binary = Path(binary)
    if not binary.is_file():
        raise BlockRunFailed(f"the compiled model {binary} is missing; build it with 'make model'")
    built = binary.stat().st_mtime
    if newer := [path.name for path in model_sources() if path.stat().st_mtime > built]:
        raise BlockRunFailed(f"the compiled model {binary} is older than {', '.join(newer)}; rebuild it with 'make model'")
    return binary


class Model:
    """The real-number model on one parameter file, run by mode.

    The compiled build runs by default. With simulator="icarus" the same sources are compiled into
    the folder with iverilog and run by vvp, which gives the same codes about 25 times slower.
    """

    def __init__(self, folder, params_text, simulator="compiled", binary=COMPILED_MODEL):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.params = self.folder / "model.params"
        self.params.write_text(params_text)
        self.simulator = simulator
        if simulator == "compiled":
            self.command = [str(compiled_model(binary))]
        elif simulator == "icarus":
            compiled = self.folder / "model.vvp"
            done = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *map(str, model_sources())],
                                  capture_output=True, text=True)
            (self.folder / "compile.log").write_text(done.stdout + done.stderr)
            if done.returncode != 0:
                raise BlockRunFailed(f"the model did not compile; see {self.folder / 'compile.log'}")
            self.command = ["vvp", "-n", str(compiled)]
        else:
            raise ValueError(f"no simulator {simulator!r}; the model runs compiled or in icarus")

    def run(self, mode, name, seed, noise, trim=0, bits=12, **arguments):
        """Runs one mode at 12, 13 or 14 bits and returns the lines that it wrote."""
        if bits not in RESOLUTIONS:
            raise ValueError(f"no {bits}-bit mode; the converter runs at 12, 13 or 14 bits")
        out = self.folder / f"{name}.txt"
        out.unlink(missing_ok=True)
        command = [*self.command, f"+params={self.params}", f"+seed={int(seed)}", f"+noise={int(bool(noise))}",
                   f"+trim={int(trim)}", f"+bits={int(bits)}", f"+mode={mode}", f"+out={out}"]
        command += [f"+{key}={value}" for key, value in arguments.items()]
        done = subprocess.run(command, cwd=self.folder, capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
        if done.returncode != 0 or not out.exists():
            raise BlockRunFailed(f"the model's {mode} run failed; see {self.folder / (name + '.log')}")
        text = out.read_text()
        lines = text.split("\n")
        return lines[:-1] if text.endswith("\n") else lines

    def codes(self, mode, name, seed, noise, trim=0, bits=12, **arguments):
        lines = self.run(mode, name, seed, noise, trim, bits, **arguments)
        try:
            return [int(line) for line in lines]
        except ValueError:
            raise BlockRunFailed(f"the model's {mode} run wrote a line that is not a code") from None


def bench_condition():
    """Supply, temperature, reference, common mode and seed that the sign-off tool sets for a run."""
    names = ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VREF", "SIGNOFF_VCM")
    if missing := [name for name in names if name not in os.environ]:
        raise BlockRunFailed(f"{', '.join(missing)} not set")
    vdd, temp, vref, vcm = (float(os.environ[name]) for name in names)
    seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0)
    return vdd, temp, vref, vcm, seed


def comparator_session(search=True):
    """The comparator's figures for the model from one session at this run's corner, sample and condition."""
    folder, header_path, netlist = trim_search.bench_files()
    vdd, temp = bench_condition()[:2]
    return comparator_figures(header_path.read_text(), netlist, folder / "comparator", vdd, temp, search=search)


def model_around(comparator, search=True):
    """The front end's run and the model on both block runs' parameters."""
    if "noise_failure" in comparator:
        raise BlockRunFailed(comparator["noise_failure"])
    # refuse a missing build before a minute of block runs
    compiled_model()
    folder, header_path, netlist = trim_search.bench_files()
    vdd, temp, vref, vcm, seed = bench_condition()
    front = front_end(header_path, netlist, folder / "front_end", vdd, vref, vcm)
    trim = trim_model(comparator) if search else None
    text = parameters(front, comparator, vdd, temp, vref, trim)
    return front, trim, Model(folder / "model", text)


def characterise(search):
    """Every block run that the model needs at this run's corner and sample, and its parameters."""
    # refuse a missing build before minutes of block runs
    compiled_model()
    comparator = comparator_session(search)
    front, trim, model = model_around(comparator, search)
    return trim_search.bench_files()[0], front, comparator, trim, model, bench_condition()[4]


def offset_shift():
    """The comparator's session alone: the trim at 27 C and 1.2 V, the offsets at the run's condition and the trim model."""
    folder, header_path, netlist = trim_search.bench_files()
    vdd, temp, vref, vcm, seed = bench_condition()
    comparator = comparator_figures(header_path.read_text(), netlist, folder / "comparator", vdd, temp, with_noise=False)
    return comparator, trim_model(comparator), temp


def trim_figures(trim):
    """The trim law's misses at 27 C and 1.2 V and at the run's condition, as printed lines."""
    return [f"law_rms_residual_mv = {trim.law.rms_residual * 1e3:.4g}",
            f"law_worst_residual_mv = {trim.law.worst_residual * 1e3:.4g}",
            f"law_near_flip_worst_residual_mv = {max(abs(value) for value in trim.residuals) * 1e3:.4g}",
            f"law_condition_worst_residual_mv = {trim.condition_law.worst_residual * 1e3:.4g}"]


def leak_droop_lsb(front, hold_s=HOLD_DROOP_S, across_v=HOLD_DROOP_ACROSS_V, vref=1.0):
    """Differential droop (12-bit LSB) that the leakages give with each plate across_v from its input for hold_s.

    This is the hold bench's case: +0.95 V in, both plates near the common mode, 24 cycles.
    """
    moved = {side: front[side]["leak"] * across_v * hold_s / front[side]["charge_per_volt"] for side in SIDES}
    return (moved["p"] + moved["n"]) / (vref / 2048)


def block_figures(front, comparator, trim=None):
    """Lines that report the block runs beside a model bench's own figures."""
    lines = []
    for side, probe in zip(SIDES, comparator["input_capacitance"]):
        lines.append(f"top_parasitic_{side}_ff = {(front[side]['top_parasitic'] + probe) * 1e15:.5g}")
        lines.append(f"lsb_parasitic_{side}_ff = {front[side]['lsb_parasitic'] * 1e15:.5g}")
    for side in SIDES:
        lines.append(f"hold_leak_{side}_nsiemens = {front[side]['leak'] * 1e9:.4g}")
        lines.append(f"hold_leak_current_{side}_pa = {front[side]['leak_current'] * 1e12:.4g}")
    lines.append(f"leak_droop_lsb = {leak_droop_lsb(front):.4g}")
    lines.append(f"tracking_error_max_lsb = {max(abs(value) for value in front['errors']) / (2.0 / 4096):.4g}")
    lines.append(f"comparator_noise_uv = {comparator['noise'] * 1e6:.5g}")
    lines.append(f"comparator_offset_0_mv = {comparator['offset_0'] * 1e3:.5g}")
    if trim is not None:
        lines += trim_figures(trim)
    lines.append(f"comparator_decisions = {comparator['decisions']}")
    return lines
