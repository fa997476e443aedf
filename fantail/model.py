# ---------------------------------------------------------------------------
# model.py  Model parameters fitted from transistor runs
# ---------------------------------------------------------------------------

import math

import numpy as np

from fantail import MeasurementError
from fantail.wave import window_mean

R_SOURCE = 100.0


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise MeasurementError(f"{name} {value!r} is not a positive number")
    return float(value)


# ----------------------------------------------------------------- source levels
def source_amplitude(dbm, r_source=R_SOURCE):
    """Open-circuit differential peak of a source with this available power."""
    if not math.isfinite(dbm):
        raise MeasurementError(f"power {dbm!r} dBm is not finite")
    return math.sqrt(8 * r_source * 1e-3 * 10 ** (dbm / 10))


def available_dbm(amplitude, r_source=R_SOURCE):
    amplitude = _positive("amplitude", amplitude)
    return 10 * math.log10(amplitude**2 / (8 * r_source) / 1e-3)


# ----------------------------------------------------------------- linear path
def commutation_factor(k_lo, lo_peak, points=4096):
    """Half the fundamental of tanh(k_lo v) for v = lo_peak sin(theta).

    An RF tone times that waveform gives an IF tone of this size; it tends
    to 2/pi for a square wave.
    """
    k_lo = _positive("k_lo", k_lo)
    lo_peak = _positive("LO peak", lo_peak)
    theta = 2 * math.pi * (np.arange(points) + 0.5) / points
    fundamental = 2 * np.mean(np.tanh(k_lo * lo_peak * np.sin(theta)) * np.sin(theta))
    return float(fundamental / 2)


def input_resistance(port_amplitude, source_amplitude_v, r_source=R_SOURCE):
    """Resistance that divides the source to the port amplitude measured."""
    port = _positive("port amplitude", port_amplitude)
    source = _positive("source amplitude", source_amplitude_v)
    share = port / source
    if share >= 1:
        raise MeasurementError(f"port amplitude {port} is not below the source's {source}")
    return r_source * share / (1 - share)


def pole_from_gains(gain_low, f_low, gain_high, f_high):
    """Single IF pole that gives the ratio of two gain magnitudes."""
    gain_low, gain_high = _positive("gain", gain_low), _positive("gain", gain_high)
    f_low, f_high = _positive("frequency", f_low), _positive("frequency", f_high)
    if not f_high > f_low:
        raise MeasurementError("the second frequency must be the higher")
    ratio2 = (gain_low / gain_high) ** 2
    if not 1 < ratio2 < (f_high / f_low) ** 2:
        raise MeasurementError(f"gain ratio {math.sqrt(ratio2):.4f} from {f_low:g} to "
                               f"{f_high:g} Hz fits no single pole")
    return math.sqrt((f_high**2 - ratio2 * f_low**2) / (ratio2 - 1))


def pole_response(frequency, f_pole):
    return 1 / math.sqrt(1 + (frequency / f_pole) ** 2)


def gain_parabola(shifts, gains):
    """g1, g2 of gain(d) = gain(0) (1 + g1 d + g2 d^2) through three points."""
    d = np.asarray(shifts, dtype=float)
    g = np.asarray(gains, dtype=float)
    if d.shape != (3,) or g.shape != (3,) or not (np.all(np.isfinite(d)) and np.all(np.isfinite(g))):
        raise MeasurementError("the gain fit needs three finite shifts and gains")
    if np.any(g <= 0):
        raise MeasurementError("a gain is not positive")
    if min(abs(d[0] - d[1]), abs(d[1] - d[2]), abs(d[0] - d[2])) < 1e-12:
        raise MeasurementError("two gain points share one shift")
    c2, c1, c0 = np.polyfit(d, g, 2)
    return float(c1 / c0), float(c2 / c0)


# ----------------------------------------------------------------- nonlinearity
def intermod_third_order(u_first, u_second, firsts, seconds, lows, highs):
    """a3 of y = g u + a3 u^3 from two-tone runs at several levels, the worse side.

    Tones U1 cos(w1 t) and U2 cos(w2 t) through the cubic give
    (3/4) a3 U1^2 U2 at 2 w1 - w2 and (3/4) a3 U2^2 U1 at 2 w2 - w1. Each
    side is fitted over the levels and the larger a3 is kept, so that the
    model's lower intercept is the circuit's. The sign comes from the
    product's phase against that of the tones it is made from.
    """
    u1 = np.asarray(u_first, dtype=float)
    u2 = np.asarray(u_second, dtype=float)
    f1 = np.asarray(firsts, dtype=complex)
    f2 = np.asarray(seconds, dtype=complex)
    low = np.asarray(lows, dtype=complex)
    high = np.asarray(highs, dtype=complex)
    if u1.ndim != 1 or u1.size < 1 or any(a.shape != u1.shape for a in (u2, f1, f2, low, high)):
        raise MeasurementError("levels, tones and products differ in number")
    if not (np.all(np.isfinite(u1)) and np.all(np.isfinite(u2)) and np.all(u1 > 0)
            and np.all(u2 > 0)):
        raise MeasurementError("a tone level is not a positive number")
    phasors = (f1, f2, low, high)
    if not all(np.all(np.isfinite(a)) for a in phasors) or np.any(f1 == 0) or np.any(f2 == 0):
        raise MeasurementError("a phasor is zero or not finite")
    sides = []
    for product, near, far, u_near, u_far in ((low, f1, f2, u1, u2), (high, f2, f1, u2, u1)):
        aligned = product * np.conj(near) ** 2 * far / (np.abs(near) ** 2 * np.abs(far))
        sign = 1.0 if np.sum(aligned.real) >= 0 else -1.0
        weight = u_near**2 * u_far
        sides.append(sign * np.sum(4 / 3 * np.abs(product) * weight) / np.sum(weight**2))
    return float(max(sides, key=abs))


def harmonic_slope(levels_dbm, harmonics):
    """dB of third harmonic per dB of input between the lowest and highest level."""
    levels = np.asarray(levels_dbm, dtype=float)
    sizes = np.abs(np.asarray(harmonics, dtype=complex))
    if levels.shape != sizes.shape or levels.size < 2 or np.any(sizes <= 0):
        raise MeasurementError("harmonic slope needs two or more nonzero harmonics")
    low, high = int(np.argmin(levels)), int(np.argmax(levels))
    if levels[high] == levels[low]:
        raise MeasurementError("harmonic slope needs two levels")
    return float(20 * math.log10(sizes[high] / sizes[low]) / (levels[high] - levels[low]))


def cubic_peak(gain, a3, u_peak):
    """Peak of g u + a3 u^3 over |u| <= u_peak, held where a compressive cubic turns over."""
    gain, u_peak = _positive("gain", gain), _positive("u peak", u_peak)
    if a3 < 0:
        u_peak = min(u_peak, math.sqrt(gain / (-3 * a3)))
    return gain * u_peak + a3 * u_peak**3


CLIP_ORDER = 12


def clip(y, v_clip, order=CLIP_ORDER):
    """The model's soft clip, y / (1 + (y / v_clip)^n)^(1/n)."""
    y = np.asarray(y, dtype=float)
    return y / (1 + (y / v_clip) ** order) ** (1 / order)


def clip_level(linear_peak, output_peak, order=CLIP_ORDER):
    """v_clip of the soft clip that turns linear_peak into output_peak."""
    linear = _positive("linear peak", linear_peak)
    output = _positive("output peak", output_peak)
    if output >= linear:
        raise MeasurementError(f"output peak {output:.4g} V is not below the linear "
                               f"{linear:.4g} V: the run does not clip")
    return linear / ((linear / output) ** order - 1) ** (1 / order)


# ----------------------------------------------------------------- noise
def noise_fit(frequencies, densities):
    """White density and 1/f corner of S(f) = vn^2 (1 + f_c / f), least squares in S."""
    f = np.asarray(frequencies, dtype=float)
    s = np.asarray(densities, dtype=float) ** 2
    if f.ndim != 1 or f.size < 2 or s.shape != f.shape:
        raise MeasurementError("noise fit needs two or more frequencies and densities")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s)) and np.all(f > 0)
            and np.all(s > 0)):
        raise MeasurementError("noise fit data are not positive and finite")
    basis = np.column_stack([np.ones_like(f), 1 / f])
    white, flicker = np.linalg.lstsq(basis, s, rcond=None)[0]
    if white <= 0:
        raise MeasurementError("the white part of the noise fit is not positive")

    # A slightly falling fit at the low end is the referral's residue, not
    # negative flicker noise, so the corner is held at zero.
    return math.sqrt(white), max(0.0, float(flicker / white))


# ----------------------------------------------------------------- figures
def iip3_dbm(tone_dbm, fundamentals, products):
    """Input intercept from one two-tone run; the lower of the two sides."""
    if not math.isfinite(tone_dbm):
        raise MeasurementError("tone power is not finite")
    first = np.abs(np.asarray(fundamentals, dtype=complex))
    third = np.abs(np.asarray(products, dtype=complex))
    if first.shape != (2,) or third.shape != (2,):
        raise MeasurementError("IIP3 needs two fundamentals and two products")
    if np.any(first <= 0) or np.any(third <= 0) or not np.all(np.isfinite(first / third)):
        raise MeasurementError("a tone or product is zero")
    return float(min(tone_dbm + 10 * math.log10(f / p) for f, p in zip(first, third)))


def out_of_band_iip3_dbm(tone_dbm, product, gain):
    """Input intercept of two equal tones outside the IF band whose product falls in it.

    The tones reach the output filtered, so the product is referred to the
    input through the gain at its own frequency (IF volts per source volt)
    and set against the tone's available power.
    """
    if not math.isfinite(tone_dbm):
        raise MeasurementError("tone power is not finite")
    gain = _positive("gain", gain)
    size = abs(complex(product))
    if not math.isfinite(size) or size <= 0:
        raise MeasurementError(f"product {product!r} is zero or not finite")
    return float((3 * tone_dbm - available_dbm(size / gain)) / 2)


def worst_gain_error_db(model_db, transistor_db):
    """Largest |model - transistor| in dB, over matching conditions."""
    model = np.asarray(model_db, dtype=float)
    circuit = np.asarray(transistor_db, dtype=float)
    if model.shape != circuit.shape or model.size < 1:
        raise MeasurementError("model and transistor gains differ in number")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(circuit))):
        raise MeasurementError("a gain is not finite")
    return float(np.max(np.abs(model - circuit)))


# ----------------------------------------------------------------- power-down
def off_state(t, v_p, v_n, delivered, t0, t1):
    """Off current and IF level, window means over [t0, t1].

    delivered holds the current each counted source drives into the
    circuit; their sum is the off current. The level is the mean of the
    two outputs.
    """
    if len(delivered) < 1:
        raise MeasurementError("no source currents to sum")
    current = sum(window_mean(t, i, t0, t1) for i in delivered)
    level = (window_mean(t, v_p, t0, t1) + window_mean(t, v_n, t0, t1)) / 2
    return current, level


def check_reproduced(name, model, circuit, tolerance):
    """The model's figure against the transistors', within an absolute tolerance."""
    if not (math.isfinite(model) and math.isfinite(circuit)):
        raise MeasurementError(f"{name}: a figure is not finite")
    if not abs(model - circuit) <= tolerance:
        raise MeasurementError(f"{name}: model {model:.6g} against transistors "
                               f"{circuit:.6g}, beyond {tolerance:g}")
    return model - circuit
