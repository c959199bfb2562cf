import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT), str(CASES)]

import make_cases  # noqa: E402
from griplight.measure import (  # noqa: E402
    agc_mid_figures, bandwidth, brownout_figures, channel_figures, step_down_figures, step_figures, gain_range, level_at, phase_margin, pulse_amplitudes, read_table,
    settle_pulse, settle_time, supply_power, tia_ac_figures, tia_loop_figures, undershoot, window_mean)


def figures_by_name(figures):
    values = {}
    for figure in figures:
        values.setdefault(figure.name, []).append(figure.value)
    return values


def run_post(bench, directory):
    return subprocess.run([sys.executable, "-m", "griplight.post", bench, str(directory)],
                          cwd=ROOT, capture_output=True, text=True)


def printed(result):
    lines = [re.fullmatch(r"(\w+) = (\S+)", line) for line in result.stdout.splitlines()]
    assert all(lines), result.stdout
    return [(line[1], float(line[2])) for line in lines]


def single_pole_bandwidth(pole):
    return pole * np.sqrt(10 ** 0.3 * (1 + (1e3 / pole) ** 2) - 1)


def two_pole_margin(second_pole):
    def level(frequency):
        return abs(make_cases.two_pole_loop(frequency, second_pole)) - 1
    crossing = brentq(level, 1e3, 1e8)
    return 180 - np.degrees(np.arctan(crossing / make_cases.LOOP_FIRST_POLE) + np.arctan(crossing / second_pole))


# PULSE TRAIN

@pytest.fixture(scope="module")
def nominal_channel():
    return read_table(CASES / "nominal" / "pulses.txt")


def test_pulse_amplitudes_match_design(nominal_channel):
    time = nominal_channel["time"]
    v_diff = nominal_channel["v(outp)"] - nominal_channel["v(outn)"]
    expected = np.concatenate([make_cases.ringing(140e-3), make_cases.exponential(160e-3)])
    assert pulse_amplitudes(time, v_diff) == pytest.approx(expected, rel=1e-9)


def test_amplitude_uses_time_weighted_baseline():
    time = np.array([0.0, 0.47e-3, 0.48e-3, 0.481e-3, 0.482e-3, 0.5e-3, 0.53e-3, 0.6e-3])
    v_diff = np.array([0.0, 0.0, 0.02, 0.02, 0.02, 0.0, 0.1, 0.1])
    baseline = (0.002 * 0.02 + 0.5 * 0.018e-3 * 0.02 / 1e-3) / 0.02
    assert pulse_amplitudes(time, v_diff, count=1)[0] == pytest.approx(0.1 - baseline, rel=1e-9)


def test_window_mean_of_a_ramp_on_uneven_steps():
    time = np.array([0.0, 0.1, 0.15, 0.2, 1.0])
    assert window_mean(time, 3 * time, 0.05, 0.85) == pytest.approx(1.35, rel=1e-12)


def test_window_outside_data_fails():
    with pytest.raises(ValueError, match="outside the data"):
        window_mean(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5, 1.5)


# SETTLING

def test_settle_band_decides_the_pulse():
    amplitudes = make_cases.ringing(140e-3)
    assert settle_pulse(amplitudes) == 8
    assert settle_pulse(amplitudes, band_db=1.0) == 5


def test_settle_time_counts_to_the_pulse_start():
    assert settle_time(make_cases.ringing(140e-3), 1, 0.0) == pytest.approx(8.5e-3, abs=1e-12)
    assert settle_time(make_cases.exponential(160e-3), 31, 30e-3) == pytest.approx(9.5e-3, abs=1e-12)


def test_settle_on_the_last_pulse_only():
    amplitudes = np.array([2.0, 1.5, 0.8, 1.2, 0.8, 1.2, 1.0])
    assert settle_pulse(amplitudes) == 6


def test_unsettled_segments_have_no_value():
    assert settle_pulse(make_cases.alternating(150e-3)) is None
    assert settle_pulse(np.array([1.0, 1.0, 1.0, 1.0, 1.0, 2.0])) is None
    assert settle_pulse(np.array([-1.0, -1.0, -1.0, -1.0, -1.0])) is None


# UNDERSHOOT

def test_undershoot_of_a_known_dip():
    assert undershoot(make_cases.dip(160e-3)) == pytest.approx(4.0, abs=1e-9)
    assert undershoot(make_cases.ringing(140e-3)) == pytest.approx(0.6, abs=1e-9)


def test_undershoot_picks_the_deepest_dip_in_both_orders():
    assert undershoot(make_cases.dip(160e-3, deepest_first=True)) == pytest.approx(4.0, abs=1e-9)
    assert undershoot(make_cases.dip(160e-3, deepest_first=False)) == pytest.approx(4.0, abs=1e-9)
    assert undershoot([1.0, 0.5, 0.8, 1.0, 1.0, 1.0, 1.0, 1.0]) == pytest.approx(20 * np.log10(2), abs=1e-9)
    assert undershoot([1.0, 0.8, 0.5, 1.0, 1.0, 1.0, 1.0, 1.0]) == pytest.approx(20 * np.log10(2), abs=1e-9)


def test_no_pulse_below_the_final_amplitude_is_zero():
    assert undershoot(make_cases.exponential(160e-3)) == pytest.approx(0, abs=1e-12)
    assert undershoot(np.full(6, 0.15)) == 0.0


def test_undershoot_of_bad_amplitudes():
    assert undershoot([0.1, -0.01, 0.1, 0.1, 0.1, 0.1]) is None
    assert undershoot([0.1, 0.1, 0.0, 0.0, 0.0, 0.0]) is None
    with pytest.raises(ValueError, match="not all finite"):
        undershoot([0.1, np.nan, 0.1, 0.1, 0.1, 0.1])
    with pytest.raises(ValueError, match="at least 5"):
        undershoot([0.1, 0.1, 0.1, 0.1])
    with pytest.raises(ValueError, match="at least 5"):
        undershoot([])


def test_channel_figures_in_both_orders(nominal_channel):
    nominal = figures_by_name(channel_figures(nominal_channel))
    reversed_order = figures_by_name(channel_figures(read_table(CASES / "reversed" / "pulses.txt")))
    ratio_db = 20 * np.log10(160 / 140)

    assert nominal["out_pk_mv"] == [pytest.approx(160, rel=1e-9)]
    assert nominal["amp_ratio_db"] == [pytest.approx(ratio_db, abs=1e-9)]
    assert nominal["settle_ms"] == [pytest.approx(8.5, abs=1e-9), pytest.approx(9.5, abs=1e-9)]
    assert nominal["undershoot_db"] == [pytest.approx(0, abs=1e-9)]

    assert reversed_order["out_pk_mv"] == [pytest.approx(140, rel=1e-9)]
    assert reversed_order["amp_ratio_db"] == [pytest.approx(-ratio_db, abs=1e-9)]
    assert reversed_order["settle_ms"] == [pytest.approx(9.5, abs=1e-9), pytest.approx(8.5, abs=1e-9)]
    assert reversed_order["undershoot_db"] == [pytest.approx(0.6, abs=1e-9)]


@pytest.mark.parametrize("case", ["dip_early", "dip_late"])
def test_undershoot_figure_of_each_bench(case):
    table = read_table(CASES / case / "pulses.txt")
    for figures_of in (channel_figures, agc_mid_figures):
        assert figures_by_name(figures_of(table))["undershoot_db"] == [pytest.approx(4.0, abs=1e-9)]


def test_agc_mid_figures_in_both_orders(nominal_channel):
    nominal = figures_by_name(agc_mid_figures(nominal_channel))
    reversed_order = figures_by_name(agc_mid_figures(read_table(CASES / "reversed" / "pulses.txt")))

    assert nominal["settle_ms"] == [pytest.approx(8.5, abs=1e-9), pytest.approx(9.5, abs=1e-9)]
    assert nominal["segment_mv"] == [pytest.approx(140, rel=1e-9), pytest.approx(160, rel=1e-9)]
    assert reversed_order["settle_ms"] == [pytest.approx(9.5, abs=1e-9), pytest.approx(8.5, abs=1e-9)]
    assert reversed_order["segment_mv"] == [pytest.approx(160, rel=1e-9), pytest.approx(140, rel=1e-9)]
    assert nominal["undershoot_db"] == [pytest.approx(0, abs=1e-9)]
    assert reversed_order["undershoot_db"] == [pytest.approx(0.6, abs=1e-9)]


def test_step_counts_from_pulse_6():
    step = figures_by_name(step_figures(read_table(CASES / "step" / "pulses.txt")))
    assert step["settle_ms"] == [pytest.approx(9.5, abs=1e-9)]
    final = 1e3 * np.mean(make_cases.exponential(160e-3, make_cases.STEP_SECOND)[-5:])
    last = 1e3 * make_cases.exponential(160e-3, make_cases.STEP_SECOND)[-1]
    assert step["undershoot_db"] == [pytest.approx(20 * np.log10(final / last), abs=1e-9)]
    assert final > 160.5
    assert step["segment_mv"] == [pytest.approx(140, rel=1e-9), pytest.approx(final, rel=1e-9)]


@pytest.mark.parametrize("case, first, last", [("release_high", 140, 150), ("release_low", 150, 140)])
def test_step_down_level_in_both_orders(case, first, last):
    figures = figures_by_name(step_down_figures(read_table(CASES / case / "pulses.txt")))
    assert figures["settle_ms"] == [pytest.approx(9.5, abs=1e-9), pytest.approx(13.5, abs=1e-9)]
    assert figures["level_db"] == [pytest.approx(20 * np.log10(last / first), abs=1e-9)]
    assert figures["segment_mv"] == [pytest.approx(first, rel=1e-9), pytest.approx(160, rel=1e-9),
                                     pytest.approx(last, rel=1e-9)]


def test_step_down_needs_the_third_segment(nominal_channel):
    with pytest.raises(ValueError, match="outside the data"):
        step_down_figures(nominal_channel)


@pytest.mark.parametrize("case, holds", [("brownout", [2.0, 1.5]), ("brownout_reversed", [1.5, 2.0])])
def test_brownout_holds_in_both_orders(case, holds):
    figures = figures_by_name(brownout_figures(read_table(CASES / case / "pulses.txt")))
    assert figures["por_hold_ms"] == [pytest.approx(hold, abs=1e-9) for hold in holds]
    assert figures["settle_ms"] == [pytest.approx(9.3, abs=1e-9), pytest.approx(9.3, abs=1e-9)]
    assert figures["segment_mv"] == [pytest.approx(150, rel=1e-9), pytest.approx(160, rel=1e-9),
                                     pytest.approx(155, rel=1e-9)]


def test_brownout_without_a_reset_has_no_hold():
    figures = brownout_figures(read_table(CASES / "brownout_low" / "pulses.txt"))
    holds = [figure for figure in figures if figure.name == "por_hold_ms"]
    assert holds[0].value == pytest.approx(2.0, abs=1e-9)
    assert holds[1].value is None
    assert holds[1].reason.startswith("POR is low when the supply returns")


def test_brownout_needs_a_dip_and_a_reset_vector(nominal_channel):
    with pytest.raises(ValueError, match="xchan.por"):
        brownout_figures(nominal_channel)
    table = read_table(CASES / "brownout" / "pulses.txt")
    table["v(vdd)"] = np.full_like(table["time"], 1.2)
    with pytest.raises(ValueError, match="does not dip"):
        brownout_figures(table)


# POWER

def test_power_skips_spikes_outside_pulses_51_to_60(nominal_channel):
    expected = make_cases.VDD * (make_cases.IDLE_CURRENT + 0.5 * make_cases.PULSE_CURRENT * 50e-6 / 1e-3)
    power = supply_power(nominal_channel["time"], nominal_channel["v(vdd)"], nominal_channel["i(vdd)"])
    assert expected == pytest.approx(8.52e-6, rel=1e-12)
    assert power == pytest.approx(expected, rel=1e-9)


def test_power_window_ends_at_data_end():
    time = np.array([0.0, 50.5e-3, 59.7e-3, 59.8e-3, 60.0e-3])
    current = np.array([-1e-6, -1e-6, -1e-6, -3e-6, -3e-6])
    power = supply_power(time, np.full_like(time, 1.2), current)
    expected = 1.2 * (9.2e-3 * 1e-6 + 0.1e-3 * 2e-6 + 0.2e-3 * 3e-6) / 9.5e-3
    assert power == pytest.approx(expected, rel=1e-12)


def test_power_needs_pulse_60():
    time = np.array([0.0, 59.5e-3])
    with pytest.raises(ValueError, match="before pulse 60"):
        supply_power(time, np.full_like(time, 1.2), np.full_like(time, -1e-6))


# AC RANGE AND BANDWIDTH

def test_level_interpolates_in_log_frequency():
    frequency = np.array([500.0, 2000.0])
    level, phase = level_at(frequency, 1e3 * frequency * np.exp(-1j * np.radians([10.0, 30.0])))
    assert level == pytest.approx(120.0, abs=1e-9)
    assert phase == pytest.approx(-20.0, abs=1e-9)


def test_gain_range_and_bandwidth_in_both_orders():
    top_ohm = make_cases.ZT_BOTTOM_OHM * 10 ** (-make_cases.RANGE_DB / 20)
    for case, bottom_pole, top_pole in (("nominal", 60e3, 150e3), ("reversed", 150e3, 60e3)):
        figures = figures_by_name(tia_ac_figures(read_table(CASES / case / "tia_ac.txt", complex=True)))
        bottom_db = 20 * np.log10(abs(make_cases.single_pole(1e3, make_cases.ZT_BOTTOM_OHM, bottom_pole)))
        top_db = 20 * np.log10(abs(make_cases.single_pole(1e3, top_ohm, top_pole)))

        assert figures["zt_max_dbohm"] == [pytest.approx(bottom_db, abs=1e-3)]
        assert figures["range_db"] == [pytest.approx(bottom_db - top_db, abs=1e-3)]
        assert figures["bw_khz"] == [pytest.approx(single_pole_bandwidth(bottom_pole) / 1e3, rel=2e-3),
                                     pytest.approx(single_pole_bandwidth(top_pole) / 1e3, rel=2e-3)]


def test_inverted_top_fails():
    table = read_table(CASES / "inverted" / "tia_ac.txt", complex=True)
    with pytest.raises(ValueError, match="inverted"):
        gain_range(table["frequency"], table["zt_bottom"], table["zt_top"])


def test_flat_response_has_no_bandwidth():
    table = read_table(CASES / "flat" / "tia_ac.txt", complex=True)
    assert bandwidth(table["frequency"], table["zt_top"]) is None
    assert bandwidth(table["frequency"], table["zt_bottom"]) == pytest.approx(single_pole_bandwidth(60e3), rel=2e-3)


def test_bandwidth_takes_the_first_fall_above_1_khz():
    frequency = np.array([10.0, 100.0, 1e3, 1e4, 1e5, 1e6])
    level_db = np.array([0.0, -6.0, 0.0, -6.0, 0.0, -6.0])
    assert bandwidth(frequency, 10 ** (level_db / 20)) == pytest.approx(10 ** 3.5, rel=1e-9)
    assert bandwidth(frequency, 10 ** (level_db[[0, 1, 2, 4, 3, 5]] / 20)) == pytest.approx(10 ** 4.5, rel=1e-9)


# PHASE MARGIN

def test_phase_margin_in_both_orders():
    nominal = figures_by_name(tia_loop_figures(read_table(CASES / "nominal" / "tia_loop.txt", complex=True)))
    reversed_order = figures_by_name(tia_loop_figures(read_table(CASES / "reversed" / "tia_loop.txt", complex=True)))
    expected = [two_pole_margin(pole) for pole in make_cases.LOOP_SECOND_POLES]
    assert nominal["pm_deg"] == pytest.approx(expected, abs=0.3)
    assert reversed_order["pm_deg"] == pytest.approx(expected[::-1], abs=0.3)


def test_single_pole_margin_is_90():
    frequency = np.logspace(0, 8, 801)
    assert phase_margin(frequency, 1e4 / (1 + 1j * frequency / 10)) == pytest.approx(90.0, abs=0.01)


def test_phase_margin_takes_the_first_crossing():
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    loop_gain = np.array([10.0, 0.1 * np.exp(-2j), 10 * np.exp(-2.5j), 0.1 * np.exp(-3j)])
    assert phase_margin(frequency, loop_gain) == pytest.approx(180 - np.degrees(1.0), abs=1e-9)


def test_no_crossing_has_no_margin():
    frequency = np.logspace(0, 8, 81)
    assert phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e3)) is None
    assert phase_margin(frequency, np.full(frequency.size, 3.0 + 0j)) is None


def test_inverted_loop_gain_fails():
    frequency = np.logspace(0, 8, 81)
    with pytest.raises(ValueError, match="positive return ratio"):
        phase_margin(frequency, -1e3 / (1 + 1j * frequency / 100))


# READING

@pytest.mark.parametrize("name, message", [
    ("text_token.txt", "non-numeric token 'n/a'"),
    ("nan.txt", "non-numeric token 'nan'"),
    ("short_row.txt", "4 columns, 5 expected"),
    ("truncated.txt", "3 columns, 5 expected"),
    ("header_only.txt", "header but no data"),
    ("decreasing.txt", "does not increase"),
])
def test_garbled_files_fail(name, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        read_table(CASES / "bad" / name)


def test_missing_empty_and_headless_files_fail(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_table(tmp_path / "channel.txt")

    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError, match="empty file"):
        read_table(tmp_path / "empty.txt")

    (tmp_path / "headless.txt").write_text("0 1\n1 2\n")
    with pytest.raises(ValueError, match="header"):
        read_table(tmp_path / "headless.txt")

    (tmp_path / "infinite.txt").write_text("time v(a)\n0 1\n1 inf\n")
    with pytest.raises(ValueError, match="'inf'"):
        read_table(tmp_path / "infinite.txt")

    (tmp_path / "repeated.txt").write_text("time v(a)\n0 1\n1 2\n1 3\n")
    with pytest.raises(ValueError, match="does not increase"):
        read_table(tmp_path / "repeated.txt")


def test_complex_columns_pair_up(tmp_path):
    (tmp_path / "ac.txt").write_text("frequency zt zt\n10 1 -2\n20 3 4\n")
    table = read_table(tmp_path / "ac.txt", complex=True)
    assert table["frequency"] == pytest.approx([10, 20])
    assert not np.iscomplexobj(table["frequency"])
    assert table["zt"] == pytest.approx([1 - 2j, 3 + 4j])

    with pytest.raises(ValueError, match="repeated name"):
        read_table(tmp_path / "ac.txt")
    with pytest.raises(ValueError, match="twice after the scale"):
        read_table(CASES / "nominal" / "pulses.txt", complex=True)

    (tmp_path / "short.txt").write_text("frequency zt zt\n10 1 -2\n20 3\n")
    with pytest.raises(ValueError, match="2 columns, 3 expected"):
        read_table(tmp_path / "short.txt", complex=True)


def test_missing_vector_fails(tmp_path):
    (tmp_path / "ac.txt").write_text("frequency zt_bottom zt_bottom\n10 1 0\n20 1 0\n")
    with pytest.raises(ValueError, match="zt_top"):
        tia_ac_figures(read_table(tmp_path / "ac.txt", complex=True))


# COMMAND LINE

def test_cli_prints_every_figure():
    result = run_post("channel", CASES / "nominal")
    assert result.returncode == 0, result.stderr
    assert printed(result) == [("out_pk_mv", 160), ("amp_ratio_db", 1.15984), ("settle_ms", 8.5),
                               ("settle_ms", 9.5), ("undershoot_db", pytest.approx(0, abs=1e-9)),
                               ("power_uw", 8.52)]

    result = run_post("agc_mid", CASES / "dip_late")
    assert result.returncode == 0, result.stderr
    assert printed(result) == [("settle_ms", 8.5), ("settle_ms", 7.5), ("undershoot_db", 4),
                               ("segment_mv", 140), ("segment_mv", 160)]

    result = run_post("tia_ac", CASES / "reversed")
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in printed(result)] == ["zt_max_dbohm", "range_db", "bw_khz", "bw_khz"]

    result = run_post("tia_loop", CASES / "reversed")
    assert result.returncode == 0, result.stderr
    margins = [value for _, value in printed(result)]
    assert margins == pytest.approx([two_pole_margin(pole) for pole in make_cases.LOOP_SECOND_POLES[::-1]], abs=0.3)
    for line in result.stdout.splitlines():
        assert len(re.sub(r"[^0-9]", "", line.split(" = ")[1].split("e")[0]).lstrip("0")) <= 6


@pytest.mark.parametrize("bench, case, count, missing", [
    ("channel", "unsettled", 5, "settle_ms"),
    ("agc_mid", "unsettled", 4, "settle_ms"),
    ("brownout", "brownout_low", 6, "por_hold_ms"),
    ("tia_ac", "flat", 3, "bw_khz"),
    ("tia_loop", "uncrossed", 4, "pm_deg"),
])
def test_cli_figure_without_value_exits_1(bench, case, count, missing):
    result = run_post(bench, CASES / case)
    assert result.returncode == 1
    assert len(printed(result)) == count
    assert result.stderr.startswith(f"{missing} has no value: ")


def test_cli_read_errors_exit_2(tmp_path):
    (tmp_path / "pulses.txt").write_text((CASES / "bad" / "nan.txt").read_text())
    for bench, directory in (("channel", tmp_path), ("agc_mid", tmp_path), ("step", tmp_path), ("step_down", tmp_path),
                             ("tia_ac", tmp_path),
                             ("channel", CASES / "short_run"), ("step", CASES / "flat"),
                             ("tia_ac", CASES / "inverted"), ("noise", CASES / "nominal")):
        result = run_post(bench, directory)
        assert result.returncode == 2, (bench, directory)
        assert result.stdout == ""
        assert result.stderr


def test_cli_reads_the_run_folder_from_the_environment():
    environment = {**os.environ, "SIGNOFF_DIR": str(CASES / "nominal")}
    result = subprocess.run([sys.executable, "-m", "griplight.post", "channel"],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr
    assert printed(result)[0] == ("out_pk_mv", 160)

    environment.pop("SIGNOFF_DIR")
    result = subprocess.run([sys.executable, "-m", "griplight.post", "channel"],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stderr
