# ---------------------------------------------------------------------------
# loop.py  Tian return ratio from injected tones, and its margin
# ---------------------------------------------------------------------------

import math

import numpy as np

from fantail import MeasurementError
from fantail.wave import tone_phasor


# ----------------------------------------------------------------- phasors
def tone_phasors(t, v, freqs, t0, t1):
    """Complex peak amplitude of v at each tone over the window."""
    return np.array([tone_phasor(t, v, freq, t0, t1) for freq in freqs])


def sine_phasors(t, amplitude, freqs, t0, t1):
    """Phasors of amplitude * sin(2 pi f t) sampled on the simulator's own grid."""
    t = np.asarray(t, dtype=float)
    return np.array([tone_phasor(t, amplitude * np.sin(2 * math.pi * freq * t), freq, t0, t1)
                     for freq in freqs])


# ----------------------------------------------------------------- Tian
def voltage_ratio(v_amp, v_load):
    """Tv = -v(amp side) / v(load side) under voltage injection."""
    v_amp, v_load = np.asarray(v_amp, dtype=complex), np.asarray(v_load, dtype=complex)
    if np.any(np.abs(v_load) == 0):
        raise MeasurementError("no response on the load side of the voltage injection")
    return -v_amp / v_load


def current_ratio(i_amp, i_injected):
    """Ti = -i_a / (i_a + i_inj), i_a flowing from the amplifier into the load node."""
    i_amp, i_injected = np.asarray(i_amp, dtype=complex), np.asarray(i_injected, dtype=complex)
    if np.any(np.abs(i_injected) == 0):
        raise MeasurementError("injected current is zero at a tone")
    denominator = i_amp + i_injected
    if np.any(np.abs(denominator) == 0):
        raise MeasurementError("current injection returned nothing to the load")
    return -i_amp / denominator


def tian(tv, ti):
    """Return ratio T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    tv, ti = np.asarray(tv, dtype=complex), np.asarray(ti, dtype=complex)
    denominator = tv + ti + 2
    if np.any(np.abs(denominator) == 0):
        raise MeasurementError("Tv + Ti + 2 is zero")
    return (tv * ti - 1) / denominator


# ----------------------------------------------------------------- margin
def phase_deg(ratio):
    """Phase in degrees, unwrapped from the first point, which lies in -270 to +90."""
    ratio = np.asarray(ratio, dtype=complex)
    if ratio.ndim != 1 or ratio.size < 1 or not np.all(np.isfinite(ratio)):
        raise MeasurementError("return ratio is empty, not one row, or not finite")
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    return phase - 360 * math.ceil((phase[0] - 90) / 360)


def unity_margin(freqs, ratio):
    """Unity crossing and phase margin of a return ratio sampled at rising frequencies.

    The phase is unwrapped from the lowest tone, where a loop with negative
    feedback lags by less than 270 degrees, and the margin is 180 degrees
    plus the phase at the first fall through 0 dB, both interpolated in
    log frequency.
    """
    freqs = np.asarray(freqs, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if freqs.ndim != 1 or freqs.shape != ratio.shape or freqs.size < 2:
        raise MeasurementError("tones and return ratio differ in shape or are too few")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(ratio))):
        raise MeasurementError("NaN or inf in the return ratio")
    if not (np.all(freqs > 0) and np.all(np.diff(freqs) > 0)):
        raise MeasurementError("tones are not positive and rising")
    magnitude = np.abs(ratio)
    if np.any(magnitude == 0):
        raise MeasurementError("return ratio is zero at a tone")

    gain_db = 20 * np.log10(magnitude)
    phase = phase_deg(ratio)
    if gain_db[0] < 0:
        raise MeasurementError(f"loop gain is {gain_db[0]:.2f} dB at the lowest tone "
                               f"({freqs[0]:.4g} Hz): the crossing lies below the tones")
    falls = [k for k in range(len(freqs) - 1) if gain_db[k] >= 0 > gain_db[k + 1]]
    if not falls:
        raise MeasurementError("loop gain never falls through 0 dB over the tones")
    k = falls[0]
    log_f = np.log10(freqs[k:k + 2])
    share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    log_crossing = log_f[0] + share * (log_f[1] - log_f[0])
    phase_at = phase[k] + share * (phase[k + 1] - phase[k])
    return float(10 ** log_crossing), float(180 + phase_at)
