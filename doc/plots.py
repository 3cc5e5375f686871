#!/usr/bin/python3
"""Datasheet plots from the run folders that the model benches leave in a sign-off run."""

import argparse
import math
import os
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import FuncFormatter  # noqa: E402

FIGURE_INCHES = (7.0, 4.0)
DPI = 100
FOOT_FONT = 7
CORNER_COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
TRIM_CODES = list(range(-31, 32))

plt.rcParams.update({
    "font.size": 9,
    "axes.grid": True,
    "grid.color": "0.88",
    "grid.linewidth": 0.6,
    "axes.spines.top": False,
    "axes.spines.right": False,
})


class PlotError(Exception):
    pass


# input files

def folder_file(folder, name):
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"run folder {folder} does not exist")
    path = folder / name
    if not path.is_file():
        raise PlotError(f"run folder {folder} holds no {name}")
    return path


def finite(text, path, number, integer=False):
    try:
        value = int(text) if integer else float(text)
    except ValueError:
        raise PlotError(f"{path} line {number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path} line {number}: value {text}")
    return value


def read_table(folder, name, columns):
    """Rows of a CSV file whose header is exactly `columns`, each field converted by its column's kind."""
    path = folder_file(folder, name)
    lines = path.read_text().splitlines()
    header = [field.strip() for field in lines[0].split(",")] if lines else []
    if header != [column for column, _ in columns]:
        raise PlotError(f"{path}: header {','.join(header) or 'missing'}, not {','.join(c for c, _ in columns)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(columns):
            raise PlotError(f"{path} line {number}: {len(fields)} fields, not {len(columns)}")
        row = []
        for field, (_, kind) in zip(fields, columns):
            row.append(field if kind is str else finite(field, path, number, integer=kind is int))
        rows.append(row)
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return path, rows


def read_enob(folder):
    path = folder_file(folder, "enob.txt")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        name, equals, value = line.partition("=")
        if equals and name.strip() == "enob_bits":
            found.append(finite(value.strip(), path, number))
    if len(found) != 1:
        raise PlotError(f"{path} holds {len(found)} lines 'enob_bits = X', not one")
    return found[0]


def rising(values, path, what):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise PlotError(f"{path}: {what} do not rise from row to row")


def read_linearity(folder):
    path, rows = read_table(folder, "linearity.csv", [("code", int), ("hits", int), ("dnl_lsb", float), ("inl_lsb", float)])
    codes = [row[0] for row in rows]
    rising(codes, path, "codes")
    return codes, [row[2] for row in rows], [row[3] for row in rows]


def read_spectrum(folder):
    path, rows = read_table(folder, "spectrum.csv", [("bin", int), ("frequency_hz", float), ("power_dbfs", float)])
    rows = [row for row in rows if row[0] > 0]
    if len(rows) < 2:
        raise PlotError(f"{path} holds no bins past DC")
    rising([row[0] for row in rows], path, "bins")
    rising([row[1] for row in rows], path, "frequencies")
    return [row[1] for row in rows], [row[2] for row in rows], read_enob(folder)


def read_trim(folder):
    path, rows = read_table(folder, "trim_transfer.csv", [("code", int), ("offset_mv", float), ("source", str)])
    model, transistors = {}, []
    for code, offset, source in rows:
        if code not in TRIM_CODES:
            raise PlotError(f"{path}: trim code {code} is outside -31..+31")
        if source == "model":
            if code in model:
                raise PlotError(f"{path}: two model rows at code {code}")
            model[code] = offset
        elif source == "transistors":
            transistors.append((code, offset))
        else:
            raise PlotError(f"{path}: source '{source}' is neither transistors nor model")
    if sorted(model) != TRIM_CODES:
        raise PlotError(f"{path}: the model covers {len(model)} of the 63 codes from -31 to +31")
    if not transistors:
        raise PlotError(f"{path} holds no transistor offsets")
    return [model[code] for code in TRIM_CODES], sorted(transistors)


# figures

def run_name(folder):
    return os.path.normpath(str(folder))


def finish(figure, foot, path):
    lines = textwrap.wrap(foot, 130)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=FOOT_FONT, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.025 + 0.025 * len(lines), 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_linearity(folder, data, path):
    codes, dnl, inl = data
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_INCHES)
    for axes, values, label in ((top, dnl, "DNL (LSB)"), (bottom, inl, "INL (LSB)")):
        axes.axhline(0, color="0.6", linewidth=0.6)
        axes.plot(codes, values, color="tab:blue", linewidth=0.5)
        axes.set_ylabel(label)
    bottom.set_xlabel("output code")
    bottom.set_xlim(0, 4095)
    finish(figure, f"run {run_name(folder)}", path)


def plot_spectrum(folder, data, path):
    frequencies, power, enob = data
    figure, axes = plt.subplots(figsize=FIGURE_INCHES)
    kilohertz = [frequency / 1e3 for frequency in frequencies]
    axes.semilogx(kilohertz, power, color="tab:blue", linewidth=0.6, label=f"ENOB {enob:.2f} bits")
    axes.set_xlim(kilohertz[0], kilohertz[-1])
    axes.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.set_ylim(max(min(power) - 5, -180), 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.legend(loc="upper right", fontsize=8, handlelength=0, handletextpad=0)
    finish(figure, f"run {run_name(folder)}", path)


def plot_trim(folders, data, path):
    figure, axes = plt.subplots(figsize=FIGURE_INCHES)
    handles = []
    for corner, (model, transistors) in data.items():
        colour = CORNER_COLOURS[corner]
        axes.plot(TRIM_CODES, model, color=colour, linewidth=1.0)
        axes.plot([code for code, _ in transistors], [offset for _, offset in transistors], linestyle="none",
                  marker="o", markersize=4, markerfacecolor="none", markeredgecolor=colour)
        handles.append(Line2D([], [], color=colour, linewidth=1.0, label=corner))
    handles.append(Line2D([], [], color="0.4", linewidth=1.0, label="model"))
    handles.append(Line2D([], [], color="0.4", linestyle="none", marker="o", markerfacecolor="none", label="transistors"))
    axes.axhline(0, color="0.6", linewidth=0.6)
    axes.set_xlim(-32, 32)
    axes.set_xticks([-31, -24, -16, -8, 0, 8, 16, 24, 31])
    axes.set_xlabel("trim code")
    axes.set_ylabel("offset (mV)")
    axes.legend(handles=handles, loc="upper left", fontsize=8)
    names = {corner: run_name(folder) for corner, folder in folders.items()}
    common = os.path.commonpath(list(names.values())) if len(names) > 1 else ""
    if common and common not in names.values():
        names = {corner: os.path.relpath(name, common) for corner, name in names.items()}
        foot = f"runs in {common}: "
    else:
        foot = "runs "
    foot += ", ".join(f"{corner} {name}" for corner, name in names.items())
    finish(figure, foot, path)


# command line

def trim_folders(pairs):
    folders = {}
    for pair in pairs:
        corner, equals, folder = pair.partition("=")
        if not equals or not folder:
            raise PlotError(f"--trim takes CORNER=DIR, not '{pair}'")
        if corner not in CORNER_COLOURS:
            raise PlotError(f"--trim corner '{corner}' is not one of {', '.join(CORNER_COLOURS)}")
        if corner in folders:
            raise PlotError(f"--trim names corner {corner} twice")
        folders[corner] = folder
    return {corner: folders[corner] for corner in CORNER_COLOURS if corner in folders}


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a sign-off run's model run folders.")
    parser.add_argument("--linearity", metavar="DIR", help="run folder holding linearity.csv")
    parser.add_argument("--enob", metavar="DIR", help="run folder holding spectrum.csv and enob.txt")
    parser.add_argument("--trim", metavar="CORNER=DIR", nargs="+", help="run folder holding trim_transfer.csv, for tt, slow and fast")
    parser.add_argument("--out", metavar="DIR", default="doc", help="where the PNG files are written (default doc)")
    arguments = parser.parse_args()
    if not (arguments.linearity or arguments.enob or arguments.trim):
        parser.error("name at least one of --linearity, --enob and --trim")

    # read every input before any plot is written
    try:
        plots = []
        if arguments.linearity:
            plots.append((plot_linearity, arguments.linearity, read_linearity(arguments.linearity), "dnl_inl.png"))
        if arguments.enob:
            plots.append((plot_spectrum, arguments.enob, read_spectrum(arguments.enob), "spectrum.png"))
        if arguments.trim:
            folders = trim_folders(arguments.trim)
            data = {corner: read_trim(folder) for corner, folder in folders.items()}
            plots.append((plot_trim, folders, data, "trim_transfer.png"))
    except PlotError as error:
        sys.exit(f"plots: {error}")

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for draw, source, data, name in plots:
        draw(source, data, out / name)
        print(f"wrote {out / name}")


if __name__ == "__main__":
    main()
