from dataclasses import dataclass, field

import numpy as np
from scipy import constants, optimize

from griplight.measure import settle_pulse, undershoot

BOLTZMANN = constants.k
CHARGE = constants.e
ZERO_CELSIUS = constants.zero_Celsius
PHOTODIODE_CAPACITANCE = 10e-12
AMBIENT_CURRENT = 50e-9
PULSE_WIDTH = 50e-6
PULSE_PERIOD = 1e-3
PULSE_STEP = 0.5e-6  # integration step inside a pulse
GAP_STEP = 10e-6  # integration step between pulses
HARMONICS = 10
SIGNAL_POINTS = 64


class FitError(ValueError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE


# FEEDBACK RESISTOR

@dataclass
class Resistor:
    """I = g1 v + g2 v^2 + g3 v^3 for v = V(FB) - V(IN)."""
    g1: float
    g2: float = 0.0
    g3: float = 0.0

    def current(self, voltage):
        return self.g1 * voltage + self.g2 * voltage ** 2 + self.g3 * voltage ** 3

    def conductance(self, voltage):
        return self.g1 + 2 * self.g2 * voltage + 3 * self.g3 * voltage ** 2


def fit_resistor(voltage, current):
    """Cubic by least squares, beside a constant that the resistor leaves out. The sweep forces FB,
    so it also reads the gate current of the trim switches that are on, which enters FB beside Rf
    and which the amplifier's output supplies in the closed loop."""
    basis = np.column_stack([np.ones_like(voltage), voltage, voltage ** 2, voltage ** 3])
    (_, g1, g2, g3), *_ = np.linalg.lstsq(basis, current, rcond=None)
    if not g1 > 0:
        raise FitError(f"feedback resistor fit gives a conductance of {g1:g} S")
    return Resistor(g1, g2, g3)


# MT, LONG-CHANNEL CHARGE MODEL
# Enz and Vittoz, Charge-Based MOS Transistor Modeling, the long-channel static model. The drain
# current is the difference of a forward and a reverse current, each Ispec F((Vp - Vx)/Ut) with
# F(x) = ln^2(1 + e^(x/2)) and the pinch-off voltage Vp = (Vg - VT0)/n. Gate, source and drain are
# referred to the bulk (VSS).

def forward(x):
    return np.logaddexp(0.0, x / 2) ** 2


def forward_slope(x):
    return np.logaddexp(0.0, x / 2) / (1 + np.exp(-x / 2))


@dataclass
class Triode:
    specific_current: float  # A
    threshold: float  # V, VT0
    slope: float  # n
    temp_c: float

    def pinch_off(self, gate):
        return (gate - self.threshold) / self.slope

    def current(self, gate, source, drain):
        """Current from drain to source."""
        ut = thermal_voltage(self.temp_c)
        pinch = self.pinch_off(gate)
        return self.specific_current * (forward((pinch - source) / ut) - forward((pinch - drain) / ut))

    def conductances(self, gate, source, drain):
        """(g_source, g_drain): -dI/dVs and dI/dVd, both positive."""
        ut = thermal_voltage(self.temp_c)
        pinch = self.pinch_off(gate)
        g_source = self.specific_current / ut * forward_slope((pinch - source) / ut)
        g_drain = self.specific_current / ut * forward_slope((pinch - drain) / ut)
        return g_source, g_drain


def fit_triode(levels, source, drains, currents, temp_c, tolerance=0.1):
    """Fit the charge model to MT's current at several gate levels, each curve weighted by its own peak.

    levels: gate voltages; drains: drain voltages of the sweep; currents: one row a level.
    """
    weights = [1 / np.max(np.abs(row)) for row in currents]
    if not all(np.isfinite(weights)):
        raise FitError("an MT sweep carries no current")

    def residual(parameters):
        triode = Triode(10 ** parameters[0], parameters[1], parameters[2], temp_c)
        return np.concatenate([
            (triode.current(level, source, drains) - row) * weight
            for level, row, weight in zip(levels, currents, weights)])

    result = optimize.least_squares(residual, [-7.0, 0.3, 1.3],
                                    bounds=([-12, -0.5, 1.0], [-3, 1.0, 3.0]))
    worst = float(np.max(np.abs(result.fun)))
    if not result.success or worst > tolerance:
        raise FitError(f"MT fit leaves {100 * worst:.1f} % of a curve's peak (limit {100 * tolerance:.0f} %)")
    return Triode(10 ** result.x[0], result.x[1], result.x[2], temp_c), worst


@dataclass
class Feedback:
    resistor: Resistor
    triode: Triode
    input_level: float  # V, DC level of IN

    def current(self, vagc, voltage, input_level=None):
        source = self.input_level if input_level is None else input_level
        return self.resistor.current(voltage) + self.triode.current(vagc, source, source + voltage)

    def voltage(self, vagc, current, input_level=None):
        """V(FB) - V(IN) that carries current, the inverse of the static I-V."""
        low, high = -0.2, 1.0
        if not self.current(vagc, low, input_level) < current < self.current(vagc, high, input_level):
            raise FitError(f"{current * 1e9:.1f} nA lies outside the feedback's range at VAGC {vagc:.3f} V")
        return optimize.brentq(lambda v: self.current(vagc, v, input_level) - current, low, high, xtol=1e-9)

    def conductances(self, vagc, current=AMBIENT_CURRENT):
        """(G_in, G_fb) of the network at its operating point, Rf included in both."""
        voltage = self.voltage(vagc, current)
        g_source, g_drain = self.triode.conductances(vagc, self.input_level, self.input_level + voltage)
        g_resistor = self.resistor.conductance(voltage)
        return g_resistor + g_source, g_resistor + g_drain


# CORE AMPLIFIER
# gm(s) = gm0 (1 - s/wz)/(1 + s/wp) feeds the output admittance, so the open-loop gain is
# a(s) = -gm(s)/Yo(s) (Razavi, Design of Analog CMOS Integrated Circuits, chapter 6, the cascode
# stage with its dominant pole at the output and a non-dominant pole at the cascode node). Yo is
# Go (1 + s/wz1)/(1 + s/wp1) (1 + s/wz2)/(1 + s/wp2) + s Co. The low doublet is the post amplifier's
# baseline filter hanging on TIA_OUT, and the high one the conductance that TIA_OUT gains above
# 10 kHz through the cascodes.

@dataclass
class Amplifier:
    gm: float  # S
    pole: float  # Hz, non-dominant
    zero: float  # Hz, right half plane
    output_conductance: float  # S, at DC
    low_zero: float  # Hz
    low_pole: float  # Hz
    high_zero: float  # Hz
    high_pole: float  # Hz
    output_capacitance: float  # F

    def transconductance(self, s):
        return self.gm * (1 - s / (2 * np.pi * self.zero)) / (1 + s / (2 * np.pi * self.pole))

    def output_admittance(self, s):
        low = (1 + s / (2 * np.pi * self.low_zero)) / (1 + s / (2 * np.pi * self.low_pole))
        high = (1 + s / (2 * np.pi * self.high_zero)) / (1 + s / (2 * np.pi * self.high_pole))
        return self.output_conductance * low * high + s * self.output_capacitance

    def gain(self, s):
        return -self.transconductance(s) / self.output_admittance(s)


def log_ratio(model, measured):
    ratio = model / measured
    return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])


def fit_amplifier(frequency, gain, output_impedance, tolerance_db=1.0, top=3e6):
    """Yo from the output impedance, then gm(s) from a(s) Yo, both up to top."""
    inside = frequency <= top
    s = 2j * np.pi * frequency[inside]
    admittance = 1 / output_impedance[inside]
    measured = -gain[inside] * admittance

    def output_residual(p):
        trial = Amplifier(1.0, 1e9, 1e9, *10 ** p)
        return log_ratio(trial.output_admittance(s), admittance)

    start = [np.log10(admittance[0].real), 2.0, 2.3, 4.0, 4.5, np.log10(abs(admittance[-1].imag / s[-1].imag))]
    output = optimize.least_squares(output_residual, start, bounds=([-12, -1, -1, -1, -1, -16], [-3, 8, 8, 8, 8, -9]))

    def gm_residual(p):
        trial = Amplifier(p[0] * 1e-6, 10 ** p[1], 10 ** p[2], 1.0, 1.0, 1.0, 1.0, 1.0, 0.0)
        return log_ratio(trial.transconductance(s), measured)

    forward = optimize.least_squares(gm_residual, [abs(measured[0]) * 1e6, 7.5, 8.5],
                                     bounds=([1e-3, 4, 4], [1e5, 11, 12]))
    amplifier = Amplifier(forward.x[0] * 1e-6, 10 ** forward.x[1], 10 ** forward.x[2], *10 ** output.x)
    error = np.abs(20 * np.log10(np.abs(amplifier.gain(s) / gain[inside])))
    worst = float(np.max(error))
    if not (output.success and forward.success) or worst > tolerance_db:
        raise FitError(f"open-loop gain fit is {worst:.2f} dB off up to {top / 1e6:g} MHz (limit {tolerance_db} dB)")
    return amplifier


@dataclass
class Capacitances:
    input: float  # IN to AC ground, photodiode included
    feedback: float  # FB to IN, with TIA_OUT's own coupling to IN
    output: float  # FB to AC ground, adds to TIA_OUT in the closed loop


def fit_capacitances(frequency, gain, y_in, y_f, y_fb, band=(10.0, 1e6)):
    """IN's own admittance, less the feedback's, is G + s Cin + s Cr (1 - a(s)): a conductance from
    MT, the input capacitance, and TIA_OUT's coupling Cr to IN, which the open-loop gain multiplies.
    A linear least-squares fit separates them, and Cr joins Cf in the closed loop."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    s = 2j * np.pi * frequency[inside]
    own = (y_in - y_f)[inside]
    basis = np.column_stack([np.ones_like(s), s, s * (1 - gain[inside])])
    rows = np.vstack([basis.real, basis.imag])
    (_, input_capacitance, coupling), *_ = np.linalg.lstsq(rows, np.concatenate([own.real, own.imag]), rcond=None)
    omega = s.imag
    feedback = float(np.median(y_f[inside].imag / omega)) + coupling
    output = float(np.median((y_fb - y_f)[inside].imag / omega))
    values = (float(input_capacitance), feedback, output)
    if not (values[0] > 0 and values[1] > 0):
        raise FitError(f"capacitances {values} F are not positive")
    return Capacitances(*values)


# TRANSIMPEDANCE
# Nodal equations of IN and TIA_OUT with TIA_OUT = FB (Channel model, section Transimpedance).
# The matrix takes the currents into the two nodes.

@dataclass
class Core:
    amplifier: Amplifier
    capacitances: Capacitances
    feedback: Feedback


def nodal_matrix(s, core, vagc):
    g_in, g_fb = core.feedback.conductances(vagc)
    c = core.capacitances
    y_feedback_in = g_in + s * c.feedback
    y_feedback_fb = g_fb + s * c.feedback
    gm = core.amplifier.transconductance(s)
    y_out = core.amplifier.output_admittance(s) + s * c.output
    matrix = np.empty(np.shape(s) + (2, 2), dtype=complex)
    matrix[..., 0, 0] = s * c.input + y_feedback_in
    matrix[..., 0, 1] = -y_feedback_fb
    matrix[..., 1, 0] = gm - y_feedback_in
    matrix[..., 1, 1] = y_out + y_feedback_fb
    return matrix


def output_voltage(s, core, vagc, into_in, into_out):
    matrix = nodal_matrix(s, core, vagc)
    currents = np.stack(np.broadcast_arrays(np.asarray(into_in, dtype=complex) * np.ones_like(s),
                                            np.asarray(into_out, dtype=complex) * np.ones_like(s)), axis=-1)
    return np.linalg.solve(matrix, currents[..., None])[..., 1, 0]


def transimpedance(frequency, core, vagc):
    """TIA_OUT over the current that light draws out of IN."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return output_voltage(s, core, vagc, -1.0, 0.0)


def feedback_impedance(frequency, core, vagc):
    """Rf || MT || Cf, the limit of the transimpedance for an ideal amplifier."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    _, g_fb = core.feedback.conductances(vagc)
    return 1 / (g_fb + s * core.capacitances.feedback)


# NOISE
# Each source is carried to TIA_OUT through the nodal equations and divided by the transimpedance.
# Rf and MT give 4kT G between FB and IN; for MT, G is the mean of its source and drain
# conductances, which is its channel conductance near Vds = 0 (Enz and Vittoz, Charge-Based MOS
# Transistor Modeling, the chapter on noise). The referral is in Channel model,
# section Input noise.
# The input device's noise is a voltage at its gate, so it enters TIA_OUT as gm(s) e_n. The rest
# of the amplifier, the load and the bias, is a current into TIA_OUT.

@dataclass
class NoiseSources:
    input_white: float  # V^2/Hz at M1's gate
    input_corner: float  # Hz, M1's 1/f corner
    output_white: float  # A^2/Hz into TIA_OUT, load and cascode
    output_flicker: float  # A^2, their 1/f part times f
    bias_white: float  # A^2/Hz, bias noise before the load's gate filter
    bias_flicker: float  # A^2
    bias_pole: float  # Hz, the gate filter

    def input_density(self, frequency):
        return self.input_white * (1 + self.input_corner / frequency)

    def output_density(self, frequency):
        bias = (self.bias_white + self.bias_flicker / frequency) / (1 + (frequency / self.bias_pole) ** 2)
        return self.output_white + self.output_flicker / frequency + bias


def fit_noise_sources(frequency, input_density, output_density, tolerance_db=2.0):
    """input_density in V^2/Hz at the gate, output_density in A^2/Hz into TIA_OUT."""
    def fit(build, start, data, lower, upper):
        result = optimize.least_squares(
            lambda p: np.log(build(*10 ** np.asarray(p)) / data), np.log10(start), bounds=(lower, upper))
        worst = float(np.max(np.abs(result.fun))) * 10 / np.log(10)
        if not result.success or worst > tolerance_db:
            raise FitError(f"noise fit is {worst:.2f} dB off (limit {tolerance_db} dB)")
        return 10 ** result.x

    def input_model(white, corner):
        return NoiseSources(white, corner, 0, 0, 0, 0, 1).input_density(frequency)

    def output_model(*parameters):
        return NoiseSources(0, 0, *parameters).output_density(frequency)

    input_parameters = fit(input_model, [input_density[-1], 1e3], input_density, [-30, -2], [-6, 8])
    floor, lowest = output_density[-1], output_density[0] * frequency[0]
    output_parameters = fit(output_model, [floor, lowest / 10, floor * 10, lowest, 1e3], output_density,
                            [-40, -40, -40, -40, 0], [-10, -10, -10, -10, 7])
    return NoiseSources(*input_parameters, *output_parameters)


def input_noise(frequency, core, vagc, sources):
    """Input-referred current noise density in A/rtHz."""
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    kelvin = core.feedback.triode.temp_c + ZERO_CELSIUS
    voltage = core.feedback.voltage(vagc, AMBIENT_CURRENT)
    g_source, g_drain = core.feedback.triode.conductances(
        vagc, core.feedback.input_level, core.feedback.input_level + voltage)
    feedback_density = 4 * BOLTZMANN * kelvin * (core.feedback.resistor.conductance(voltage)
                                                 + (g_source + g_drain) / 2)

    zt = transimpedance(frequency, core, vagc)
    through_feedback = output_voltage(s, core, vagc, 1.0, -1.0)
    through_output = output_voltage(s, core, vagc, 0.0, 1.0)
    gm = core.amplifier.transconductance(s)
    output_power = (np.abs(through_feedback) ** 2 * feedback_density
                    + np.abs(through_output * gm) ** 2 * sources.input_density(frequency)
                    + np.abs(through_output) ** 2 * sources.output_density(frequency))
    return np.sqrt(output_power) / np.abs(zt)


def resistor_noise(resistance, temp_c):
    """4kT/R as a current density in A/rtHz."""
    return np.sqrt(4 * BOLTZMANN * (temp_c + ZERO_CELSIUS) / resistance)


# DISTORTION
# Light draws 0 to 400 nA out of IN above the ambient, and the loop holds IN still, so the feedback
# voltage follows the inverse of the network's static I-V. Harmonics of that voltage over one
# period of a sine give the distortion (Channel model, section Distortion).

def sine_harmonics(response, mean, amplitude, points=SIGNAL_POINTS, harmonics=HARMONICS):
    """Peak amplitudes of harmonics 1 to harmonics of response(current) over one period of a sine."""
    phase = 2 * np.pi * np.arange(points) / points
    voltage = np.array([response(mean + amplitude * np.sin(angle)) for angle in phase])
    spectrum = 2 * np.abs(np.fft.rfft(voltage)) / points
    if not spectrum[1] > 0:
        raise FitError("no fundamental in the response")
    return spectrum[1:harmonics + 1]


def harmonic_distortion(feedback, vagc, mean=250e-9, amplitude=200e-9, points=SIGNAL_POINTS, harmonics=HARMONICS):
    spectrum = sine_harmonics(lambda current: feedback.voltage(vagc, current), mean, amplitude, points, harmonics)
    fundamental = spectrum[0]
    power = np.sum(spectrum[1:] ** 2)
    if power == 0:
        return -np.inf
    return float(10 * np.log10(power / fundamental ** 2))


# DC TRANSFER WITH THE AMPLIFIER
# At DC the output node gives gm0 dV(IN) + Go dV(TIA_OUT) + dI = 0 for a change dI of the current
# that light draws through the feedback, so IN falls by about dI/gm0. At the settled gain gm0 is only
# a few times the feedback's conductance, so this share of TIA_OUT is not small. The amplifier is
# taken as linear about its operating point at the ambient.

def static_output(core, vagc, current, ambient=AMBIENT_CURRENT, tolerance=1e-9, iterations=50):
    """(TIA_OUT, IN) at DC for a current drawn out of IN, the ambient included."""
    feedback, amplifier = core.feedback, core.amplifier
    rest = feedback.input_level + feedback.voltage(vagc, ambient)
    output = rest
    for _ in range(iterations):
        level = feedback.input_level - (current - ambient + amplifier.output_conductance * (output - rest)) / amplifier.gm
        updated = level + feedback.voltage(vagc, current, level)
        if abs(updated - output) < tolerance:
            return updated, level
        output = updated
    raise FitError(f"no DC solution at {current * 1e9:.1f} nA and VAGC {vagc:.3f} V")



def closed_loop_distortion(core, vagc, mean=250e-9, amplitude=200e-9, ambient=AMBIENT_CURRENT):
    """THD of TIA_OUT in dBc for a sine of light, with IN moving as the amplifier's finite gain lets it."""
    spectrum = sine_harmonics(lambda current: static_output(core, vagc, current, ambient)[0], mean, amplitude)
    power = np.sum(spectrum[1:] ** 2)
    if power == 0:
        return -np.inf
    return float(10 * np.log10(power / spectrum[0] ** 2))

# AGC LOOP
# One period of the loop, from the start of one pulse to the next: the timed sink takes its charge
# off the hold, the charge path drives the hold towards the pulse's peak at its own limit, the bleed
# and clamp act throughout, and the integrator moves VAGC by its output current over the period plus
# the attack copy while the hold charges. Both are tables read from the block simulations
# (Channel model, section AGC loop).

@dataclass
class Table:
    x: np.ndarray
    y: np.ndarray

    def __call__(self, value):
        return np.interp(value, self.x, self.y)


@dataclass
class Detector:
    hold_capacitance: float
    idle: Table  # net hold current against VPK with no pulse (bleed and clamp)
    charge_limit: Table  # charge current against VPK at a large error
    charge: Table  # charge current against the error POP - PON - VPK
    sink_current: float  # timed re-acquisition
    sink_time: float

    def hold_current(self, hold, error, time):
        charging = 0.0
        if error > 0:
            charging = max(0.0, min(self.charge(error), self.charge_limit(hold)))
        sink = self.sink_current if time < self.sink_time else 0.0
        return charging, charging + self.idle(hold) - sink


@dataclass
class Integrator:
    capacitance: float
    output: Table  # current into VAGC against VPK
    attack: Table  # extra current into VAGC at the charge limit, against VPK
    bottom: float
    top: float
    reference: float


@dataclass
class Loop:
    detector: Detector
    integrator: Integrator
    amplitude: object  # amplitude(vagc, pulse current) at POP - PON


def loop_period(loop, hold, vagc, pulse_current, period=PULSE_PERIOD, width=PULSE_WIDTH):
    """Hold and VAGC one period on, and the pulse's amplitude."""
    detector, integrator = loop.detector, loop.integrator
    amplitude = loop.amplitude(vagc, pulse_current)
    charge = 0.0
    for time in np.arange(0.0, width, PULSE_STEP):
        charging, net = detector.hold_current(hold, amplitude - hold, time)
        limit = detector.charge_limit(hold)
        attack = integrator.attack(hold) * charging / limit if limit > 0 else 0.0
        charge += (integrator.output(hold) + attack) * PULSE_STEP
        hold += net * PULSE_STEP / detector.hold_capacitance
    for _ in np.arange(width, period, GAP_STEP):
        _, net = detector.hold_current(hold, -1.0, period)
        charge += integrator.output(hold) * GAP_STEP
        hold += net * GAP_STEP / detector.hold_capacitance
    vagc = float(np.clip(vagc + charge / integrator.capacitance, integrator.bottom, integrator.top))
    return max(hold, 0.0), vagc, amplitude


def run_loop(loop, currents, hold=0.0, vagc=None):
    """Amplitudes and VAGC pulse by pulse from power-up (VAGC at its bottom, hold empty)."""
    vagc = loop.integrator.bottom if vagc is None else vagc
    amplitudes, levels = [], []
    for current in currents:
        hold, vagc, amplitude = loop_period(loop, hold, vagc, current)
        amplitudes.append(amplitude)
        levels.append(vagc)
    return np.array(amplitudes), np.array(levels)


def settling(amplitudes, first_pulse=1, segment_start=0.0, period=PULSE_PERIOD):
    """Final amplitude, settle time and undershoot of one segment of pulses."""
    index = settle_pulse(amplitudes)
    settle = None if index is None else (first_pulse + index - 0.5) * period - segment_start
    return float(np.mean(amplitudes[-5:])), settle, undershoot(amplitudes)


def linear_map(gain, target, start, count):
    """x(k+1) = x(k) - gain (x(k) - target), the pulse-to-pulse map near its fixed point."""
    values = [start]
    for _ in range(count - 1):
        values.append(values[-1] - gain * (values[-1] - target))
    return np.array(values)
