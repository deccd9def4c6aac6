import argparse
import os
import sys
from dataclasses import asdict

from . import stimulus
from .bits import BitError, count_errors, prbs7, prbs15
from .measure import MeasureError
from .model import OSDI, measure, model_zero
from .raw import RawError, read_raw
from .spice import ROOT, Setup, SpiceError

TEMPLATE = "benches/model_ber.sp"
POLES_MHZ = (0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.0, 6.0)
LONG_POLES_MHZ = (5.0, 0.7)
# bits ahead of the counted PRBS15 period; the slowest channel settles in about 25
LEAD_IN_BITS = 1000


def tag(pole_mhz):
    return f"{pole_mhz:g}".replace(".", "p")


def receive(setup, params, code, fchan, name, bitrate, pattern=None):
    """Errors at dout and the eye at op,on of the model, over the pattern's counted period.

    pattern is None for prbs7.inc (two periods and 16 bits, the second period
    counted), or (bits, first counted bit, period) for a pattern written here.
    """
    values = {"code": code, "fchan": fchan, "bitrate": bitrate, **asdict(params)}
    template = TEMPLATE
    if pattern is None:
        sent, first = prbs7(), 127
        values["bits"] = 2 * 127 + stimulus.EXTRA_BITS
    else:
        bits, first, sent = pattern
        work = setup.folder / name
        work.mkdir(exist_ok=True)
        stimulus.write_pattern(work / "pattern.inc", bits, f"PRBS15 with {first} bits ahead of one period",
                               "python3 -m haber_lume.code_map")
        deck = (ROOT / TEMPLATE).read_text()
        if ".include prbs7.inc" not in deck:
            raise SpiceError(f"{TEMPLATE} no longer includes prbs7.inc, so the pattern cannot be swapped")
        template = work / "deck.sp"
        template.write_text(deck.replace(".include prbs7.inc", ".include pattern.inc"))
        values["bits"] = len(bits)
    folder = setup.run(name, template, values, osdi=[OSDI])
    plot = read_raw(folder / "model_ber.raw")[0]
    bit_time = 1 / bitrate
    start = first * bit_time
    latency = stimulus.EXTRA_BITS - 2
    dout = count_errors(plot.scale, plot["v(dout)"], setup.vdd / 2, sent, bit_time, start, latency)
    eye = count_errors(plot.scale, plot["slicer_in"], 0.0, sent, bit_time, start, latency)
    return dout, eye


def nearest(params, pole_hz):
    return min(range(8), key=lambda code: abs(model_zero(params, code) - pole_hz))


def code_map(setup, params, bitrate):
    """Eye height at op,on (mV) and errors at dout of every code and channel pole."""
    table = {}
    for pole in POLES_MHZ:
        for code in range(8):
            dout, eye = receive(setup, params, code, pole * 1e6, f"map_{tag(pole)}_code{code}", bitrate)
            table[pole, code] = (eye.height * 1e3, dout.errors)
    return table


def open_codes(table, pole):
    return [code for code in range(8) if table[pole, code][1] == 0]


def write_table(path, table, params, corner):
    lines = [f"Code map of the model at {corner}: eye height at op,on in mV, with the errors at dout in brackets",
             "model zeros (MHz): " + " ".join(f"{model_zero(params, code) / 1e6:.3f}" for code in range(8)),
             "pole MHz " + "".join(f"{'code ' + str(code):>12}" for code in range(8))]
    for pole in POLES_MHZ:
        cells = [f"{height:.1f}" if errors == 0 else f"{height:.1f} ({errors})"
                 for height, errors in (table[pole, code] for code in range(8))]
        lines.append(f"{pole:8g} " + "".join(f"{cell:>12}" for cell in cells))
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Code map and long-pattern runs of the Verilog-A model")
    parser.add_argument("--long", action="store_true", help="PRBS15 through the 5 and 0.7 MHz channels instead")
    args = parser.parse_args(argv)
    bitrate = float(os.environ.get("SIGNOFF_BITRATE", "100e6"))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    try:
        setup = Setup()
        params = measure(setup).params
        if not args.long:
            table = code_map(setup, params, bitrate)
            write_table(setup.folder / "code_map.txt", table, params, corner)
        else:
            period = prbs15()
            bits = list(period[-LEAD_IN_BITS:]) + list(period) + list(period[:stimulus.EXTRA_BITS])
            runs = {}
            for pole in LONG_POLES_MHZ:
                code = nearest(params, pole * 1e6)
                runs[pole] = (code, *receive(setup, params, code, pole * 1e6, f"prbs15_{tag(pole)}", bitrate,
                                             (bits, LEAD_IN_BITS, period)))
    except (SpiceError, RawError, MeasureError, BitError, OSError, ValueError) as failure:
        print(f"code_map: {failure}", file=sys.stderr)
        return 1

    if not args.long:
        for pole in POLES_MHZ:
            good = open_codes(table, pole)
            best = max(range(8), key=lambda code: table[pole, code][0])
            print(f"open_codes_{tag(pole)}mhz = {len(good)}")
            if good:
                print(f"lowest_code_{tag(pole)}mhz = {min(good)}")
                print(f"highest_code_{tag(pole)}mhz = {max(good)}")
            print(f"best_code_{tag(pole)}mhz = {best}")
            print(f"best_eye_mv_{tag(pole)}mhz = {table[pole, best][0]:.2f}")
    else:
        for pole, (code, dout, eye) in runs.items():
            print(f"code_{tag(pole)}mhz = {code}")
            print(f"errors_{tag(pole)}mhz = {dout.errors}")
            print(f"bits_{tag(pole)}mhz = {dout.bits}")
            print(f"eye_height_mv_{tag(pole)}mhz = {eye.height * 1e3:.3f}")
            print(f"eye_width_ui_{tag(pole)}mhz = {eye.width_ui:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
