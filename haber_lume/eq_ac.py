import os
import re
import sys

import numpy as np

from .measure import MeasureError, bandwidth_3db, check_lead, fit_lead, peaking_db
from .raw import RawError, read_raw
from .spice import Setup, SpiceError

UNIT_GM = 50e-6
CA_FIXED = 1.59e-12
CA_STEP = 1.4e-12
TEMPLATE = "benches/eq_ac.sp"


def nominal_zero(code):
    if not 0 <= code <= 7:
        raise ValueError(f"code {code} is outside 0 to 7")
    return UNIT_GM / (2 * np.pi * (CA_FIXED + CA_STEP * code))


def zero_error_pct(measured, code):
    """Distance of a measured zero from nominal, as a magnitude."""
    return abs(measured / nominal_zero(code) - 1) * 100


def fit_band(code):
    nominal = nominal_zero(code)
    return nominal / 20, nominal * 2


def responses(run_folder):
    plot = read_raw(run_folder / "eq_ac.raw")[0]
    freq = plot.scale
    lead = plot["lead_out"] / plot["lead_in"]
    chain = plot["chain_out"] / plot["sig"]
    return freq, lead, chain


def follower_rout(run_folder):
    found = re.findall(r"^follower_rout_ohm = (\S+)", (run_folder / "run.log").read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError("the deck printed no single follower_rout_ohm")
    return float(found[0])


def fit_code(setup, code):
    """Signed fit of the code's lead response; the channel pole does not enter it."""
    folder = setup.run(f"zero_code{code}", TEMPLATE, {"code": code, "fchan": nominal_zero(code)})
    freq, lead, _ = responses(folder)
    return fit_lead(freq, lead, fit_band(code))


def main():
    code = int(float(os.environ.get("SIGNOFF_CODE", "0")))
    try:
        setup = Setup()
        fit = fit_code(setup, code)
    except (SpiceError, RawError, MeasureError, OSError, ValueError) as error:
        print(f"eq_ac: {error}", file=sys.stderr)
        return 1

    print(f"zero_mhz = {fit.zero_hz / 1e6:.4f}")
    print(f"lead_dc_gain = {fit.gain:.5f}")
    print(f"lead_pole_mhz = {fit.pole_hz / 1e6:.3f}")
    try:
        check_lead(fit)
    except MeasureError as error:
        # An inverting lead or a right-half-plane zero has the right magnitude
        # response, so the rows get no figure at all rather than a plausible one.
        print(f"eq_ac: no figure, {error}", file=sys.stderr)
        return 0

    # (Ca + Cp) / Ca = fz / (fp K), whatever the unit gm
    print(f"cp_over_ca = {fit.zero_hz / (fit.pole_hz * fit.gain) - 1:.4f}")

    try:
        folder = setup.run(f"chain_code{code}", TEMPLATE, {"code": code, "fchan": fit.zero_hz})
        freq, _, chain = responses(folder)
        bandwidth = bandwidth_3db(freq, chain)
        peaking = peaking_db(freq, chain)
        rout = follower_rout(folder)
    except (SpiceError, RawError, MeasureError, OSError, ValueError) as error:
        print(f"eq_ac: {error}", file=sys.stderr)
        return 1

    print(f"zero_error_pct = {zero_error_pct(fit.zero_hz, code):.3f}")
    print(f"bw_ratio = {bandwidth / fit.zero_hz:.3f}")
    print(f"peaking_db = {peaking:.3f}")
    print(f"follower_rout_ohm = {rout:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
