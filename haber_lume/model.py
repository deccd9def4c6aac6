import re
import sys
from dataclasses import asdict, dataclass, replace

import numpy as np

from .eq_ac import TEMPLATE as EQ_AC, fit_code, responses
from .measure import MeasureError, bandwidth_3db
from .raw import RawError, read_raw
from .spice import ROOT, Setup, SpiceError

OSDI = ROOT / "build" / "model" / "haber_lume.osdi"
CODES = (0, 7)
UNITS = 13
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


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


# BLOCK MEASUREMENTS
def parts(setup, code, at_hz):
    """Follower, Ca, Cp and post_amp from benches/model_parts.sp; Cp is Im(Y)/w less Ca at at_hz."""
    folder = setup.run(f"parts_code{code}", "benches/model_parts.sp", {"code": code})
    figures = read_figures((folder / "run.log").read_text(),
                           ("ap_level_mv", "eq_level_mv", "follower_gain", "follower_rout_ohm"))
    plot = read_raw(folder / "parts.raw")[0]
    freq = np.real(plot.scale)
    omega = 2 * np.pi * at_hz
    ca = admittance_at(freq, plot["yca"], at_hz).imag / omega
    total = admittance_at(freq, plot["ypp"], at_hz).imag / omega
    gain, pole = amplifier(freq, plot["amp"])
    if ca <= 0 or total <= ca:
        raise MeasureError(f"Ca {ca:.4g} F and Ca + Cp {total:.4g} F make no sense")
    return {
        "ap_level": figures["ap_level_mv"] / 1e3,
        "follower_gain": figures["follower_gain"],
        "follower_rout": figures["follower_rout_ohm"],
        "ca": ca,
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


def parameters(low, high, unit_figures, codes=CODES):
    """Model parameters from parts at two codes; Ca and Cp are linear in the code."""
    first, last = codes
    span = last - first
    ca_step = (high["ca"] - low["ca"]) / span
    cp_step = (high["cp"] - low["cp"]) / span
    ca_fixed = low["ca"] - first * ca_step
    cp_fixed = low["cp"] - first * cp_step
    return Parameters(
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
    )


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
    params = parameters(measured[CODES[0]], measured[CODES[1]], unit_figures)
    return Agreement(params, measured, zeros, chain)


def model_zero(params, code):
    return params.gm1 / (2 * np.pi * (params.ca_fixed + code * params.ca_step))


def main():
    try:
        setup = Setup()
        found = measure(setup)
        params, measured, zeros, chain = found.params, found.measured, found.zeros, found.chain
        model = {code: model_bandwidth(setup, params, code, zeros[code]) for code in CODES}
        errors = {code: bw_error_pct(model[code], chain[code]) for code in CODES}
        # the same model with Cp left at the units' own Cout, which is how Cp is usually missed
        bare = replace(params, cp=0.0, cp_step=0.0)
        cout_only = {code: bw_error_pct(model_bandwidth(setup, bare, code, zeros[code], "cout_only"), chain[code])
                     for code in CODES}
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
    for each in CODES:
        print(f"ca_pf_code{each} = {measured[each]['ca'] * 1e12:.4f}")
        print(f"cp_ff_code{each} = {measured[each]['cp'] * 1e15:.1f}")
        print(f"zero_mhz_code{each} = {zeros[each] / 1e6:.4f}")
        print(f"bw_chain_mhz_code{each} = {chain[each] / 1e6:.3f}")
        print(f"bw_model_mhz_code{each} = {model[each] / 1e6:.3f}")
        print(f"bw_error_pct_code{each} = {errors[each]:.3f}")
        print(f"cout_only_error_pct_code{each} = {cout_only[each]:.3f}")
    print(f"worst_code = {code}")
    print(f"bw_error_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
