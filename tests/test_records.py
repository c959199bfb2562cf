import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT), str(CASES)]

import make_cases  # noqa: E402
from griplight.measure import (  # noqa: E402
    agc_point_figures, distortion_figures, harmonic_amplitudes, linearity, linearity_figures, read_table,
    whole_periods)

FREQUENCY = 1e3
TIA_AMPLITUDE = 11e-3
TIA_LEVEL = 0.26
ZT_OHM = 55e3
CURVATURE = 2e10  # ohm per ampere of light


def figures_by_name(figures):
    return {figure.name: figure.value for figure in figures}


def run_post(bench, directory):
    return subprocess.run([sys.executable, "-m", "griplight.post", bench, str(directory)],
                          cwd=ROOT, capture_output=True, text=True)


def write_table(path, header, columns):
    rows = "\n".join(" ".join(f"{value:.15e}" for value in row) for row in np.column_stack(columns))
    path.write_text(f"{header}\n{rows}\n")
    return path


def uneven_time(stop=10e-3, step=0.5e-6):
    """Steps of 0.25 to 0.5 us, as the simulator leaves them, ending exactly at stop."""
    generator = np.random.default_rng(7)
    steps = step * (0.5 + 0.5 * generator.random(int(2.2 * stop / step)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 0.1 * step], stop)


def sine_record(time, harmonics=(), drift=0.0):
    """TIA output for a 1 kHz fundamental plus (order, fraction of the fundamental) pairs."""
    phase = 2 * np.pi * FREQUENCY * time
    output = TIA_LEVEL + TIA_AMPLITUDE * np.sin(phase) + drift * time
    for order, fraction in harmonics:
        output += fraction * TIA_AMPLITUDE * np.sin(order * phase + 0.3 * order)
    return output


def distortion_of(tmp_path, output, time=None):
    time = uneven_time() if time is None else time
    return figures_by_name(distortion_figures(read_table(write_table(tmp_path / "distortion.txt", "time v(out)",
                                                                     [time, output]))))


# DISTORTION

def test_pure_sine_has_no_harmonics(tmp_path):
    time = uneven_time()
    figures = distortion_of(tmp_path, sine_record(time), time)
    assert figures["fundamental_mv"] == pytest.approx(TIA_AMPLITUDE * 1e3, rel=1e-6)
    assert figures["thd_dbc"] < -110
    assert figures["hd2_dbc"] < -110
    assert figures["hd3_dbc"] < -110
    assert figures["baseline_drift_pct"] < 1e-6


def test_one_percent_of_second_harmonic(tmp_path):
    time = uneven_time()
    figures = distortion_of(tmp_path, sine_record(time, [(2, 0.01)]), time)
    assert figures["thd_dbc"] == pytest.approx(-40, abs=0.1)
    assert figures["hd2_dbc"] == pytest.approx(-40, abs=0.1)
    assert figures["hd3_dbc"] < -100


def test_harmonics_keep_their_order(tmp_path):
    time = uneven_time()
    figures = distortion_of(tmp_path, sine_record(time, [(2, 0.001), (3, 0.03)]), time)
    assert figures["hd2_dbc"] == pytest.approx(-60, abs=0.1)
    assert figures["hd3_dbc"] == pytest.approx(20 * np.log10(0.03), abs=0.1)
    figures = distortion_of(tmp_path, sine_record(time, [(2, 0.03), (3, 0.001)]), time)
    assert figures["hd2_dbc"] == pytest.approx(20 * np.log10(0.03), abs=0.1)
    assert figures["hd3_dbc"] == pytest.approx(-60, abs=0.1)


def test_thd_sums_harmonics_2_to_5_only(tmp_path):
    time = uneven_time()
    figures = distortion_of(tmp_path, sine_record(time, [(2, 0.01), (5, 0.02), (6, 0.1)]), time)
    assert figures["thd_dbc"] == pytest.approx(10 * np.log10(0.01 ** 2 + 0.02 ** 2), abs=0.05)


def test_distortion_uses_the_last_whole_periods(tmp_path):
    """A burst of second harmonic in the first six periods is left out of the record."""
    time = uneven_time()
    burst = np.where(time < 6e-3, 0.2 * TIA_AMPLITUDE * np.sin(4 * np.pi * FREQUENCY * time), 0.0)
    figures = distortion_of(tmp_path, sine_record(time) + burst, time)
    assert figures["hd2_dbc"] < -100


def test_drift_of_the_baseline(tmp_path):
    time = uneven_time()
    slope = 0.001 * TIA_AMPLITUDE / 1e-3
    figures = distortion_of(tmp_path, sine_record(time, drift=slope), time)
    assert figures["baseline_drift_pct"] == pytest.approx(0.3, rel=1e-3)


def test_short_run_fails():
    time = uneven_time(stop=9.5e-3)
    with pytest.raises(ValueError, match="9 whole periods"):
        whole_periods(time, sine_record(time))


def test_harmonic_amplitudes_of_a_uniform_record():
    grid = np.arange(4 * 64) / 64
    samples = 2.0 * np.cos(2 * np.pi * grid) + 0.5 * np.cos(6 * np.pi * grid)
    assert harmonic_amplitudes(samples, 4) == pytest.approx([2.0, 0.0, 0.5, 0.0, 0.0], abs=1e-12)


# LINEARITY

def light_sweep(step=1e-9):
    return np.linspace(50e-9, 450e-9, int(round(400e-9 / step)) + 1)


def curved_output(light, curvature):
    return TIA_LEVEL + ZT_OHM * light + curvature * (light - 250e-9) ** 2


def test_straight_line_is_linear():
    light = light_sweep()
    error_pct, zt_low, zt_high = linearity(light, curved_output(light, 0.0))
    assert error_pct == pytest.approx(0, abs=1e-9)
    assert zt_low == pytest.approx(ZT_OHM, rel=1e-9)
    assert zt_high == pytest.approx(ZT_OHM, rel=1e-9)


@pytest.mark.parametrize("curvature", [CURVATURE, -CURVATURE])
def test_parabola_deviates_most_at_the_ends(curvature):
    light = light_sweep()
    centred = (light - 250e-9) / 200e-9
    expected = 100 * abs(curvature) * (200e-9) ** 2 * (1 - np.mean(centred ** 2)) / (ZT_OHM * 400e-9)
    error_pct, zt_low, zt_high = linearity(light, curved_output(light, curvature))
    assert error_pct == pytest.approx(expected, rel=1e-9)
    assert zt_low == pytest.approx(ZT_OHM - 2 * curvature * 200e-9, rel=1e-9)
    assert zt_high == pytest.approx(ZT_OHM + 2 * curvature * 200e-9, rel=1e-9)


def test_sweep_outside_50_to_450_na_fails(tmp_path):
    light = np.linspace(50e-9, 400e-9, 351)
    table = read_table(write_table(tmp_path / "linearity.txt", "i-sweep v(out)", [light, curved_output(light, 0.0)]))
    with pytest.raises(ValueError, match="not 50 to 450 nA"):
        linearity_figures(table)


def test_linearity_post(tmp_path):
    light = light_sweep()
    write_table(tmp_path / "linearity.txt", "i-sweep v(out)", [light, curved_output(light, CURVATURE)])
    result = run_post("linearity", tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["linearity_pct", "zt_low_kohm", "zt_high_kohm"]


# AGC POINT

RELEASE = (1.8e-3, 1.81e-3)


def agc_point_train(amplitudes, end_time=31e-3):
    """The pulse train of the channel cases, held at its last level to the end of the run, with
    knots at the edge of the power-on reset."""
    knots, v_diff, current = make_cases.pulse_train(amplitudes, end_time)
    knots = np.append(knots, end_time)
    v_diff = np.append(v_diff, v_diff[-1])
    current = np.append(current, current[-1])
    time = np.union1d(knots, RELEASE)
    return time, np.interp(time, knots, v_diff), np.interp(time, knots, current)


def write_agc_point(path, amplitudes, reset=True, reset_end=None):
    time, v_diff, current = agc_point_train(amplitudes)
    release = RELEASE if reset_end is None else (reset_end, reset_end + 10e-6)
    por = np.interp(time, [0.0, *release, 1.0], [1.2, 1.2, 0.0, 0.0]) if reset else np.zeros_like(time)
    vagc = 0.4 + 10 * time
    write_table(path, "time v(outp) v(outn) v(vdd) i(vdd) v(xchan.vagc) v(xchan.por)",
                [time, 0.6 + v_diff / 2, 0.6 - v_diff / 2, np.full_like(time, 1.2), -current, vagc, por])
    return path


def agc_point_of(tmp_path, amplitudes, **options):
    return agc_point_figures(read_table(write_agc_point(tmp_path / "pulses.txt", amplitudes, **options)))


def test_agc_point_of_a_ringing_train(tmp_path):
    figures = agc_point_of(tmp_path, [1e-3, 2e-3, *make_cases.ringing(160e-3, 28)])
    assert [figure.name for figure in figures] == [
        "out_pk_mv", "settle_ms", "undershoot_db", "vagc_v", "reset_release_ms"]
    values = figures_by_name(figures)
    assert values["out_pk_mv"] == pytest.approx(160, rel=1e-9)
    assert values["settle_ms"] == pytest.approx(10.5, abs=1e-9)
    assert values["undershoot_db"] == pytest.approx(0.6, abs=1e-9)
    assert values["vagc_v"] == pytest.approx(0.7, abs=1e-12)
    assert values["reset_release_ms"] == pytest.approx(1.805, abs=1e-9)


def test_agc_point_without_a_reset_starts_at_pulse_1(tmp_path):
    values = figures_by_name(agc_point_of(tmp_path, make_cases.ringing(160e-3), reset=False))
    assert values["settle_ms"] == pytest.approx(8.5, abs=1e-9)
    assert values["undershoot_db"] == pytest.approx(0.6, abs=1e-9)
    assert values["reset_release_ms"] == 0.0


def test_pulse_under_the_reset_is_left_out(tmp_path):
    amplitudes = [1e-3, 1e-3, 1e-3, *np.full(27, 40e-3)]
    late = figures_by_name(agc_point_of(tmp_path, amplitudes, reset_end=2.6e-3))
    assert late["settle_ms"] == pytest.approx(3.5, abs=1e-9)
    assert late["undershoot_db"] == pytest.approx(0, abs=1e-9)
    early = figures_by_name(agc_point_of(tmp_path, amplitudes))
    assert early["settle_ms"] == pytest.approx(3.5, abs=1e-9)
    assert early["undershoot_db"] == pytest.approx(20 * np.log10(40), abs=1e-9)


def test_agc_point_of_an_unregulated_train(tmp_path):
    values = figures_by_name(agc_point_of(tmp_path, [1e-3, 1e-3, *np.full(28, 40e-3)]))
    assert values["out_pk_mv"] == pytest.approx(40, rel=1e-9)
    assert values["settle_ms"] == pytest.approx(2.5, abs=1e-9)
    assert values["undershoot_db"] == pytest.approx(0, abs=1e-9)


def test_reset_held_to_the_end_fails(tmp_path):
    with pytest.raises(ValueError, match="still asserted"):
        agc_point_of(tmp_path, make_cases.ringing(160e-3), reset_end=40e-3)


def test_agc_point_without_vagc_fails(tmp_path):
    time, v_diff, current = agc_point_train(make_cases.ringing(160e-3))
    write_table(tmp_path / "pulses.txt", "time v(outp) v(outn) v(vdd) i(vdd) v(xchan.por)",
                [time, 0.6 + v_diff / 2, 0.6 - v_diff / 2, np.full_like(time, 1.2), -current, np.zeros_like(time)])
    result = run_post("agc_point", tmp_path)
    assert result.returncode == 2
    assert "v(xchan.vagc)" in result.stderr


def test_agc_point_unsettled_exits_non_zero(tmp_path):
    write_agc_point(tmp_path / "pulses.txt", make_cases.alternating(150e-3))
    result = run_post("agc_point", tmp_path)
    assert result.returncode == 1
    assert "settle_ms has no value" in result.stderr


# MISSING AND GARBLED OUTPUT

@pytest.mark.parametrize("bench, name", [("agc_point", "pulses.txt"), ("distortion", "distortion.txt"),
                                         ("linearity", "linearity.txt")])
def test_missing_output_fails(tmp_path, bench, name):
    result = run_post(bench, tmp_path)
    assert result.returncode == 2
    assert name in result.stderr


@pytest.mark.parametrize("case", sorted(path.name for path in (CASES / "bad").iterdir()))
@pytest.mark.parametrize("bench, name", [("distortion", "distortion.txt"), ("linearity", "linearity.txt")])
def test_garbled_output_fails(tmp_path, bench, name, case):
    shutil.copy(CASES / "bad" / case, tmp_path / name)
    result = run_post(bench, tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""


def test_distortion_of_a_truncated_record_fails(tmp_path):
    time = uneven_time()
    keep = time < 7e-3
    write_table(tmp_path / "distortion.txt", "time v(out)", [time[keep], sine_record(time[keep])])
    result = run_post("distortion", tmp_path)
    assert result.returncode == 2
    assert "whole periods" in result.stderr
