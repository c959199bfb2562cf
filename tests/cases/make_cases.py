from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
MARK = "# synthetic case written by tests/cases/make_cases.py"

# CHANNEL DESIGN
RINGING_DB = [6.0, 4.0, 2.5, 1.6, 1.1, 0.8, 0.7, -0.6, 0.45, -0.3, 0.2, -0.1, 0.05]
STEP_DB = 8.0
DIP_DB = [3.0, 0.3, -4.0, -2.0, 0.4, -1.5, -0.5, 0.2]  # deepest dip first
STEP_PULSES = 3.0
IDLE_CURRENT = 7e-6
PULSE_CURRENT = 4e-6  # triangle over each 50 us pulse
SPIKE_CURRENT = 200e-6
SPIKE_TIMES = (50.3e-3, 60.7e-3)
VDD = 1.2
END_TIME = 61e-3
STEP_FIRST = 5
STEP_SECOND = 20
STEP_END_TIME = 26e-3
CREEP_DB = 12.0
CREEP_PULSES = 4.0
STEP_DOWN_END_TIME = 91e-3
DIPS = (25.2e-3, 50.2e-3)
DIP_LEVELS = (0.6, 0.0)
DIP_EDGE = 10e-6
DIP_LENGTH = 100e-6
BROWNOUT_END_TIME = 76e-3

# AC DESIGN
ZT_BOTTOM_OHM = 1e6
RANGE_DB = 22.0
LOOP_DC_GAIN = 2000.0
LOOP_FIRST_POLE = 50.0
LOOP_SECOND_POLES = (40e3, 70e3, 120e3, 250e3, 600e3)


def ringing(final, count=30):
    deviation = np.zeros(count)
    deviation[:len(RINGING_DB)] = RINGING_DB
    return final * 10 ** (deviation / 20)


def exponential(final, count=30):
    pulses = np.arange(count)
    deviation = np.where(pulses < 20, STEP_DB * np.exp(-pulses / STEP_PULSES), 0.0)
    return final * 10 ** (deviation / 20)


def dip(final, count=30, deepest_first=True):
    deviation = np.zeros(count)
    deviation[:len(DIP_DB)] = DIP_DB if deepest_first else [DIP_DB[0], *DIP_DB[:0:-1]]
    return final * 10 ** (deviation / 20)


def creep(final, count=30):
    pulses = np.arange(count)
    deviation = np.where(pulses < 25, -CREEP_DB * np.exp(-pulses / CREEP_PULSES), 0.0)
    return final * 10 ** (deviation / 20)


def alternating(final, count=30):
    return final * 10 ** (np.resize([1.0, -1.0], count) / 20)


def pulse_train(amplitudes, end_time=END_TIME):
    """Knots of v_diff and of the supply current for the 60-pulse run."""
    voltage_knots = [(0.0, 20e-3)]
    current_knots = [(0.0, IDLE_CURRENT)]
    for pulse, amplitude in enumerate(amplitudes, start=1):
        start = (pulse - 0.5) * 1e-3
        offset = 20e-3 + 0.3e-3 * pulse
        ramp = 0.1 * amplitude

        # dip ahead of the baseline window
        voltage_knots += [(start - 45e-6, offset), (start - 35e-6, offset - 0.5 * amplitude), (start - 25e-6, offset)]

        # baseline ramp, sampled unevenly
        for before in (20e-6, 19.5e-6, 19e-6, 18.5e-6, 18e-6, 0.0):
            voltage_knots.append((start - before, offset - ramp + ramp * before / 10e-6))

        # pulse peaking in its tail, then a larger bump after the window
        for after, fraction in ((10e-6, 0.2), (30e-6, 0.6), (54e-6, 1.0), (58e-6, 0.7),
                                (70e-6, 0.5), (100e-6, 1.5), (150e-6, 0.2), (300e-6, 0.0)):
            voltage_knots.append((start + after, offset + fraction * amplitude))

        current_knots += [(start, IDLE_CURRENT), (start + 25e-6, IDLE_CURRENT + PULSE_CURRENT),
                          (start + 50e-6, IDLE_CURRENT)]

    for spike in SPIKE_TIMES:
        current_knots += [(spike - 10e-6, IDLE_CURRENT), (spike, IDLE_CURRENT + SPIKE_CURRENT),
                          (spike + 10e-6, IDLE_CURRENT)]

    last_knot = max(END_TIME, end_time)
    voltage_knots.append((last_knot, voltage_knots[-1][1]))
    current_knots.append((last_knot, IDLE_CURRENT))
    voltage_knots.sort()
    current_knots.sort()

    time = np.unique([knot[0] for knot in voltage_knots + current_knots])
    time = time[time <= end_time]
    v_diff = np.interp(time, *zip(*voltage_knots))
    current = np.interp(time, *zip(*current_knots))
    return time, v_diff, current


def write_channel(path, *segments, end_time=END_TIME):
    time, v_diff, current = pulse_train(np.concatenate(segments), end_time)
    common = 0.6 + 0.05 * np.sin(2 * np.pi * time / 7e-3)
    columns = [time, common + v_diff / 2, common - v_diff / 2, np.full_like(time, VDD), -current]
    write_table(path, "time v(outp) v(outn) v(vdd) i(vdd)", np.column_stack(columns))


def write_brownout(path, holds):
    """Three segments of 25 pulses with a supply dip before the second and third. POR rises in each
    dip and falls holds[k] after the supply is back at 0.95 VDD; a hold of None leaves it low."""
    amplitudes = np.concatenate([ringing(150e-3, 25), exponential(160e-3, 25), exponential(155e-3, 25)])
    time, v_diff, current = pulse_train(amplitudes, BROWNOUT_END_TIME)
    supply = [(0.0, VDD)]
    high = [(0.0, 0.0)]
    for start, level, hold in zip(DIPS, DIP_LEVELS, holds):
        rise = start + DIP_EDGE + DIP_LENGTH
        supply += [(start, VDD), (start + DIP_EDGE, level), (rise, level), (rise + DIP_EDGE, VDD)]
        if hold is not None:
            returned = rise + DIP_EDGE * (0.95 * VDD - level) / (VDD - level)
            high += [(start + 2e-6, 0.0), (start + 8e-6, 1.0), (returned + hold - 0.5e-6, 1.0),
                     (returned + hold + 0.5e-6, 0.0)]
    supply.append((BROWNOUT_END_TIME, VDD))
    high.append((BROWNOUT_END_TIME, 0.0))

    grid = np.unique(np.round(np.concatenate([time, [knot[0] for knot in supply + high]]), 12))
    grid = grid[grid <= BROWNOUT_END_TIME]
    vdd = np.interp(grid, *zip(*supply))
    por = np.interp(grid, *zip(*high)) * vdd
    v_diff = np.interp(grid, time, v_diff)
    current = np.interp(grid, time, current)
    common = 0.6 + 0.05 * np.sin(2 * np.pi * grid / 7e-3)
    columns = [grid, common + v_diff / 2, common - v_diff / 2, vdd, -current, por]
    write_table(path, "time v(outp) v(outn) v(vdd) i(vdd) v(xchan.por)", np.column_stack(columns))


# FREQUENCY RESPONSES

def sweep(low_decade, high_decade, per_decade=40):
    """Log sweep whose points miss 1 kHz, so the measurement has to interpolate."""
    exponents = np.arange(low_decade * per_decade, high_decade * per_decade) + 0.37
    return 10 ** (exponents / per_decade)


def single_pole(frequency, resistance, pole):
    return resistance / (1 + 1j * frequency / pole)


def two_pole_loop(frequency, second_pole, dc_gain=LOOP_DC_GAIN):
    return dc_gain / ((1 + 1j * frequency / LOOP_FIRST_POLE) * (1 + 1j * frequency / second_pole))


def write_tia_ac(path, bottom_pole, top_pole, top_sign=1.0):
    frequency = sweep(1, 7)
    zt_top_ohm = ZT_BOTTOM_OHM * 10 ** (-RANGE_DB / 20)
    write_complex(path, "frequency zt_bottom zt_top", [
        frequency,
        single_pole(frequency, ZT_BOTTOM_OHM, bottom_pole),
        top_sign * single_pole(frequency, zt_top_ohm, top_pole)])


def write_tia_loop(path, loops):
    frequency = sweep(0, 8)
    write_complex(path, "frequency t1 t2 t3 t4 t5", [frequency, *loops(frequency)])


# WRITING

def write_table(path, header, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in data)
    path.write_text(f"{MARK}\n{header}\n{rows}\n")


def write_complex(path, header, vectors):
    """ngspice's form for complex vectors: the real scale once, then each vector as two columns."""
    scale, *names = header.split()
    pairs = [part for vector in vectors[1:] for part in (np.real(vector), np.imag(vector))]
    doubled = " ".join(name for name in names for _ in (0, 1))
    write_table(path, f"{scale} {doubled}", np.column_stack([np.real(vectors[0]), *pairs]))


def write_bad(name, lines, newline=True):
    path = HERE / "bad" / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([MARK, *lines]) + ("\n" if newline else ""))


def main():
    write_channel(HERE / "nominal" / "pulses.txt", ringing(140e-3), exponential(160e-3))
    write_channel(HERE / "reversed" / "pulses.txt", exponential(160e-3), ringing(140e-3))
    write_channel(HERE / "unsettled" / "pulses.txt", ringing(140e-3), alternating(150e-3))
    write_channel(HERE / "dip_early" / "pulses.txt", ringing(140e-3), dip(160e-3))
    write_channel(HERE / "dip_late" / "pulses.txt", ringing(140e-3), dip(160e-3, deepest_first=False))
    write_channel(HERE / "short_run" / "pulses.txt", ringing(140e-3), exponential(160e-3), end_time=45e-3)
    write_channel(HERE / "step" / "pulses.txt", np.full(STEP_FIRST, 140e-3), exponential(160e-3, STEP_SECOND),
                  end_time=STEP_END_TIME)
    write_channel(HERE / "release_high" / "pulses.txt", ringing(140e-3), exponential(160e-3), creep(150e-3),
                  end_time=STEP_DOWN_END_TIME)
    write_brownout(HERE / "brownout" / "pulses.txt", (2.0e-3, 1.5e-3))
    write_brownout(HERE / "brownout_reversed" / "pulses.txt", (1.5e-3, 2.0e-3))
    write_brownout(HERE / "brownout_low" / "pulses.txt", (2.0e-3, None))
    write_channel(HERE / "release_low" / "pulses.txt", ringing(150e-3), exponential(160e-3), creep(140e-3),
                  end_time=STEP_DOWN_END_TIME)

    write_tia_ac(HERE / "nominal" / "tia_ac.txt", 60e3, 150e3)
    write_tia_ac(HERE / "reversed" / "tia_ac.txt", 150e3, 60e3)
    write_tia_ac(HERE / "inverted" / "tia_ac.txt", 60e3, 150e3, top_sign=-1.0)
    write_tia_ac(HERE / "flat" / "tia_ac.txt", 60e3, 80e6)

    write_tia_loop(HERE / "nominal" / "tia_loop.txt",
                   lambda frequency: [two_pole_loop(frequency, pole) for pole in LOOP_SECOND_POLES])
    write_tia_loop(HERE / "reversed" / "tia_loop.txt",
                   lambda frequency: [two_pole_loop(frequency, pole) for pole in LOOP_SECOND_POLES[::-1]])
    write_tia_loop(HERE / "uncrossed" / "tia_loop.txt",
                   lambda frequency: [two_pole_loop(frequency, pole, 0.5 if index == 2 else LOOP_DC_GAIN)
                                      for index, pole in enumerate(LOOP_SECOND_POLES)])

    header = "time v(outp) v(outn) v(vdd) i(vdd)"
    rows = [f"{index * 1e-6:.6e} 0.61 0.59 1.2 -7e-06" for index in range(6)]
    write_bad("text_token.txt", [header, *rows[:3], "3.000000e-06 0.61 n/a 1.2 -7e-06", *rows[4:]])
    write_bad("nan.txt", [header, *rows[:3], "3.000000e-06 0.61 nan 1.2 -7e-06", *rows[4:]])
    write_bad("short_row.txt", [header, *rows[:3], "3.000000e-06 0.61 0.59 1.2", *rows[4:]])
    write_bad("truncated.txt", [header, *rows[:5], "5.000000e-06 0.61 0.5"], newline=False)
    write_bad("header_only.txt", [header])
    write_bad("decreasing.txt", [header, *rows[:3], "1.500000e-06 0.61 0.59 1.2 -7e-06", *rows[4:]])


if __name__ == "__main__":
    main()
