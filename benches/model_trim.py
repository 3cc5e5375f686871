"""Model trim bench: the noisy trim search on the model against the transistors' code of least offset.

The tester trims at 27 C and 1.2 V only. At any other supply or temperature the bench runs the
comparator's session alone and compares the model's shift of the trimmed offset with the drift
bench's.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_blocks  # noqa: E402
import model_figures  # noqa: E402

DECISIONS = 65
# the bisection over -32..+32 visits six codes before the neighbourhood
BISECTION_CODES = 6


def landing():
    try:
        folder, front, comparator, trim, model, seed = model_blocks.characterise(search=True)
        record = model_figures.split_even(model.run("trim", "trim", seed, noise=True, decisions=DECISIONS))
        if record.chosen is None:
            raise ValueError("the model's search found no flip within -31..+31, so the tester rejects the part")
        if model_figures.even_code(record.visited, after=BISECTION_CODES) != record.chosen:
            raise ValueError(f"the testbench chose {record.chosen}, not the code that its own record splits most evenly")
    except (model_blocks.BlockRunFailed, model_blocks.trim_search.SimulationFailed, ValueError) as error:
        sys.exit(f"model_trim: {error}")

    best = comparator["best"]
    with open(folder / "trim_transfer.csv", "w") as table:
        table.write("code,offset_mv,source\n")
        for code, offset in sorted(comparator["law_points"].items()):
            table.write(f"{code},{offset * 1e3:.4f},transistors\n")
        for code in range(-31, 32):
            offset = model_figures.model_trim_offset(code, trim.law, trim.near_code, trim.residuals)
            table.write(f"{code},{offset * 1e3:.4f},model\n")

    print(f"transistor_flip_code = {comparator['flip']}")
    print(f"transistor_best_code = {best}")
    print(f"transistor_offset_at_best_mv = {comparator['offsets'][best] * 1e3:.4f}")
    print(f"model_chosen_code = {record.chosen}")
    print(f"model_codes_visited = {len(record.visited)}")
    print(f"model_decisions_per_code = {record.decisions}")
    chosen_share = [share for code, share in record.visited if code == record.chosen][-1]
    print(f"model_share_high_at_chosen = {float(chosen_share):.4f}")
    print(f"trim_code_error = {abs(record.chosen - best)}")
    for line in model_blocks.block_figures(front, comparator, trim):
        print(line)


def drift():
    try:
        comparator, trim, temp = model_blocks.offset_shift()
    except (model_blocks.BlockRunFailed, model_blocks.trim_search.SimulationFailed, ValueError) as error:
        sys.exit(f"model_trim: {error}")

    code = comparator["flip"]
    moved = comparator["condition_points"]
    shift = model_figures.offset_shift(trim, comparator["offsets"][code], moved[code], comparator["law_points"][0],
                                       moved[0], code, temp)
    print(f"trim_code = {code}")
    print(f"offset_trimmed_mv = {comparator['offsets'][code] * 1e3:.6g}")
    print(f"offset_at_condition_mv = {moved[code] * 1e3:.6g}")
    print(f"offset_shift_mv = {shift.transistors * 1e3:.6g}")
    print(f"model_offset_shift_mv = {shift.model * 1e3:.6g}")
    print(f"offset_shift_error_mv = {abs(shift.model - shift.transistors) * 1e3:.4g}")
    print(f"assumed_offset_shift_mv = {shift.assumed * 1e3:.6g}")
    print(f"assumed_offset_shift_error_mv = {abs(shift.assumed - shift.transistors) * 1e3:.4g}")
    for line in model_blocks.trim_figures(trim):
        print(line)
    print(f"comparator_decisions = {comparator['decisions']}")


def main():
    try:
        vdd, temp = model_blocks.bench_condition()[:2]
    except model_blocks.BlockRunFailed as error:
        sys.exit(f"model_trim: {error}")
    if (vdd, temp) == (model_blocks.trim_search.TRIM_VDD, model_blocks.trim_search.TRIM_TEMP):
        landing()
    else:
        drift()


if __name__ == "__main__":
    main()
