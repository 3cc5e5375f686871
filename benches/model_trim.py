"""Model drift bench: the model's shift of the trimmed offset from 27 C and 1.2 V against the transistors'.

The comparator's session alone runs here, at the drift bench's supplies and temperatures. The
model's trim landing at 27 C and 1.2 V is the trim bench's.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_blocks  # noqa: E402
import model_figures  # noqa: E402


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
        sys.exit("model_trim: at 27 C and 1.2 V the trimmed offset has no shift to compare; the trim bench judges the landing")
    drift()


if __name__ == "__main__":
    main()
