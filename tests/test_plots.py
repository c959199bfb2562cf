import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PLOTS = CASES / "plots"
BAD = PLOTS / "bad"
sys.path[:0] = [str(ROOT), str(CASES)]

import make_plot_cases  # noqa: E402
from griplight import plots  # noqa: E402
from griplight.measure import read_table  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COMMAND = "python3 tests/cases/make_plot_cases.py"
COMMIT = "0123abc"


def corner_inputs(location=None):
    return [f"{corner}={location or PLOTS / corner}" for corner in CORNERS]


GOOD = {
    "channel": [str(PLOTS / "channel")],
    "zt": corner_inputs(),
    "noise": corner_inputs(),
    "agc_transfer": [f"tt={PLOTS / 'tt' / 'agc_transfer.csv'}"],
}


def draw(plot, inputs, output, *extra):
    return plots.main([plot, *map(str, inputs), "--out", str(output), "--commit", COMMIT, *extra])


def refused(capsys, plot, inputs, output):
    """Run a plot that must fail and return its one-line reason."""
    assert draw(plot, inputs, output) == 1
    reason = capsys.readouterr().err
    assert reason.count("\n") == 1, reason
    assert not output.exists()
    return reason


# CASES

def test_cases_match_their_generator(tmp_path):
    make_plot_cases.main(tmp_path)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file())
    committed = sorted(path.relative_to(PLOTS) for path in PLOTS.rglob("*") if path.is_file())
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_text() == (PLOTS / name).read_text(), name


def test_read_csv_keeps_the_named_columns():
    table = plots.read_csv(PLOTS / "tt" / "zt_compare.csv", plots.ZT_COLUMNS)
    assert list(table) == list(plots.ZT_COLUMNS)
    assert len(table["frequency_hz"]) == 5 * 31
    assert table["frequency_hz"][0] == pytest.approx(10.0)
    assert sorted(set(table["setting"])) == [1, 2, 3, 4, 5]
    assert table["transistor_dbohm"].max() == pytest.approx(120.0, abs=0.01)


# PLOTS FROM THE CASES

@pytest.mark.parametrize("plot", sorted(GOOD))
def test_each_plot_writes_a_small_png_naming_its_run(tmp_path, capsys, plot):
    output = tmp_path / "doc" / f"{plot}.png"
    assert draw(plot, GOOD[plot], output, "--command", COMMAND) == 0, capsys.readouterr().err

    image = Image.open(output)
    assert image.format == "PNG"
    assert image.size == (800, 500)
    assert output.stat().st_size < 100_000
    assert image.text["Description"].startswith(f"Run: {COMMAND}, commit {COMMIT}")

    # a blank or single-colour canvas would mean nothing was drawn
    assert len(np.unique(np.asarray(image.convert("L")))) > 20


def test_channel_names_the_netlist_from_the_run_folder(tmp_path):
    output = tmp_path / "channel.png"
    assert draw("channel", GOOD["channel"], output) == 0
    assert Image.open(output).text["Description"].endswith("(tia_core extracted by Magic, bias schematic)")
    assert plots.channel_title(PLOTS / "channel") == (
        "Channel pulse run at tt, 1.2 V, 27 C: 30 pulses of 40 nA, then 30 of 400 nA")


def test_run_defaults_to_the_inputs(tmp_path):
    output = tmp_path / "agc.png"
    assert draw("agc_transfer", GOOD["agc_transfer"], output) == 0
    assert Image.open(output).text["Description"].startswith(f"Run: {GOOD['agc_transfer'][0]}, commit {COMMIT}")


def test_table_path_or_run_folder(tmp_path):
    by_file = [f"{corner}={PLOTS / corner / 'noise_spectrum.csv'}" for corner in CORNERS]
    assert draw("noise", by_file, tmp_path / "noise.png") == 0


def test_command_line_exit_codes(tmp_path):
    command = [sys.executable, "-m", "griplight.plots"]
    good = subprocess.run([*command, "zt", *GOOD["zt"], "--out", str(tmp_path / "zt.png"), "--commit", COMMIT],
                          cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    bad = subprocess.run([*command, "zt", f"tt={BAD / 'zt_text_value.csv'}", "--out", str(tmp_path / "bad.png"),
                          "--commit", COMMIT], cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1
    assert bad.stderr.count("\n") == 1 and "non-numeric value 'n/a'" in bad.stderr
    assert not (tmp_path / "bad.png").exists()


# GARBLED AND MISSING INPUTS

@pytest.mark.parametrize("plot, name, reason", [
    ("zt", "zt_no_model.csv", "no column model_dbohm"),
    ("zt", "zt_text_value.csv", "non-numeric value 'n/a' in column transistor_dbohm"),
    ("zt", "zt_nan.csv", "non-numeric value 'nan'"),
    ("zt", "zt_short_row.csv", "data row 8 has 4 fields, 5 expected"),
    ("zt", "zt_header_only.csv", "header but no data"),
    ("zt", "zt_four_settings.csv", "settings 1, 2, 3, 4, exactly 1 to 5 expected"),
    ("zt", "empty.csv", "empty file"),
    ("noise", "noise_zero.csv", "transistor_pa_rthz has a value at or below zero"),
    ("noise", "noise_no_transistor.csv", "no column transistor_pa_rthz"),
    ("noise", "zt_header_only.csv", "no column transistor_pa_rthz"),
    ("noise", "empty.csv", "empty file"),
    ("agc_transfer", "agc_text_value.csv", "non-numeric value '0.4x' in column undershoot_db"),
    ("agc_transfer", "zt_header_only.csv", "no column ipk_na"),
    ("agc_transfer", "empty.csv", "empty file"),
])
def test_garbled_tables_fail(tmp_path, capsys, plot, name, reason):
    inputs = [f"tt={PLOTS / 'tt'}", f"slow_cold={BAD / name}"]
    assert reason in refused(capsys, plot, inputs, tmp_path / "plot.png")


@pytest.mark.parametrize("plot", ["zt", "noise", "agc_transfer"])
def test_missing_tables_fail(tmp_path, capsys, plot):
    reason = refused(capsys, plot, [f"tt={tmp_path}"], tmp_path / "plot.png")
    assert "no such file" in reason and str(tmp_path) in reason


@pytest.mark.parametrize("inputs, reason", [
    (["tt"], "is not CORNER=PATH"),
    ([f"={PLOTS / 'tt'}"], "is not CORNER=PATH"),
    ([f"tt={PLOTS / 'tt'}", f"tt={PLOTS / 'slow_cold'}"], "corner tt is given twice"),
])
def test_malformed_corner_arguments_fail(tmp_path, capsys, inputs, reason):
    assert reason in refused(capsys, "zt", inputs, tmp_path / "zt.png")


def test_channel_without_pulses_fails(tmp_path, capsys):
    assert "no such file" in refused(capsys, "channel", [tmp_path], tmp_path / "channel.png")


def test_channel_without_peak_detector_vectors_fails(tmp_path, capsys):
    reason = refused(capsys, "channel", [CASES / "nominal"], tmp_path / "channel.png")
    assert f"{CASES / 'nominal' / 'pulses.txt'}: no vector 'v(xchan.vpk)'" in reason


def test_garbled_channel_fails(tmp_path, capsys):
    lines = (PLOTS / "channel" / "pulses.txt").read_text().splitlines()
    (tmp_path / "pulses.txt").write_text("\n".join([*lines[:50], lines[50].replace("e-01", "e-O1", 1), *lines[51:]]))
    assert "non-numeric token" in refused(capsys, "channel", [tmp_path], tmp_path / "channel.png")


def test_short_channel_run_fails(tmp_path, capsys):
    table = read_table(PLOTS / "channel" / "pulses.txt")
    keep = int(np.searchsorted(table["time"], 45e-3))
    lines = (PLOTS / "channel" / "pulses.txt").read_text().splitlines()
    (tmp_path / "pulses.txt").write_text("\n".join(lines[:2 + keep]) + "\n")
    assert "before 61 ms" in refused(capsys, "channel", [tmp_path], tmp_path / "channel.png")


def test_channel_takes_one_folder(tmp_path, capsys):
    inputs = [PLOTS / "channel", PLOTS / "channel"]
    assert "exactly one run folder" in refused(capsys, "channel", inputs, tmp_path / "channel.png")


def test_netlist_note_of_a_schematic_run(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench tia_ac\n* tia_core\n.subckt tia_core VDD VSS\n.ends\n")
    assert plots.netlist_note(tmp_path) == "tia_core schematic"
    assert plots.netlist_note(tmp_path / "elsewhere") == ""
