"""Noise bench: input-referred rms noise of the comparator, an estimate from .noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so the first
stage is biased at the middle of its integration, with the nodes held through large inductors,
and the input-referred density is weighted by the integrator's sinc-squared response.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

LOWEST_HZ = 1e3
HIGHEST_HZ = 10e9
POINTS_PER_DECADE = 20
HOLD_HENRY = 1e3
# the integration ends when the faster first-stage node crosses half the supply, where the
# second stage starts to regenerate; the noise bias sits halfway down to it
END_LEVEL = 0.5
BIAS_LEVEL = 0.75

ENTRY = re.compile(r"(?m)^onoise_total_(\w[.\w]*)\s*=\s*(\S+)\s*$")


def integrated_noise(frequency, density, window):
    """rms (V) of a one-sided density (V/sqrt(Hz)) after an integrator of length window (s)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError("frequency and density must be two equal vectors of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("the noise spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if not window > 0:
        raise ValueError(f"integration window {window} is not positive")
    weight = np.sinc(frequency * window) ** 2
    power = density ** 2 * weight
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def device_shares(summary):
    """Share of the integrated output noise by device letter, from ngspice's noise summary.

    An entry that extends another's name with an underscore (r1_thermal, m1_flicker) is one of its
    parts and is left out, so each device counts once.
    """
    entries = {name: float(value) for name, value in ENTRY.findall(summary)}
    totals = {}
    for name, value in entries.items():
        cuts = [index for index, character in enumerate(name) if character == "_"]
        if any(name[:index] in entries for index in cuts):
            continue
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"noise of {name} is {value}")
        totals[name[0].lower()] = totals.get(name[0].lower(), 0.0) + value ** 2
    whole = sum(totals.values())
    if whole <= 0:
        raise ValueError("the noise summary lists no noisy device")
    return {letter: power / whole for letter, power in totals.items()}


def deck(header_path, netlist_path, vdd, vcm):
    lines = [
        "comparator noise", f'.include "{header_path}"', f'.include "{netlist_path}"', ".option sparse",
        "",
        "* clocked copy, for the length of the integration",
        f"vsupa supa 0 {vdd:g}", "rsupa supa vdda 1", f"vloga loga 0 {vdd:g}", "rloga loga vddla 1",
        f"vinpa srcpa 0 {vcm:g}", "rinpa srcpa inpa 1k", "xtoppa inpa 0 cap_cmim w=50u l=50u",
        f"vinna srcna 0 {vcm:g}", "rinna srcna inna 1k", "xtopna inna 0 cap_cmim w=50u l=50u",
        f"vclka clka0 0 pulse(0 {vdd:g} 1n 1n 1n 48n 100n)", "rclka clka0 clka 50",
        "xclka clkca clka vddla 0 sg13g2_buf_2",
        "xcmpa inpa inna clkca outpa outna dipa dina 0 0 0 0 0 0 vdda 0 comparator",
        "xloadpa bufpa outpa vddla 0 sg13g2_buf_1", "xloadna bufna outna vddla 0 sg13g2_buf_1",
        "",
        "* copy held in evaluation with its first-stage nodes at the integration point",
        "* the source resistors are noiseless, so only the comparator's own noise is referred to its input",
        f"vsupb supb 0 {vdd:g}", "rsupb supb vddb 1", f"vlogb logb 0 {vdd:g}", "rlogb logb vddlb 1",
        f"vinpb srcpb 0 {vcm:g}", "rinpb srcpb topb 1k noisy=0", "xtoppb topb 0 cap_cmim w=50u l=50u",
        "vtest inpb topb dc 0 ac 1",
        f"vinnb srcnb 0 {vcm:g}", "rinnb srcnb innb 1k noisy=0", "xtopnb innb 0 cap_cmim w=50u l=50u",
        f"vclkb clkb0 0 {vdd:g}", "rclkb clkb0 clkb 50",
        "xclkb clkcb clkb vddlb 0 sg13g2_buf_2",
        "xcmpb inpb innb clkcb outpb outnb dipb dinb 0 0 0 0 0 0 vddb 0 comparator",
        "xloadpb bufpb outpb vddlb 0 sg13g2_buf_1", "xloadnb bufnb outnb vddlb 0 sg13g2_buf_1",
        f"vhold hold 0 {BIAS_LEVEL * vdd:g}", f"lholdp hold dipb {HOLD_HENRY:g}", f"lholdn hold dinb {HOLD_HENRY:g}",
        "",
        ".control",
        "save v(clkca) v(dipa) v(dina) v(dipb) v(dinb)",
        "tran 0.1n 40n 0 50p",
        f"meas tran clock_edge when v(clkca)={vdd / 2:g} rise=1",
        f"meas tran fall_p when v(dipa)={END_LEVEL * vdd:g} fall=1",
        f"meas tran fall_n when v(dina)={END_LEVEL * vdd:g} fall=1",
        "delete all",
        "op",
        "print v(dipb) v(dinb) i(vsupb)",
        f"noise v(dipb,dinb) vtest dec {POINTS_PER_DECADE} {LOWEST_HZ:g} {HIGHEST_HZ:g} 1",
        "print all",
        "setplot noise1",
        "wrdata spectrum.txt inoise_spectrum",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def measure(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise ValueError(f"the measure {name} found nothing")
    return float(found[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd, vcm = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCM"])
    (folder / "noise.sp").write_text(deck(header, netlist, vdd, vcm))
    done = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "noise.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", text):
        sys.exit(f"noise: ngspice failed; see {folder / 'noise.log'}")
    try:
        edge = measure(text, "clock_edge")
        window = min(measure(text, "fall_p"), measure(text, "fall_n")) - edge
        spectrum = np.loadtxt(folder / "spectrum.txt", ndmin=2)
        rms = integrated_noise(spectrum[:, 0], spectrum[:, 1], window)
        shares = device_shares(text)
    except (ValueError, OSError) as error:
        sys.exit(f"noise: {error}")
    # the osdi transistors are listed under n; a silent kit device would leave only resistors
    if shares.get("n", 0.0) < 0.5:
        sys.exit(f"noise: transistors give {shares.get('n', 0.0):.0%} of the output noise, so the kit's devices are not noisy here")
    print(f"integration_ns = {window * 1e9:.6g}")
    print(f"transistor_noise_share = {shares['n']:.4g}")
    print(f"input_noise_uv = {rms * 1e6:.6g}")


if __name__ == "__main__":
    main()
