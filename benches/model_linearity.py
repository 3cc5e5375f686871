"""Model linearity bench: block runs at the corner and sample, then code-density ramps on the compiled model.

The judged figures come from a ramp with noise off and at least 64 hits a code. With the sampler's
and the comparator's noise on and 16 hits a code, the estimator itself spreads about 0.13 LSB a
code, so that ramp is printed beside the judged one under names of its own and gates nothing.

At the slow corner the 13-bit and 14-bit modes also run a noise-off ramp of about 8 hits a code.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_blocks  # noqa: E402
import model_figures  # noqa: E402

# the ramp passes both ends by about 20 LSB, which covers the array's gain error
RAMP_V = 1.01
CONVERSIONS = 270000
MIN_HITS = 64
NOISE_CONVERSIONS = 70000
NOISE_MIN_HITS = 16

# modes, at the slow corner only
MODE_CORNERS = ("slow",)
MODE_HITS = 8
MODE_CONVERSIONS = {13: 68000, 14: 136000}


def write_table(path, linearity):
    with open(path, "w") as table:
        table.write("code,hits,dnl_lsb,inl_lsb\n")
        for code, (dnl, inl) in enumerate(zip(linearity.dnl, linearity.inl), start=1):
            table.write(f"{code},{linearity.hits[code]},{dnl:.5f},{inl:.5f}\n")


def mode_ramp(model, seed, bits):
    codes = model.codes("ramp", f"ramp_{bits}bit", seed, noise=False, bits=bits, start=-RAMP_V, stop=RAMP_V,
                        conversions=MODE_CONVERSIONS[bits])
    return codes, model_figures.code_density(codes, bits=bits, min_hits=MODE_HITS)


def figures(linearity, conversions, suffix=""):
    return [f"ramp{suffix}_conversions = {conversions}",
            f"mean_hits{suffix} = {float(linearity.hits[1:-1].mean()):.4g}",
            f"dnl{suffix}_min_lsb = {linearity.least_dnl:.4f}",
            f"dnl{suffix}_max_lsb = {float(linearity.dnl.max()):.4f}",
            f"missing_codes{suffix} = {linearity.missing_codes}",
            f"inl{suffix}_max_lsb = {linearity.worst_inl:.4f}"]


def judged_ramp(model, seed):
    codes = model.codes("ramp", "ramp", seed, noise=False, start=-RAMP_V, stop=RAMP_V, conversions=CONVERSIONS)
    return codes, model_figures.code_density(codes, min_hits=MIN_HITS)


def noisy_ramp(model, seed):
    codes = model.codes("ramp", "ramp_noise", seed, noise=True, start=-RAMP_V, stop=RAMP_V, conversions=NOISE_CONVERSIONS)
    return codes, model_figures.code_density(codes, min_hits=NOISE_MIN_HITS)


def main():
    try:
        folder, front, comparator, _, model, seed = model_blocks.characterise(search=False)
        codes, linearity = judged_ramp(model, seed)
        noisy_codes, noisy = noisy_ramp(model, seed)
        modes = {}
        if os.environ.get("SIGNOFF_CORNER") in MODE_CORNERS:
            for bits in MODE_CONVERSIONS:
                modes[bits] = mode_ramp(model, seed, bits)
    except (model_blocks.BlockRunFailed, model_blocks.trim_search.SimulationFailed, ValueError) as error:
        sys.exit(f"model_linearity: {error}")

    write_table(folder / "linearity.csv", linearity)
    write_table(folder / "linearity_noise.csv", noisy)
    for bits, (_, mode_linearity) in modes.items():
        write_table(folder / f"linearity_{bits}bit.csv", mode_linearity)

    for line in figures(linearity, len(codes)) + figures(noisy, len(noisy_codes), "_noise"):
        print(line)
    for bits, (mode_codes, mode_linearity) in modes.items():
        for line in figures(mode_linearity, len(mode_codes), f"_{bits}bit"):
            print(line)
    for line in model_blocks.block_figures(front, comparator):
        print(line)


if __name__ == "__main__":
    main()
