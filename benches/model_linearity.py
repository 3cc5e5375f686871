"""Model linearity bench: block runs at the corner and sample, then a code-density ramp on the model with noise on."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_blocks  # noqa: E402
import model_figures  # noqa: E402

# the ramp passes both ends by about 20 LSB, which covers the array's gain error
RAMP_V = 1.01
CONVERSIONS = 70000
MIN_HITS = 16


def main():
    try:
        folder, front, comparator, law, model, seed = model_blocks.characterise(search=False)
        codes = model.codes("ramp", "ramp", seed, noise=True, start=-RAMP_V, stop=RAMP_V, conversions=CONVERSIONS)
        linearity = model_figures.code_density(codes, min_hits=MIN_HITS)
    except (model_blocks.BlockRunFailed, model_blocks.trim_search.SimulationFailed, ValueError) as error:
        sys.exit(f"model_linearity: {error}")

    with open(folder / "linearity.csv", "w") as table:
        table.write("code,hits,dnl_lsb,inl_lsb\n")
        for code, (dnl, inl) in enumerate(zip(linearity.dnl, linearity.inl), start=1):
            table.write(f"{code},{linearity.hits[code]},{dnl:.5f},{inl:.5f}\n")

    print(f"ramp_conversions = {len(codes)}")
    print(f"mean_hits = {float(linearity.hits[1:-1].mean()):.4g}")
    print(f"dnl_min_lsb = {linearity.least_dnl:.4f}")
    print(f"dnl_max_lsb = {float(linearity.dnl.max()):.4f}")
    print(f"missing_codes = {linearity.missing_codes}")
    print(f"inl_max_lsb = {linearity.worst_inl:.4f}")
    for line in model_blocks.block_figures(front, comparator):
        print(line)


if __name__ == "__main__":
    main()
