"""Fits and figures of the amplifier's behavioural model (model/tonic_dband.va)."""

import numpy as np
from scipy.optimize import least_squares

Z0 = 50.0
Y0 = 1 / Z0
BAND = (130e9, 150e9)
CENTRE = 140e9
FIT_SPAN = (100e9, 220e9)
BAND_WEIGHT = 3.0
TANKS = 3


def _solve(residual, start, bounds):
    found = least_squares(residual, start, bounds=bounds)
    if not found.success or not np.all(np.isfinite(found.fun)):
        raise ValueError(f"the fit did not converge: {found.message}")
    return found


def _rising(name, values):
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) < 2:
        raise ValueError(f"{name}: need a list of at least two values")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: NaN or infinite value")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} does not rise")
    return values


def _finite(name, values, length):
    values = np.asarray(values)
    if values.shape != (length,):
        raise ValueError(f"{name}: {values.shape} values against {length}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: NaN or infinite value")
    return values


# waveforms

def fundamental(time, signal, frequency, start, stop):
    """Complex amplitude at FREQUENCY of a transient waveform from START to STOP, a
    whole number of periods. The simulator's points are joined by straight lines."""
    time = _rising("time", time)
    signal = _finite("signal", signal, len(time)).astype(float)
    periods = (stop - start) * frequency
    if periods < 1 - 1e-6 or abs(periods - round(periods)) > 1e-6:
        raise ValueError(f"the window from {start:g} to {stop:g} s is not a whole number of periods")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise ValueError(f"the window from {start:g} to {stop:g} s is outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    x = np.concatenate([[np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]])
    if len(t) < 8 * round(periods):
        raise ValueError("fewer than 8 points a period in the window")
    product = x * np.exp(-2j * np.pi * frequency * t)
    return complex(np.sum((product[1:] + product[:-1]) * np.diff(t)) / (stop - start))


def stepped_tone(amplitudes, frequency, periods, ramp=2):
    """PWL points of a staircase envelope: each amplitude held for PERIODS periods,
    reached by a ramp of RAMP periods. Returns the PWL text and each step's window
    (the last half of the step, a whole number of periods)."""
    amplitudes = np.asarray(amplitudes, float)
    if len(amplitudes) < 1 or np.any(amplitudes <= 0) or not np.all(np.isfinite(amplitudes)):
        raise ValueError("amplitudes must be positive")
    if periods < 2 * ramp + 2:
        raise ValueError("a step must be longer than its ramp")
    period = 1 / frequency
    points = ["0 0"]
    windows = []
    start = 0.0
    for amplitude in amplitudes:
        points.append(f"{start + ramp * period:.9e} {amplitude:.9e}")
        stop = start + periods * period
        points.append(f"{stop:.9e} {amplitude:.9e}")
        windows.append((stop - (periods // 2) * period, stop))
        start = stop
    return " ".join(points), windows


# stage laws

def rapp(x, vsat, p):
    """Rapp's saturating law with unit slope at the origin."""
    x = np.asarray(x, float)
    return x / (1 + (np.abs(x) / vsat) ** (2 * p)) ** (0.5 / p)


def law(x, soft, p_soft, vsat, p):
    """A stage's law: a soft Rapp law for the gradual compression, then a hard one
    for the clipping."""
    return rapp(rapp(x, soft, p_soft), vsat, p)


def law_fundamental(amplitude, soft, p_soft, vsat, p, points=256):
    """Fundamental amplitude of law() driven by a sine of AMPLITUDE."""
    amplitude = np.atleast_1d(np.asarray(amplitude, float))
    phase = (np.arange(points) + 0.5) * 2 * np.pi / points
    out = law(amplitude[:, None] * np.sin(phase), soft, p_soft, vsat, p)
    return 2 * np.mean(out * np.sin(phase), axis=1)


def fit_law(amplitude, output):
    """Fit gain * law() to a stage's output fundamental against its input amplitude.
    The sweep must compress the stage by at least 1 dB. Points past 3 dB of
    compression count a quarter, because a stage's share of the amplifier's 1 dB
    point lies under it. Returns {gain, soft, p_soft, vsat, p, a1db, rms_db}, where
    a1db is the input amplitude at 1 dB of compression."""
    amplitude = _rising("amplitude", amplitude)
    output = _finite("output", output, len(amplitude)).astype(float)
    if len(amplitude) < 6:
        raise ValueError("a law needs at least six amplitudes")
    if np.any(amplitude <= 0) or np.any(output <= 0):
        raise ValueError("amplitudes and outputs must be positive")
    gain_db = 20 * np.log10(output / amplitude)
    if gain_db[-1] > gain_db[0] - 1:
        raise ValueError(f"the stage compresses by only {gain_db[0] - gain_db[-1]:.2f} dB in the sweep")
    weight = np.where(gain_db >= gain_db[0] - 3, 1.0, 0.25)

    def residual(x):
        gain, *shape = np.exp(x)
        return weight * (20 * np.log10(gain * law_fundamental(amplitude, *shape) / amplitude) - gain_db)

    gain = np.log(output[0] / amplitude[0])
    knee = amplitude[np.argmax(gain_db < gain_db[0] - 1)]
    # p of 0.55 and more keeps the law's slope continuous at zero
    low = [gain - 2, np.log(amplitude[0]), np.log(0.55), np.log(amplitude[0] / 10), np.log(0.55)]
    high = [gain + 2, np.log(amplitude[-1] * 1e3), np.log(20), np.log(amplitude[-1] * 10), np.log(20)]
    best = None
    for soft in (amplitude[-1], 10 * amplitude[-1]):
        for p in (2.0, 5.0):
            start = [gain, np.log(soft), 0.0, np.log(knee), np.log(p)]
            found = _solve(residual, start, (low, high))
            if best is None or found.cost < best.cost:
                best = found
    gain, soft, p_soft, vsat, p = (float(value) for value in np.exp(best.x))

    # 1 dB compression of the fitted law, by bisection on the log of the amplitude
    def compression(a):
        return 20 * np.log10(law_fundamental(a, soft, p_soft, vsat, p)[0] / a)
    low_a, high_a = amplitude[0] / 100, amplitude[-1] * 10
    if compression(high_a) > -1:
        raise ValueError("the fitted law never compresses by 1 dB")
    for _ in range(60):
        middle = np.sqrt(low_a * high_a)
        low_a, high_a = (middle, high_a) if compression(middle) > -1 else (low_a, middle)
    return {"gain": gain, "soft": soft, "p_soft": p_soft, "vsat": vsat, "p": p, "a1db": float(np.sqrt(low_a * high_a)),
            "rms_db": float(np.sqrt(np.mean((best.fun / weight) ** 2)))}


# linear response

def port_admittance(port, frequency):
    """Admittance of a parallel tank {g, f0, q}: g (1 + jq (f/f0 - f0/f))."""
    frequency = np.asarray(frequency, float)
    return port["g"] * (1 + 1j * port["q"] * (frequency / port["f0"] - port["f0"] / frequency))


def tank(f0, q, frequency):
    """Resonator response, 1 at its resonance."""
    frequency = np.asarray(frequency, float)
    return 1 / (1 + 1j * q * (frequency / f0 - f0 / frequency))


def _span(frequency, span):
    inside = (frequency >= span[0] * (1 - 1e-12)) & (frequency <= span[1] * (1 + 1e-12))
    if np.count_nonzero(inside) < 8:
        raise ValueError(f"fewer than 8 points from {span[0]:g} to {span[1]:g} Hz")
    return inside


def _weights(frequency):
    return np.where((frequency >= BAND[0]) & (frequency <= BAND[1]), BAND_WEIGHT, 1.0)


def fit_port(frequency, reflection, span=FIT_SPAN):
    """Fit a parallel tank to the magnitude of a port's reflection (dB) over SPAN,
    with the band weighted. Returns {g, f0, q}."""
    frequency = _rising("frequency", frequency)
    reflection = _finite("reflection", reflection, len(frequency))
    inside = _span(frequency, span)
    f = frequency[inside]
    target = 20 * np.log10(np.maximum(np.abs(reflection[inside]), 1e-6))
    weight = _weights(f)

    def residual(x):
        y = port_admittance({"g": np.exp(x[0]), "f0": np.exp(x[1]), "q": np.exp(x[2])}, f)
        return weight * (20 * np.log10(np.abs((Y0 - y) / (Y0 + y))) - target)

    low = [np.log(1e-4), np.log(30e9), np.log(0.1)]
    high = [np.log(1.0), np.log(400e9), np.log(30)]
    # A tank of g and q reflects exactly as much as one of Y0^2/g and q g/Y0, so both
    # sides of the match are fitted, and the phase of the reflection picks one.
    found = [_solve(residual, [np.log(g), np.log(CENTRE), 0.0], (low, high)) for g in (Y0 / 2, 2 * Y0)]
    least = min(fit.cost for fit in found)

    def phase_error(fit):
        y = port_admittance({"g": np.exp(fit.x[0]), "f0": np.exp(fit.x[1]), "q": np.exp(fit.x[2])}, f)
        return np.sum(weight * np.abs((Y0 - y) / (Y0 + y) - reflection[inside]) ** 2)

    best = min((fit for fit in found if fit.cost <= 1.01 * least + 1e-9), key=phase_error)
    g, f0, q = np.exp(best.x)
    return {"g": float(g), "f0": float(f0), "q": float(q)}


def response(fit, port_in, port_out, frequency):
    """S21 of the fitted linear model: gain, the two port factors and the tanks."""
    frequency = np.asarray(frequency, float)
    s21 = fit["gain"] * 2 * Y0 / (Y0 + port_admittance(port_in, frequency)) / (Y0 + port_admittance(port_out, frequency))
    for f0, q in fit["tanks"]:
        s21 = s21 * tank(f0, q, frequency)
    return s21


def fit_response(frequency, s21, port_in, port_out, span=FIT_SPAN, tanks=TANKS):
    """Fit the gain and the interstage tanks to the magnitude of S21 (dB) over SPAN,
    with the two port tanks held. Returns {gain, tanks: [(f0, q)], rms_db}."""
    frequency = _rising("frequency", frequency)
    s21 = _finite("s21", s21, len(frequency))
    inside = _span(frequency, span)
    f = frequency[inside]
    target = 20 * np.log10(np.maximum(np.abs(s21[inside]), 1e-12))
    weight = _weights(f)

    def unpack(x):
        return {"gain": 10 ** x[0], "tanks": [(np.exp(x[1 + 2 * k]), np.exp(x[2 + 2 * k])) for k in range(tanks)]}

    def residual(x):
        return weight * (20 * np.log10(np.abs(response(unpack(x), port_in, port_out, f))) - target)

    start = [0.0]
    for f0 in np.linspace(0.8, 1.2, tanks) * CENTRE:
        start += [np.log(f0), np.log(2.0)]
    low = [-10.0] + [np.log(30e9), np.log(0.3)] * tanks
    high = [10.0] + [np.log(400e9), np.log(30)] * tanks
    found = _solve(residual, start, (low, high))
    fit = unpack(found.x)
    fit["tanks"] = sorted((float(f0), float(q)) for f0, q in fit["tanks"])
    fit["gain"] = float(fit["gain"])
    fit["rms_db"] = float(np.sqrt(np.mean((found.fun / weight) ** 2)))
    return fit


def model_card(fit, port_in, port_out, bases, laws, frequency=CENTRE):
    """Parameters of model/tonic_dband.va. BASES are the four stages' base
    amplitudes in the transistor chain for a volt of source at FREQUENCY, and LAWS
    their fitted laws. The tank gains make each model node swing as that base does,
    so each law's vsat holds in the model as measured."""
    bases = _finite("bases", bases, 4).astype(float)
    if np.any(bases <= 0) or len(laws) != 4 or len(fit["tanks"]) != 3:
        raise ValueError("need four positive base amplitudes, four laws and three tanks")
    card = {"g_in": port_in["g"], "f_in": port_in["f0"], "q_in": port_in["q"],
            "g_out": port_out["g"], "f_out": port_out["f0"], "q_out": port_out["q"]}
    rfin = abs(Y0 / (Y0 + port_admittance(port_in, frequency)))
    card["a_in"] = bases[0] / rfin
    for k, (f0, q) in enumerate(fit["tanks"], 1):
        card[f"a{k}"] = bases[k] / bases[k - 1] / abs(tank(f0, q, frequency))
        card[f"f{k}"] = f0
        card[f"q{k}"] = q
    s21 = abs(response(fit, port_in, port_out, frequency))
    card["gm4"] = s21 * abs(Y0 + port_admittance(port_out, frequency)) / (2 * bases[3])
    for k, fitted in enumerate(laws, 1):
        for name in ("soft", "p_soft", "vsat", "p"):
            card[f"{name}{k}"] = fitted[name]
    return {name: float(value) for name, value in card.items()}


# figures

def _edge(frequency, gain_db, peak, step, floor):
    """The frequency where S21 first falls under FLOOR going from PEAK by STEP, and
    whether the sweep ended first (the frequency is then the sweep's end)."""
    k = peak
    while 0 <= k + step < len(frequency) and gain_db[k + step] >= floor:
        k += step
    if not 0 <= k + step < len(frequency):
        return float(frequency[k]), True
    above, below = k, k + step
    share = (gain_db[above] - floor) / (gain_db[above] - gain_db[below])
    return float(frequency[above] + share * (frequency[below] - frequency[above])), False


def span_3db(frequency, gain_db, band=BAND, centre=CENTRE):
    """The span about the greatest S21 inside BAND over which S21 stays within 3 dB
    of it, with its edges interpolated. Returns {low, high, peak_hz, peak_db,
    holds_centre}."""
    frequency = _rising("frequency", frequency)
    gain_db = _finite("gain", gain_db, len(frequency)).astype(float)
    inside = (frequency >= band[0] * (1 - 1e-12)) & (frequency <= band[1] * (1 + 1e-12))
    if not np.any(inside):
        raise ValueError(f"no points from {band[0]:g} to {band[1]:g} Hz")
    peak = int(np.flatnonzero(inside)[np.argmax(gain_db[inside])])
    (low, low_open), (high, high_open) = (_edge(frequency, gain_db, peak, step, gain_db[peak] - 3) for step in (-1, 1))
    if low_open or high_open:
        raise ValueError("S21 stays within 3 dB of its peak to the end of the sweep")
    return {"low": low, "high": high, "peak_hz": float(frequency[peak]), "peak_db": float(gain_db[peak]),
            "holds_centre": bool(low <= centre <= high)}


def bandwidth_3db(frequency, gain_db):
    """The span about the greatest S21 of the whole sweep over which S21 stays within
    3 dB of it, with its edges interpolated, wherever that peak lies. An edge that the
    sweep does not reach is taken at the sweep's end and flagged, so the width is then
    a lower bound. Returns {low, high, width, peak_hz, peak_db, low_open, high_open}."""
    frequency = _rising("frequency", frequency)
    gain_db = _finite("gain", gain_db, len(frequency)).astype(float)
    if len(frequency) < 3:
        raise ValueError("a bandwidth needs at least three points")
    peak = int(np.argmax(gain_db))
    (low, low_open), (high, high_open) = (_edge(frequency, gain_db, peak, step, gain_db[peak] - 3) for step in (-1, 1))
    return {"low": low, "high": high, "width": high - low, "peak_hz": float(frequency[peak]),
            "peak_db": float(gain_db[peak]), "low_open": low_open, "high_open": high_open}


def compression_point(input_dbm, output_dbm):
    """Input power at which the gain has fallen 1 dB under its value at the lowest
    power of a rising sweep, interpolated between the two points about it."""
    input_dbm = _rising("input power", input_dbm)
    output_dbm = _finite("output power", output_dbm, len(input_dbm)).astype(float)
    if len(input_dbm) < 3:
        raise ValueError("a power sweep needs at least three points")
    gain = output_dbm - input_dbm
    target = gain[0] - 1
    below = np.flatnonzero(gain < target)
    if len(below) == 0:
        raise ValueError(f"the gain falls by only {gain[0] - gain.min():.2f} dB in the sweep")
    k = int(below[0])
    share = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    return float(input_dbm[k - 1] + share * (input_dbm[k] - input_dbm[k - 1]))


def available_dbm(amplitude, resistance=Z0):
    """Available power of a sine source of peak AMPLITUDE behind RESISTANCE, in dBm."""
    return 10 * np.log10(np.asarray(amplitude, float) ** 2 / (8 * resistance) / 1e-3)


def delivered_dbm(amplitude, resistance=Z0):
    """Power of a sine of peak AMPLITUDE across RESISTANCE, in dBm."""
    return 10 * np.log10(np.asarray(amplitude, float) ** 2 / (2 * resistance) / 1e-3)


def source_amplitude(dbm, resistance=Z0):
    """Peak amplitude of a sine source behind RESISTANCE with DBM of available power."""
    return np.sqrt(8 * resistance * 1e-3 * 10 ** (np.asarray(dbm, float) / 10))


def power_sweep(waveform, windows, table, frequency=CENTRE):
    """Available input power and output power into 50 ohm, in dBm, in each window of a
    stepped tone, from wrdata of v(source) and v(rfout). The pair is also written to
    TABLE for the datasheet."""
    data = np.loadtxt(waveform, ndmin=2)
    if data.shape[1] != 4:
        raise ValueError(f"{waveform}: {data.shape[1]} columns, expected 4")
    source = np.array([abs(fundamental(data[:, 0], data[:, 1], frequency, *w)) for w in windows])
    output = np.array([abs(fundamental(data[:, 2], data[:, 3], frequency, *w)) for w in windows])
    input_dbm = available_dbm(source)
    output_dbm = delivered_dbm(output)
    np.savetxt(table, np.column_stack([input_dbm, output_dbm]),
               header="available input power (dBm), output power into 50 ohm (dBm)", fmt="%.5f")
    return input_dbm, output_dbm
