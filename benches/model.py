#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py  Model fit from transistor runs, and model against transistors
# ---------------------------------------------------------------------------

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fantail import MeasurementError                                   # noqa: E402
from fantail.model import (available_dbm, check_reproduced, clip_level,  # noqa: E402
                           commutation_factor, cubic_peak, gain_parabola, harmonic_slope,
                           iip3_dbm, input_resistance, intermod_third_order, noise_fit, off_state,
                           out_of_band_iip3_dbm, pole_from_gains, pole_response,
                           source_amplitude, worst_gain_error_db)
from fantail.ngspice import Session                                    # noqa: E402
from fantail.power import mean_power                                   # noqa: E402
from fantail.wave import (check_common_mode, mean_common_mode_error_mv,  # noqa: E402
                          read_wrdata, tone_phasor)

# ----------------------------------------------------------------- conditions
F_LO     = 1.5e9
LO_PEAK  = 0.5
T_STEP   = 10e-12
T_START  = 100e-9
T_STOP   = 300e-9
F_IF     = 5e6
F_HIGH   = 10e6
GAIN_DBM = -40
CLIP_DBM = -20
CODES    = (-63, 0, 63)

# two-tone run of the model, 1 us window for 1 MHz spacing
TONES        = (5e6, 6e6)
PRODUCTS     = (4e6, 7e6)
TONE_DBM     = -40
T_TONE_STOP  = 1.1e-6

# a3 comes from transistor two-tone runs at the model's own tones. A single
# tone's third harmonic at 15 MHz read a3 three times the in-band one at tt,
# and rose 3.8 dB a dB between -35 and -30 dBm as the outputs neared their
# swing; the IF amplifier's distortion depends on frequency, which the
# model's cubic does not.
IM3_DBM      = (-46, -40)

# out-of-band pair, product 2 f1 - f2 at the gain run's IF
OOB_TONES   = (20e6, 35e6)
OOB_PRODUCT = 5e6
OOB_DBM     = (-40, -35)
OOB_SLOPE   = (2.8, 3.2)

# The pair runs at half the step and is read from 200 ns. At 10 ps the
# model's 3 GHz ripple leaves a floor 23 dB under the -40 dBm product, and
# at 100 ns the start of a 14 MHz IF pole (ss_hot) is still 6% of it.
OOB_STEP    = 5e-12
OOB_START   = 200e-9
OOB_STOP    = 400e-9

# Power-down starts from its own enable-low operating point with the LO and
# a -40 dBm tone running. At 20 ns the gate network still returns about
# 20 nA through vgate (3 nA at 200 ns, tt), which the off current includes.
T_OFF_START = 20e-9
T_OFF_STOP  = 40e-9
OFF_SAVED   = ("v(if_p)", "v(if_n)", "i(vdd)", "i(vcm)", "i(vgate)", "i(ven)")

# The pull-down is stated, not fitted: 10 uA into one output with enable low
# moved it 7.6 mV at tt and 10.0 mV at ss_hot (operating point, transistors).
R_OFF       = 750

# model against transistors in power-down
OFF_CURRENT_TOLERANCE = 1e-9
OFF_LEVEL_TOLERANCE   = 1e-4

# noise: fit band and the reported frequency
NOISE_BAND = (100e3, 2e6)
F_NOISE    = 1e6

K_LO  = 20
OSDI  = ROOT / "build/model/fantail_mixer.osdi"
HALF_P = "v(xdut.xcore.xopen.xrfcore.hp)"
HALF_N = "v(xdut.xcore.xopen.xrfcore.hn)"
SAVED  = ("v(if_p)", "v(if_n)", "v(vcm)", "v(rf_p)", "v(rf_n)", "v(vdd)", "i(vdd)")

# ----------------------------------------------------------------- decks
SOURCES = """
.param code = 0
.param enable = 1
.param vrf1 = 0
.param vrf2 = 0
.param fif1 = {f_if}
.param fif2 = {f_high}

* supplies and references
vdd   vdd   0 {vdd}
vcm   vcm   0 {vcm}
vgate vgate 0 {vgate}
vib   vib   0 {vdd}
iib   vib   ibias 10u

* The enable pin is tied to vdd through a source that reads 0 V until the
* power-down run sets enable = 0. The ibias reference has its own supply,
* so the pin currents of vdd, vcm and vgate leave it out.
ven   vdd   enable {{(1 - enable) * {vdd}}}

* RF: two tones in series, 100 ohm differential
vrf1p rfs_p rft_p dc 0 ac 0.5 sin(0 {{vrf1 / 2}} {{{flo} + fif1}})
vrf2p rft_p 0     sin(0 {{vrf2 / 2}} {{{flo} + fif2}})
vrf1n rfs_n rft_n dc 0 ac 0.5 180 sin(0 {{-vrf1 / 2}} {{{flo} + fif1}})
vrf2n rft_n 0     sin(0 {{-vrf2 / 2}} {{{flo} + fif2}})
rrfp  rfs_p rf_p 50
rrfn  rfs_n rf_n 50

* LO, 0.5 V peak each side through 50 ohm
vlop  los_p 0 sin(0 {lo} {flo})
vlon  los_n 0 sin(0 {{-{lo}}} {flo})
rlop  los_p lo_p 50
rlon  los_n lo_n 50

xtrim trim5 trim4 trim3 trim2 trim1 trim0 trim_sign trim_drive code={{code}}
cl_p if_p 0 2p
cl_n if_n 0 2p
"""

TRANSISTOR = """* Fantail mixer model fit, transistor runs
.include {header}
.include {netlist}
.include {root}/spice/fm_core.spice
.include {root}/spice/fantail_mixer.spice
.include {root}/benches/trim_drive.spice
{sources}
xdut rf_p rf_n lo_p lo_n if_p if_n vcm vgate ibias
+    trim5 trim4 trim3 trim2 trim1 trim0 trim_sign enable vdd 0 fantail_mixer
.end
"""

MODEL = """* Fantail mixer model in the mixer testbench's conditions
.include {root}/benches/trim_drive.spice
.param vdd = {vdd}
{sources}
ndut rf_p rf_n lo_p lo_n if_p if_n vcm vgate ibias
+    trim5 trim4 trim3 trim2 trim1 trim0 trim_sign enable vdd 0 fantail_fitted
.model fantail_fitted fantail_mixer
{parameters}
.end
"""


def sources(vdd, vcm, vgate):
    return SOURCES.format(f_if=F_IF, f_high=F_HIGH, vdd=vdd, vcm=vcm, vgate=vgate,
                          flo=F_LO, lo=LO_PEAK)


# ----------------------------------------------------------------- runs
class Runs:
    """One ngspice session; each transient is written to its own file."""

    def __init__(self, folder, deck, name):
        self.folder = Path(folder)
        self.session = Session(deck, self.folder / f"{name}.log")
        self.name = name
        self.cm_errors = []

    def record(self, label, code, levels, t_stop, fif, enable, saved, t_step=T_STEP):
        amplitudes = [source_amplitude(level) if level is not None else 0.0 for level in levels]
        path = self.folder / f"{self.name}_{label}"
        self.session.run(f"alterparam code = {code}",
                         f"alterparam enable = {enable}",
                         f"alterparam vrf1 = {amplitudes[0]:.9g}",
                         f"alterparam vrf2 = {amplitudes[1]:.9g}",
                         f"alterparam fif1 = {fif[0]:.9g}",
                         f"alterparam fif2 = {fif[1]:.9g}",
                         "reset", "save " + " ".join(saved),
                         f"tran {t_step} {t_stop} 0 {t_step}",
                         f"wrdata {path} " + " ".join(saved), "destroy all")
        return read_wrdata(path, ("time",) + saved)

    def transient(self, label, code, levels, t_stop=T_STOP, fif=(F_IF, F_HIGH), t_step=T_STEP):
        wave = self.record(label, code, levels, t_stop, fif, 1, SAVED, t_step)
        t_end = min(t_stop, float(wave["time"][-1]))
        error = mean_common_mode_error_mv(wave["time"], wave["v(if_p)"], wave["v(if_n)"],
                                          float(wave["v(vcm)"][-1]), t_end - 1 / F_IF, t_end)
        self.cm_errors.append(check_common_mode(error))
        return wave

    def power_down(self):
        """Off current and IF level with enable low, the LO and a -40 dBm tone running."""
        wave = self.record("off", 0, (GAIN_DBM, None), T_OFF_STOP, (F_IF, F_HIGH), 0, OFF_SAVED)
        delivered = [-wave["i(vdd)"] - wave["i(ven)"], -wave["i(vcm)"], -wave["i(vgate)"]]
        return off_state(wave["time"], wave["v(if_p)"], wave["v(if_n)"], delivered,
                         T_OFF_START, T_OFF_STOP)

    def shift_mv(self, code):
        self.session.run(f"alterparam code = {code}", "alterparam enable = 1", "reset", "op")
        value = self.session.value(f"1e3 * ({HALF_N} - {HALF_P})")
        self.session.run("destroy all")
        return value

    def close(self):
        return self.session.close()


def differential(wave):
    return wave["time"], wave["v(if_p)"] - wave["v(if_n)"]


def phasor(wave, frequency, t_stop=T_STOP):
    t, v = differential(wave)
    return tone_phasor(t, v, frequency, T_START, t_stop)


def window(wave, t_stop=T_STOP):
    t, v = differential(wave)
    inside = (t >= T_START) & (t <= t_stop)
    return t[inside], v[inside]


# ----------------------------------------------------------------- transistor fit
def fit_transistors(runs):
    """Model parameters and the transistor gains, all from this corner."""
    conv = commutation_factor(K_LO, 2 * LO_PEAK)
    a_gain = source_amplitude(GAIN_DBM)

    shifts = {code: runs.shift_mv(code) * 1e-3 for code in CODES}
    gains, offsets, highs, port = {}, {}, {}, None
    for code in CODES:
        wave = runs.transient(f"gain_{code}", code, (GAIN_DBM, GAIN_DBM))
        gains[code] = abs(phasor(wave, F_IF)) / a_gain
        highs[code] = abs(phasor(wave, F_HIGH)) / a_gain
        t, v = window(wave)
        offsets[code] = float(np.trapezoid(v, t) / (t[-1] - t[0]))
        if code == 0:
            port = abs(tone_phasor(wave["time"], wave["v(rf_p)"] - wave["v(rf_n)"],
                                   F_LO + F_IF, T_START, T_STOP))
            supply = float(wave["v(vdd)"][-1])
            power = mean_power(wave["time"], [(wave["v(vdd)"], -wave["i(vdd)"])],
                               T_START, T_STOP)

    f_pole = pole_from_gains(gains[0], F_IF, highs[0], F_HIGH)
    r_in = input_resistance(port, a_gain)
    share = r_in / (r_in + 100)
    path = share * conv * pole_response(F_IF, f_pole)
    a1 = gains[0] / path
    g1, g2 = gain_parabola([shifts[c] for c in CODES], [gains[c] for c in CODES])
    c2, c1, c0 = np.polyfit([shifts[c] for c in CODES], [offsets[c] for c in CODES], 2)

    # third order from two tones at two levels below clipping
    u_levels, tones, products = [], [], []
    for level in IM3_DBM:
        wave = runs.transient(f"im3_{-level}", 0, (level, level), t_stop=T_TONE_STOP, fif=TONES)
        u_levels.append([source_amplitude(level) * share * conv * pole_response(f, f_pole)
                         for f in TONES])
        tones.append([phasor(wave, f, T_TONE_STOP) for f in TONES])
        products.append([phasor(wave, f, T_TONE_STOP) for f in PRODUCTS])
    u_levels, tones, products = np.array(u_levels), np.array(tones), np.array(products)
    a3 = intermod_third_order(u_levels[:, 0], u_levels[:, 1], tones[:, 0], tones[:, 1],
                              products[:, 0], products[:, 1])
    top = IM3_DBM.index(max(IM3_DBM))
    worse = int(np.argmax(np.abs(products[top]) / np.abs(tones[top])))

    # clip level from the output swing of a heavily driven run
    wave = runs.transient("clip", 0, (CLIP_DBM, None))
    _, v = window(wave)
    peak = float(np.max(np.abs(v - np.mean(v))))
    linear = cubic_peak(a1, a3, source_amplitude(CLIP_DBM) * path)
    v_clip = clip_level(linear, peak)

    off_current, off_level = runs.power_down()

    d_code = (shifts[63] - shifts[-63]) / 126
    parameters = {"a1": a1, "g1": g1, "g2": g2, "a3": a3, "f_pole": f_pole, "v_clip": v_clip,
                  "k_lo": K_LO, "c0": c0, "c1": c1, "c2": c2, "d_zero": shifts[0],
                  "d_code": d_code, "conv": conv, "r_in": r_in,
                  "i_dd": power / supply, "i_off": off_current, "v_off": off_level,
                  "r_off": R_OFF}
    figures = {"gains": gains, "im3_slope": harmonic_slope(IM3_DBM, products[:, worse]),
               "offsets": offsets, "shifts": shifts, "path": path,
               "off_current": off_current, "off_level": off_level}
    return parameters, figures


def fit_noise(folder, header, netlist, path):
    """White and 1/f input noise from the noise testbench's static deck."""
    text = (ROOT / "benches/noise.sp").read_text()
    body = text.split("\n.control", 1)[0].split("\n", 1)[1].replace("$ROOT", str(ROOT))
    deck = Path(folder) / "model_noise.sp"
    deck.write_text(f"* Fantail mixer model fit, static noise\n.include {header}\n"
                    f".include {netlist}\n{body}\n.end\n")
    session = Session(deck, Path(folder) / "model_noise.log")
    out = Path(folder) / "model_noise_out"
    try:
        session.run("alterparam code = 0", "alterparam rforce = 1", "alterparam lo_amp = 0",
                    "reset", "noise v(if_p, if_n) vsrc_p dec 10 100k 10meg",
                    "setplot previous", f"wrdata {out} onoise_spectrum")
    finally:
        failed = session.close()
    if failed:
        raise MeasurementError("ngspice ended with an error on the noise deck")
    data = read_wrdata(out, ("frequency", "onoise_spectrum"))
    f, density = data["frequency"], data["onoise_spectrum"]
    band = (f >= NOISE_BAND[0] * 0.999) & (f <= NOISE_BAND[1] * 1.001)
    return noise_fit(f[band], [d / path(x) for x, d in zip(f[band], density[band])])


# ----------------------------------------------------------------- model runs
def model_deck(folder, parameters, vdd, vcm, vgate):
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI} is missing: make model builds it")
    lines = "\n".join(f"+ {name:<8} = {value:.9g}" for name, value in parameters.items())
    deck = Path(folder) / "model_run.sp"
    deck.write_text(MODEL.format(root=ROOT, vdd=vdd, sources=sources(vdd, vcm, vgate),
                                 parameters=lines))
    return deck


def model_noise_nv(runs, path):
    """Model's own input noise at F_NOISE, from .noise over its fitted gain."""
    out = runs.folder / "model_run_noise"
    runs.session.run("alterparam code = 0", "alterparam enable = 1", "alterparam vrf1 = 0",
                     "alterparam vrf2 = 0",
                     "reset", "noise v(if_p, if_n) vrf1p dec 10 100k 10meg",
                     "setplot previous", f"wrdata {out} onoise_spectrum", "destroy all")
    data = read_wrdata(out, ("frequency", "onoise_spectrum"))
    density = float(np.exp(np.interp(math.log(F_NOISE), np.log(data["frequency"]),
                                     np.log(data["onoise_spectrum"]))))
    return 1e9 * density / path(F_NOISE)


def failed(runs, stage, error):
    print(f"model: {stage}: {error}", file=sys.stderr)
    if runs is not None:
        runs.close()
    return 1


def environment():
    return (os.environ.get("SIGNOFF_DIR", "."), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_VDD"],
            os.environ["SIGNOFF_VCM"], os.environ["SIGNOFF_VGATE"])


def main():
    folder, header, netlist, vdd, vcm, vgate = environment()
    folder = Path(folder)
    deck = folder / "model_fit.sp"
    deck.write_text(TRANSISTOR.format(header=header, netlist=netlist, root=ROOT,
                                      sources=sources(vdd, vcm, vgate)))
    runs = Runs(folder, deck, "fit")
    try:
        parameters, figures = fit_transistors(runs)
    except MeasurementError as error:
        return failed(runs, "transistor runs", error)
    if runs.close():
        return failed(None, "transistor runs", "ngspice ended with an error")
    print(f"if_cm_error_mv = {max(runs.cm_errors, key=abs):.2f}")

    # the gain from the source's open-circuit voltage to the IF at f
    share = parameters["r_in"] / (parameters["r_in"] + 100)
    base = parameters["a1"] * share * parameters["conv"]
    def gain_at(f):
        return base * pole_response(f, parameters["f_pole"])

    try:
        vn_source, f_corner = fit_noise(folder, header, netlist, gain_at)
    except MeasurementError as error:
        print(f"model: noise: {error}", file=sys.stderr)
        return 1
    parameters["vn_white"] = vn_source * share
    parameters["f_corner"] = f_corner

    # the fitted card, for the long records on the model
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "parameters": parameters,
              "transistor": {"gain_db": {str(c): 20 * math.log10(g)
                                         for c, g in figures["gains"].items()},
                             "offset_mv": {str(c): 1e3 * o for c, o in figures["offsets"].items()},
                             "shift_mv": {str(c): 1e3 * d for c, d in figures["shifts"].items()},
                             "off_current_ua": 1e6 * figures["off_current"],
                             "off_level_mv": 1e3 * figures["off_level"]}}
    (folder / "model_parameters.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"a1 = {parameters['a1']:.4f}")
    print(f"f_pole_mhz = {parameters['f_pole'] / 1e6:.4f}")
    print(f"a3 = {parameters['a3']:.5g}")
    print(f"im3_slope = {figures['im3_slope']:.3f}")
    print(f"v_clip = {parameters['v_clip']:.4f}")
    print(f"r_in_ohm = {parameters['r_in']:.3f}")
    print(f"c0_mv = {1e3 * parameters['c0']:.4f}")
    print(f"c1 = {parameters['c1']:.5g}")
    print(f"c2_per_v = {parameters['c2']:.5g}")
    print(f"d_code_mv = {1e3 * parameters['d_code']:.5f}")
    print(f"vn_fit_nv = {1e9 * vn_source:.4f}")
    print(f"f_corner_khz = {f_corner / 1e3:.3f}")
    print(f"off_current_ua = {1e6 * figures['off_current']:.5f}")
    print(f"off_level_mv = {1e3 * figures['off_level']:.4f}")

    # model in the mixer testbench's conditions
    try:
        runs = Runs(folder, model_deck(folder, parameters, vdd, vcm, vgate), "model")
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    try:
        model_db, circuit_db = [], []
        for code in CODES:
            wave = runs.transient(f"gain_{code}", code, (GAIN_DBM, GAIN_DBM))
            model_db.append(20 * math.log10(abs(phasor(wave, F_IF)) / source_amplitude(GAIN_DBM)))
            circuit_db.append(20 * math.log10(figures["gains"][code]))
            print(f"trim_code = {code}")
            print(f"transistor_gain_db = {circuit_db[-1]:.3f}")
            print(f"model_gain_db = {model_db[-1]:.3f}")
        error_db = worst_gain_error_db(model_db, circuit_db)
        gain_product = 10 ** (model_db[CODES.index(0)] / 20)

        wave = runs.transient("two_tone", 0, (TONE_DBM, TONE_DBM), t_stop=T_TONE_STOP, fif=TONES)
        fundamentals = [phasor(wave, f, T_TONE_STOP) for f in TONES]
        products = [phasor(wave, f, T_TONE_STOP) for f in PRODUCTS]
        iip3 = iip3_dbm(TONE_DBM, fundamentals, products)

        # out-of-band pair at two levels, the lower one giving the intercept
        oob_products = []
        for level in OOB_DBM:
            wave = runs.transient(f"oob_{-level}", 0, (level, level), t_stop=OOB_STOP,
                                  fif=OOB_TONES, t_step=OOB_STEP)
            t, v = differential(wave)
            oob_products.append(tone_phasor(t, v, OOB_PRODUCT, OOB_START, OOB_STOP))
        oob_slope = harmonic_slope(OOB_DBM, oob_products)
        if not OOB_SLOPE[0] <= oob_slope <= OOB_SLOPE[1]:
            raise MeasurementError(f"out-of-band product rises {oob_slope:.3f} dB a dB "
                                   f"from {OOB_DBM[0]} to {OOB_DBM[1]} dBm, not a third order")
        low = OOB_DBM.index(min(OOB_DBM))
        iip3_oob = out_of_band_iip3_dbm(OOB_DBM[low], oob_products[low], gain_product)

        model_off_current, model_off_level = runs.power_down()
        check_reproduced("off current", model_off_current, figures["off_current"],
                         OFF_CURRENT_TOLERANCE)
        check_reproduced("off level", model_off_level, figures["off_level"], OFF_LEVEL_TOLERANCE)
        noise_nv = model_noise_nv(runs, gain_at)
    except MeasurementError as error:
        return failed(runs, "model runs", error)
    if runs.close():
        return failed(None, "model runs", "ngspice ended with an error")

    if parameters["a3"] != 0:
        u_ip3 = math.sqrt(4 / 3 * parameters["a1"] / abs(parameters["a3"]))
        estimate = available_dbm(u_ip3 / gain_at(sum(TONES) / 2) * parameters["a1"])
        print(f"iip3_estimate_dbm = {estimate:.3f}")
    print(f"model_vn_in_nv = {noise_nv:.3f}")
    print(f"iip3_dbm = {iip3:.3f}")
    print(f"iip3_oob_slope = {oob_slope:.3f}")
    print(f"iip3_oob_dbm = {iip3_oob:.3f}")
    print(f"model_off_current_ua = {1e6 * model_off_current:.5f}")
    print(f"model_off_level_mv = {1e3 * model_off_level:.4f}")
    print(f"gain_error_db = {error_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
