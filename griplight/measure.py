import re
from pathlib import Path
from typing import NamedTuple, Optional

import numpy as np

PULSE_COUNT = 60
PULSE_PERIOD = 1e-3
PEAK_WINDOW = 60e-6
BASELINE_WINDOW = 20e-6
SEGMENTS = ((1, 30, 0.0), (31, 60, 30e-3))  # first pulse, last pulse, start time
STEP_SEGMENTS = ((1, 5, 0.0), (6, 25, 5e-3))
STEP_DOWN_SEGMENTS = ((1, 30, 0.0), (31, 60, 30e-3), (61, 90, 60e-3))
BROWNOUT_DIPS = (25.2e-3, 50.2e-3)
BROWNOUT_SEGMENTS = ((1, 25, 0.0), (26, 50, BROWNOUT_DIPS[0]), (51, 75, BROWNOUT_DIPS[1]))
DIP_DEPTH = 0.8
RETURN_LEVEL = 0.95
FINAL_PULSES = 5
SETTLE_BAND_DB = 0.5
POWER_PULSES = (51, 60)
REFERENCE_FREQUENCY = 1e3
BANDWIDTH_DROP_DB = 3.0
INVERSION_LIMIT_DEG = 90.0
AGC_POINT_PULSES = 30
SINE_FREQUENCY = 1e3
SETTLE_PERIODS = 6
MEASURED_PERIODS = 4
SAMPLES_PER_PERIOD = 1024
HARMONICS = 5
LIGHT_SPAN = (50e-9, 450e-9)
LIGHT_TOLERANCE = 1e-12

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class Figure(NamedTuple):
    name: str
    value: Optional[float]
    reason: str = ""


# READING

def read_table(path, complex=False):
    """Read an ngspice wrdata table (wr_singlescale, wr_vecnames) into a dict of arrays.

    With complex=True the table is what ngspice writes for complex vectors: the real scale (first
    name) in one column, then every other name twice in the header and as a real and an imaginary
    column in the data.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [tokens for tokens in lines if tokens and not tokens[0].startswith("#")]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = [name.lower() for name in lines[0]]
    if all(NUMBER.fullmatch(name) for name in header):
        raise ValueError(f"{path}: first line is numbers, a header of vector names is expected")
    if complex:
        pairs = header[1:]
        if len(pairs) % 2 or any(pairs[index] != pairs[index + 1] for index in range(0, len(pairs), 2)):
            raise ValueError(f"{path}: header {header} does not give each complex vector twice after the scale")
        names = [header[0], *pairs[0::2]]
    else:
        names = header
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated name in header {names}")
    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: header but no data")

    width = len(header)
    for number, tokens in enumerate(rows, start=1):
        if len(tokens) != width:
            raise ValueError(f"{path}: data row {number} has {len(tokens)} columns, {width} expected")
        for token in tokens:
            if not NUMBER.fullmatch(token):
                raise ValueError(f"{path}: data row {number} has the non-numeric token {token!r}")
    data = np.array(rows, dtype=float)

    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        step = int(np.nonzero(np.diff(scale) <= 0)[0][0]) + 2
        raise ValueError(f"{path}: {names[0]} does not increase at data row {step}")

    table = {names[0]: scale}
    for index, name in enumerate(names[1:]):
        if complex:
            table[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
        else:
            table[name] = data[:, 1 + index]
    return table


def column(table, name):
    if name not in table:
        raise ValueError(f"no vector {name!r} among {sorted(table)}")
    return table[name]


# PULSE TRAIN

def pulse_start(pulse):
    return (pulse - 0.5) * PULSE_PERIOD


def window(time, values, begin, end):
    if begin < time[0] or end > time[-1]:
        raise ValueError(
            f"window {begin * 1e3:.4f} to {end * 1e3:.4f} ms lies outside the data "
            f"({time[0] * 1e3:.4f} to {time[-1] * 1e3:.4f} ms)")
    inside = (time > begin) & (time < end)
    edges = np.interp([begin, end], time, values)
    return (np.concatenate([[begin], time[inside], [end]]),
            np.concatenate([[edges[0]], values[inside], [edges[1]]]))


def window_mean(time, values, begin, end):
    """Time average by the trapezoid rule, so uneven steps carry their own weight."""
    span_time, span_values = window(time, values, begin, end)
    area = np.sum(0.5 * (span_values[1:] + span_values[:-1]) * np.diff(span_time))
    return area / (end - begin)


def pulse_amplitude(time, v_diff, pulse):
    """Peak over the pulse and its tail, less the mean just before the pulse."""
    start = pulse_start(pulse)
    baseline = window_mean(time, v_diff, start - BASELINE_WINDOW, start)
    _, peak_values = window(time, v_diff, start, start + PEAK_WINDOW)
    return peak_values.max() - baseline


def pulse_amplitudes(time, v_diff, count=PULSE_COUNT):
    return np.array([pulse_amplitude(time, v_diff, pulse) for pulse in range(1, count + 1)])


def final_amplitude(amplitudes):
    return float(np.mean(amplitudes[-FINAL_PULSES:]))


def settle_pulse(amplitudes, band_db=SETTLE_BAND_DB):
    """Index of the first pulse from which every pulse stays within the band around the final amplitude, or None."""
    final = final_amplitude(amplitudes)
    if final <= 0:
        return None
    with np.errstate(divide="ignore", invalid="ignore"):
        deviation = 20 * np.log10(np.asarray(amplitudes) / final)
    inside = np.abs(deviation) <= band_db
    outside = np.nonzero(~inside)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == len(amplitudes) - 1:
        return None
    return int(outside[-1]) + 1


def undershoot(amplitudes):
    """Final amplitude over the lowest pulse in dB, 0 when no pulse lies below the final amplitude, or None."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.size < FINAL_PULSES:
        raise ValueError(f"{amplitudes.size} pulses, at least {FINAL_PULSES} are needed for an undershoot")
    if not np.all(np.isfinite(amplitudes)):
        raise ValueError("pulse amplitudes are not all finite")
    final = final_amplitude(amplitudes)
    lowest = float(amplitudes.min())
    if final <= 0 or lowest <= 0:
        return None
    return max(0.0, float(20 * np.log10(final / lowest)))


def settle_time(amplitudes, first_pulse, segment_start, band_db=SETTLE_BAND_DB):
    index = settle_pulse(amplitudes, band_db)
    if index is None:
        return None
    return pulse_start(first_pulse + index) - segment_start


def supply_power(time, vdd, i_vdd, first=POWER_PULSES[0], last=POWER_PULSES[1]):
    """Mean of -v(vdd)*i(vdd) from the start of pulse first to the start of pulse last + 1."""
    begin = pulse_start(first)
    end = min(pulse_start(last + 1), time[-1])
    if end < pulse_start(last) + PEAK_WINDOW:
        raise ValueError(f"data end at {time[-1] * 1e3:.4f} ms, before pulse {last} is over")
    return window_mean(time, -vdd * i_vdd, begin, end)


def reset_release(time, por, vdd):
    """Time at which the power-on reset last falls through half the supply, or the start of the data."""
    above = por - 0.5 * vdd
    high = np.nonzero(above > 0)[0]
    if high.size == 0:
        return float(time[0])
    index = high[-1]
    if index == len(time) - 1:
        raise ValueError(f"the power-on reset is still asserted at {time[-1] * 1e3:.4f} ms")
    fraction = above[index] / (above[index] - above[index + 1])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def crossing(time, values, index):
    """Time at which values pass zero between samples index - 1 and index."""
    fraction = values[index - 1] / (values[index - 1] - values[index])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def reset_hold(time, vdd, por, dip_start, span=1e-3):
    """(hold, reason): the time from the supply's return after the dip at dip_start to the fall of
    POR, or None with the reason when POR is low at the return or never falls. The supply has
    returned when it is back at RETURN_LEVEL of its mean over span before the dip."""
    level = window_mean(time, vdd, dip_start - span, dip_start)
    index = np.arange(len(time))
    low = np.nonzero((time >= dip_start) & (vdd < DIP_DEPTH * level))[0]
    if low.size == 0:
        raise ValueError(f"the supply does not dip under {DIP_DEPTH:g} of {level:.4g} V after {dip_start * 1e3:.4f} ms")
    back = np.nonzero((index > low[0]) & (vdd >= RETURN_LEVEL * level))[0]
    if back.size == 0:
        raise ValueError(f"the supply does not return after the dip at {dip_start * 1e3:.4f} ms")
    returned = crossing(time, vdd - RETURN_LEVEL * level, back[0])

    margin = por - 0.5 * vdd
    if np.interp(returned, time, margin) <= 0:
        return None, f"POR is low when the supply returns at {returned * 1e3:.4f} ms"
    falls = np.nonzero((index >= back[0]) & (margin <= 0))[0]
    if falls.size == 0:
        return None, f"POR never falls after the supply returns at {returned * 1e3:.4f} ms"
    return crossing(time, margin, falls[0]) - returned, ""


# FREQUENCY RESPONSE

def decibels(response):
    return 20 * np.log10(np.abs(response))


def level_at(frequency, response, target=REFERENCE_FREQUENCY):
    """Level in dB and phase in degrees at target, both linear in log frequency."""
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"{target:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    log_frequency = np.log10(frequency)
    phase = np.degrees(np.unwrap(np.angle(response)))
    return (float(np.interp(np.log10(target), log_frequency, decibels(response))),
            float(np.interp(np.log10(target), log_frequency, phase)))


def gain_range(frequency, zt_bottom, zt_top):
    """Return |Zt| at the bottom in dBOhm and its ratio to the top in dB, both at 1 kHz."""
    bottom_db, bottom_phase = level_at(frequency, zt_bottom)
    top_db, top_phase = level_at(frequency, zt_top)
    shift = (top_phase - bottom_phase + 180) % 360 - 180
    if abs(shift) > INVERSION_LIMIT_DEG:
        raise ValueError(f"transimpedance at the top setting is inverted ({shift:.1f} deg from the bottom at 1 kHz)")
    return bottom_db, bottom_db - top_db


def bandwidth(frequency, response, reference=REFERENCE_FREQUENCY, drop_db=BANDWIDTH_DROP_DB):
    """Lowest frequency above the reference where the level is drop_db below it, or None."""
    level, _ = level_at(frequency, response, reference)
    target = level - drop_db
    above = frequency > reference
    log_frequency = np.concatenate([[np.log10(reference)], np.log10(frequency[above])])
    levels = np.concatenate([[level], decibels(response[above])])

    fallen = np.nonzero(levels <= target)[0]
    if fallen.size == 0:
        return None
    i = fallen[0]
    fraction = (target - levels[i - 1]) / (levels[i] - levels[i - 1])
    return float(10 ** (log_frequency[i - 1] + fraction * (log_frequency[i] - log_frequency[i - 1])))


def phase_margin(frequency, loop_gain):
    """Return 180 deg plus the phase of the return ratio T (positive real at DC for
    negative feedback) where |T| first falls through 1, unwrapped from the low end.

    A single pole A0 / (1 + s/p1) with A0 > 1 gives about 90 deg. Without a
    crossing the result is None.
    """
    start_phase = np.degrees(np.angle(loop_gain[0]))
    if abs(start_phase) > 90:
        raise ValueError(f"loop gain has phase {start_phase:.1f} deg at {frequency[0]:g} Hz, "
                         "a positive return ratio is expected at low frequency")
    levels = decibels(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    log_frequency = np.log10(frequency)

    falling = np.nonzero((levels[:-1] >= 0) & (levels[1:] < 0))[0]
    if falling.size == 0:
        return None
    i = falling[0] + 1
    fraction = (0 - levels[i - 1]) / (levels[i] - levels[i - 1])
    return float(180 + phase[i - 1] + fraction * (phase[i] - phase[i - 1]))


# DISTORTION

def whole_periods(time, values, frequency=SINE_FREQUENCY, settle=SETTLE_PERIODS, measured=MEASURED_PERIODS):
    """The last measured whole periods, counted from time zero, resampled onto a uniform grid."""
    period = 1 / frequency
    periods = int(np.floor(time[-1] / period + 1e-6))
    if time[0] > 0 or periods < settle + measured:
        raise ValueError(
            f"data from {time[0] * 1e3:.4f} to {time[-1] * 1e3:.4f} ms hold {periods} whole periods, "
            f"{settle} to settle and {measured} to measure are needed")
    begin = (periods - measured) * period
    grid = begin + np.arange(measured * SAMPLES_PER_PERIOD) * period / SAMPLES_PER_PERIOD
    return np.interp(grid, time, values)


def harmonic_amplitudes(samples, measured=MEASURED_PERIODS, count=HARMONICS):
    """Peak amplitudes of harmonics 1 to count of a record of exactly measured periods."""
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / len(samples)
    bins = measured * np.arange(1, count + 1)
    if bins[-1] >= len(spectrum) - 1:
        raise ValueError(f"{len(samples)} samples cannot resolve harmonic {count} of {measured} periods")
    return spectrum[bins]


def relative_db(part, whole):
    if whole <= 0:
        raise ValueError("the fundamental has no amplitude")
    if part <= 0:
        return None
    return float(20 * np.log10(part / whole))


def baseline_drift(samples, measured=MEASURED_PERIODS):
    """Change of the mean from the first to the last measured period."""
    means = np.asarray(samples).reshape(measured, -1).mean(axis=1)
    return float(means[-1] - means[0])


# LINEARITY

def linearity(light, output):
    """Worst deviation from the least-squares line, in percent of the output span, and the slope at
    each end of the sweep."""
    light = np.asarray(light, dtype=float)
    output = np.asarray(output, dtype=float)
    if light.size < 3:
        raise ValueError(f"{light.size} sweep points, at least 3 are needed")
    span = output[-1] - output[0]
    if span == 0:
        raise ValueError("the output does not move over the sweep")

    slope, intercept = np.polyfit(light, output, 1)
    deviation = output - (slope * light + intercept)
    error_pct = float(100 * np.max(np.abs(deviation)) / abs(span))
    ends = np.gradient(output, light, edge_order=2)[[0, -1]]
    return error_pct, float(ends[0]), float(ends[-1])


def check_light_span(light, span=LIGHT_SPAN, tolerance=LIGHT_TOLERANCE):
    if abs(light[0] - span[0]) > tolerance or abs(light[-1] - span[1]) > tolerance:
        raise ValueError(
            f"sweep runs from {light[0] * 1e9:.4g} to {light[-1] * 1e9:.4g} nA, "
            f"not {span[0] * 1e9:.4g} to {span[1] * 1e9:.4g} nA")


# BENCH FIGURES

def segment_figures(table, segments):
    """Final amplitude and settle time of each (first pulse, last pulse, start time) segment, and the
    undershoot of the last segment."""
    time = column(table, "time")
    v_diff = column(table, "v(outp)") - column(table, "v(outn)")
    amplitudes = pulse_amplitudes(time, v_diff, segments[-1][1])

    finals = []
    settles = []
    for first, last, segment_start in segments:
        segment = amplitudes[first - 1:last]
        finals.append(final_amplitude(segment))
        settle = settle_time(segment, first, segment_start)
        settles.append(Figure(
            "settle_ms", None if settle is None else settle * 1e3,
            f"pulses {first} to {last} never stay within {SETTLE_BAND_DB} dB of their final amplitude"))

    first, last, _ = segments[-1]
    dip = Figure("undershoot_db", undershoot(amplitudes[first - 1:last]),
                 f"pulses {first} to {last} have a final or lowest amplitude at or below zero")
    return finals, settles, dip


def channel_figures(table):
    (low, high), settles, dip = segment_figures(table, SEGMENTS)

    if low > 0 and high > 0:
        ratio = Figure("amp_ratio_db", 20 * np.log10(high / low))
    else:
        ratio = Figure("amp_ratio_db", None, f"final amplitudes {low * 1e3:.4g} and {high * 1e3:.4g} mV are not both positive")
    power = supply_power(column(table, "time"), column(table, "v(vdd)"), column(table, "i(vdd)"))
    return [Figure("out_pk_mv", high * 1e3), ratio, *settles, dip, Figure("power_uw", power * 1e6)]


def agc_mid_figures(table):
    finals, settles, dip = segment_figures(table, SEGMENTS)
    return [*settles, dip, *(Figure("segment_mv", final * 1e3) for final in finals)]


def step_figures(table):
    finals, settles, dip = segment_figures(table, STEP_SEGMENTS)
    return [settles[1], dip, *(Figure("segment_mv", final * 1e3) for final in finals)]


def step_down_figures(table):
    """Settling of the rise and of the fall, and the last segment's level against the first, which
    catches a fall that still creeps at the end of its segment."""
    finals, settles, _ = segment_figures(table, STEP_DOWN_SEGMENTS)
    first, _, last = finals
    if first > 0 and last > 0:
        level = Figure("level_db", 20 * np.log10(last / first))
    else:
        level = Figure("level_db", None, f"final amplitudes {first * 1e3:.4g} and {last * 1e3:.4g} mV are not both positive")
    return [settles[1], settles[2], level, *(Figure("segment_mv", final * 1e3) for final in finals)]


def brownout_figures(table):
    """The reset's hold after each supply dip, and the settling of the pulses after it."""
    time = column(table, "time")
    vdd = column(table, "v(vdd)")
    por = column(table, "v(xchan.por)")
    holds = []
    for dip in BROWNOUT_DIPS:
        hold, reason = reset_hold(time, vdd, por, dip)
        holds.append(Figure("por_hold_ms", None if hold is None else hold * 1e3, reason))
    finals, settles, _ = segment_figures(table, BROWNOUT_SEGMENTS)
    return [*holds, settles[1], settles[2], *(Figure("segment_mv", final * 1e3) for final in finals)]


def tia_ac_figures(table):
    frequency = column(table, "frequency")
    zt_bottom = column(table, "zt_bottom")
    zt_top = column(table, "zt_top")
    zt_max_dbohm, range_db = gain_range(frequency, zt_bottom, zt_top)

    figures = [Figure("zt_max_dbohm", zt_max_dbohm), Figure("range_db", range_db)]
    for end, response in (("bottom", zt_bottom), ("top", zt_top)):
        corner = bandwidth(frequency, response)
        figures.append(Figure(
            "bw_khz", None if corner is None else corner / 1e3,
            f"zt_{end} does not fall {BANDWIDTH_DROP_DB:g} dB below its 1 kHz level within the sweep"))
    return figures


def tia_loop_figures(table):
    frequency = column(table, "frequency")
    figures = []
    for setting in range(1, 6):
        margin = phase_margin(frequency, column(table, f"t{setting}"))
        figures.append(Figure("pm_deg", margin, f"|t{setting}| never falls through 1 within the sweep"))
    return figures


def agc_point_figures(table, last=AGC_POINT_PULSES):
    """Settling from power-up. Pulses that start under the power-on reset are left out of the settled
    band and the undershoot, because the reset holds the output near zero. settle_ms still counts from
    power-up."""
    time = column(table, "time")
    release = reset_release(time, column(table, "v(xchan.por)"), column(table, "v(vdd)"))
    first = int(np.ceil(release / PULSE_PERIOD + 0.5))
    if last - first + 1 < 2 * FINAL_PULSES:
        raise ValueError(f"the power-on reset ends at {release * 1e3:.4f} ms, leaving pulses {first} to {last}")

    (final,), settles, dip = segment_figures(table, ((first, last, 0.0),))
    begin = pulse_start(last)
    vagc = window_mean(time, column(table, "v(xchan.vagc)"), begin, begin + PULSE_PERIOD)
    return [Figure("out_pk_mv", final * 1e3), *settles, dip, Figure("vagc_v", vagc),
            Figure("reset_release_ms", release * 1e3)]


def distortion_figures(table):
    samples = whole_periods(column(table, "time"), column(table, "v(out)"))
    amplitudes = harmonic_amplitudes(samples)
    fundamental = amplitudes[0]

    harmonic_power = float(np.sum(amplitudes[1:] ** 2))
    thd = relative_db(np.sqrt(harmonic_power), fundamental)
    figures = [Figure("fundamental_mv", fundamental * 1e3),
               Figure("thd_dbc", thd, f"harmonics 2 to {HARMONICS} are exactly zero")]
    for order in (2, 3):
        figures.append(Figure(f"hd{order}_dbc", relative_db(amplitudes[order - 1], fundamental),
                              f"harmonic {order} is exactly zero"))
    figures.append(Figure("baseline_drift_pct", 100 * abs(baseline_drift(samples)) / fundamental))
    return figures


def linearity_figures(table):
    light = column(table, "i-sweep")
    check_light_span(light)
    error_pct, zt_low, zt_high = linearity(light, column(table, "v(out)"))
    return [Figure("linearity_pct", error_pct), Figure("zt_low_kohm", zt_low / 1e3),
            Figure("zt_high_kohm", zt_high / 1e3)]
