import argparse
import os
import re
import resource
import sys

import numpy as np

from . import stimulus
from .bits import BitError, count_errors, prbs7
from .eq_ac import fit_code
from .measure import MeasureError
from .noise import chain_noise, q_factor
from .raw import RawError, read_raw
from .spice import Setup, SpiceError
from .trim import search

CHANNEL_POLE = 5e6
TEMPLATE = "benches/ber.sp"


def nearest_code(zeros, target=CHANNEL_POLE):
    """Code whose zero lies nearest the target; a tie goes to the lower code.

    The zero's magnitude is compared, so a lead with a wrong sign still runs
    and shows its errors in the bit count.
    """
    if not zeros:
        raise MeasureError("no code has a zero")
    return min(sorted(zeros), key=lambda code: abs(abs(zeros[code]) - target))


def main(argv=None):
    parser = argparse.ArgumentParser(description="PRBS7 bit-error run of the whole chain")
    parser.add_argument("--ramp", type=float, default=0.0,
                        help="start from a supply ramp of this many seconds instead of the operating point")
    parser.add_argument("--pole", type=float, default=CHANNEL_POLE,
                        help="channel pole in Hz; the code whose zero lies nearest it is used")
    parser.add_argument("--code", type=int, choices=range(8),
                        help="run this code instead of the one whose zero lies nearest the pole")
    parser.add_argument("--calibrate", action="store_true",
                        help="run the calibration search on the same die first and receive with its trim")
    args = parser.parse_args(argv)
    bitrate = float(os.environ.get("SIGNOFF_BITRATE", "100e6"))
    bit_time = 1 / bitrate
    # after a ramp, the data starts once the bias has had 5 us to settle
    delay = args.ramp + 5e-6 if args.ramp > 0 else 0.0
    try:
        setup = Setup()
        zeros = {code: fit_code(setup, code).zero_hz for code in range(8)}
        code = nearest_code(zeros, args.pole) if args.code is None else args.code
        noise = chain_noise(setup, code, args.pole)
        found = search(setup) if args.calibrate else None

        params = {"code": code, "bitrate": bitrate, "fchan": args.pole, "tramp": args.ramp, "tdelay": delay}
        if found:
            params["trim"] = found.code
        folder = setup.run("transient", TEMPLATE, params)
        plot = read_raw(folder / "ber.raw")[0]
        analysis = re.findall(r"Total analysis time \(seconds\) = (\S+)", (folder / "run.log").read_text())
        if len(analysis) != 1:
            raise MeasureError("the transient's log gives no single analysis time")
        time = plot.scale
        sent = prbs7()
        start = delay + len(sent) * bit_time
        count = count_errors(time, plot["v(dout)"], setup.vdd / 2, sent, bit_time, start,
                             max_latency_bits=stimulus.EXTRA_BITS - 2)
        eye = count_errors(time, plot["slicer_in"], 0.0, sent, bit_time, start,
                           max_latency_bits=stimulus.EXTRA_BITS - 2)
        window = (time >= start) & (time <= start + len(sent) * bit_time)
        current = -np.trapezoid(plot["i(vdd)"][window], time[window]) / (time[window][-1] - time[window][0])
        quality = q_factor(eye.height, noise.output)
    except (SpiceError, RawError, MeasureError, BitError, OSError, ValueError) as error:
        print(f"ber: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    if found:
        # the search's own figures, first untrimmed, then with its trim; op_first_bit_mv
        # below must equal trimmed_first_bit_mv for the two runs to be one die
        print(f"trim_code = {found.code}")
        print(f"search_offset_mv = {found.offset_mv:.4f}")
        print(f"search_first_bit_mv = {found.first_bit_mv:.4f}")
        print(f"residual_mv = {found.residual_mv:.4f}")
        print(f"trimmed_first_bit_mv = {found.trimmed_first_bit_mv:.4f}")
    print(f"zero_mhz = {zeros[code] / 1e6:.4f}")
    print(f"errors = {count.errors}")
    print(f"bits_right = {count.bits - count.errors}")
    print(f"latency_bits = {count.latency_bits}")
    print(f"eye_height_mv = {eye.height * 1e3:.3f}")
    print(f"eye_width_ui = {eye.width_ui:.3f}")
    print(f"dout_width_ui = {count.width_ui:.3f}")
    if args.ramp <= 0:
        # op,on at the operating point, first bit at the input; offset.sp prints the same
        # figure, so a mismatch sample can be matched between the two benches
        print(f"op_first_bit_mv = {plot['slicer_in'][0] * 1e3:.4f}")
    # ngspice's analysis time is elapsed time; cpu_s is user plus system of every run of this bench
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"transient_s = {float(analysis[0]):.1f}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"power_mw = {current * setup.vdd * 1e3:.4f}")
    print(f"noise_mv = {noise.output * 1e3:.4f}")
    print(f"chain_gain = {noise.chain_gain:.4f}")
    print(f"input_noise_mv = {noise.input_referred * 1e3:.4f}")
    print(f"load_noise_mv = {noise.load_total * 1e3:.4f}")
    print(f"q_factor = {quality:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
