import math
import re
import sys
from dataclasses import asdict, dataclass, replace

import numpy as np

from .eq_ac import TEMPLATE as EQ_AC, fit_code, responses
from .measure import MeasureError, bandwidth_3db
from .raw import RawError, read_raw
from .spice import ROOT, Setup, SpiceError
from .trim import step_mv

OSDI = ROOT / "build" / "model" / "haber_lume.osdi"
DECISION = "benches/model_decision.sp"
DECISION_CODE = 16  # trim code of the DC analyses in DECISION
CODES = (0, 7)
UNITS = 13
LOADS = 12
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
AMP_ROUT = 8.7e3  # ohm, amp_rout left at its default in model/haber_lume.va
TANH_SPAN = 2 * math.atanh(0.8)  # 10 to 90% of a tanh, in units of its range
FLIPS = (0.5e-9, 3e-9)  # times of the rising and falling flips in DECISION
SATURATED = 20  # op,on before a flip, in slicer ranges


@dataclass
class Parameters:
    """Parameters of model/haber_lume.va, in SI units."""

    follower_gain: float
    follower_rout: float
    gm1: float
    gm_unit: float
    ro: float
    cout: float
    ca_fixed: float
    ca_step: float
    cp: float
    cp_step: float
    amp_gain: float
    amp_pole: float
    trim_current: float
    slicer_range: float
    slicer_pole: float
    switch_r: float = 0.0  # the bank's switches ideal unless measured


def read_figures(text, names):
    """Figures printed as 'name = value', each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{match.group(1)} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)} reads '{match.group(2)}'") from None
            if not np.isfinite(value):
                raise MeasureError(f"{match.group(1)} is {value}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the log")
    return found


def bw_error_pct(model_hz, chain_hz):
    """Distance of the model's bandwidth from the transistors', as a magnitude."""
    if not (np.isfinite(model_hz) and np.isfinite(chain_hz)) or model_hz <= 0 or chain_hz <= 0:
        raise MeasureError(f"bandwidths {model_hz:.4g} and {chain_hz:.4g} Hz must be positive")
    return abs(model_hz / chain_hz - 1) * 100


def worst(errors):
    """Largest error and the code where it falls; a tie goes to the lower code."""
    if not errors:
        raise MeasureError("no code was compared")
    code = max(sorted(errors), key=lambda key: errors[key])
    return code, errors[code]


def admittance_at(freq, admittance, at_hz):
    """Admittance interpolated on a log-frequency grid."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"{at_hz:.4g} Hz lies outside the sweep")
    log_freq = np.log10(freq)
    return complex(np.interp(np.log10(at_hz), log_freq, np.real(admittance)),
                   np.interp(np.log10(at_hz), log_freq, np.imag(admittance)))


def amplifier(freq, response):
    """Low-frequency gain and -3 dB frequency of a one-pole amplifier."""
    gain = np.real(response[0])
    if gain <= 0 or abs(np.imag(response[0])) > 0.05 * gain:
        raise MeasureError(f"amplifier's low-frequency response {response[0]:.4g} is not a positive gain")
    return float(abs(response[0])), bandwidth_3db(freq, response)


def crossing(x, y, level, after=None, rising=True):
    """x where y first crosses level in the given direction, after x = after; linear between points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 2:
        raise MeasureError("a crossing needs two arrays of equal length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a crossing's data hold a value that is not finite")
    side = y - level if rising else level - y
    for index in range(len(x) - 1):
        if after is not None and x[index + 1] <= after:
            continue
        if side[index] < 0 <= side[index + 1]:
            return float(x[index] + (x[index + 1] - x[index]) * -side[index] / (side[index + 1] - side[index]))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")


def dc_gain(params):
    """The model's gain from inp,inn to op,on at DC: Af gm1 / (12 gm_unit + 13/ro) A."""
    return params.follower_gain * params.gm1 / (LOADS * params.gm_unit + UNITS / params.ro) * params.amp_gain


def trim_current(step, gain):
    """trim_current that gives the model an input-referred trim step of step volts.

    A step of I between op and on moves op,on by 2 amp_rout I, which the chain's
    DC gain refers to the input: step = 2 amp_rout I / gain.
    """
    if not (math.isfinite(step) and step > 0):
        raise MeasureError(f"trim step {step:.4g} V is not above zero: a dead or reversed DAC")
    if not (math.isfinite(gain) and gain > 0):
        raise MeasureError(f"DC gain {gain:.4g} is not above zero")
    return step * gain / (2 * AMP_ROUT)


def trim_step_opon(params):
    """The model's op,on shift a trim step, in volts."""
    step = 2 * AMP_ROUT * params.trim_current
    if not (math.isfinite(step) and step > 0):
        raise MeasureError(f"trim_current {params.trim_current:.4g} A gives no step")
    return step


def slicer_range(opon, dout, vdd):
    """Half-width of the tanh whose 10 to 90% span of dout matches the slicer's, in op,on volts."""
    low = crossing(opon, dout, 0.1 * vdd)
    high = crossing(opon, dout, 0.9 * vdd)
    if not high > low:
        raise MeasureError(f"dout reaches 90% at {high:.4g} V of op,on, not above its 10% at {low:.4g} V")
    return (high - low) / TANH_SPAN


def slicer_gain(opon, dout):
    """Steepest slope of dout against op,on."""
    opon = np.asarray(opon, dtype=float)
    steps = np.diff(opon)
    if len(steps) < 2 or np.any(steps <= 0):
        raise MeasureError("op,on does not rise through the sweep")
    return float(np.max(np.diff(np.asarray(dout, dtype=float)) / steps))


def flip_delays(time, opon, dout, vdd, flips=FLIPS, range_v=None):
    """Delay from op,on crossing zero to dout crossing vdd/2, for the rising and the falling flip."""
    delays = []
    for start, rising in zip(flips, (True, False)):
        if range_v is not None:
            before = float(np.interp(start, time, opon))
            if (-before if rising else before) < SATURATED * range_v:
                raise MeasureError(f"op,on is {before * 1e3:.3g} mV before the flip at {start * 1e9:.3g} ns, "
                                   "too near the trip point to saturate the slicer")
        into = crossing(time, opon, 0.0, after=start, rising=rising)
        out = crossing(time, dout, vdd / 2, after=into, rising=rising)
        delays.append(out - into)
    return tuple(delays)


def slicer_pole(delay):
    """Pole after a saturated tanh whose output crosses half its step delay seconds later."""
    if not (math.isfinite(delay) and delay > 0):
        raise MeasureError(f"slicer delay {delay:.4g} s is not above zero")
    return math.log(2) / (2 * math.pi * delay)


# BLOCK MEASUREMENTS
def parts(setup, code, at_hz):
    """Follower, Ca, Cp and post_amp from benches/model_parts.sp; Cp is Im(Y)/w less Ca at at_hz."""
    folder = setup.run(f"parts_code{code}", "benches/model_parts.sp", {"code": code})
    figures = read_figures((folder / "run.log").read_text(),
                           ("ap_level_mv", "eq_level_mv", "follower_gain", "follower_rout_ohm"))
    plot = read_raw(folder / "parts.raw")[0]
    freq = np.real(plot.scale)
    omega = 2 * np.pi * at_hz
    bank = admittance_at(freq, plot["yca"], at_hz)
    ca = bank.imag / omega
    total = admittance_at(freq, plot["ypp"], at_hz).imag / omega
    gain, pole = amplifier(freq, plot["amp"])
    if ca <= 0 or total <= ca:
        raise MeasureError(f"Ca {ca:.4g} F and Ca + Cp {total:.4g} F make no sense")
    return {
        "ap_level": figures["ap_level_mv"] / 1e3,
        "follower_gain": figures["follower_gain"],
        "follower_rout": figures["follower_rout_ohm"],
        "ca": ca,
        "bank": bank,
        "omega": omega,
        "cp": total - ca,
        "amp_gain": gain,
        "amp_pole": pole,
    }


def unit(setup, ap_level):
    """gm1 at the follower's output level; the load unit's gm, ro and Cout at the eqp,eqn level."""
    folder = setup.run("unit", "benches/unit.sp", {"acm": ap_level})
    figures = read_figures((folder / "run.log").read_text(), ("gm_us", "gm_shared_us", "ro_kohm", "cout_ff"))
    if figures["ro_kohm"] <= 0 or figures["cout_ff"] < 0:
        raise MeasureError(f"ro {figures['ro_kohm']} kohm and Cout {figures['cout_ff']} fF make no sense")
    return {
        "gm1": figures["gm_us"] * 1e-6,
        "gm_unit": figures["gm_shared_us"] * 1e-6,
        "ro": figures["ro_kohm"] * 1e3,
        "cout": figures["cout_ff"] * 1e-15,
    }


def decision(setup):
    """Trim step, chain gain, slicer range and pole from DECISION on the whole chain."""
    folder = setup.run("decision", DECISION)
    sweep = read_raw(folder / "trips.raw")[0]
    inputs = np.real(sweep["v(input)"])
    opon = np.real(sweep["opon"])
    dout = np.real(sweep["v(dout)"])
    if len(inputs) < 8 or len(inputs) % 2:
        raise MeasureError(f"the trip sweeps hold {len(inputs)} points, not two equal halves")
    half = len(inputs) // 2
    trips, ranges, gains, slopes = {}, [], [], []
    for code, part in ((DECISION_CODE, slice(0, half)), (-DECISION_CODE, slice(half, None))):
        trips[code,] = crossing(inputs[part], dout[part], setup.vdd / 2) * 1e3
        ranges.append(slicer_range(opon[part], dout[part], setup.vdd))
        gains.append(slicer_gain(opon[part], dout[part]))
        slopes.append(np.polyfit(inputs[part], opon[part], 1)[0])
    flip = read_raw(folder / "flip.raw")[0]
    range_v = float(np.mean(ranges))
    delays = flip_delays(np.real(flip.scale), np.real(flip["opon"]), np.real(flip["v(dout)"]), setup.vdd,
                         range_v=range_v)
    return {
        "trips_mv": trips,
        "step": step_mv(trips) / 1e3,
        "chain_gain": float(np.mean(slopes)),
        "slicer_range": range_v,
        "slicer_gain": float(np.mean(gains)),
        "delays": delays,
        "slicer_pole": slicer_pole(float(np.mean(delays))),
    }


def switched_unit(low, high, span):
    """Series capacitance and switch resistance of one bank unit.

    The units switched in between the two codes are the high code's bank
    admittance less the low code's capacitance at the high code's frequency,
    span units in parallel. The low code's bank holds no switch in series.
    """
    switched = high["bank"] - 1j * high["omega"] * low["ca"]
    if span <= 0 or switched == 0:
        raise MeasureError(f"no units switched in over {span} codes")
    impedance = span / switched
    if not (impedance.imag < 0 and impedance.real > 0):
        raise MeasureError(f"a bank unit reads {impedance:.4g} ohm, not a capacitor behind a switch")
    return -1 / (high["omega"] * impedance.imag), impedance.real


def parameters(low, high, unit_figures, decision_figures, codes=CODES):
    """Model parameters from parts at two codes and the decision run; Ca and Cp are linear in the code."""
    first, last = codes
    span = last - first
    ca_step, switch_r = switched_unit(low, high, span)
    cp_step = (high["cp"] - low["cp"]) / span
    ca_fixed = low["ca"] - first * ca_step
    cp_fixed = low["cp"] - first * cp_step
    params = Parameters(
        follower_gain=low["follower_gain"],
        follower_rout=low["follower_rout"],
        gm1=unit_figures["gm1"],
        gm_unit=unit_figures["gm_unit"],
        ro=unit_figures["ro"],
        cout=unit_figures["cout"],
        ca_fixed=ca_fixed,
        ca_step=ca_step,
        # the model's cp is what lies outside the units' own Cout
        cp=cp_fixed - UNITS * unit_figures["cout"],
        cp_step=cp_step,
        amp_gain=low["amp_gain"],
        amp_pole=low["amp_pole"],
        trim_current=math.nan,
        slicer_range=decision_figures["slicer_range"],
        slicer_pole=decision_figures["slicer_pole"],
        switch_r=switch_r,
    )
    # the step is matched at the input through the model's own DC gain
    return replace(params, trim_current=trim_current(decision_figures["step"], dc_gain(params)))


def model_bandwidth(setup, params, code, fchan, name="model"):
    folder = setup.run(f"{name}_code{code}", "benches/model_ac.sp",
                       {"code": code, "fchan": fchan, **asdict(params)}, osdi=[OSDI])
    plot = read_raw(folder / "model_ac.raw")[0]
    return bandwidth_3db(np.real(plot.scale), plot["chain_out"] / plot["sig"])


def chain_bandwidth(setup, code, fchan):
    folder = setup.run(f"chain_code{code}", EQ_AC, {"code": code, "fchan": fchan})
    freq, _, chain = responses(folder)
    return bandwidth_3db(freq, chain)


@dataclass
class Agreement:
    params: Parameters
    measured: dict  # parts of each code
    zeros: dict  # transistor chain's fitted zero of each code
    chain: dict  # transistor chain's bandwidth, channel pole at that zero
    decision: dict  # trim step, slicer range and pole of the transistor chain


def measure(setup):
    """Block measurements at this corner, the model's parameters and the chain's bandwidth at codes 0 and 7."""
    if not OSDI.is_file():
        raise SpiceError(f"{OSDI} is missing; make model compiles it")
    zeros, chain, measured = {}, {}, {}
    for code in CODES:
        fit = fit_code(setup, code)
        zeros[code] = fit.zero_hz
        chain[code] = chain_bandwidth(setup, code, fit.zero_hz)
        measured[code] = parts(setup, code, chain[code])
    unit_figures = unit(setup, measured[CODES[0]]["ap_level"])
    decision_figures = decision(setup)
    params = parameters(measured[CODES[0]], measured[CODES[1]], unit_figures, decision_figures)
    return Agreement(params, measured, zeros, chain, decision_figures)


def model_zero(params, code):
    return params.gm1 / (2 * np.pi * (params.ca_fixed + code * params.ca_step))


def main():
    try:
        setup = Setup()
        found = measure(setup)
        params, measured, zeros, chain = found.params, found.measured, found.zeros, found.chain
        decided = found.decision
        gain = dc_gain(params)
        step_opon = trim_step_opon(params)
        model = {code: model_bandwidth(setup, params, code, zeros[code]) for code in CODES}
        errors = {code: bw_error_pct(model[code], chain[code]) for code in CODES}
        # the same model with Cp left at the units' own Cout, which is how Cp is usually missed
        bare = replace(params, cp=0.0, cp_step=0.0)
        cout_only = {code: bw_error_pct(model_bandwidth(setup, bare, code, zeros[code], "cout_only"), chain[code])
                     for code in CODES}
        # the same model with ideal bank switches, which is how the code-7 bandwidth read high
        ideal = replace(params, switch_r=0.0)
        ideal_switch = {code: bw_error_pct(model_bandwidth(setup, ideal, code, zeros[code], "ideal_switch"),
                                           chain[code]) for code in CODES}
        code, error = worst(errors)
    except (SpiceError, RawError, MeasureError, OSError, ValueError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    print(f"gm1_us = {params.gm1 * 1e6:.3f}")
    print(f"gm_unit_us = {params.gm_unit * 1e6:.3f}")
    print(f"ro_kohm = {params.ro / 1e3:.1f}")
    print(f"cout_ff = {params.cout * 1e15:.2f}")
    print(f"follower_gain = {params.follower_gain:.4f}")
    print(f"follower_rout_ohm = {params.follower_rout:.1f}")
    print(f"post_amp_gain = {params.amp_gain:.3f}")
    print(f"post_amp_pole_mhz = {params.amp_pole / 1e6:.1f}")
    print(f"ca_step_pf = {params.ca_step * 1e12:.4f}")
    print(f"switch_ohm = {params.switch_r:.1f}")
    print(f"chain_gain_at_trips = {decided['chain_gain']:.4f}")
    print(f"model_dc_gain = {gain:.4f}")
    for (trim_code,), trip in sorted(decided["trips_mv"].items()):
        print(f"trip_mv_{'minus' if trim_code < 0 else 'plus'}{abs(trim_code)} = {trip:.4f}")
    print(f"trim_lsb_mv = {decided['step'] * 1e3:.4f}")
    print(f"trim_current_na = {params.trim_current * 1e9:.3f}")
    print(f"trim_step_opon_mv = {step_opon * 1e3:.4f}")
    print(f"slicer_range_mv = {params.slicer_range * 1e3:.4f}")
    print(f"slicer_gain = {decided['slicer_gain']:.0f}")
    print(f"slicer_delay_rise_ns = {decided['delays'][0] * 1e9:.4f}")
    print(f"slicer_delay_fall_ns = {decided['delays'][1] * 1e9:.4f}")
    print(f"slicer_pole_mhz = {params.slicer_pole / 1e6:.2f}")
    for each in CODES:
        print(f"ca_pf_code{each} = {measured[each]['ca'] * 1e12:.4f}")
        print(f"cp_ff_code{each} = {measured[each]['cp'] * 1e15:.1f}")
        print(f"zero_mhz_code{each} = {zeros[each] / 1e6:.4f}")
        print(f"bw_chain_mhz_code{each} = {chain[each] / 1e6:.3f}")
        print(f"bw_model_mhz_code{each} = {model[each] / 1e6:.3f}")
        print(f"bw_error_pct_code{each} = {errors[each]:.3f}")
        print(f"cout_only_error_pct_code{each} = {cout_only[each]:.3f}")
        print(f"ideal_switch_error_pct_code{each} = {ideal_switch[each]:.3f}")
    print(f"worst_code = {code}")
    print(f"bw_error_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
