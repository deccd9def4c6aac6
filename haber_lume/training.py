import argparse
import os
import re
import sys
from dataclasses import asdict, dataclass

import numpy as np

from . import cosim
from .bits import BitError, count_errors, prbs7
from .code_map import nearest, receive
from .ctrl_tb import BenchError
from .measure import MeasureError
from .model import OSDI, measure, trim_step_opon
from .raw import RawError, read_raw
from .spice import Setup, SpiceError

TEMPLATE = "benches/training.sp"
CHANNEL_POLE = 5e6
PERIOD = 127
# calibration and training take at most 15,913 bits (doc/controller.rst)
MAX_PREAMBLE_BITS = 16000
RESET_AT = 50e-9
TRAIN_AT = 200e-9
# a bit is centred on its leading edge one 10 ps bridge and half its 1 ns edge after its clock edge
BRIDGES = 10e-12
TX_EDGE = 1e-9
# bits read after done rises: the pins settle, then one whole PRBS7 period is counted
SETTLE_BITS = 4
PHASE_PERIODS = 3
MAX_LATENCY_BITS = 16
PIN_LINE = re.compile(r"^pin (\w+) (\S+)\s*$", re.MULTILINE)
STATUS_PINS = ("done", "fail", "clamped", "busy")


@dataclass
class Clock:
    tx_delay: float  # first transmitter clock edge
    rx_delay: float  # first receiver clock edge, at the eye's centre
    latency_bits: int
    phase_ui: float


@dataclass
class Outcome:
    code: int
    trim: int
    eye_lsb: int
    done: bool
    fail: bool
    clamped: bool
    busy: bool
    done_at: float  # first rise of done after the request, seconds
    errors: int  # over one period after done
    bits: int
    cpu_s: float


def bit_start(clock_tx_delay, index, bit_time):
    """Time at which bit `index` of the preamble is centred on its leading edge at the channel's input."""
    return clock_tx_delay + BRIDGES + TX_EDGE / 2 + index * bit_time


def read_pins(log, threshold):
    """The controller's pins at the end of the run, as the deck echoes them."""
    levels = {}
    for name, value in PIN_LINE.findall(log):
        if name in levels:
            raise MeasureError(f"pin {name} printed twice")
        try:
            levels[name] = float(value)
        except ValueError:
            raise MeasureError(f"pin {name} reads {value}") from None
    wanted = ["code0", "code1", "code2", "trim_sign", *cosim.TRIM_PINS, *cosim.EYE_PINS, *STATUS_PINS]
    missing = [name for name in wanted if name not in levels]
    if missing:
        raise MeasureError(f"the training run printed no level for {', '.join(missing)}")
    return {
        "code": cosim.word([levels[f"code{bit}"] for bit in range(3)], threshold),
        "trim": cosim.signed_trim(levels["trim_sign"], [levels[name] for name in cosim.TRIM_PINS], threshold),
        "eye_lsb": cosim.word([levels[name] for name in cosim.EYE_PINS], threshold),
        **{name: levels[name] > threshold for name in STATUS_PINS},
    }


def first_rise(time, wave, threshold, after):
    above = (wave > threshold) & (time > after)
    if not above.any():
        return None
    return float(time[np.argmax(above)])


def cpu_seconds(log):
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", log)
    if len(found) != 1:
        raise MeasureError("the transient's log gives no single analysis time")
    return float(found[0])


def run_deck(setup, name, values, clock_times):
    cosim.compile_logic(setup.folder / name, *clock_times)
    folder = setup.run(name, TEMPLATE, values, osdi=[OSDI])
    return folder, read_raw(folder / "training.raw")[0], (folder / "run.log").read_text()


def place_clock(setup, params, values, bit_time):
    """Receiver clock edge at the centre of dout's eye, from a run of code_in without a request."""
    tx_delay = bit_time / 2
    run = {**values, "chain_offset": 0.0, "train_at": 1.0,
           "tstop": (PHASE_PERIODS * PERIOD + MAX_LATENCY_BITS + 4) * bit_time}
    _, plot, _ = run_deck(setup, "clock", run, (bit_time, tx_delay, bit_time / 2))
    start = bit_start(tx_delay, PERIOD, bit_time)
    count = count_errors(plot.scale, plot["v(dout)"], setup.vdd / 2, prbs7(), bit_time, start, MAX_LATENCY_BITS)
    if count.errors:
        raise MeasureError(f"code_in loses {count.errors} bits without offset, so no eye centre can be placed")
    centre = bit_start(tx_delay, 0, bit_time) + (count.latency_bits + count.phase_ui) * bit_time
    return Clock(tx_delay, centre % bit_time, count.latency_bits, count.phase_ui)


def train(setup, values, clock, bit_time):
    tstop = TRAIN_AT + (MAX_PREAMBLE_BITS + 2 * PERIOD + MAX_LATENCY_BITS + SETTLE_BITS) * bit_time
    run = {**values, "reset_at": RESET_AT, "train_at": TRAIN_AT, "tstop": tstop}
    _, plot, log = run_deck(setup, "training", run, (bit_time, clock.tx_delay, clock.rx_delay))
    threshold = setup.vdd / 2
    pins = read_pins(log, threshold)
    time = np.real(plot.scale)
    done_at = first_rise(time, np.real(plot["v(done)"]), threshold, TRAIN_AT)
    if done_at is None:
        raise MeasureError(f"done never rose within {MAX_PREAMBLE_BITS} bits of the request")

    # one whole period from the first bit after the pins settle
    first = int(np.ceil((done_at - bit_start(clock.tx_delay, 0, bit_time)) / bit_time)) + SETTLE_BITS
    sent = np.roll(prbs7(), -(first % PERIOD))
    count = count_errors(time, np.real(plot["v(dout)"]), threshold, sent, bit_time,
                         bit_start(clock.tx_delay, first, bit_time), MAX_LATENCY_BITS)
    return Outcome(pins["code"], pins["trim"], pins["eye_lsb"], pins["done"], pins["fail"], pins["clamped"],
                   pins["busy"], done_at, count.errors, count.bits, cpu_seconds(log))


def code_eyes(setup, params, pole, bitrate):
    """Each code's vertical eye at op,on in mV, as the code map measures it."""
    eyes = {}
    for code in range(8):
        _, eye = receive(setup, params, code, pole, f"eye_code{code}", bitrate)
        eyes[code] = eye.height * 1e3
    return eyes


def shortfall(eyes_lsb, chosen):
    """Steps between the widest code's eye and the chosen code's."""
    if chosen not in eyes_lsb:
        raise MeasureError(f"code {chosen} has no measured eye")
    return max(eyes_lsb.values()) - eyes_lsb[chosen]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Training of the model chain through the controller")
    parser.add_argument("--pole", type=float, default=CHANNEL_POLE, help="channel pole in Hz")
    parser.add_argument("--offset-mv", type=float, help="the die's input offset instead of the worst yield seed's")
    args = parser.parse_args(argv)
    bitrate = float(os.environ.get("SIGNOFF_BITRATE", "100e6"))
    bit_time = 1 / bitrate
    try:
        setup = Setup()
        params = measure(setup).params
        offset = args.offset_mv / 1e3
        code_in = nearest(params, args.pole)
        values = {"code_in": code_in, "fchan": args.pole, "bitrate": bitrate, "chain_offset": offset,
                  **asdict(params)}
        clock = place_clock(setup, params, values, bit_time)
        outcome = train(setup, values, clock, bit_time)
        step_mv = trim_step_opon(params) * 1e3
        eyes_mv = code_eyes(setup, params, args.pole, bitrate)
        eyes_lsb = {code: height / step_mv for code, height in eyes_mv.items()}
        widest = max(sorted(eyes_lsb), key=lambda code: eyes_lsb[code])
        missing = shortfall(eyes_lsb, outcome.code)
    except (SpiceError, RawError, MeasureError, BitError, BenchError, OSError, ValueError) as error:
        print(f"training: {error}", file=sys.stderr)
        return 1

    print(f"offset_mv = {offset * 1e3:.3f}")
    print(f"code_in = {code_in}")
    print(f"clock_latency_bits = {clock.latency_bits}")
    print(f"clock_phase_ui = {clock.phase_ui:.3f}")
    print(f"trim_step_opon_mv = {step_mv:.4f}")
    for code in range(8):
        print(f"eye_lsb_code{code} = {eyes_lsb[code]:.2f}")
    print(f"code = {outcome.code}")
    print(f"trim_code = {outcome.trim}")
    print(f"ctrl_eye_lsb = {outcome.eye_lsb}")
    print(f"fail = {int(outcome.fail)}")
    print(f"clamped = {int(outcome.clamped)}")
    print(f"preamble_bits = {(outcome.done_at - TRAIN_AT) / bit_time:.0f}")
    print(f"widest_code = {widest}")
    print(f"eye_shortfall_lsb = {missing:.2f}")
    print(f"errors_after = {outcome.errors}")
    print(f"bits_after = {outcome.bits}")
    print(f"transient_cpu_s = {outcome.cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
