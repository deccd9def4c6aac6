import argparse
import copy
import os
import re
import sys
from dataclasses import asdict, dataclass

import numpy as np

from . import cosim
from .bits import BitError, count_errors, prbs7
from .cal_loop import SEED, sample_header
from .code_map import nearest, receive
from .ctrl_tb import BenchError
from .measure import MeasureError
from .model import OSDI, measure, trim_step_opon
from .noise import logged
from .raw import RawError, read_raw
from .spice import Setup, SpiceError

TEMPLATE = "benches/training.sp"
OFFSET = "benches/offset.sp"
CHANNEL_POLE = 5e6
PERIOD = 127
# calibration and training take at most 15,913 bits (doc/controller.rst)
MAX_PREAMBLE_BITS = 16000
RESET_AT = 50e-9
TRAIN_AT = 200e-9
# bits read after done rises: the pins settle, then one whole PRBS7 period is counted
SETTLE_BITS = 4
PHASE_PERIODS = 3
MAX_LATENCY_BITS = 16
PIN_LINE = re.compile(r"^pin (\w+) (\S+)\s*$", re.MULTILINE)
STATUS_PINS = ("done", "fail", "clamped", "busy")


@dataclass
class Clock:
    tx_delay: float  # first transmitter clock edge
    tx_offset: float  # from a transmitter edge to the middle of the channel input's transition
    phases: dict  # receiver edge after each transmitter edge, by code, at the centre of dout's eye
    errors: dict  # of each code without offset, in the run that placed its edge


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


def bit_start(clock, index, bit_time):
    """Middle of the transition that begins bit `index` at the channel's input."""
    return clock.tx_delay + clock.tx_offset + index * bit_time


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


def run_deck(setup, name, values, bit_time, tx_delay, rx_phases):
    cosim.compile_logic(setup.folder / name, bit_time, tx_delay, rx_phases)
    folder = setup.run(name, TEMPLATE, values, osdi=[OSDI])
    return folder, read_raw(folder / "training.raw")[0], (folder / "run.log").read_text()


def transition_offset(time, difference, tx_delay, bit_time):
    """Mean delay from the transmitter's clock edges to the zero crossings of tx_p - tx_n."""
    high = difference > 0
    index = np.nonzero(high[1:] != high[:-1])[0]
    if len(index) < 2:
        raise MeasureError("the transmitter's output never switches")
    crossing = time[index] - difference[index] * (time[index + 1] - time[index]) / (difference[index + 1] - difference[index])
    angle = 2 * np.pi * (((crossing - tx_delay) / bit_time) % 1.0)
    return float(np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) % 1.0 * bit_time)


def place_clock(setup, values, bit_time):
    """Receiver edge at the centre of dout's eye for each code, from runs without a request.

    The phase comes from dout's crossings, which a clock recovery also follows where a
    code loses bits.
    """
    tx_delay = bit_time / 2
    offsets, phases, errors = [], {}, {}
    for code in range(8):
        run = {**values, "code_in": code, "chain_offset": 0.0, "train_at": 1.0,
               "tstop": (PHASE_PERIODS * PERIOD + MAX_LATENCY_BITS + 4) * bit_time}
        _, plot, _ = run_deck(setup, f"clock_code{code}", run, bit_time, tx_delay, [bit_time / 2] * 8)
        time = np.real(plot.scale)
        offset = transition_offset(time, np.real(plot["v(tx_p)"] - plot["v(tx_n)"]), tx_delay, bit_time)
        start = tx_delay + offset + PERIOD * bit_time
        count = count_errors(time, np.real(plot["v(dout)"]), setup.vdd / 2, prbs7(), bit_time, start,
                             MAX_LATENCY_BITS)
        offsets.append(offset)
        phases[code] = (offset + count.phase_ui * bit_time) % bit_time
        errors[code] = count.errors
    if max(offsets) - min(offsets) > 1e-12:
        raise MeasureError(f"the transmitter's delay differs between runs: {min(offsets):.4g} to {max(offsets):.4g} s")
    return Clock(tx_delay, offsets[0], phases, errors)


def die_offset(setup):
    """Input offset and op_first_bit_mv of the worst die of make yield at this corner, on transistors.

    A run without a sample builds that die's header; a sample run keeps its own.
    """
    die = copy.copy(setup)
    seed = os.environ.get("SIGNOFF_SEED")
    if not seed:
        die.header = sample_header(setup.header, SEED)
    log = (die.run("die_offset", OFFSET) / "run.log").read_text()
    return int(seed or SEED), logged(log, "offset_mv") / 1e3, logged(log, "op_first_bit_mv")


def train(setup, values, clock, bit_time):
    tstop = TRAIN_AT + (MAX_PREAMBLE_BITS + 2 * PERIOD + MAX_LATENCY_BITS + SETTLE_BITS) * bit_time
    run = {**values, "reset_at": RESET_AT, "train_at": TRAIN_AT, "tstop": tstop}
    rx_phases = [clock.phases[code] for code in range(8)]
    _, plot, log = run_deck(setup, "training", run, bit_time, clock.tx_delay, rx_phases)
    threshold = setup.vdd / 2
    pins = read_pins(log, threshold)
    time = np.real(plot.scale)
    done_at = first_rise(time, np.real(plot["v(done)"]), threshold, TRAIN_AT)
    if done_at is None:
        raise MeasureError(f"done never rose within {MAX_PREAMBLE_BITS} bits of the request")

    # one whole period from the first bit after the pins settle
    first = int(np.ceil((done_at - bit_start(clock, 0, bit_time)) / bit_time)) + SETTLE_BITS
    sent = np.roll(prbs7(), -(first % PERIOD))
    count = count_errors(time, np.real(plot["v(dout)"]), threshold, sent, bit_time,
                         bit_start(clock, first, bit_time), MAX_LATENCY_BITS)
    return Outcome(pins["code"], pins["trim"], pins["eye_lsb"], pins["done"], pins["fail"], pins["clamped"],
                   pins["busy"], done_at, count.errors, count.bits, cpu_seconds(log))


def code_map_row(setup, params, pole, bitrate):
    """Each code's vertical eye at op,on in mV and its errors at dout, as the code map measures them.

    The map runs without offset or trim. A static shift at op,on moves neither the eye's
    height nor, once calibrated, the decision, so its eyes stand for the trained die's.
    """
    eyes, errors = {}, {}
    for code in range(8):
        dout, eye = receive(setup, params, code, pole, f"eye_code{code}", bitrate)
        eyes[code], errors[code] = eye.height * 1e3, dout.errors
    return eyes, errors


def shortfall(eyes_lsb, chosen):
    """Steps between the widest code's eye and the chosen code's."""
    if chosen not in eyes_lsb:
        raise MeasureError(f"code {chosen} has no measured eye")
    return max(eyes_lsb.values()) - eyes_lsb[chosen]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Training of the model chain through the controller")
    parser.add_argument("--pole", type=float, default=CHANNEL_POLE,
                        help="channel pole in Hz, unless signoff sets fchan")
    args = parser.parse_args(argv)
    bitrate = float(os.environ.get("SIGNOFF_BITRATE", "100e6"))
    bit_time = 1 / bitrate
    pole = float(os.environ.get("SIGNOFF_FCHAN") or args.pole)
    try:
        setup = Setup()
        params = measure(setup).params
        seed, offset, first_bit_mv = die_offset(setup)
        code_in = nearest(params, pole)
        values = {"code_in": code_in, "fchan": pole, "bitrate": bitrate, "chain_offset": offset,
                  **asdict(params)}
        clock = place_clock(setup, values, bit_time)
        outcome = train(setup, values, clock, bit_time)
        step_mv = trim_step_opon(params) * 1e3
        eyes_mv, map_errors = code_map_row(setup, params, pole, bitrate)
        eyes_lsb = {code: height / step_mv for code, height in eyes_mv.items()}
        widest = max(sorted(eyes_lsb), key=lambda code: eyes_lsb[code])
        missing = shortfall(eyes_lsb, outcome.code)
    except (SpiceError, RawError, MeasureError, BitError, BenchError, OSError, ValueError) as error:
        print(f"training: {error}", file=sys.stderr)
        return 1

    print(f"seed = {seed}")
    print(f"op_first_bit_mv = {first_bit_mv:.4f}")
    print(f"offset_mv = {offset * 1e3:.3f}")
    print(f"code_in = {code_in}")
    print(f"tx_offset_ns = {clock.tx_offset * 1e9:.4f}")
    print(f"trim_step_opon_mv = {step_mv:.4f}")
    for code in range(8):
        print(f"eye_lsb_code{code} = {eyes_lsb[code]:.2f}")
        print(f"map_errors_code{code} = {map_errors[code]}")
        print(f"clock_phase_ui_code{code} = {clock.phases[code] / bit_time:.3f}")
    print(f"map_open_codes = {sum(1 for code in range(8) if map_errors[code] == 0)}")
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
