import argparse
import csv
import json
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from griplight import model, model_bench
from griplight.measure import NUMBER, linearity
from griplight.model import FitError
from griplight.model_bench import SimulationError

TRANSFER_CURRENTS = np.logspace(-8, -6, 21)  # A, ten points a decade
TRANSFER_PULSES = 30
RAIL_MARGIN = 1e-3  # V, VAGC this close to an end counts as held there
LIGHT = (50e-9, 450e-9)  # A, ambient included
LIGHT_STEP = 1e-9
SINE_AMPLITUDES = np.linspace(20e-9, 400e-9, 20)
LEVEL_TOLERANCE = 1e-4  # V
TRANSFER_HEADER = ["ipk_na", "settled_mv", "settle_ms", "undershoot_db", "vagc_v", "regulated"]
LINEARITY_HEADER = ["light_na", "tia_mv", "in_mv", "line_mv", "deviation_pct", "zt_kohm"]
DISTORTION_HEADER = ["amplitude_na", "mean_na", "fundamental_mv", "thd_dbc", "hd2_dbc", "hd3_dbc", "thd_held_dbc"]


class Fitted(NamedTuple):
    channel: model_bench.Channel
    settled_vagc: float  # V, the map's VAGC for the bench's 400 nA pulses

    def core(self):
        channel = self.channel
        return model_bench.core_at(channel.fits, channel.feedback, self.settled_vagc, channel.ends)


# RUN FOLDER

def run_temperature(folder):
    header = Path(folder) / "header.spice"
    if not header.is_file():
        raise ValueError(f"{header}: no such file")
    match = re.search(r"^\.temp\s+(\S+)", header.read_text(errors="replace"), re.MULTILINE | re.IGNORECASE)
    if not match or not NUMBER.fullmatch(match[1]):
        raise ValueError(f"{header}: no .temp line with a number")
    return float(match[1])


def bench_level(folder):
    """The settled VAGC that the bench's own run wrote into model_parameters.json."""
    path = Path(folder) / "model_parameters.json"
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        value = float(json.loads(path.read_text())["vagc_settled_400na"]["value"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError):
        raise ValueError(f"{path}: no number for vagc_settled_400na") from None
    if not np.isfinite(value):
        raise ValueError(f"{path}: vagc_settled_400na is not finite")
    return value


def load(folder):
    """Refit the model to the tables of a model run folder. The refit must settle to the same VAGC
    as the bench did, because a table changed after the run would otherwise go unnoticed."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"{folder}: no such run folder")
    values = {name: model_bench.read_log(name, folder) for name in model_bench.DONE}
    channel = model_bench.fit_channel(folder, values, run_temperature(folder))
    level = model_bench.settled_level(channel.loop())
    expected = bench_level(folder)
    if abs(level - expected) > LEVEL_TOLERANCE:
        raise FitError(f"the refit settles to {level:.4f} V for 400 nA pulses, the bench's run to {expected:.4f} V")
    return Fitted(channel, level)


# AGC TRANSFER

def agc_transfer(loop, currents=TRANSFER_CURRENTS, pulses=TRANSFER_PULSES):
    """One row a pulse current: settled amplitude (V), settle time (s), undershoot (dB), VAGC and
    whether the loop regulates there. Settle time and undershoot are None where the map gives none."""
    rows = []
    for current in currents:
        amplitudes, levels = model.run_loop(loop, [current] * pulses)
        final, settle, dip = model.settling(amplitudes)
        vagc = float(levels[-1])
        inside = loop.integrator.bottom + RAIL_MARGIN < vagc < loop.integrator.top - RAIL_MARGIN
        rows.append((float(current), final, settle, dip, vagc, inside))
    return rows


def rail_of(loop, vagc):
    return "bottom" if vagc <= loop.integrator.bottom + RAIL_MARGIN else "top"


# LINEARITY

def linearity_record(core, vagc, light=None):
    """TIA_OUT and IN against the current drawn out of IN, the best straight line through TIA_OUT,
    its deviation in percent of the span and the local Zt."""
    if light is None:
        light = np.linspace(*LIGHT, int(round((LIGHT[1] - LIGHT[0]) / LIGHT_STEP)) + 1)
    levels = np.array([model.static_output(core, vagc, current) for current in light])
    output = levels[:, 0]
    error_pct, zt_low, zt_high = linearity(light, output)
    slope, intercept = np.polyfit(light, output, 1)
    line = slope * light + intercept
    deviation = 100 * (output - line) / abs(output[-1] - output[0])
    zt = np.gradient(output, light, edge_order=2)
    return light, output, levels[:, 1], line, deviation, zt, (error_pct, zt_low, zt_high)


def held_linearity(feedback, vagc, light):
    """Linearity of the feedback voltage alone, with IN held still as in the bench's distortion figure."""
    return linearity(light, np.array([feedback.voltage(vagc, current) for current in light]))


# DISTORTION

def distortion_record(core, vagc, amplitudes=SINE_AMPLITUDES, ambient=model.AMBIENT_CURRENT):
    """Harmonics of TIA_OUT for a sine of light of each amplitude, swinging from the ambient to the
    ambient plus twice the amplitude, and the bench's figure with IN held still."""
    rows = []
    for amplitude in amplitudes:
        mean = ambient + amplitude
        spectrum = model.sine_harmonics(lambda current: model.static_output(core, vagc, current, ambient)[0],
                                        mean, amplitude)
        held = model.harmonic_distortion(core.feedback, vagc, mean, amplitude)
        with np.errstate(divide="ignore"):
            relative = 20 * np.log10(spectrum[1:] / spectrum[0])
            thd = 10 * np.log10(np.sum(spectrum[1:] ** 2) / spectrum[0] ** 2)
        rows.append((float(amplitude), float(mean), float(spectrum[0]), float(thd), float(relative[0]),
                     float(relative[1]), float(held)))
    return rows


# OUTPUT

def field(value, digits):
    return "nan" if value is None else f"{value:.{digits}f}"


def write_csv(path, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def transfer_main(fitted, out):
    loop = fitted.channel.loop()
    rows = agc_transfer(loop, TRANSFER_CURRENTS, TRANSFER_PULSES)
    table, missing = [], []
    for current, final, settle, dip, vagc, regulated in rows:
        table.append([f"{current * 1e9:.2f}", f"{final * 1e3:.3f}", field(None if settle is None else settle * 1e3, 2),
                      field(dip, 4), f"{vagc:.4f}", int(regulated)])
        state = "regulated" if regulated else f"not regulated, VAGC at its {rail_of(loop, vagc)}"
        print(f"{current * 1e9:8.2f} nA: settled {final * 1e3:7.2f} mV, settle {table[-1][2]} ms, "
              f"undershoot {table[-1][3]} dB, VAGC {vagc:.4f} V, {state}")
        if settle is None or dip is None:
            missing.append(current)
    write_csv(out, TRANSFER_HEADER, table)

    held = [row for row in rows if row[5]]
    print(f"agc_transfer: {len(rows)} points from {rows[0][0] * 1e9:.0f} to {rows[-1][0] * 1e9:.0f} nA, "
          f"{TRANSFER_PULSES} pulses each from power-up, VAGC {loop.integrator.bottom:.4f} to "
          f"{loop.integrator.top:.4f} V")
    if held:
        finals = [row[1] for row in held]
        print(f"agc_transfer: regulated from {held[0][0] * 1e9:.2f} to {held[-1][0] * 1e9:.2f} nA "
              f"({len(held)} points), settled {min(finals) * 1e3:.2f} to {max(finals) * 1e3:.2f} mV "
              f"({20 * np.log10(max(finals) / min(finals)):.2f} dB)")
    else:
        print("agc_transfer: the loop regulates at none of the points")
    settles = [(row[2], row[0]) for row in rows if row[2] is not None]
    if settles:
        longest, where = max(settles)
        print(f"agc_transfer: longest settle {longest * 1e3:.2f} ms at {where * 1e9:.2f} nA")
    if missing:
        listed = ", ".join(f"{current * 1e9:.2f}" for current in missing)
        print(f"agc_transfer: no settle time or undershoot at {listed} nA", file=sys.stderr)
        return 1
    return 0


def linearity_main(fitted, out):
    vagc = fitted.settled_vagc
    light, output, level, line, deviation, zt, (error_pct, zt_low, zt_high) = linearity_record(fitted.core(), vagc)
    table = [[f"{i * 1e9:.1f}", f"{v * 1e3:.4f}", f"{v_in * 1e3:.4f}", f"{fit * 1e3:.4f}", f"{d:.4f}",
              f"{z / 1e3:.3f}"] for i, v, v_in, fit, d, z in zip(light, output, level, line, deviation, zt)]
    for row in table:
        print(f"{row[0]:>6} nA: TIA_OUT {row[1]} mV, IN {row[2]} mV, line {row[3]} mV, deviation {row[4]} %, "
              f"Zt {row[5]} kOhm")
    write_csv(out, LINEARITY_HEADER, table)
    held_pct, held_low, held_high = held_linearity(fitted.channel.feedback, vagc, light)
    print(f"linearity: {error_pct:.3f} % of the span at VAGC {vagc:.4f} V, Zt {zt_low / 1e3:.2f} kOhm at "
          f"{light[0] * 1e9:.0f} nA and {zt_high / 1e3:.2f} kOhm at {light[-1] * 1e9:.0f} nA")
    print(f"linearity: with IN held still {held_pct:.3f} %, Zt {held_low / 1e3:.2f} and {held_high / 1e3:.2f} kOhm")
    return 0


def distortion_main(fitted, out):
    vagc = fitted.settled_vagc
    rows = distortion_record(fitted.core(), vagc)
    table = [[f"{row[0] * 1e9:.1f}", f"{row[1] * 1e9:.1f}", f"{row[2] * 1e3:.4f}", *(f"{value:.3f}" for value in row[3:])]
             for row in rows]
    for row in table:
        print(f"{row[0]:>6} nA on {row[1]:>6} nA: fundamental {row[2]} mV, THD {row[3]} dBc, "
              f"HD2 {row[4]} dBc, HD3 {row[5]} dBc, THD with IN held {row[6]} dBc")
    write_csv(out, DISTORTION_HEADER, table)
    worst = max(rows, key=lambda row: row[3])
    print(f"distortion: {len(rows)} amplitudes from {rows[0][0] * 1e9:.0f} to {rows[-1][0] * 1e9:.0f} nA at VAGC "
          f"{vagc:.4f} V, harmonics 2 to {model.HARMONICS}; worst {worst[3]:.2f} dBc at {worst[0] * 1e9:.0f} nA")
    return 0


RECORDS = {"agc_transfer": transfer_main, "linearity": linearity_main, "distortion": distortion_main}


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m griplight.records",
                                     description="Run one of the model's long records on a model run folder.")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("folder", help="the model bench's run folder, which holds its tables and logs")
    parser.add_argument("--out", required=True, help="CSV to write")
    options = parser.parse_args(arguments)

    # A failed record leaves no table behind, so an old one cannot pass for it.
    out = Path(options.out)
    out.unlink(missing_ok=True)
    try:
        fitted = load(options.folder)
        print(f"{options.record}: model refitted to {options.folder}, settled VAGC for 400 nA "
              f"{fitted.settled_vagc:.4f} V")
        return RECORDS[options.record](fitted, out)
    except (SimulationError, FitError, ValueError) as error:
        print(f"records {options.record}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
