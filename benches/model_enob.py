"""Model ENOB bench: block runs at the corner and sample, then a coherent sine near 1 kHz at -1 dBFS on the model.

The 13-bit and 14-bit records run on the same parameters and seed as the 12-bit one, each at the
sample rate of its own conversion length.
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_blocks  # noqa: E402
import model_figures  # noqa: E402

CLOCK_HZ = 10e6
SAMPLE_RATE_HZ = CLOCK_HZ / 26
MODES = (13, 14)
LENGTH = 8192
TARGET_HZ = 1e3
LEVEL_DBFS = -1.0


def mode_rate(bits):
    """Conversions a second at 12, 13 or 14 bits: 26, 27 or 28 clock cycles each."""
    return CLOCK_HZ / (26 + bits - 12)


def main():
    try:
        folder, front, comparator, _, model, seed = model_blocks.characterise(search=False)
        vref = model_blocks.bench_condition()[2]
        cycles, frequency = model_figures.coherent_sine(TARGET_HZ, SAMPLE_RATE_HZ, LENGTH)
        amplitude = vref * 10 ** (LEVEL_DBFS / 20)
        codes = model.codes("sine", "sine", seed, noise=True, amplitude=f"{amplitude:.9g}", frequency=f"{frequency:.9g}",
                            conversions=LENGTH)
        figures = model_figures.sinad(codes, cycles)
        modes = {}
        for bits in MODES:
            rate = mode_rate(bits)
            mode_cycles, mode_frequency = model_figures.coherent_sine(TARGET_HZ, rate, LENGTH)
            mode_codes = model.codes("sine", f"sine_{bits}bit", seed, noise=True, bits=bits, amplitude=f"{amplitude:.9g}",
                                     frequency=f"{mode_frequency:.9g}", conversions=LENGTH)
            modes[bits] = (mode_frequency, model_figures.sinad(mode_codes, mode_cycles, bits=bits))
    except (model_blocks.BlockRunFailed, model_blocks.trim_search.SimulationFailed, ValueError) as error:
        sys.exit(f"model_enob: {error}")

    with open(folder / "spectrum.csv", "w") as table:
        table.write("bin,frequency_hz,power_dbfs\n")
        for index, level in enumerate(figures.spectrum_dbfs):
            table.write(f"{index},{index * SAMPLE_RATE_HZ / LENGTH:.6g},{level:.3f}\n")
    (folder / "enob.txt").write_text(f"enob_bits = {figures.enob_bits:.4f}\n")

    print(f"sine_hz = {frequency:.6g}")
    print(f"record_length = {LENGTH}")
    print(f"signal_dbfs = {figures.signal_dbfs:.3f}")
    print(f"sinad_db = {figures.sinad_db:.3f}")
    print(f"enob_bits = {figures.enob_bits:.4f}")
    for bits, (mode_frequency, mode_figures) in modes.items():
        print(f"sine_{bits}bit_hz = {mode_frequency:.6g}")
        print(f"sample_rate_{bits}bit_hz = {mode_rate(bits):.6g}")
        print(f"signal_{bits}bit_dbfs = {mode_figures.signal_dbfs:.3f}")
        print(f"sinad_{bits}bit_db = {mode_figures.sinad_db:.3f}")
        print(f"enob_{bits}bit_bits = {mode_figures.enob_bits:.4f}")
    # sampled kT/C on each side, for the record
    for side in model_blocks.SIDES:
        caps = front[side]["caps"]
        total = sum(caps[f"b{bit}"] for bit in model_blocks.MSB_BITS) + caps["bridge"] + front[side]["top_parasitic"]
        temp = model_blocks.bench_condition()[1]
        print(f"ktc_noise_{side}_uv = {math.sqrt(1.380649e-23 * (temp + 273.15) / total) * 1e6:.4g}")
    for line in model_blocks.block_figures(front, comparator):
        print(line)


if __name__ == "__main__":
    main()
