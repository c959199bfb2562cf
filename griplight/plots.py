# Generates the datasheet's plots in doc/ from the channel's pulse run and the model bench's tables.
import argparse
import csv
import io
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import FuncFormatter  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

from griplight.measure import column, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FIGURE_INCHES = (8.0, 5.0)
DPI = 100
CHANNEL_END_MS = 61.0
SETTINGS = (1, 2, 3, 4, 5)
CORNER_COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SETTING_COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")
OTHER_COLOURS = ("tab:brown", "tab:pink", "tab:gray", "tab:olive", "tab:cyan")

ZT_COLUMNS = ("frequency_hz", "setting", "vagc_v", "transistor_dbohm", "model_dbohm")
NOISE_COLUMNS = ("frequency_hz", "transistor_pa_rthz", "model_pa_rthz")
AGC_COLUMNS = ("ipk_na", "settled_mv", "settle_ms", "undershoot_db")


# READING

def read_csv(path, columns):
    """Read a comma-separated table with a header line into a dict of float arrays, one for each
    named column. Lines that start with # are comments."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with path.open(newline="") as stream:
        lines = [row for row in csv.reader(stream)
                 if any(field.strip() for field in row) and not row[0].lstrip().startswith("#")]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = [name.strip() for name in lines[0]]
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated column in header {','.join(header)}")
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} in header {','.join(header)}")
    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: header but no data")

    values = np.empty((len(rows), len(header)))
    for number, row in enumerate(rows, start=1):
        if len(row) != len(header):
            raise ValueError(f"{path}: data row {number} has {len(row)} fields, {len(header)} expected")
        for index, field in enumerate(row):
            try:
                value = float(field)
            except ValueError:
                value = None
            if value is None or not np.isfinite(value):
                raise ValueError(f"{path}: data row {number} has the non-numeric value {field.strip()!r} "
                                 f"in column {header[index]}")
            values[number - 1, index] = value
    return {name: values[:, header.index(name)] for name in columns}


def table_path(location, file_name):
    """A run folder stands for the named file inside it."""
    location = Path(location)
    return location / file_name if location.is_dir() else location


def corner_tables(pairs, file_name, columns):
    tables = {}
    for pair in pairs:
        corner, separator, location = pair.partition("=")
        if not separator or not corner or not location:
            raise ValueError(f"{pair!r} is not CORNER=PATH")
        if corner in tables:
            raise ValueError(f"corner {corner} is given twice")
        tables[corner] = read_csv(table_path(location, file_name), columns)
    return tables


def require_positive(table, names, where):
    for name in names:
        if np.any(table[name] <= 0):
            raise ValueError(f"{where}: {name} has a value at or below zero, which a log axis cannot show")


def netlist_note(folder):
    """Say which cells were simulated extracted and which as schematics, from the header line that
    signoff puts above each subcircuit of the run folder's cells.spice."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        return ""
    lines = cells.read_text(errors="replace").splitlines()
    extracted, schematic = [], []
    for comment, line in zip(lines, lines[1:]):
        subcircuit = re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE)
        header = re.fullmatch(r"\*\s*(\S+?)(,\s*(.+))?", comment.strip())
        if not subcircuit or not header or header[1] != subcircuit[1]:
            continue
        if header[3]:
            extracted.append(f"{header[1]} {header[3]}")
        else:
            schematic.append(header[1])
    if schematic:
        extracted.append(f"{', '.join(schematic)} schematic")
    return ", ".join(extracted)


def git_commit():
    """HEAD, marked dirty when a tracked file other than a plot in doc/ differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                  ":(exclude)doc/*.png"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ValueError(f"no commit to name the run by: {error}") from error
    return f"{head}-dirty" if changes else head


# DRAWING

def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=FIGURE_INCHES, dpi=DPI, **options)


def colour_of(corner, index):
    return CORNER_COLOURS.get(corner, OTHER_COLOURS[index % len(OTHER_COLOURS)])


def finish(figure, output, run, notes):
    """Print the run under the axes and save a small PNG."""
    text = f"Run: {run}"
    notes = [note for note in notes if note]
    if notes:
        text += f" ({'; '.join(notes)})"
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(text, 150)), fontsize=7, color="dimgray",
                ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # An adaptive palette keeps the dense waveforms and the grids well under 100 kB.
    image = Image.open(buffer).convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT)
    information = PngImagePlugin.PngInfo()
    information.add_text("Description", text)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    image.save(output, optimize=True, pnginfo=information)


def channel_plot(folder, output, run):
    folder = Path(folder)
    pulses = folder / "pulses.txt"
    table = read_table(pulses)
    try:
        time_ms = column(table, "time") * 1e3
        v_diff = column(table, "v(outp)") - column(table, "v(outn)")
        vpk = column(table, "v(xchan.vpk)")
        vagc = column(table, "v(xchan.vagc)")
    except ValueError as error:
        raise ValueError(f"{pulses}: {error}") from error
    if time_ms[-1] < CHANNEL_END_MS:
        raise ValueError(f"{pulses}: data end at {time_ms[-1]:.4f} ms, before {CHANNEL_END_MS:g} ms")

    figure, (diff_axes, vpk_axes, vagc_axes) = new_figure(3, 1, sharex=True)
    diff_axes.plot(time_ms, v_diff * 1e3, linewidth=0.5, color="tab:blue")
    diff_axes.set_ylabel("OUTP - OUTN (mV)")
    vpk_axes.plot(time_ms, vpk * 1e3, linewidth=0.8, color="tab:orange")
    vpk_axes.set_ylabel("VPK (mV)")
    vagc_axes.plot(time_ms, vagc, linewidth=0.8, color="tab:green")
    vagc_axes.set_ylabel("VAGC (V)")
    vagc_axes.set_xlabel("Time (ms)")
    vagc_axes.set_xlim(0, CHANNEL_END_MS)
    for axes in (diff_axes, vpk_axes, vagc_axes):
        axes.grid(True, linewidth=0.3)
    diff_axes.set_title(channel_title(folder), fontsize=10)
    finish(figure, output, run, [netlist_note(folder)])


def channel_title(folder):
    """Corner and pulse currents from the deck that signoff wrote into the run folder."""
    title = "Channel pulse run"
    deck = folder / "run.sp"
    if not deck.is_file():
        return title
    text = deck.read_text(errors="replace")
    corner = re.search(r"^\*\s*run at (.+)", text, re.MULTILINE)
    if corner:
        title += f" at {corner[1].strip()}"
    pulses = re.search(r"^\.param\s+ipk1=(\S+)\s+count1=(\d+)\s+ipk2=(\S+)\s+count2=(\d+)", text, re.MULTILINE)
    if pulses:
        title += f": {pulses[2]} pulses of {current(pulses[1])}, then {pulses[4]} of {current(pulses[3])}"
    return title


def current(value):
    """A SPICE current such as 40n as 40 nA."""
    match = re.fullmatch(r"([0-9.]+)([a-z]?)", value.lower())
    return f"{match[1]} {match[2]}A" if match else f"{value} A"


def zt_plot(pairs, output, run):
    tables = corner_tables(pairs, "zt_compare.csv", ZT_COLUMNS)
    for corner, table in tables.items():
        require_positive(table, ["frequency_hz"], f"zt at {corner}")
        found = sorted(set(table["setting"]))
        if found != list(SETTINGS):
            listed = ", ".join(f"{setting:g}" for setting in found)
            raise ValueError(f"zt at {corner}: settings {listed}, exactly {SETTINGS[0]} to {SETTINGS[-1]} expected")

    figure, axes_row = new_figure(1, len(tables), sharey=True, squeeze=False)
    for axes, (corner, table) in zip(axes_row[0], tables.items()):
        for setting, colour in zip(SETTINGS, SETTING_COLOURS):
            rows = table["setting"] == setting
            order = np.argsort(table["frequency_hz"][rows])
            frequency = table["frequency_hz"][rows][order]
            vagc = np.median(table["vagc_v"][rows])
            axes.semilogx(frequency, table["transistor_dbohm"][rows][order], color=colour, linewidth=1.0,
                          label=f"{setting}: {vagc:.3f} V")
            axes.semilogx(frequency, table["model_dbohm"][rows][order], color=colour, linewidth=1.0,
                          linestyle="--")
        axes.set_title(corner, fontsize=10)
        axes.set_xlabel("Frequency (Hz)")
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(title="Setting: VAGC", fontsize=6.5, title_fontsize=6.5, loc="lower left")
    axes_row[0][0].set_ylabel("Zt (dBOhm)")
    figure.suptitle("Transimpedance, transistors (solid) and model (dashed)", fontsize=10)
    finish(figure, output, run, [netlist_of(pairs)])


def noise_plot(pairs, output, run):
    tables = corner_tables(pairs, "noise_spectrum.csv", NOISE_COLUMNS)
    figure, axes = new_figure()
    for index, (corner, table) in enumerate(tables.items()):
        require_positive(table, NOISE_COLUMNS, f"noise at {corner}")
        order = np.argsort(table["frequency_hz"])
        colour = colour_of(corner, index)
        axes.loglog(table["frequency_hz"][order], table["transistor_pa_rthz"][order], color=colour,
                    linewidth=1.0, label=f"{corner}, transistors")
        axes.loglog(table["frequency_hz"][order], table["model_pa_rthz"][order], color=colour,
                    linewidth=1.0, linestyle="--", label=f"{corner}, model")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise (pA/rtHz)")
    for ticks in (axes.yaxis.set_major_formatter, axes.yaxis.set_minor_formatter):
        ticks(FuncFormatter(lambda value, position: f"{value:g}"))
    axes.set_title("Input-referred noise current at maximum gain", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=len(tables))
    finish(figure, output, run, [netlist_of(pairs)])


def agc_transfer_plot(pairs, output, run):
    tables = corner_tables(pairs, "agc_transfer.csv", AGC_COLUMNS)
    figure, (amplitude_axes, settle_axes) = new_figure(2, 1, sharex=True)
    for index, (corner, table) in enumerate(tables.items()):
        require_positive(table, ["ipk_na"], f"agc_transfer at {corner}")
        order = np.argsort(table["ipk_na"])
        pulse_current = table["ipk_na"][order]
        colour = colour_of(corner, index)
        amplitude_axes.semilogx(pulse_current, table["settled_mv"][order], color=colour, marker=".", label=corner)
        settle_axes.semilogx(pulse_current, table["settle_ms"][order], color=colour, marker=".", label=corner)
    amplitude_axes.set_ylabel("Settled amplitude (mV)")
    settle_axes.set_ylabel("Settle time (ms)")
    settle_axes.set_xlabel("Pulse current (nA)")
    for axes in (amplitude_axes, settle_axes):
        axes.grid(True, which="both", linewidth=0.3)
    amplitude_axes.legend(fontsize=7)
    amplitude_axes.set_title("AGC transfer of the model", fontsize=10)
    finish(figure, output, run, ["model"])


def netlist_of(pairs):
    notes = set()
    for pair in pairs:
        location = Path(pair.partition("=")[2])
        notes.add(netlist_note(location if location.is_dir() else location.parent))
    notes.discard("")
    return ", ".join(sorted(notes))


# COMMAND LINE

def parse(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m griplight.plots",
                                     description="Draw one of the datasheet's plots into a PNG.")
    parser.add_argument("plot", choices=("channel", "zt", "noise", "agc_transfer"))
    parser.add_argument("inputs", nargs="+",
                        help="channel: the run folder that holds pulses.txt; the others: CORNER=PATH, "
                             "where PATH is the table or the run folder that holds it")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--command", help="the command that made the data (default: the input paths)")
    parser.add_argument("--commit", help="the commit that made the data (default: this tree's)")
    return parser.parse_args(arguments)


def main(arguments):
    options = parse(arguments)
    try:
        command = options.command or " ".join(options.inputs)
        run = f"{command}, commit {options.commit or git_commit()}"
        if options.plot == "channel":
            if len(options.inputs) != 1:
                raise ValueError("the channel plot takes exactly one run folder")
            channel_plot(options.inputs[0], options.out, run)
        elif options.plot == "zt":
            zt_plot(options.inputs, options.out, run)
        elif options.plot == "noise":
            noise_plot(options.inputs, options.out, run)
        else:
            agc_transfer_plot(options.inputs, options.out, run)
    except ValueError as error:
        print(f"plots {options.plot}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
