import math

import numpy as np


class FitError(Exception):
    pass


# icr netlist values that the fit holds fixed
PRIMARY_INDUCTANCE = 1.10e-9
SECONDARY_INDUCTANCE = 0.694e-9

# series loss of the coil model, Q of 10 at 24 GHz
COIL_Q = 10.0
COIL_Q_FREQUENCY = 24e9
PRIMARY_RESISTANCE = 2 * math.pi * COIL_Q_FREQUENCY * PRIMARY_INDUCTANCE / COIL_Q
SECONDARY_RESISTANCE = 2 * math.pi * COIL_Q_FREQUENCY * SECONDARY_INDUCTANCE / COIL_Q

MATCH_RANGE = (5e9, 100e9)
MATCH_LOWEST_Q = 0.05

RF_PARAMETERS = ("scale", "match_frequency", "match_q", "primary_capacitance",
                 "primary_conductance", "secondary_capacitance", "secondary_conductance",
                 "coupling")


def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError(f"{what} must be finite numbers")
    return values


def icr_response(frequency, parameters, load_conductance=0.0, load_capacitance=0.0):
    """Quad input voltage over the incident wave, complex.

    The incident wave drives the collector through the input match, a
    second-order bandpass of unit peak, and the collector current drives two
    parallel resonators coupled by their lossy coils. The quad's input
    admittance adds to the secondary.
    """
    p = dict(parameters)
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    s = 1j * omega
    match_omega = 2 * math.pi * p["match_frequency"]
    match = (s * match_omega / p["match_q"]) / (
        s**2 + s * match_omega / p["match_q"] + match_omega**2)
    collector_current = p["scale"] * match

    # admittance of the coupled coils with their series loss
    mutual = p["coupling"] * math.sqrt(PRIMARY_INDUCTANCE * SECONDARY_INDUCTANCE)
    z_11 = s * PRIMARY_INDUCTANCE + PRIMARY_RESISTANCE
    z_22 = s * SECONDARY_INDUCTANCE + SECONDARY_RESISTANCE
    z_12 = s * mutual
    determinant = z_11 * z_22 - z_12**2

    # nodal admittances and the secondary's share of the solution
    y_11 = s * p["primary_capacitance"] + p["primary_conductance"] + z_22 / determinant
    y_22 = (s * (p["secondary_capacitance"] + load_capacitance)
            + p["secondary_conductance"] + load_conductance + z_11 / determinant)
    y_12 = -z_12 / determinant
    return -y_12 * collector_current / (y_11 * y_22 - y_12**2)


def _levenberg_marquardt(residual, start, iterations=200):
    x = np.array(start, dtype=float)
    damping = 1e-3
    current = residual(x)
    cost = float(current @ current)
    for _ in range(iterations):
        jacobian = np.empty((current.size, x.size))
        for index in range(x.size):
            step = 1e-6 * max(abs(x[index]), 1e-3)
            shifted = x.copy()
            shifted[index] += step
            jacobian[:, index] = (residual(shifted) - current) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        improved = False
        for _ in range(20):
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = residual(x + delta)
            trial_cost = float(trial @ trial)
            if np.isfinite(trial_cost) and trial_cost < cost:
                x, current, cost = x + delta, trial, trial_cost
                damping = max(damping / 3, 1e-9)
                improved = True
                break
            damping *= 4
        if not improved or np.max(np.abs(delta)) < 1e-9:
            break
    return x, cost


def fit_rf_gain(frequency, measurements, start=None):
    """Fits the ICR and input match to gains measured with known quad loads.

    measurements holds (gain, load conductance, load capacitance) for each
    hold of the quad, each gain complex at every frequency. Two loads pin the
    secondary's own loss apart from the quad's. Returns the parameters and
    the rms error of the fit in dB.
    """
    frequency = _finite(frequency, "frequencies")
    if frequency.size < len(RF_PARAMETERS) + 2:
        raise FitError("the fit needs gains at ten frequencies or more")
    if not measurements:
        raise FitError("the fit needs at least one measured gain")
    targets = []
    for gain, conductance, capacitance in measurements:
        gain = np.asarray(gain, dtype=complex)
        if gain.shape != frequency.shape:
            raise FitError("each gain needs one value at every frequency")
        if not np.all(np.isfinite(gain)) or np.any(gain == 0):
            raise FitError("gains must be finite and non-zero")
        if not conductance >= 0 or not capacitance >= 0:
            raise FitError("a quad load must be passive")
        targets.append((20 * np.log10(np.abs(gain)), conductance, capacitance))

    if start is None:
        start = {"scale": 0.02, "match_frequency": 24e9, "match_q": 1.0,
                 "primary_capacitance": 37.6e-15, "primary_conductance": 1 / 1470,
                 "secondary_capacitance": 40e-15, "secondary_conductance": 1e-4,
                 "coupling": 0.33}
    logs = np.log([start[name] for name in RF_PARAMETERS])

    def unpack(values):
        return dict(zip(RF_PARAMETERS, np.exp(values)))

    def residual(values):
        parameters = unpack(values)
        if parameters["coupling"] >= 0.95:
            return np.full(frequency.size * len(targets), 1e3)
        pieces = []
        for measured_db, conductance, capacitance in targets:
            model = icr_response(frequency, parameters, conductance, capacitance)
            pieces.append(20 * np.log10(np.abs(model)) - measured_db)
        return np.concatenate(pieces)

    # the scale first, so that the shape fit starts level
    logs[0] += math.log(10) * float(np.mean(-residual(logs))) / 20
    values, cost = _levenberg_marquardt(residual, logs)
    fitted = unpack(values)
    check_match(fitted)
    return fitted, math.sqrt(cost / (frequency.size * len(targets)))


def check_match(parameters):
    """Refuses an input match far outside the band or nearly flat.

    Such a match describes no input network, and its fast pole would also
    outrun the model's time step.
    """
    if not (MATCH_RANGE[0] <= parameters["match_frequency"] <= MATCH_RANGE[1]
            and parameters["match_q"] >= MATCH_LOWEST_Q):
        raise FitError(f"the fitted input match, {parameters['match_frequency'] / 1e9:.3g} GHz "
                       f"at Q {parameters['match_q']:.3g}, describes no input network")


def admittance_parts(voltage, current, frequency):
    """Parallel conductance and capacitance of V and I phasors at one frequency."""
    if voltage == 0 or not np.isfinite(voltage) or not np.isfinite(current):
        raise FitError("the admittance needs a finite, non-zero voltage")
    admittance = current / voltage
    return float(admittance.real), float(admittance.imag / (2 * math.pi * frequency))


def phasor(amplitude, phase_degrees):
    return amplitude * np.exp(1j * math.radians(phase_degrees))


def single_pole(frequency, gain):
    """Pole frequency of a first-order low-pass from |gain| over frequency."""
    frequency = _finite(frequency, "frequencies")
    magnitude = _finite(np.abs(np.asarray(gain)), "gains")
    if frequency.size < 3 or np.any(magnitude <= 0):
        raise FitError("a pole needs at least three non-zero gains")
    # 1/|H|^2 = (1 + f^2/fp^2)/H0^2 is a straight line in f^2
    slope, intercept = np.polyfit(frequency**2, 1 / magnitude**2, 1)
    if not slope > 0 or not intercept > 0:
        raise FitError("the gain does not fall as a single pole")
    return math.sqrt(intercept / slope)


def incident_amplitude(level_dbm):
    """Incident wave amplitude in V of a level in dBm into 50 ohm."""
    return math.sqrt(0.1 * 10 ** (level_dbm / 10))


def fit_compression(levels_dbm, gains_db):
    """Third- and fifth-order coefficients relative to the linear term.

    The fundamental of a1 x + a3 x^3 + a5 x^5 at amplitude A is
    a1 A (1 + 3/4 c3 A^2 + 5/8 c5 A^4), with c3 = a3/a1 and c5 = a5/a1 in
    1/V^2 and 1/V^4 of the incident wave. The lowest level is the reference.
    With two levels only c3 is fitted.
    """
    levels = _finite(levels_dbm, "levels")
    gains = _finite(gains_db, "gains")
    if levels.size != gains.size or levels.size < 2:
        raise FitError("compression needs a gain at each of at least two levels")
    if np.any(np.diff(levels) <= 0):
        raise FitError("levels must rise")
    amplitudes = np.array([incident_amplitude(level) for level in levels])
    ratios = 10 ** ((gains[1:] - gains[0]) / 20)
    low = amplitudes[0]
    high = amplitudes[1:]
    columns = [0.75 * (high**2 - ratios * low**2)]
    if levels.size > 2:
        columns.append(0.625 * (high**4 - ratios * low**4))
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, ratios - 1, rcond=None)
    third = float(solution[0])
    fifth = float(solution[1]) if levels.size > 2 else 0.0
    return third, fifth


def iip3_from_third(third):
    """Input IP3 in dBm of a memoryless third-order term c3 = a3/a1."""
    if not third < 0:
        raise FitError(f"third-order coefficient {third:g} does not compress")
    amplitude_squared = 4 / (3 * abs(third))
    return 10 * math.log10(amplitude_squared / 0.1)
