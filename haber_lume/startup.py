import re
import sys

from .measure import MeasureError
from .noise import logged
from .spice import Setup, SpiceError

REFERENCE = "benches/startup_reference.sp"
RAMPS = "benches/startup.sp"
REFERENCE_FIGURES = ("iref", "cmref", "ocmref", "trefref")
# a quantity that never enters its band leaves its measure empty, which the deck reports itself
SETTLING_MEASURES = ("tib", "tcm", "tocm", "ttrim")

# what the ramp deck prints: its meas results, its settling times and its notes
MEASURE_LINE = re.compile(r"^(t90|tib|tcm|tocm|ttrim)\s+=\s+(\S+)\s*$", re.MULTILINE)
FIGURE_LINE = re.compile(r"^(settle_us) = (\S+)\s*$", re.MULTILINE)
NOTE_LINE = re.compile(r"^(netlist: .*|.*, ramp \S+: .*|.* never settled, ramp \S+|.* at zero current, ramp \S+)$",
                       re.MULTILINE)


def reference(log):
    """The chain without its start-up at its operating point, as the ramp deck's parameters."""
    values = {name: logged(log, name) for name in REFERENCE_FIGURES}
    # a reference in the zero-current state would make every band meaningless
    if abs(values["iref"]) <= 1e-6:
        raise MeasureError(f"the reference chain sits at {values['iref']:.3g} A of bias, the zero-current state")
    return values


def main():
    try:
        setup = Setup()
        reference_log = (setup.run("reference", REFERENCE) / "run.log").read_text()
        values = reference(reference_log)
        log = (setup.run("ramps", RAMPS, values, may_fail=SETTLING_MEASURES) / "run.log").read_text()
    except (SpiceError, MeasureError, OSError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    for line in NOTE_LINE.findall(reference_log) + NOTE_LINE.findall(log):
        print(line)
    for name, value in MEASURE_LINE.findall(log) + FIGURE_LINE.findall(log):
        print(f"{name} = {value}")
    for name in REFERENCE_FIGURES:
        print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
