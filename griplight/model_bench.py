import csv
import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from griplight import model
from griplight.measure import NUMBER, bandwidth, read_table
from griplight.model import FitError

BENCHES = Path(__file__).resolve().parents[1] / "benches"
PARALLEL_DECKS = ("model_core", "model_compare")
SERIAL_DECKS = ("model_agc",)
# Each deck echoes "end of NAME" as its last step, so a log without it is an unfinished run.
DONE = ("model_core", "model_compare", "model_agc")
ECHO = re.compile(r"^(\w+) = (.*)$")
ERROR = re.compile(r"^\s*error\b|^Error\b|simulation interrupted|timestep too small", re.IGNORECASE)
SETTINGS = 5
AGC_CURRENTS = (40e-9, 100e-9, 200e-9, 400e-9)
AGC_PULSES = 30
THD_CURRENT = 400e-9
NOISE_FREQUENCY = 10e3
POST_FREQUENCY = 10e3  # mid-band, above the baseline filter and below the pulse edges
VREF = 0.15  # V, the bench reference of model_agc
SINK_PULSE_START = 10e-6  # s, the pulse of model_agc's re-acquisition run
CLOSURE = 0.05


class SimulationError(Exception):
    pass


# DECKS

def write_deck(name, directory, header, netlist):
    """benches/NAME.sp behind the corner's header and cells, with its includes made absolute."""
    source = (BENCHES / f"{name}.sp").read_text().splitlines()
    body = []
    for line in source[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {BENCHES / words[1]}"
        body.append(line)
    deck = directory / f"{name}.sp"
    deck.write_text("\n".join([source[0], f".include {header}", f".include {netlist}", *body, ""]))
    return deck


def start_deck(name, directory, header, netlist):
    # ngspice's notes on stderr are unbuffered while stdout is written in blocks, so one file for
    # both can split an echoed value; each stream gets a file of its own.
    deck = write_deck(name, directory, header, netlist)
    logs = [open(directory / f"{name}.log", "w"), open(directory / f"{name}.err", "w")]
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=directory, stdout=logs[0], stderr=logs[1])
    return name, process, logs


def finish_deck(name, process, logs, directory):
    """Echoed values of a finished run, or SimulationError."""
    process.wait()
    for log in logs:
        log.close()
    return read_log(name, directory, process.returncode)


def read_log(name, directory, returncode=0):
    """Echoed values of the log of one deck, as a finished run left it in the run folder, with its
    errors looked for in both the log and the error stream."""
    path = Path(directory) / f"{name}.log"
    error_path = Path(directory) / f"{name}.err"
    for needed in (path, error_path):
        if not needed.is_file():
            raise SimulationError(f"{needed}: no such file")
    text = path.read_text(errors="replace")
    streams = text + "\n" + error_path.read_text(errors="replace")
    errors = [line.strip() for line in streams.splitlines() if ERROR.search(line)]
    if returncode != 0 or errors:
        raise SimulationError(f"{name}: ngspice exit {returncode}; " + "; ".join(errors[:3]))
    values = {}
    for line in text.splitlines():
        match = ECHO.match(line.strip())
        if match:
            values[match[1]] = match[2].split()
    if f"end of {name}" not in (line.strip() for line in text.splitlines()):
        raise SimulationError(f"{name}: the run did not reach its end (no line 'end of {name}')")
    return values


def run_decks(directory, header, netlist):
    values = {}
    running = [start_deck(name, directory, header, netlist) for name in PARALLEL_DECKS]
    for name, process, logs in running:
        values[name] = finish_deck(name, process, logs, directory)
    for name in SERIAL_DECKS:
        values[name] = finish_deck(*start_deck(name, directory, header, netlist), directory)
    return values


def number(values, deck, name, index=0):
    try:
        token = values[deck][name][index]
    except (KeyError, IndexError):
        raise SimulationError(f"{deck}: no value {name}[{index}] in the log") from None
    if not NUMBER.fullmatch(token):
        raise SimulationError(f"{deck}: {name} = {token!r} is not a number")
    value = float(token)
    if not np.isfinite(value):
        raise SimulationError(f"{deck}: {name} is not finite")
    return value


# OUTPUT FILES

def read_raw(path):
    """Vectors of an ngspice ASCII raw file (one real plot)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path}: not an ASCII raw file") from None
    names = [line.split()[1].lower() for line in lines[start:start + count]]
    tokens = " ".join(lines[values_at:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values, {points * (count + 1)} expected")
    for token in tokens:
        if not NUMBER.fullmatch(token):
            raise ValueError(f"{path}: non-numeric token {token!r}")
    data = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values are not all finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def input_devices(netlist):
    """Instance names of the NMOS devices in tia_core whose gate is IN (M1's fingers)."""
    names, inside = [], False
    for line in Path(netlist).read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "tia_core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 5 and words[5] == "sg13_lv_nmos" and words[2].lower() == "in":
            names.append(words[0].lower())
    if not names:
        raise SimulationError(f"{netlist}: no NMOS with its gate on IN in tia_core")
    return names


def noise_split(spectra, devices):
    """Output noise power of M1 and of every other device, each against frequency."""
    names = [name for name in spectra if name.startswith("onoise_") and name != "onoise_spectrum"]
    parts = {name for name in names for other in names if other != name and name.startswith(other + "_")}
    totals = [name for name in names if name not in parts]
    inputs = [name for name in totals if any(f".xtia.{device}." in name for device in devices)]
    if len(inputs) != len(devices):
        raise SimulationError(f"noise run names {len(inputs)} of the {len(devices)} input devices")
    input_power = sum(spectra[name] ** 2 for name in inputs)
    other_power = sum(spectra[name] ** 2 for name in totals if name not in inputs)
    closure = (input_power + other_power) / spectra["onoise_spectrum"] ** 2
    if np.any(np.abs(closure - 1) > CLOSURE):
        raise SimulationError(f"device noise adds up to {closure.min():.3f} to {closure.max():.3f} of the total")
    return input_power, other_power


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


# FIT

def fit_feedback(directory, values, temp_c):
    table = read_table(directory / "core_feedback.txt")
    input_level = number(values, "model_core", "feedback_in_v")
    drain = table["v-sweep"]
    voltage = drain - input_level
    span = (voltage > -0.03) & (voltage < 0.1)
    resistor = model.fit_resistor(voltage[span], table["i0"][span])
    levels = [number(values, "model_core", f"feedback_level_{level}") for level in range(1, 9)]
    currents = [(table[f"i{level}"] - table["i0"])[span] for level in range(1, 9)]
    triode, worst = model.fit_triode(levels, input_level, drain[span], currents, temp_c)
    return model.Feedback(resistor, triode, input_level), worst


def fit_core(directory, side):
    table = read_table(directory / f"core_open_{side}.txt", complex=True)
    frequency = table["frequency"]
    amplifier = model.fit_amplifier(frequency, table["gain"], table["z_out"])
    capacitances = model.fit_capacitances(frequency, table["gain"], table["y_in"], table["y_f"], table["y_fb"])
    post_gain = float(np.abs(np.interp(POST_FREQUENCY, frequency, table["post"] / table["gain"])))
    return amplifier, capacitances, post_gain, table


def blend(bottom, top, fraction):
    return type(bottom)(**{key: (1 - fraction) * getattr(bottom, key) + fraction * getattr(top, key)
                           for key in vars(bottom)})


def core_at(fits, feedback, vagc, ends):
    """The model at one VAGC, the amplifier and capacitances interpolated between the ends."""
    fraction = float(np.clip((vagc - ends[0]) / (ends[1] - ends[0]), 0, 1))
    return model.Core(blend(fits["bottom"][0], fits["top"][0], fraction),
                      blend(fits["bottom"][1], fits["top"][1], fraction), feedback)


def fit_noise(directory, netlist, amplifier_table):
    spectra = read_raw(directory / "core_noise.raw")
    frequency = spectra["frequency"]
    input_power, other_power = noise_split(spectra, input_devices(netlist))
    gain = np.interp(frequency, amplifier_table["frequency"], amplifier_table["gain"])
    output_impedance = np.interp(frequency, amplifier_table["frequency"], amplifier_table["z_out"])
    sources = model.fit_noise_sources(frequency, input_power / np.abs(gain) ** 2,
                                      other_power / np.abs(output_impedance) ** 2)
    return sources


def fit_agc(directory, values, ends):
    vpk = read_table(directory / "agc_vpk.txt")
    error = read_table(directory / "agc_error.txt")
    pulse = read_table(directory / "agc_pulse.txt")
    level = vpk["v-sweep"]
    idle = model.Table(level, vpk["hold_idle"])
    limit = model.Table(level, vpk["hold_charge"] - vpk["hold_idle"])
    charge = model.Table(error["v-sweep"] - VREF, error["hold_error"] - idle(VREF))

    time, current = pulse["time"], pulse["hold_pulse"]
    before = current[time < SINK_PULSE_START - 1e-6]
    if before.size < 3:
        raise SimulationError("agc_pulse.txt: too few points before the pulse")
    sink = np.mean(before) - current
    taken = float(np.trapezoid(sink, time))
    peak = float(np.max(sink))
    if not (taken > 0 and peak > 0):
        raise FitError(f"the timed sink takes {taken:g} C off the hold")

    detector = model.Detector(number(values, "model_agc", "hold_c_f"), idle, limit, charge, peak, taken / peak)
    integrator = model.Integrator(number(values, "model_agc", "agc_c_f"),
                                  model.Table(level, vpk["agc_idle"]),
                                  model.Table(level, vpk["agc_charge"] - vpk["agc_idle"]),
                                  number(values, "model_agc", "vagc_bottom_v"),
                                  number(values, "model_agc", "vagc_top_v"), VREF)
    if abs(integrator.bottom - ends[0]) > 0.02 or abs(integrator.top - ends[1]) > 0.02:
        raise FitError(f"VAGC ends differ between decks: {integrator.bottom:.3f}, {integrator.top:.3f} "
                       f"against {ends[0]:.3f}, {ends[1]:.3f} V")
    transconductance = float(np.gradient(vpk["agc_idle"], level)[np.argmin(np.abs(level - VREF))])
    return detector, integrator, transconductance


@dataclass
class Channel:
    feedback: model.Feedback
    mt_error: float
    fits: dict  # (amplifier, capacitances, post gain, open-loop table) at each end of VAGC
    ends: tuple
    detector: model.Detector
    integrator: model.Integrator
    transconductance: float
    post_gain: float

    def amplitude(self, vagc, current):
        """Pulse amplitude at POP - PON for a pulse current on top of the ambient, with IN moving as
        the amplifier's finite gain lets it. With IN held still the map's pulse at 1 uA came out
        twice the transistors' and VAGC ran to its top."""
        core = core_at(self.fits, self.feedback, vagc, self.ends)
        rest = model.static_output(core, vagc, model.AMBIENT_CURRENT)[0]
        return self.post_gain * (model.static_output(core, vagc, model.AMBIENT_CURRENT + current)[0] - rest)

    def loop(self):
        return model.Loop(self.detector, self.integrator, self.amplitude)


def fit_channel(directory, values, temp_c):
    """Feedback, amplifier and AGC loop from the tables and echoed values of one run."""
    ends = (number(values, "model_core", "vagc_bottom_v"), number(values, "model_core", "vagc_top_v"))
    feedback, mt_error = fit_feedback(directory, values, temp_c)
    fits = {side: fit_core(directory, side) for side in ("bottom", "top")}
    detector, integrator, transconductance = fit_agc(directory, values, ends)
    return Channel(feedback, mt_error, fits, ends, detector, integrator, transconductance, fits["bottom"][2])


def settled_level(loop, current=THD_CURRENT, pulses=AGC_PULSES):
    """VAGC at the end of a train of equal pulses from power-up."""
    _, levels = model.run_loop(loop, [current] * pulses)
    return float(levels[-1])


# COMPARISON

def compare(directory, values, fits, feedback, ends):
    table = read_table(directory / "compare_zt.txt", complex=True)
    frequency = table["frequency"]
    rows, errors, levels, corners = [], [], [], []
    for setting in range(1, SETTINGS + 1):
        vagc = number(values, "model_compare", f"setting_{setting}")
        levels.append(vagc)
        measured = table[f"zt{setting}"]
        predicted = model.transimpedance(frequency, core_at(fits, feedback, vagc, ends), vagc)
        corner = bandwidth(frequency, measured)
        if corner is None:
            raise SimulationError(f"setting {setting}: the transistor Zt does not fall 3 dB within the sweep")
        corners.append(corner)
        measured_db = 20 * np.log10(np.abs(measured))
        predicted_db = 20 * np.log10(np.abs(predicted))
        band = frequency <= corner
        errors.append(float(np.max(np.abs(predicted_db - measured_db)[band])))
        rows += [[f"{f:.6g}", setting, f"{vagc:.6f}", f"{m:.4f}", f"{p:.4f}"]
                 for f, m, p in zip(frequency, measured_db, predicted_db)]
    write_csv(directory / "zt_compare.csv",
              ["frequency_hz", "setting", "vagc_v", "transistor_dbohm", "model_dbohm"], rows)
    maximum = model.transimpedance(frequency, core_at(fits, feedback, levels[0], ends), levels[0])
    model_bandwidth = bandwidth(frequency, maximum)
    if model_bandwidth is None:
        raise FitError("the model's Zt at maximum gain does not fall 3 dB within the sweep")
    return errors, corners, model_bandwidth, float(20 * np.log10(np.abs(np.interp(1e3, frequency, maximum))))


def compare_noise(directory, fits, feedback, ends, sources):
    table = read_table(directory / "compare_noise.txt")
    frequency = table["frequency"]
    measured = table["noise_a_rthz"]
    predicted = model.input_noise(frequency, core_at(fits, feedback, ends[0], ends), ends[0], sources)
    write_csv(directory / "noise_spectrum.csv", ["frequency_hz", "transistor_pa_rthz", "model_pa_rthz"],
              [[f"{f:.6g}", f"{m * 1e12:.6g}", f"{p * 1e12:.6g}"] for f, m, p in zip(frequency, measured, predicted)])
    at = np.argmin(np.abs(frequency - NOISE_FREQUENCY))
    worst = float(np.max(np.abs(20 * np.log10(predicted / measured))))
    return float(predicted[at] * 1e12), float(measured[at] * 1e12), worst


# AGC MAP

def agc_map(directory, loop):
    rows, settled = [], {}
    for current in AGC_CURRENTS:
        amplitudes, levels = model.run_loop(loop, [current] * AGC_PULSES)
        final, settle, dip = model.settling(amplitudes)
        if settle is None or dip is None:
            raise FitError(f"the AGC map does not settle at {current * 1e9:.0f} nA")
        settled[current] = (final, float(levels[-1]))
        rows.append([f"{current * 1e9:.0f}", f"{final * 1e3:.3f}", f"{settle * 1e3:.2f}", f"{dip:.3f}",
                     f"{levels[-1]:.4f}"])
    write_csv(directory / "agc_map.csv", ["pulse_na", "settled_mv", "settle_ms", "undershoot_db", "vagc_v"], rows)

    amplitudes, _ = model.run_loop(loop, [40e-9] * AGC_PULSES + [400e-9] * AGC_PULSES)
    _, first_settle, _ = model.settling(amplitudes[:AGC_PULSES])
    high, step_settle, dip = model.settling(amplitudes[AGC_PULSES:], AGC_PULSES + 1, AGC_PULSES * model.PULSE_PERIOD)
    if first_settle is None or step_settle is None or dip is None:
        raise FitError("the AGC map does not settle after power-up or after the 40 to 400 nA step")
    return settled, first_settle, step_settle, dip


# MAIN

def parameters_json(path, entries):
    path.write_text(json.dumps({name: {"value": value, "unit": unit} for name, (value, unit) in entries.items()},
                               indent=2) + "\n")


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 2

    try:
        values = run_decks(directory, header, netlist)
        channel = fit_channel(directory, values, temp_c)
        feedback, mt_error, fits, ends = channel.feedback, channel.mt_error, channel.fits, channel.ends
        detector, integrator, post_gain = channel.detector, channel.integrator, channel.post_gain
        transconductance = channel.transconductance
        sources = fit_noise(directory, netlist, fits["bottom"][3])
        errors, corners, model_bandwidth, zt_max = compare(directory, values, fits, feedback, ends)
        noise_model, noise_transistor, noise_error = compare_noise(directory, fits, feedback, ends, sources)

        settled, first_settle, step_settle, dip = agc_map(directory, channel.loop())
        settled_vagc = settled[THD_CURRENT][1]
        thd = model.closed_loop_distortion(core_at(fits, feedback, settled_vagc, ends), settled_vagc)
        thd_held = model.harmonic_distortion(feedback, settled_vagc)
    except (SimulationError, FitError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    amplifier, capacitances = fits["bottom"][0], fits["bottom"][1]
    parameters_json(directory / "model_parameters.json", {
        "feedback_resistor_ohm": (1 / feedback.resistor.g1, "Ohm"),
        "feedback_resistor_g2": (feedback.resistor.g2, "A/V^2"),
        "feedback_resistor_g3": (feedback.resistor.g3, "A/V^3"),
        "mt_specific_current": (feedback.triode.specific_current, "A"),
        "mt_threshold": (feedback.triode.threshold, "V"),
        "mt_slope_factor": (feedback.triode.slope, "1"),
        "mt_fit_error": (mt_error, "share of peak current"),
        "input_level": (feedback.input_level, "V"),
        **{f"{key}_{side}": (getattr(fits[side][0], key), unit) for side in ("bottom", "top")
           for key, unit in (("gm", "S"), ("pole", "Hz"), ("zero", "Hz"), ("output_conductance", "S"),
                             ("low_zero", "Hz"), ("low_pole", "Hz"), ("high_zero", "Hz"), ("high_pole", "Hz"),
                             ("output_capacitance", "F"))},
        **{f"{key}_capacitance_{side}": (getattr(fits[side][1], key), "F") for side in ("bottom", "top")
           for key in ("input", "feedback", "output")},
        "photodiode_capacitance": (model.PHOTODIODE_CAPACITANCE, "F"),
        "noise_input_white": (sources.input_white, "V^2/Hz"),
        "noise_input_corner": (sources.input_corner, "Hz"),
        "noise_output_white": (sources.output_white, "A^2/Hz"),
        "noise_output_flicker": (sources.output_flicker, "A^2"),
        "noise_bias_white": (sources.bias_white, "A^2/Hz"),
        "noise_bias_flicker": (sources.bias_flicker, "A^2"),
        "noise_bias_pole": (sources.bias_pole, "Hz"),
        "post_gain": (post_gain, "V/V"),
        "hold_capacitance": (detector.hold_capacitance, "F"),
        "bleed_current": (-float(detector.idle(integrator.reference)), "A"),
        "charge_limit": (float(detector.charge_limit(integrator.reference)), "A"),
        "reacquisition_current": (detector.sink_current, "A"),
        "reacquisition_time": (detector.sink_time, "s"),
        "integrator_capacitance": (integrator.capacitance, "F"),
        "integrator_transconductance": (transconductance, "S"),
        "vagc_bottom": (ends[0], "V"),
        "vagc_top": (ends[1], "V"),
        "vagc_settled_400na": (settled_vagc, "V"),
    })

    figures = [
        ("zt_error_db", max(errors)),
        *((f"zt_error_setting{index}_db", error) for index, error in enumerate(errors, start=1)),
        ("zt_max_dbohm", zt_max),
        ("bw_khz", model_bandwidth / 1e3),
        ("bw_transistor_khz", corners[0] / 1e3),
        ("thd_dbc", thd),
        ("thd_vagc_v", settled_vagc),
        ("thd_in_held_dbc", thd_held),
        ("noise_pa_rthz", noise_model),
        ("noise_transistor_pa_rthz", noise_transistor),
        ("noise_error_db", noise_error),
        ("mt_fit_error_pct", 100 * mt_error),
        ("post_40na_mv", settled[40e-9][0] * 1e3),
        ("post_400na_mv", settled[400e-9][0] * 1e3),
        ("agc_ratio_db", 20 * np.log10(settled[400e-9][0] / settled[40e-9][0])),
        ("agc_settle_ms", first_settle * 1e3),
        ("agc_settle_ms", step_settle * 1e3),
        ("agc_undershoot_db", dip),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
