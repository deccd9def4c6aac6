import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

from .measure import MeasureError
from .noise import chain_noise, logged
from .spice import Setup, SpiceError

SEARCH = "benches/trim_search.sp"
STEPS = "benches/trim_steps.sp"
TEMPCO = "benches/trim_tempco.sp"
STEP_CODE = 16  # the step is taken over codes -16 to 16, where most dies calibrate
END_CODE = 127
TEMPERATURES = (-40, 105)
ROOM = 27
VOTES = 16  # dout samples a decision
# the channel pole and code of the noise run: code 0 has the widest bandwidth
NOISE_CODE = 0
NOISE_POLE = 5e6

TRIP_LINE = re.compile(r"^trip(( -?\d+)+) (\S+)\s*$", re.MULTILINE)
OUTPUT_LINE = re.compile(r"^output(( -?\d+)+) (\S+)\s*$", re.MULTILINE)
RESIDUAL_LINE = re.compile(r"^residual(( -?\d+)+) (\S+)\s*$", re.MULTILINE)
TEMPERATURE_LINE = re.compile(r"^Doing analysis at TEMP = (\S+)", re.MULTILINE)


@dataclass
class Search:
    offset_mv: float  # untrimmed, cal low
    first_bit_mv: float  # op,on with the first ber bit at the input, untrimmed
    code: int  # signed trim code that the search found
    residual_mv: float  # trip point with that code, cal low
    trimmed_first_bit_mv: float


def read_keyed(log, pattern=TRIP_LINE, what="trip"):
    """Values printed as 'WHAT KEY... VALUE' in a log, keyed by the integers before each."""
    values = {}
    for keys, _, value in pattern.findall(log):
        key = tuple(int(word) for word in keys.split())
        label = f"{what} {' '.join(map(str, key))}"
        if key in values:
            raise MeasureError(f"{label} printed twice")
        try:
            values[key] = float(value)
        except ValueError:
            raise MeasureError(f"{label} = {value} is not a number") from None
        if not math.isfinite(values[key]):
            raise MeasureError(f"{label} is not finite")
    return values


def read_trips(log):
    """Trip points in mV from a steps or tempco log."""
    return read_keyed(log)


def read_outputs(log):
    """op,on in mV with the input shorted, by trim code, from a steps log."""
    return read_keyed(log, OUTPUT_LINE, "output")


def trip(trips, *key):
    if key not in trips:
        raise MeasureError(f"no trip point at {' '.join(map(str, key))}: the sweep did not cross")
    return trips[key]


def step_mv(trips, prefix=()):
    """Trip shift a code step over the codes around zero, signed: a reversed DAC gives a negative step."""
    return (trip(trips, *prefix, STEP_CODE) - trip(trips, *prefix, -STEP_CODE)) / (2 * STEP_CODE)


def range_mv(outputs, gain):
    """The smaller input-referred shift of the two end codes from code zero, signed as the step.

    A positive code raises on, so it lowers op,on and raises the trip point.
    """
    if not (math.isfinite(gain) and gain > 0):
        raise MeasureError(f"chain gain {gain} is not above zero")
    zero = trip(outputs, 0)
    return min(zero - trip(outputs, END_CODE), trip(outputs, -END_CODE) - zero) / gain


def drift_pct(room_step, steps):
    """Largest change of the step from its room-temperature value, in percent."""
    if not (math.isfinite(room_step) and room_step != 0):
        raise MeasureError(f"the step at {ROOM} C is {room_step}")
    if not steps:
        raise MeasureError("no step at another temperature")
    return max(abs(step / room_step - 1) for step in steps) * 100


def vote_noise(noise_rms, votes=VOTES):
    """Rms input noise of a majority decision of votes samples near its threshold.

    Near the threshold each sample is right with probability 1/2 + x/(sigma sqrt(2 pi)),
    so the vote's sum has mean votes 2x/(sigma sqrt(2 pi)) and variance votes: the
    decision sees sigma sqrt(pi/2)/sqrt(votes). Samples are taken as independent.
    """
    if not (math.isfinite(noise_rms) and noise_rms > 0):
        raise MeasureError(f"rms noise {noise_rms} is not above zero")
    if votes < 1:
        raise MeasureError(f"{votes} votes")
    return noise_rms * math.sqrt(math.pi / 2 / votes)


def check_temperatures(log, wanted):
    """Refuse a tempco run in which ngspice did not run at each temperature asked for."""
    seen = {round(float(value)) for value in TEMPERATURE_LINE.findall(log)}
    missing = [temperature for temperature in wanted if temperature not in seen]
    if missing:
        raise MeasureError(f"the tempco run never ran at {missing} C")


def read_search(log):
    """What the search deck printed for one die."""
    code = logged(log, "trim_code")
    if code != round(code) or abs(code) > END_CODE:
        raise MeasureError(f"trim_code {code} is not a code")
    return Search(logged(log, "offset_mv"), logged(log, "op_first_bit_mv"), int(round(code)),
                  logged(log, "residual_mv"), logged(log, "trimmed_first_bit_mv"))


def search(setup, params=None):
    """The calibration search on one die, with its untrimmed and trimmed trip points."""
    folder = setup.run("search", SEARCH, params)
    return read_search((folder / "run.log").read_text())


def drift(setup):
    """The search at the corner's temperature, then the residual with that trim at each of TEMPERATURES."""
    log = (setup.run("drift", SEARCH, {"drift": 1}) / "run.log").read_text()
    check_temperatures(log, TEMPERATURES)
    residuals = read_keyed(log, RESIDUAL_LINE, "residual")
    missing = [temperature for temperature in TEMPERATURES if (temperature,) not in residuals]
    if missing:
        raise MeasureError(f"no residual at {missing} C: the sweep did not cross")
    return read_search(log), {temperature: residuals[temperature,] for temperature in TEMPERATURES}


def temperature_name(name, temperature):
    return f"{name}_at_{'minus' if temperature < 0 else ''}{abs(temperature)}c"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim step and full scale, and the calibration search")
    parser.add_argument("--drift", action="store_true",
                        help="search at the corner's temperature, then the residual at -40 and 105 C")
    args = parser.parse_args(argv)
    sample = os.environ.get("SIGNOFF_SEED") or args.drift
    try:
        setup = Setup()
        residuals = {}
        if args.drift:
            found, residuals = drift(setup)
        elif sample:
            found = search(setup)
        else:
            steps_log = (setup.run("steps", STEPS) / "run.log").read_text()
            trips = read_trips(steps_log)
            step = step_mv(trips)
            full_scale = range_mv(read_outputs(steps_log), logged(steps_log, "chain_gain"))
            steps_at = {}
            if os.environ.get("SIGNOFF_CORNER") == "tt":
                tempco_log = (setup.run("tempco", TEMPCO) / "run.log").read_text()
                check_temperatures(tempco_log, TEMPERATURES)
                hot_cold = read_trips(tempco_log)
                steps_at = {temperature: step_mv(hot_cold, (temperature,)) for temperature in TEMPERATURES}
                step_drift = drift_pct(step, steps_at.values())
            noise = chain_noise(setup, NOISE_CODE, NOISE_POLE, cal=1)
    except (SpiceError, MeasureError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    if sample:
        print(f"offset_mv = {found.offset_mv:.4f}")
        print(f"op_first_bit_mv = {found.first_bit_mv:.4f}")
        print(f"trim_code = {found.code}")
        print(f"residual_mv = {found.residual_mv:.4f}")
        print(f"trimmed_first_bit_mv = {found.trimmed_first_bit_mv:.4f}")
        for temperature, value in residuals.items():
            print(f"{temperature_name('residual_mv', temperature)} = {value:.4f}")
        return 0

    print(f"lsb_mv = {step:.4f}")
    print(f"range_mv = {full_scale:.3f}")
    for temperature, value in steps_at.items():
        print(f"{temperature_name('lsb_mv', temperature)} = {value:.4f}")
    if steps_at:
        print(f"step_drift_pct = {step_drift:.2f}")
    # Estimates: devices are silent in a DC run, so the search's residual is
    # quantization only. This is the input noise with cal high and what a
    # majority vote of 16 dout samples leaves of it at a decision.
    print(f"cal_noise_mv = {noise.input_referred * 1e3:.4f}")
    print(f"vote_noise_mv = {vote_noise(noise.input_referred) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
