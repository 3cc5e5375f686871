import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("comparator", "dac_array")
# two builds of each layout at once, so that each layout script runs beside itself and the other
BUILDS_AT_ONCE = 4
ROUNDS = 2


def build(folder, cell):
    target = folder / "gds" / f"{cell}.gds"
    done = subprocess.run(["make", "-C", str(ROOT), f"BUILD={folder}", str(target)], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr, target


def test_layouts_build_side_by_side_and_alike(tmp_path):
    outputs = {cell: set() for cell in CELLS}
    for round_index in range(ROUNDS):
        jobs = [(tmp_path / f"round{round_index}_build{index}", CELLS[index % len(CELLS)]) for index in range(BUILDS_AT_ONCE)]
        with ThreadPoolExecutor(max_workers=BUILDS_AT_ONCE) as pool:
            results = list(pool.map(lambda job: build(*job), jobs))
        for (folder, cell), (status, log, target) in zip(jobs, results):
            assert status == 0, f"{cell} in {folder} failed:\n{log[-2000:]}"
            outputs[cell].add(target.read_bytes())
    for cell, contents in outputs.items():
        assert len(contents) == 1, f"{len(contents)} different {cell}.gds files from {ROUNDS * BUILDS_AT_ONCE // len(CELLS)} builds"
