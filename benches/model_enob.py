"""Model ENOB bench: block runs at the corner and sample, then a coherent sine near 1 kHz at -1 dBFS on the model."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_blocks  # noqa: E402
import model_figures  # noqa: E402

SAMPLE_RATE_HZ = 10e6 / 26
LENGTH = 8192
TARGET_HZ = 1e3
LEVEL_DBFS = -1.0


def main():
    try:
        folder, front, comparator, law, model, seed = model_blocks.characterise(search=False)
        vref = model_blocks.bench_condition()[2]
        cycles, frequency = model_figures.coherent_sine(TARGET_HZ, SAMPLE_RATE_HZ, LENGTH)
        amplitude = vref * 10 ** (LEVEL_DBFS / 20)
        codes = model.codes("sine", "sine", seed, noise=True, amplitude=f"{amplitude:.9g}", frequency=f"{frequency:.9g}",
                            conversions=LENGTH)
        figures = model_figures.sinad(codes, cycles)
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
