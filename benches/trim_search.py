"""Trim search and offset measurement on the comparator and its trim bank, as the tester does it.

The comparator is simulated one decision at a time in a single ngspice session driven through
its pipe mode, so the mismatch sample is drawn once and the device models load once.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import noise  # noqa: E402

TRIM_VDD = 1.2
TRIM_TEMP = 27.0
CODES = range(-31, 32)

# decision run
CLOCK_DELAY_NS = 1.0
DECISION_WINDOW_NS = 30.0
MAX_STEP_PS = 100.0

# trip search
RESOLUTION_MV = 0.05
NEAR_FLIP_MV = 3.0
STEP_GUESS_MV = 1.0
WIDEST_MV = 160.0

# noise runs: the bias point, its inductive holds and the band are the noise bench's, so that the
# model's noise and comparator_noise are one estimate; the holds hang on switched resistors here
OPEN_OHM = 1e15
CLOSED_OHM = 1e-3
CAPACITANCE_HZ = 1e6

FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"interrupted due to error|unable to open|no such vector|undefined parameter")


class SimulationFailed(RuntimeError):
    pass


def bench_files():
    """The run folder, header and netlist paths that the sign-off tool hands a command bench."""
    return tuple(Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))


def trim_pins(code):
    """Sign-magnitude levels (TRIM5, TRIM4 .. TRIM0) as 0 or 1 for a code from -31 to +31."""
    code = int(code)
    if code not in CODES:
        raise ValueError(f"trim code {code} is outside -31..+31")
    magnitude = abs(code)
    return [int(code < 0)] + [(magnitude >> bit) & 1 for bit in range(4, -1, -1)]


def header_param(header_text, name):
    """The value of the last .param NAME=value in a header."""
    found = re.findall(rf"(?im)^\s*\.param\s+.*?\b{name}\s*=\s*([-+0-9.eE]+)", header_text)
    if not found:
        raise ValueError(f"the header sets no .param {name}")
    return float(found[-1])


def at_condition(header_text, vdd=None, temp=None):
    """The header with its temperature replaced and vdd set last, by default the trim condition."""
    vdd = TRIM_VDD if vdd is None else float(vdd)
    temp = TRIM_TEMP if temp is None else float(temp)
    if not re.search(r"(?im)^\s*\.temp\b", header_text):
        raise ValueError("the header has no .temp line to replace")
    text = re.sub(r"(?im)^\s*\.temp\b.*$", f".temp {temp:g}", header_text)
    return text.rstrip("\n") + f"\n.param vdd={vdd:g}\n"


def deck(header_path, netlist_path, vcm, vdd, code=0, characterise=False):
    """Comparator and trim bank between the converter's real neighbours, held in reset at time zero.

    characterise adds a 0 V source in series with each input, for its capacitance and for .noise,
    and an open branch on each first-stage node that can hold it at the integration point.
    """
    netlist_path = Path(netlist_path)
    # the source resistors' own noise belongs to the sampled kT/C, not to the comparator
    quiet = " noisy=0" if characterise else ""
    lines = ["comparator decision", f'.include "{header_path}"', f'.include "{netlist_path}"']
    if not re.search(r"(?im)^\.subckt\s+sg13g2_buf_2\b", netlist_path.read_text()):
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        lines.append(f'.include "{kit}"')
    lines += [
        "", "* supplies", f"vsup sup 0 {vdd:g}", "rsup sup vdda 1", f"vlog log 0 {vdd:g}", "rlog log vddl 1",
        "", "* inputs through the source resistance onto the dac top plates",
        f"vinp srcp 0 dc {vcm:g}", f"rinp srcp inp 1k{quiet}", "xtopp inp 0 cap_cmim w=50u l=50u",
        f"vinn srcn 0 dc {vcm:g}", f"rinn srcn inn 1k{quiet}", "xtopn inn 0 cap_cmim w=50u l=50u",
        "", "* comparator clock from a standard cell, 10 MHz",
        f"vclk clk0 0 pulse(0 {vdd:g} {CLOCK_DELAY_NS:g}n 1n 1n 48n 100n)", "rclk clk0 clk 50",
        "xclk clkc clk vddl 0 sg13g2_buf_2",
    ]
    if characterise:
        lines += [
            "", "* input probes and first-stage holds, open until a noise run closes them",
            "vtestp inpc inp dc 0 ac 0", "vtestn innc inn dc 0 ac 0",
            f"vhold hold 0 dc {noise.BIAS_LEVEL * vdd:g}",
            f"lholdp hold holdp {noise.HOLD_HENRY:g}", f"rholdp holdp dip {OPEN_OHM:g} noisy=0",
            f"lholdn hold holdn {noise.HOLD_HENRY:g}", f"rholdn holdn din {OPEN_OHM:g} noisy=0",
            "", "xcmp inpc innc clkc outp outn dip din trim5 trim4 trim3 trim2 trim1 trim0 vdda 0 comparator",
        ]
    else:
        lines += ["", "xcmp inp inn clkc outp outn dip din trim5 trim4 trim3 trim2 trim1 trim0 vdda 0 comparator"]
    lines += [
        "", "* static trim levels",
    ]
    for bit, level in zip(range(5, -1, -1), trim_pins(code)):
        lines += [f"vtrim{bit} trim{bit}s 0 dc {level * vdd:g}", f"rtrim{bit} trim{bit}s trim{bit} 10k"]
    lines += [
        "", "* logic inputs on the outputs", "xloadp bufp outp vddl 0 sg13g2_buf_1", "xloadn bufn outn vddl 0 sg13g2_buf_1",
        "", "* the previous decision was low", f".ic v(outp)=0 v(outn)={vdd:g}",
        "* reset state as the starting guess, since the latches' operating point does not always converge without it",
        f".nodeset v(dip)={vdd:g} v(din)={vdd:g} v(xcmp.lp)=0 v(xcmp.ln)=0",
        ".end", "",
    ]
    return "\n".join(lines)


class Comparator:
    """One ngspice session on the deck; decide() runs a single evaluation."""

    def __init__(self, header_text, netlist_path, folder, vdd=None, temp=None, name="decisions", characterise=False):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        header = at_condition(header_text, vdd, temp)
        self.vdd = header_param(header, "vdd")
        self.vcm = header_param(header, "vcm")
        header_path = self.folder / f"{name}.header.spice"
        header_path.write_text(header)
        deck_path = self.folder / f"{name}.sp"
        deck_path.write_text(deck(header_path.resolve(), Path(netlist_path).resolve(), self.vcm, self.vdd,
                                  characterise=characterise))
        self.characterise = characterise
        self.temp = TRIM_TEMP if temp is None else float(temp)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck_path.name], cwd=self.folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.code = 0
        self.runs = 0
        self._command("save v(outp) v(outn) v(xcmp.ln)")

    def __enter__(self):
        return self

    def __exit__(self, *error):
        self.close()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=20)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
        self.log.close()

    def _command(self, text):
        """Send commands and return what ngspice printed up to the marker."""
        self.process.stdin.write(text + "\necho @@done\n")
        self.process.stdin.flush()
        printed = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(printed))
                raise SimulationFailed(f"ngspice stopped; see {self.log.name}")
            if line.strip() == "@@done":
                break
            printed.append(line)
        text = "".join(printed)
        self.log.write(text)
        if FAILURE.search(text):
            raise SimulationFailed(f"ngspice: {FAILURE.search(text)[0].strip()}; see {self.log.name}")
        return text

    def decide(self, code, vd):
        """+1 if OUTP is high with INP - INN = vd (volts) at trim code, -1 if low, 0 if unresolved."""
        commands = self._trim(code)
        stop_ns = CLOCK_DELAY_NS + DECISION_WINDOW_NS
        commands += [
            f"alter vinp dc = {self.vcm + vd / 2:.9g}",
            f"alter vinn dc = {self.vcm - vd / 2:.9g}",
            f"stop when v(outp) > {0.9 * self.vdd:g}",
            f"stop when v(xcmp.ln) > {0.9 * self.vdd:g}",
            f"tran 0.1n {stop_ns:g}n 0 {MAX_STEP_PS:g}p",
            "let last = length(time) - 1",
            "let swing = v(outp)[last] - v(outn)[last]",
            "let ended = time[last]",
            "echo decision $&swing $&ended",
            "destroy all",
            "delete all",
        ]
        text = self._command("\n".join(commands))
        self.runs += 1
        return decision(text, self.vdd, stop_ns * 1e-9)


    def set_condition(self, vdd, temp):
        """Moves the session to another supply and temperature; the mismatch sample stays."""
        vdd, temp = float(vdd), float(temp)
        self.vdd, self.temp = vdd, temp
        # trim levels follow the supply
        code, self.code = self.code, None
        self._command("\n".join([
            f"alter vsup dc = {vdd:g}",
            f"alter vlog dc = {vdd:g}",
            f"alter @vclk[pulse] = [ 0 {vdd:g} {CLOCK_DELAY_NS:g}n 1n 1n 48n 100n ]",
            f"option temp = {temp:g}",
            *([f"alter vhold dc = {noise.BIAS_LEVEL * vdd:g}"] if self.characterise else []),
            *self._trim(code),
        ]))

    def _trim(self, code):
        """The alter commands that set the trim pins to a code, if they are not there yet."""
        if code == self.code:
            return []
        self.code = code
        return [f"alter vtrim{bit} dc = {level * self.vdd:g}" for bit, level in zip(range(5, -1, -1), trim_pins(code))]

    def input_capacitance(self):
        """Capacitance (F) into INP and into INN in reset, from a small-signal run at 1 MHz."""
        if not self.characterise:
            raise ValueError("the session was opened without input probes")
        found = {}
        for side, other in (("p", "n"), ("n", "p")):
            text = self._command("\n".join([
                f"alter vtest{side} ac = 1", f"alter vtest{other} ac = 0",
                f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
                f"let cin = abs(imag(i(vtest{side}))) / (2 * pi * {CAPACITANCE_HZ:g})",
                "echo capacitance $&cin",
                "destroy all",
                f"alter vtest{side} ac = 0",
            ]))
            values = re.findall(r"(?m)^capacitance\s+(\S+)\s*$", text)
            if len(values) != 1 or not math.isfinite(float(values[0])) or float(values[0]) <= 0:
                raise SimulationFailed(f"the input capacitance run printed {values}")
            found[side] = float(values[0])
        return found["p"], found["n"]

    def noise(self, code, folder):
        """Input-referred rms noise (V) at a trim code and the session's condition, an estimate from .noise.

        ngspice has no periodic noise analysis, so the first stage is held at the middle of its
        integration and the input-referred density is weighted by the integrator's sinc-squared
        response over the integration time of one clocked evaluation.
        """
        if not self.characterise:
            raise ValueError("the session was opened without noise holds")
        commands = self._trim(code)
        vdd = self.vdd
        text = self._command("\n".join(commands + [
            f"alter vinp dc = {self.vcm:g}", f"alter vinn dc = {self.vcm:g}",
            "save v(clkc) v(dip) v(din)",
            "tran 0.1n 40n 0 50p",
            f"meas tran clock_edge when v(clkc)={vdd / 2:g} rise=1",
            f"meas tran fall_p when v(dip)={noise.END_LEVEL * vdd:g} fall=1",
            f"meas tran fall_n when v(din)={noise.END_LEVEL * vdd:g} fall=1",
            "destroy all",
            f"alter rholdp = {CLOSED_OHM:g}", f"alter rholdn = {CLOSED_OHM:g}",
            f"alter @vclk[pulse] = [ {vdd:g} {vdd:g} {CLOCK_DELAY_NS:g}n 1n 1n 48n 100n ]",
            "delete all",
            "save all",
            f"noise v(dip,din) vtestp dec {noise.POINTS_PER_DECADE} {noise.LOWEST_HZ:g} {noise.HIGHEST_HZ:g} 1",
            "print all",
            "setplot noise1",
            f"wrdata {Path(folder).resolve() / 'noise_spectrum.txt'} inoise_spectrum",
            "destroy all",
            f"alter rholdp = {OPEN_OHM:g}", f"alter rholdn = {OPEN_OHM:g}",
            f"alter @vclk[pulse] = [ 0 {vdd:g} {CLOCK_DELAY_NS:g}n 1n 1n 48n 100n ]",
            "delete all",
            "save v(outp) v(outn) v(xcmp.ln)",
        ]))
        edges = {}
        for name in ("clock_edge", "fall_p", "fall_n"):
            values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
            if len(values) != 1:
                raise SimulationFailed(f"the noise run's measure {name} found nothing")
            edges[name] = float(values[0])
        window = min(edges["fall_p"], edges["fall_n"]) - edges["clock_edge"]
        return text, window


def decision(text, vdd, stop):
    """The sign of OUTP - OUTN from a decision run's printout; 0 if the run reached its end unresolved."""
    found = re.findall(r"(?m)^decision\s+(\S+)\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise SimulationFailed("a decision run printed no result")
    try:
        swing, ended = float(found[0][0]), float(found[0][1])
    except ValueError:
        raise SimulationFailed(f"a decision run printed {found[0]}") from None
    if not (math.isfinite(swing) and math.isfinite(ended)):
        raise SimulationFailed(f"a decision run printed {found[0]}")
    if ended >= stop * 0.999 and abs(swing) < 0.8 * vdd:
        return 0
    return 1 if swing > 0 else -1


def flip_slot(decide, low=-31, high=31):
    """The least code whose decision at zero input is not high, or high + 1 if there is none.

    decide(code, vd) returns +1, -1 or 0. The offset rises with the code, so the decision at zero
    input is high below the flip and not high from it on. Codes low - 1 and high + 1 stand in as a
    high and a low end, so the bisection takes six decisions over -31..+31.
    """
    below, above = low - 1, high + 1
    while above - below > 1:
        middle = (below + above) // 2
        if decide(middle, 0.0) > 0:
            below = middle
        else:
            above = middle
    return above


def find_flip(decide, low=-31, high=31):
    """The flip code, clipped to the range when even the highest code leaves the decision high."""
    return min(flip_slot(decide, low, high), high)


def find_trip(decide, code, below=None, above=None, guess=NEAR_FLIP_MV * 1e-3, resolution=RESOLUTION_MV * 1e-3):
    """The input (volts) at which the decision at a code flips, by bisection.

    below and above are inputs already known to give a low and a high decision, if any. guess is
    the first distance tried from a known end, doubled until the trip is bracketed.
    """
    step = guess
    if below is None and above is None:
        result = decide(code, 0.0)
        if result == 0:
            return 0.0
        below, above = (None, 0.0) if result > 0 else (0.0, None)
    while below is None or above is None:
        if step > WIDEST_MV * 1e-3:
            raise SimulationFailed(f"no trip point within {WIDEST_MV:g} mV at code {code}")
        trial = above - step if below is None else below + step
        result = decide(code, trial)
        if result == 0:
            return trial
        if result > 0:
            above = trial
        else:
            below = trial
        step *= 2
    if below >= above:
        raise SimulationFailed(f"decisions at code {code} do not rise with the input")
    while above - below > resolution:
        middle = (below + above) / 2
        result = decide(code, middle)
        if result == 0:
            return middle
        if result > 0:
            above = middle
        else:
            below = middle
    return (below + above) / 2


def least_offset_code(offsets):
    """The code of least absolute offset in {code: offset}; a tie goes to the code nearer zero."""
    if not offsets:
        raise ValueError("no offsets to compare")
    for code, value in offsets.items():
        if value is None or not math.isfinite(value):
            raise ValueError(f"offset at code {code} is {value}")
    return min(offsets, key=lambda code: (abs(offsets[code]), abs(code)))


def trim_procedure(decide):
    """Flip code, offsets (volts) at it and two codes each side, and the offset at code 0.

    Codes from the flip on give a low decision at zero input and codes below it a high one, so
    every trip search starts with one end known.
    """
    slot = flip_slot(decide)
    flip = min(slot, 31)
    offsets = {}
    previous = None
    for code in range(max(flip - 2, -31), min(flip + 2, 31) + 1):
        below, above = (0.0, None) if code >= slot else (None, 0.0)
        # the offset rises with the code, so the last trip less its resolution is a low end here too
        if previous is not None:
            low_end = previous - RESOLUTION_MV * 1e-3
            below = low_end if below is None else max(below, low_end)
        guess = NEAR_FLIP_MV if previous is None else STEP_GUESS_MV
        offsets[code] = find_trip(decide, code, below=below, above=above, guess=guess * 1e-3)
        previous = offsets[code]
    if 0 in offsets:
        untrimmed = offsets[0]
    else:
        untrimmed = find_trip(decide, 0, **({"below": 0.0} if 0 >= slot else {"above": 0.0}), guess=8e-3)
    return flip, offsets, untrimmed


def landing_figures(flip, offsets, untrimmed):
    """The trim bench's figures from the procedure's flip code and offsets."""
    best = least_offset_code(offsets)
    return {
        "offset_after_trim_mv": abs(offsets[flip]) * 1e3,
        "trim_code_error": abs(flip - best),
        "offset_before_trim_mv": untrimmed * 1e3,
        "trim_code": flip,
    }


def flip_code(header_text, netlist_path, folder):
    """Trim code (-31..+31) where the decision at shorted inputs flips, at 27 C and 1.2 V.

    header_text: text of $SIGNOFF_HEADER, giving the process corner, mismatch seed and vcm.
    netlist_path: a netlist holding the comparator ($SIGNOFF_NETLIST).
    folder: where the deck and its log are written; it is created if missing.
    """
    with Comparator(header_text, netlist_path, folder, name="flip") as comparator:
        return find_flip(comparator.decide)


def offset_mv(header_text, netlist_path, folder, code, vdd=None, temp=None):
    """Offset in mV (INP - INN at which the decision flips) at a trim code.

    header_text, netlist_path, folder: as for flip_code.
    code: trim code from -31 to +31.
    vdd, temp: supply (V) and temperature (C), by default the trim condition of 1.2 V and 27 C.
    """
    with Comparator(header_text, netlist_path, folder, vdd, temp, name=f"offset{code:+d}") as comparator:
        return find_trip(comparator.decide, code, guess=8e-3) * 1e3
