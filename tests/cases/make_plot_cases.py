# Generates the synthetic inputs of the datasheet plots under tests/cases/plots: a channel run
# folder, the model bench's zt_compare.csv and noise_spectrum.csv at three corners, agc_transfer.csv,
# and garbled tables that the plot script must refuse.
from pathlib import Path

import numpy as np

PLOTS = Path(__file__).parent / "plots"
MARK = "# synthetic case written by tests/cases/make_plot_cases.py"

CORNERS = {"tt": (0.0, 1.0, 0.60), "slow_cold": (-0.8, 0.7, 0.66), "fast_hot": (0.9, 1.4, 0.54)}  # dB, speed, VAGC top
ZT_MAX_OHM = 1e6
ZT_RANGE_DB = 28.0
FEEDBACK_CAPACITANCE = 2.5e-12
VAGC_BOTTOM = 0.30
WHITE_NOISE_PA = 0.15
FLICKER_CORNER_HZ = 300.0
NOISE_RISE_HZ = 200e3

PULSE_COUNT = 60
PULSE_WIDTH = 50e-6
END_TIME = 61e-3
TARGET_MV = 150.0
POR_TIME = 2e-3


# ZT AND NOISE

def log_sweep(low_decade, high_decade, per_decade=5):
    return np.logspace(low_decade, high_decade, (high_decade - low_decade) * per_decade + 1)


def zt_rows(offset_db, speed, vagc_top):
    frequency = log_sweep(1, 7)
    rows = []
    for setting in range(1, 6):
        level_db = 20 * np.log10(ZT_MAX_OHM) + offset_db - ZT_RANGE_DB * (setting - 1) / 4
        pole = speed / (2 * np.pi * 10 ** (level_db / 20) * FEEDBACK_CAPACITANCE)
        transistor = level_db - 10 * np.log10(1 + (frequency / pole) ** 2)
        model = transistor + 0.3 * np.sin(np.log10(frequency) + setting)
        vagc = VAGC_BOTTOM + (vagc_top - VAGC_BOTTOM) * (setting - 1) / 4
        rows += [(f, setting, vagc, t, m) for f, t, m in zip(frequency, transistor, model)]
    return rows


def noise_rows(offset_db, speed):
    frequency = log_sweep(1, 6)
    scale = WHITE_NOISE_PA * 10 ** (offset_db / 40)
    transistor = scale * np.sqrt((1 + FLICKER_CORNER_HZ / frequency) * (1 + (frequency / (speed * NOISE_RISE_HZ)) ** 2))
    model = transistor * (1 + 0.05 * np.cos(np.log10(frequency)))
    return list(zip(frequency, transistor, model))


def agc_rows():
    current_na = np.logspace(1, 3, 9)
    settled = TARGET_MV * (1 + 0.08 * np.log10(current_na / 100)) * np.minimum(1, current_na / 14)
    settle = 2.0 + 6.0 * np.log10(current_na / 10)
    undershoot = 0.4 * np.log10(current_na / 10)
    return list(zip(current_na, settled, settle, undershoot))


# CHANNEL RUN FOLDER

def channel_columns():
    """Knots of a 40 nA then 400 nA pulse run: the output settles back to the target after the step
    while VAGC climbs, and VPK follows each pulse's peak."""
    time = [0.0]
    for pulse in range(1, PULSE_COUNT + 1):
        start = (pulse - 0.5) * 1e-3
        time += [start - 1e-6, start + 0.5 * PULSE_WIDTH, start + PULSE_WIDTH, start + 3 * PULSE_WIDTH]
    time = np.array(time + [END_TIME])

    pulse_index = np.clip(np.floor(time / 1e-3 + 0.5), 1, PULSE_COUNT)
    since_step = np.clip(pulse_index - 30, 0, None)
    peak_mv = np.where(pulse_index <= 30, TARGET_MV, TARGET_MV * (1 + 3 * np.exp(-since_step / 4)))
    phase = time - (pulse_index - 0.5) * 1e-3
    shape = np.interp(phase, [-1e-6, 0, 0.5 * PULSE_WIDTH, PULSE_WIDTH, 3 * PULSE_WIDTH], [0, 0, 1, 0.3, 0])
    v_diff = np.where(time > POR_TIME, peak_mv * shape * 1e-3, 0.0)

    vpk = np.where(time > POR_TIME, peak_mv * 1e-3, 0.0)
    vagc = np.where(time < 30e-3, 0.37, 0.37 + 0.22 * (1 - np.exp(-(time - 30e-3) / 4e-3)))
    common = np.full_like(time, 0.6)
    vdd = np.full_like(time, 1.2)
    return [time, common + v_diff / 2, common - v_diff / 2, vdd, np.full_like(time, -5.8e-6),
            common, common, vpk, vagc, (time > POR_TIME) * 1.2]


# WRITING

def write_csv(path, header, rows, digits=6):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [",".join(f"{value:.{digits}g}" for value in row) for row in rows]
    path.write_text("\n".join([MARK, header, *lines]) + "\n")


def write_lines(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([MARK, *lines]) + "\n")


def write_channel(folder):
    names = "time v(outp) v(outn) v(vdd) i(vdd) v(xchan.tia_out) v(xchan.ref) v(xchan.vpk) v(xchan.vagc) v(xchan.por)"
    data = np.column_stack(channel_columns())
    rows = [" ".join(f"{value:.9e}" for value in row) for row in data]
    write_lines(folder / "pulses.txt", [names, *rows])
    write_lines(folder / "run.sp", ["* run at tt, 1.2 V, 27 C", ".param ipk1=40n count1=30 ipk2=400n count2=30"])
    write_lines(folder / "cells.spice", ["* tia_core, extracted by Magic", ".subckt tia_core VDD VSS IN TIA_OUT", ".ends",
                                         "* bias", ".subckt bias VDD VSS POR", ".ends"])


def main(root=PLOTS):
    zt_header = "frequency_hz,setting,vagc_v,transistor_dbohm,model_dbohm"
    noise_header = "frequency_hz,transistor_pa_rthz,model_pa_rthz"
    agc_header = "ipk_na,settled_mv,settle_ms,undershoot_db"

    for corner, (offset_db, speed, vagc_top) in CORNERS.items():
        write_csv(root / corner / "zt_compare.csv", zt_header, zt_rows(offset_db, speed, vagc_top))
        write_csv(root / corner / "noise_spectrum.csv", noise_header, noise_rows(offset_db, speed))
    write_csv(root / "tt" / "agc_transfer.csv", agc_header, agc_rows())
    write_channel(root / "channel")

    # GARBLED TABLES
    zt = zt_rows(*CORNERS["tt"])
    zt_lines = [",".join(f"{value:.6g}" for value in row) for row in zt]
    bad = root / "bad"
    write_lines(bad / "zt_no_model.csv", ["frequency_hz,setting,vagc_v,transistor_dbohm",
                                          *(line.rsplit(",", 1)[0] for line in zt_lines)])
    write_lines(bad / "zt_text_value.csv", [zt_header, *zt_lines[:7], "1e3,2,0.37,n/a,118.1", *zt_lines[8:]])
    write_lines(bad / "zt_nan.csv", [zt_header, *zt_lines[:7], "1e3,2,0.37,nan,118.1", *zt_lines[8:]])
    write_lines(bad / "zt_short_row.csv", [zt_header, *zt_lines[:7], "1e3,2,0.37,118.1", *zt_lines[8:]])
    write_lines(bad / "zt_four_settings.csv", [zt_header, *(line for line, row in zip(zt_lines, zt) if row[1] != 5)])
    write_lines(bad / "zt_header_only.csv", [zt_header])
    write_lines(bad / "empty.csv", [])
    write_csv(bad / "noise_zero.csv", noise_header, [(10.0, 0.0, 0.2), *noise_rows(0.0, 1.0)[1:]])
    write_lines(bad / "noise_no_transistor.csv", ["frequency_hz,model_pa_rthz", "10,0.2", "100,0.18"])
    write_lines(bad / "agc_text_value.csv", [agc_header, "10,21.4,2.0,0.0", "100,150,8.0,0.4x", "1000,162,14.0,0.8"])


if __name__ == "__main__":
    main()
