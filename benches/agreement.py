"""Agreement bench: the model with noise off against the whole converter on the five DC inputs, both simulated here."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dc  # noqa: E402
import model_blocks  # noqa: E402
import model_figures  # noqa: E402


def main():
    try:
        folder, front, comparator, trim, model, seed = model_blocks.characterise(search=True)
        vdd, temp, vref, vcm, seed = model_blocks.bench_condition()
        folder, header_path, netlist = model_blocks.trim_search.bench_files()
        code = comparator["flip"]

        # transistors at the flip code that the comparator session found
        found = dc.results(dc.convert(folder, header_path, netlist, code, vdd, vref, vcm), vdd, vref)
        transistors = [code_out for _, code_out, _ in found]

        (model.folder / "inputs.txt").write_text("".join(f"{vdiff:.9g}\n" for vdiff in dc.INPUTS_V))
        modelled = model.codes("dc", "dc", seed, noise=False, trim=code, inputs=model.folder / "inputs.txt")
        difference = model_figures.worst_difference(modelled, transistors)
    except (model_blocks.BlockRunFailed, model_blocks.trim_search.SimulationFailed, dc.ConversionFailed, ValueError) as error:
        sys.exit(f"agreement: {error}")

    print(f"trim_code = {code}")
    for index, ((vdiff, code_out, ideal), code_model) in enumerate(zip(found, modelled), start=1):
        print(f"input_{index}_v = {vdiff}")
        print(f"transistor_code_{index} = {code_out}")
        print(f"model_code_{index} = {code_model}")
        print(f"ideal_code_{index} = {ideal}")
    print(f"code_difference_lsb = {difference}")
    for line in model_blocks.block_figures(front, comparator, trim):
        print(line)


if __name__ == "__main__":
    main()
