import sys

from .eq_ac import fit_code
from .measure import MeasureError, check_lead, step_response
from .raw import RawError, read_raw
from .spice import Setup, SpiceError

TEMPLATE = "benches/steps.sp"
DIFF_STEP = 50e-9
CM_STEP = 2.1e-6
STOP = 3e-6
CODES = (0, 7)


def main():
    try:
        setup = Setup()
        results = []
        for code in CODES:
            fit = check_lead(fit_code(setup, code))
            folder = setup.run(f"steps_code{code}", TEMPLATE,
                               {"code": code, "fchan": fit.zero_hz, "tdiff": DIFF_STEP, "tcm": CM_STEP, "tstop": STOP})
            plot = read_raw(folder / "steps.raw")[0]
            lead = step_response(plot.scale, plot["lead_out"], DIFF_STEP, CM_STEP)
            common = step_response(plot.scale, plot["eq_cm"], CM_STEP, STOP)
            results.append((code, lead, common))
    except (SpiceError, RawError, MeasureError, OSError, ValueError) as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1

    for code, lead, common in results:
        print(f"code {code}")
        print(f"lead_step_mv = {lead.size * 1e3:.3f}")
        print(f"lead_overshoot_pct = {lead.overshoot_pct:.2f}")
        print(f"lead_settle_ns = {lead.settle * 1e9:.2f}")
        print(f"cm_step_mv = {common.size * 1e3:.3f}")
        print(f"cm_overshoot_pct = {common.overshoot_pct:.2f}")
        print(f"cm_settle_ns = {common.settle * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
