"""Trim bench: the tester's search at 27 C and 1.2 V, the offsets around the flip code, and the
model's noisy search on the same sample against the transistors' code of least offset.

The transistors' figures are printed before the model runs, so a failure of the model's block
runs or of its search leaves model_trim_code_error unprinted and fails only that row.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_blocks  # noqa: E402
import model_figures  # noqa: E402
import trim_search  # noqa: E402

DECISIONS = 65
# the bisection over -32..+32 visits six codes before the neighbourhood
BISECTION_CODES = 6


def transistors():
    """The characterising session of the comparator, with the tester's search, and its printed figures."""
    try:
        comparator = model_blocks.comparator_session(search=True)
    except (model_blocks.BlockRunFailed, trim_search.SimulationFailed, ValueError) as error:
        sys.exit(f"trim: {error}")
    figures = trim_search.landing_figures(comparator["flip"], comparator["offsets"], comparator["law_points"][0])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"decision_runs = {comparator['decisions']}")
    return comparator


def model_landing(comparator):
    """The model's noisy search on the block runs of this sample, against the transistors' best code."""
    folder = trim_search.bench_files()[0]
    seed = model_blocks.bench_condition()[4]
    front, trim, model = model_blocks.model_around(comparator)
    record = model_figures.split_even(model.run("trim", "trim", seed, noise=True, decisions=DECISIONS))
    if record.chosen is None:
        raise ValueError("the model's search found no flip within -31..+31, so the tester rejects the part")
    if model_figures.even_code(record.visited, after=BISECTION_CODES) != record.chosen:
        raise ValueError(f"the testbench chose {record.chosen}, not the code that its own record splits most evenly")

    with open(folder / "trim_transfer.csv", "w") as table:
        table.write("code,offset_mv,source\n")
        for code, offset in sorted(comparator["law_points"].items()):
            table.write(f"{code},{offset * 1e3:.4f},transistors\n")
        for code in range(-31, 32):
            offset = model_figures.model_trim_offset(code, trim.law, trim.near_code, trim.residuals)
            table.write(f"{code},{offset * 1e3:.4f},model\n")

    best = comparator["best"]
    lines = [f"transistor_best_code = {best}",
             f"transistor_offset_at_best_mv = {comparator['offsets'][best] * 1e3:.4f}",
             f"model_chosen_code = {record.chosen}",
             f"model_codes_visited = {len(record.visited)}",
             f"model_decisions_per_code = {record.decisions}"]
    chosen_share = [share for code, share in record.visited if code == record.chosen][-1]
    lines.append(f"model_share_high_at_chosen = {float(chosen_share):.4f}")
    lines.append(f"model_trim_code_error = {abs(record.chosen - best)}")
    return lines + model_blocks.block_figures(front, comparator, trim)


def main():
    comparator = transistors()
    try:
        lines = model_landing(comparator)
    except (model_blocks.BlockRunFailed, trim_search.SimulationFailed, ValueError) as error:
        print(f"trim: the model's landing did not run to its figure: {error}", file=sys.stderr)
        return
    for line in lines:
        print(line)


if __name__ == "__main__":
    main()
