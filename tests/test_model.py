import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from griplight import model, model_bench, records  # noqa: E402
from griplight.model import FitError  # noqa: E402

TEMP_C = 27.0
KELVIN = TEMP_C + 273.15
RF = 1e6
CF = 2.5e-12
CIN = 11e-12
INPUT_LEVEL = 0.25
FREQUENCY = np.logspace(1, 7, 61)


def triode_off():
    return model.Triode(0.0, 0.3, 1.2, TEMP_C)


def triode_on():
    return model.Triode(2e-7, 0.2, 1.1, TEMP_C)


def amplifier(gm=40e-6):
    return model.Amplifier(gm, 100e6, 200e6, 1.3e-7, 250.0, 320.0, 6e4, 1.5e5, 0.3e-12)


def core(triode=None, gm=40e-6, resistor=None):
    feedback = model.Feedback(resistor or model.Resistor(1 / RF), triode or triode_off(), INPUT_LEVEL)
    return model.Core(amplifier(gm), model.Capacitances(CIN, CF, 0.05e-12), feedback)


def silent_sources():
    return model.NoiseSources(0, 0, 0, 0, 0, 0, 1e3)


# TRANSIMPEDANCE

@pytest.mark.parametrize("vagc", [0.0, 0.45, 0.7])
def test_ideal_amplifier_gives_the_feedback_impedance(vagc):
    ideal = core(triode_on(), gm=1e12)
    zt = model.transimpedance(FREQUENCY, ideal, vagc)
    expected = model.feedback_impedance(FREQUENCY, ideal, vagc)
    assert np.allclose(zt, expected, rtol=1e-9, atol=0)


def test_feedback_impedance_is_rf_parallel_cf():
    zt = model.transimpedance([1e3], core(gm=1e12), 0.0)[0]
    expected = 1 / (1 / RF + 2j * np.pi * 1e3 * CF)
    assert zt == pytest.approx(expected, rel=1e-9)
    assert abs(zt) == pytest.approx(RF / math.sqrt(1 + (2 * np.pi * 1e3 * RF * CF) ** 2), rel=1e-9)


def test_finite_gain_lowers_the_transimpedance():
    low = abs(model.transimpedance([10.0], core(gm=40e-6), 0.0)[0])
    assert 0.9 * RF < low < RF


def test_mt_lowers_the_transimpedance_with_vagc():
    levels = [abs(model.transimpedance([10.0], core(triode_on(), gm=1e12), vagc)[0]) for vagc in (0.35, 0.5, 0.65)]
    assert levels[0] > levels[1] > levels[2]


# MT

def test_triode_is_antisymmetric_and_conducts_alike_at_zero_vds():
    triode = triode_on()
    assert triode.current(0.6, 0.25, 0.25) == 0
    assert triode.current(0.6, 0.25, 0.3) == pytest.approx(-triode.current(0.6, 0.3, 0.25), rel=1e-12)
    g_source, g_drain = triode.conductances(0.6, 0.25, 0.25)
    assert g_source == pytest.approx(g_drain, rel=1e-12)
    step = 1e-6
    numeric = (triode.current(0.6, 0.25, 0.25 + step) - triode.current(0.6, 0.25, 0.25 - step)) / (2 * step)
    assert g_drain == pytest.approx(numeric, rel=1e-6)


def test_triode_fit_recovers_its_parameters():
    truth = triode_on()
    levels = [0.36, 0.45, 0.55, 0.65]
    drains = INPUT_LEVEL + np.linspace(-0.03, 0.1, 40)
    currents = [truth.current(level, INPUT_LEVEL, drains) for level in levels]
    fitted, worst = model.fit_triode(levels, INPUT_LEVEL, drains, currents, TEMP_C)
    assert worst < 1e-4
    assert fitted.threshold == pytest.approx(truth.threshold, abs=1e-3)
    assert fitted.slope == pytest.approx(truth.slope, rel=1e-3)


def test_triode_fit_refuses_a_curve_it_cannot_follow():
    levels = [0.4, 0.6]
    drains = INPUT_LEVEL + np.linspace(0, 0.1, 20)
    currents = [np.sin(40 * drains) * 1e-7, np.cos(40 * drains) * 1e-6]
    with pytest.raises(FitError):
        model.fit_triode(levels, INPUT_LEVEL, drains, currents, TEMP_C)


def test_resistor_fit_recovers_a_cubic():
    voltage = np.linspace(-0.05, 0.15, 50)
    truth = model.Resistor(1e-6, -2e-7, 3e-7)
    fitted = model.fit_resistor(voltage, truth.current(voltage))
    assert (fitted.g1, fitted.g2, fitted.g3) == pytest.approx((truth.g1, truth.g2, truth.g3), rel=1e-6)


def test_resistor_fit_leaves_out_a_current_beside_it():
    voltage = np.linspace(-0.03, 0.1, 66)
    truth = model.Resistor(1.1e-6, -2e-7, 3e-7)
    fitted = model.fit_resistor(voltage, truth.current(voltage) - 2.6e-9)
    assert (fitted.g1, fitted.g2, fitted.g3) == pytest.approx((truth.g1, truth.g2, truth.g3), rel=1e-6)
    assert fitted.conductance(0.045) == pytest.approx(truth.conductance(0.045), rel=1e-6)


# AMPLIFIER AND CAPACITANCE FITS

def test_amplifier_fit_recovers_the_gain():
    truth = amplifier()
    s = 2j * np.pi * FREQUENCY
    fitted = model.fit_amplifier(FREQUENCY, truth.gain(s), 1 / truth.output_admittance(s))
    inside = FREQUENCY <= 3e6
    assert np.allclose(fitted.gain(s[inside]), truth.gain(s[inside]), rtol=1e-3)
    assert fitted.gm == pytest.approx(truth.gm, rel=1e-3)


def test_capacitance_fit_separates_the_coupling():
    truth = amplifier()
    s = 2j * np.pi * FREQUENCY
    gain = truth.gain(s)
    coupling = 3e-15
    y_f = 1e-6 + s * CF
    y_in = y_f + s * CIN + s * coupling * (1 - gain) + 5e-8
    y_fb = y_f + s * 0.1e-12
    fitted = model.fit_capacitances(FREQUENCY, gain, y_in, y_f, y_fb)
    assert fitted.input == pytest.approx(CIN, rel=1e-6)
    assert fitted.feedback == pytest.approx(CF + coupling, rel=1e-6)
    assert fitted.output == pytest.approx(0.1e-12, rel=1e-6)


# NOISE

def test_lone_resistor_gives_4kt_over_r():
    expected = math.sqrt(4 * 1.380649e-23 * KELVIN / RF)
    assert model.resistor_noise(RF, TEMP_C) == pytest.approx(expected, rel=1e-9)
    noise = model.input_noise(FREQUENCY[:30], core(gm=1e12), 0.0, silent_sources())
    assert np.allclose(noise, expected, rtol=1e-6)


def test_input_voltage_noise_rises_with_the_input_capacitance():
    sources = model.NoiseSources(1e-16, 0.0, 0, 0, 0, 0, 1e3)
    total = model.input_noise([1e6], core(gm=1e12), 0.0, sources)[0]
    only_resistor = model.resistor_noise(RF, TEMP_C)
    voltage_part = math.sqrt(total ** 2 - only_resistor ** 2)
    assert voltage_part == pytest.approx(1e-8 * 2 * np.pi * 1e6 * CIN, rel=1e-3)


def test_noise_fit_recovers_its_sources():
    truth = model.NoiseSources(3e-16, 2e3, 2e-24, 1e-20, 5e-22, 1e-19, 800.0)
    fitted = model.fit_noise_sources(FREQUENCY, truth.input_density(FREQUENCY), truth.output_density(FREQUENCY))
    assert np.allclose(fitted.input_density(FREQUENCY), truth.input_density(FREQUENCY), rtol=1e-3)
    assert np.allclose(fitted.output_density(FREQUENCY), truth.output_density(FREQUENCY), rtol=1e-2)


# DISTORTION

def test_linear_feedback_gives_no_harmonics():
    feedback = model.Feedback(model.Resistor(1e-5), triode_off(), INPUT_LEVEL)
    assert model.harmonic_distortion(feedback, 0.0) < -120


def test_quadratic_feedback_gives_its_second_harmonic():
    g1, g2 = 1e-5, 2e-7
    feedback = model.Feedback(model.Resistor(g1, g2), triode_off(), INPUT_LEVEL)
    mean, amplitude = 250e-9, 200e-9
    fundamental = amplitude / g1
    second = g2 * amplitude ** 2 / (2 * g1 ** 3)
    expected = 20 * math.log10(second / fundamental)
    assert model.harmonic_distortion(feedback, 0.0, mean, amplitude) == pytest.approx(expected, abs=0.05)


def test_triode_distortion_falls_as_vagc_rises():
    feedback = model.Feedback(model.Resistor(1e-6), triode_on(), INPUT_LEVEL)
    assert model.harmonic_distortion(feedback, 0.7) < model.harmonic_distortion(feedback, 0.55)


# AGC LOOP

@pytest.mark.parametrize("gain", [0.3, 0.9, 1.5])
def test_map_with_gain_under_two_settles(gain):
    values = model.linear_map(gain, 0.15, 0.3, 40)
    final, settle, _ = model.settling(values)
    assert final == pytest.approx(0.15, rel=1e-3)
    assert settle is not None


@pytest.mark.parametrize("gain", [2.2, 3.0])
def test_map_with_gain_over_two_does_not_settle(gain):
    values = model.linear_map(gain, 0.15, 0.3, 40)
    assert model.settling(np.abs(values) + 1e-3)[1] is None


def test_map_settles_faster_with_gain_near_one():
    slow = model.settling(model.linear_map(0.2, 0.15, 0.3, 60))[1]
    fast = model.settling(model.linear_map(0.9, 0.15, 0.3, 60))[1]
    assert fast < slow


def synthetic_loop(transconductance):
    level = np.linspace(0, 0.5, 251)
    reference = 0.15
    detector = model.Detector(
        10e-12, model.Table(level, -150e-12 * np.ones_like(level)), model.Table(level, 80e-9 * np.ones_like(level)),
        model.Table(np.array([0.0, 0.01, 1.0]), np.array([0.0, 80e-9, 80e-9])), 30e-9, 15e-6)
    output = np.clip(transconductance * (level - reference), -2e-9, 2e-9)
    integrator = model.Integrator(72e-12, model.Table(level, output), model.Table(level, np.zeros_like(level)),
                                  0.35, 0.7, reference)

    def amplitude(vagc, current):
        return current * 1e6 * 4 * 10 ** (-(vagc - 0.35) / 0.35 * 30 / 20)

    return model.Loop(detector, integrator, amplitude)


def test_agc_map_regulates_the_amplitude():
    amplitudes, levels = model.run_loop(synthetic_loop(20e-9), [400e-9] * 60)
    final, settle, _ = model.settling(amplitudes)
    assert settle is not None
    assert 0.13 < final < 0.2
    assert 0.35 < levels[-1] < 0.7


def test_agc_map_stays_at_the_bottom_below_the_reference():
    amplitudes, levels = model.run_loop(synthetic_loop(20e-9), [20e-9] * 30)
    assert levels[-1] == pytest.approx(0.35)
    assert amplitudes[-1] == pytest.approx(20e-9 * 4e6, rel=1e-6)


# BENCH OUTPUTS

def test_missing_output_fails(tmp_path):
    with pytest.raises(ValueError):
        model_bench.read_raw(tmp_path / "core_noise.raw")


@pytest.mark.parametrize("text", [
    "Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tv\n"
    "Values:\n 0\t1e1\n\t2e-9\n 1\t1e2\n",
    "Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tv\n"
    "Values:\n 0\t1e1\n\tnan\n",
    "Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tv\n"
    "Values:\n 0\t1e1\n\tabc\n",
    "garbage\n",
])
def test_garbled_raw_file_fails(tmp_path, text):
    path = tmp_path / "core_noise.raw"
    path.write_text(text)
    with pytest.raises(ValueError):
        model_bench.read_raw(path)


def finished(tmp_path, log, code=0, errors=""):
    (tmp_path / "model_agc.log").write_text(log)
    (tmp_path / "model_agc.err").write_text(errors)

    class Process:
        returncode = code

        def wait(self):
            pass

    class Log:
        def close(self):
            pass

    return model_bench.finish_deck("model_agc", Process(), [Log(), Log()], tmp_path)


def test_deck_log_is_read(tmp_path):
    values = finished(tmp_path, "hold_c_f = 1.0e-11\nend of model_agc\n")
    assert model_bench.number({"model_agc": values}, "model_agc", "hold_c_f") == 1e-11


def test_note_on_the_error_stream_leaves_values_whole(tmp_path):
    values = finished(tmp_path, "feedback_level_7 = 0.717315\nend of model_agc\n", 0,
                      "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert model_bench.number({"model_agc": values}, "model_agc", "feedback_level_7") == 0.717315


@pytest.mark.parametrize("log, code, errors", [
    ("hold_c_f = 1e-11\n", 0, ""),
    ("Error: no such vector\nend of model_agc\n", 0, ""),
    ("error: no current in IBT\nend of model_agc\n", 0, ""),
    ("end of model_agc\n", 1, ""),
    ("hold_c_f = 1e-11\nend of model_agc\n", 0, "Error: no such vector as v(vpk)\n"),
    ("hold_c_f = 1e-11\nend of model_agc\n", 0, "doAnalyses: TRAN:  Timestep too small\n"),
])
def test_failed_deck_fails(tmp_path, log, code, errors):
    with pytest.raises(model_bench.SimulationError):
        finished(tmp_path, log, code, errors)


def test_missing_error_stream_fails(tmp_path):
    (tmp_path / "model_agc.log").write_text("hold_c_f = 1e-11\nend of model_agc\n")
    with pytest.raises(model_bench.SimulationError):
        model_bench.read_log("model_agc", tmp_path)


@pytest.mark.parametrize("token", ["abc", "nan", "1.2.3"])
def test_garbled_value_fails(token):
    with pytest.raises(model_bench.SimulationError):
        model_bench.number({"model_agc": {"hold_c_f": [token]}}, "model_agc", "hold_c_f")


def test_bench_exits_non_zero_on_a_garbled_table(tmp_path, monkeypatch, capsys):
    (tmp_path / "core_feedback.txt").write_text("v-sweep i0\n0.2 1e-9\n0.1 x\n")
    values = {"model_core": {"vagc_bottom_v": ["0.36"], "vagc_top_v": ["0.69"], "feedback_in_v": ["0.25"]}}
    monkeypatch.setattr(model_bench, "run_decks", lambda *arguments: values)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert model_bench.main() != 0
    assert "zt_error_db" not in capsys.readouterr().out


def test_bench_exits_non_zero_without_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main() != 0


# DC TRANSFER

def test_ideal_amplifier_holds_in_still():
    ideal = core(triode_on(), gm=1e12)
    output, level = model.static_output(ideal, 0.55, 300e-9)
    assert level == pytest.approx(INPUT_LEVEL, abs=1e-9)
    assert output == pytest.approx(INPUT_LEVEL + ideal.feedback.voltage(0.55, 300e-9), abs=2e-9)


@pytest.mark.parametrize("vagc", [0.36, 0.55, 0.65])
def test_dc_slope_is_the_transimpedance_at_zero_frequency(vagc):
    finite = core(triode_on(), gm=20e-6)
    step = 0.5e-9
    slope = (model.static_output(finite, vagc, model.AMBIENT_CURRENT + step)[0]
             - model.static_output(finite, vagc, model.AMBIENT_CURRENT - step)[0]) / (2 * step)
    assert slope == pytest.approx(model.transimpedance([0.0], finite, vagc)[0].real, rel=1e-4)
    assert slope < abs(model.feedback_impedance([0.0], finite, vagc)[0])


# RECORDS

def linear_core():
    return core(resistor=model.Resistor(1 / RF))


def test_linear_feedback_gives_a_straight_record():
    light, output, _, line, deviation, zt, (error_pct, zt_low, zt_high) = records.linearity_record(linear_core(), 0.5)
    expected = model.transimpedance([0.0], linear_core(), 0.5)[0].real
    assert light[0] == pytest.approx(50e-9) and light[-1] == pytest.approx(450e-9)
    assert len(light) == 401
    assert error_pct < 1e-4
    assert np.max(np.abs(deviation)) < 1e-4
    assert zt_low == pytest.approx(expected, rel=1e-5)
    assert zt_high == pytest.approx(expected, rel=1e-5)
    assert np.allclose(zt, expected, rtol=1e-4)


def test_linear_feedback_gives_no_harmonics_at_any_amplitude():
    rows = records.distortion_record(linear_core(), 0.5)
    assert [row[0] for row in rows] == pytest.approx(np.linspace(20e-9, 400e-9, 20))
    for amplitude, mean, fundamental, thd, hd2, hd3, held in rows:
        assert mean == pytest.approx(model.AMBIENT_CURRENT + amplitude)
        assert fundamental == pytest.approx(amplitude * model.transimpedance([0.0], linear_core(), 0.5)[0].real,
                                            rel=1e-5)
        assert thd < -100 and hd2 < -100 and hd3 < -100 and held < -100


def test_triode_record_bends_and_distorts_more_with_amplitude():
    curved = core(triode_on(), gm=40e-6)
    *_, (error_pct, zt_low, zt_high) = records.linearity_record(curved, 0.55)
    assert error_pct > 0.1
    assert zt_high > zt_low
    thd = [row[3] for row in records.distortion_record(curved, 0.55, [50e-9, 100e-9, 200e-9])]
    assert thd[0] < thd[1] < thd[2] < -10


def test_regulating_map_gives_equal_settled_amplitudes():
    loop = synthetic_loop(20e-9)
    rows = records.agc_transfer(loop, np.geomspace(100e-9, 800e-9, 5), pulses=60)
    finals = [row[1] for row in rows]
    assert all(row[5] for row in rows)
    assert all(row[2] is not None for row in rows)
    assert 20 * np.log10(max(finals) / min(finals)) < 0.5
    assert [row[4] for row in rows] == sorted(row[4] for row in rows)


def test_map_below_the_reference_is_kept_and_marked_unregulated():
    loop = synthetic_loop(20e-9)
    (current, final, settle, dip, vagc, regulated), = records.agc_transfer(loop, [10e-9])
    assert current == 10e-9
    assert final == pytest.approx(10e-9 * 4e6, rel=1e-6)
    assert vagc == pytest.approx(0.35)
    assert not regulated
    assert records.rail_of(loop, vagc) == "bottom"


def test_transfer_covers_10_na_to_1_ua():
    assert len(records.TRANSFER_CURRENTS) >= 20
    assert records.TRANSFER_CURRENTS[0] == pytest.approx(10e-9)
    assert records.TRANSFER_CURRENTS[-1] == pytest.approx(1e-6)
    assert np.allclose(np.diff(np.log(records.TRANSFER_CURRENTS)), np.log(10) / 10)


def synthetic_fit():
    loop = synthetic_loop(20e-9)
    feedback = model.Feedback(model.Resistor(5e-6), triode_on(), INPUT_LEVEL)
    capacitances = model.Capacitances(CIN, CF, 0.05e-12)
    fits = {side: (amplifier(), capacitances, 4.0, None) for side in ("bottom", "top")}
    channel = model_bench.Channel(feedback, 0.0, fits, (0.35, 0.7), loop.detector, loop.integrator, 0.0, 4.0)
    return records.Fitted(channel, 0.55)


@pytest.mark.parametrize("record, header", [
    ("agc_transfer", "ipk_na,settled_mv,settle_ms,undershoot_db,vagc_v,regulated"),
    ("linearity", "light_na,tia_mv,in_mv,line_mv,deviation_pct,zt_kohm"),
    ("distortion", "amplitude_na,mean_na,fundamental_mv,thd_dbc,hd2_dbc,hd3_dbc,thd_held_dbc"),
])
def test_record_writes_its_table(tmp_path, monkeypatch, record, header):
    monkeypatch.setattr(records, "load", lambda folder: synthetic_fit())
    out = tmp_path / f"{record}.csv"
    status = records.main([record, str(tmp_path), "--out", str(out)])
    lines = out.read_text().splitlines()
    assert lines[0] == header
    expected = {"agc_transfer": 21, "linearity": 401, "distortion": 20}[record]
    assert len(lines) == expected + 1
    if record == "agc_transfer":
        assert {line.split(",")[-1] for line in lines[1:]} == {"0", "1"}
    assert status == 0


def test_unsettled_point_is_written_and_fails(tmp_path, monkeypatch, capsys):
    fitted = synthetic_fit()
    monkeypatch.setattr(records, "load", lambda folder: fitted)
    monkeypatch.setattr(records, "TRANSFER_PULSES", 6)
    out = tmp_path / "agc_transfer.csv"
    assert records.main(["agc_transfer", str(tmp_path), "--out", str(out)]) == 1
    assert len(out.read_text().splitlines()) == 22
    assert ",nan," in out.read_text()
    assert "no settle time" in capsys.readouterr().err


def folder_with_logs(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.2\n")
    levels = "".join(f"feedback_level_{level} = {0.35 + 0.04 * level}\n" for level in range(1, 9))
    (tmp_path / "model_core.log").write_text(
        f"vagc_bottom_v = 0.359\nvagc_top_v = 0.686\nfeedback_in_v = 0.255\n{levels}end of model_core\n")
    (tmp_path / "model_agc.log").write_text("hold_c_f = 1e-11\nagc_c_f = 7.2e-11\nend of model_agc\n")
    (tmp_path / "model_compare.log").write_text("end of model_compare\n")
    for name in model_bench.DONE:
        (tmp_path / f"{name}.err").write_text("Note: Starting dynamic gmin stepping\n")
    return tmp_path


def run_record(folder, out):
    out.write_text("ipk_na,settled_mv,settle_ms,undershoot_db\n1,2,3,4\n")
    return records.main(["agc_transfer", str(folder), "--out", str(out)])


def test_missing_folder_fails(tmp_path, capsys):
    out = tmp_path / "agc_transfer.csv"
    assert run_record(tmp_path / "absent", out) == 1
    assert not out.exists()
    assert "no such run folder" in capsys.readouterr().err


def test_empty_folder_fails(tmp_path, capsys):
    folder = tmp_path / "run"
    folder.mkdir()
    out = tmp_path / "agc_transfer.csv"
    assert run_record(folder, out) == 1
    assert not out.exists()
    assert "model_core.log: no such file" in capsys.readouterr().err


def test_unfinished_log_fails(tmp_path, capsys):
    folder = tmp_path / "run"
    folder.mkdir()
    folder_with_logs(folder)
    (folder / "model_agc.log").write_text("hold_c_f = 1e-11\n")
    out = tmp_path / "agc_transfer.csv"
    assert run_record(folder, out) == 1
    assert not out.exists()
    assert "no line 'end of model_agc'" in capsys.readouterr().err


@pytest.mark.parametrize("table", ["v-sweep i0\n0.2 1e-9\n0.1 x\n", "", "0.1 0.2\n0.3 0.4\n"])
def test_garbled_table_fails(tmp_path, capsys, table):
    folder = tmp_path / "run"
    folder.mkdir()
    folder_with_logs(folder)
    (folder / "core_feedback.txt").write_text(table)
    out = tmp_path / "agc_transfer.csv"
    assert run_record(folder, out) == 1
    assert not out.exists()
    assert "core_feedback.txt" in capsys.readouterr().err


def test_missing_temperature_fails(tmp_path, capsys):
    folder = tmp_path / "run"
    folder.mkdir()
    folder_with_logs(folder)
    (folder / "header.spice").write_text("* tt\n")
    assert run_record(folder, tmp_path / "agc_transfer.csv") == 1
    assert "no .temp line" in capsys.readouterr().err


@pytest.mark.parametrize("text", [None, "{", '{"vagc_settled_400na": {"value": "abc"}}', '{"other": 1}',
                                  '{"vagc_settled_400na": {"value": NaN}}'])
def test_garbled_parameters_fail(tmp_path, text):
    if text is not None:
        (tmp_path / "model_parameters.json").write_text(text)
    with pytest.raises(ValueError):
        records.bench_level(tmp_path)


def test_parameters_are_read(tmp_path):
    (tmp_path / "model_parameters.json").write_text('{"vagc_settled_400na": {"value": 0.6179, "unit": "V"}}')
    assert records.bench_level(tmp_path) == 0.6179
