import argparse
import re
import sys
from pathlib import Path

from .measure import MeasureError
from .model import read_figures

FOLDER = re.compile(r"^(\w+?)_fchan_([0-9.e+]+)$")
FIGURES = ("code_in", "code", "trim_code", "ctrl_eye_lsb", "fail", "clamped", "preamble_bits", "widest_code",
           "eye_shortfall_lsb", "errors_after", "map_open_codes", *[f"map_errors_code{code}" for code in range(8)],
           *[f"eye_lsb_code{code}" for code in range(8)])
SHORTFALL_LSB = 2


def judge(figures):
    """What a training run did wrong against its own code-map row; an empty list is a pass.

    Where no code receives, fail must rise. Elsewhere training must end with a code that
    the map finds open, no error after it, and an eye within two steps of the widest.
    """
    open_codes = [code for code in range(8) if figures[f"map_errors_code{code}"] == 0]
    if len(open_codes) != figures["map_open_codes"]:
        raise MeasureError("map_open_codes disagrees with the map's errors")
    if not open_codes:
        return [] if figures["fail"] == 1 else ["no code receives, but fail stayed low"]
    problems = []
    if figures["fail"] != 0:
        problems.append(f"fail rose although codes {open_codes} receive")
    elif int(figures["code"]) not in open_codes:
        problems.append(f"code {int(figures['code'])} chosen, not one of the open codes {open_codes}")
    if figures["errors_after"] != 0:
        problems.append(f"{int(figures['errors_after'])} errors after training")
    if figures["eye_shortfall_lsb"] > SHORTFALL_LSB:
        problems.append(f"eye {figures['eye_shortfall_lsb']:.2f} steps short of the widest code's")
    return problems


def runs(folder):
    """Figures of every training run under a signoff sim output folder, by corner and pole in MHz."""
    found = {}
    for log in sorted(Path(folder).glob("spec/training/*/command.log")):
        match = FOLDER.match(log.parent.name)
        if not match:
            raise MeasureError(f"{log.parent.name} is no corner and channel pole")
        corner, pole = match.group(1), float(match.group(2)) / 1e6
        found[corner, pole] = read_figures(log.read_text(), FIGURES)
    if not found:
        raise MeasureError(f"no training run under {folder}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of make training-map beside each channel's code map")
    parser.add_argument("folder", help="output folder of signoff sim training --at fchan=...")
    parser.add_argument("--corners", required=True, help="comma-separated corners that must all be present")
    parser.add_argument("--poles-mhz", required=True, help="comma-separated channel poles that must all be present")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    poles = [float(pole) for pole in args.poles_mhz.split(",")]
    try:
        found = runs(args.folder)
        missing = [f"{corner} {pole:g} MHz" for corner in corners for pole in poles
                   if not any(key[0] == corner and abs(key[1] - pole) < 1e-9 for key in found)]
        if missing:
            raise MeasureError(f"no run for {', '.join(missing)}")
        verdicts = {key: judge(figures) for key, figures in found.items()}
    except (MeasureError, OSError, ValueError) as error:
        print(f"training-map: {error}", file=sys.stderr)
        return 1

    print("corner   pole MHz  code_in  open codes   widest  chosen  fail  eye (steps)  shortfall  errors  bits")
    for (corner, pole), figures in sorted(found.items()):
        open_codes = ",".join(str(code) for code in range(8) if figures[f"map_errors_code{code}"] == 0) or "none"
        print(f"{corner:8} {pole:8g} {int(figures['code_in']):8d}  {open_codes:11} {int(figures['widest_code']):6d}"
              f" {int(figures['code']):7d} {int(figures['fail']):5d} {int(figures['ctrl_eye_lsb']):12d}"
              f" {figures['eye_shortfall_lsb']:10.2f} {int(figures['errors_after']):7d}"
              f" {int(figures['preamble_bits']):5d}")
    bad = {key: problems for key, problems in verdicts.items() if problems}
    for (corner, pole), problems in sorted(bad.items()):
        print(f"miss: {corner} {pole:g} MHz: {'; '.join(problems)}")
    print(f"runs = {len(found)}")
    print(f"misses = {len(bad)}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
