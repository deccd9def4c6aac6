import argparse
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .cosim import TRIM_PINS, compile_logic, signed_trim
from .ctrl_tb import BenchError
from .measure import MeasureError
from .noise import band_rms, integrated_rms, logged
from .raw import RawError, read_raw
from .spice import Setup, SpiceError
from .trim import END_CODE, read_trips, step_mv

TOP = "circuits/haber_lume.spice"
TRANSIENT = "benches/cal_loop.sp"
NOISE = "benches/cal_loop_noise.sp"
RESIDUAL = "benches/cal_loop_residual.sp"

SEED = 14  # the worst die of make yield (doc/yield.rst)
# Code 0 is the code that ber picks for the 5 MHz channel, and it has the widest
# bandwidth, so the most noise at op,on.
CODE = 0
BIT_RATE = 100e6  # the controller's bit clock
START_BITS = 10  # cal_req rises this many bits into the run
CAL_BITS = 441  # doc/controller.rst
MARGIN_BITS = 10
NOISE_STEP = 0.5e-9
# Two time steps a noise point at most. With the step at the spacing itself the
# integrator's points fell between the source's corners, and op,on read 9 to 14%
# of its noise low at reltol 1e-3.
STEPS_PER_POINT = 2
NOISE_SEED = 1
# bits after cal rises, inside the controller's 64-bit wait at trim 0, where op,on
# carries the source's noise alone
WINDOW_BITS = (20, 60)
SAME_DIE_MV = 0.001  # op_first_bit_mv of two runs of one die, largest difference
LOADS = ("load1", "load2")

# the five device libraries that a mismatch sample draws from; diodes have no mismatch section
MISMATCH_LIBRARIES = {"cornerMOSlv.lib": "mos", "cornerMOShv.lib": "mos", "cornerRES.lib": "res",
                      "cornerCAP.lib": "cap", "cornerHBT.lib": "hbt"}
PLAIN_LIBRARIES = {"cornerDIO.lib"}
SEED_OPTION = re.compile(r"\bseed=\d+\b", re.IGNORECASE)
RESIDUAL_LINE = re.compile(r"^residual_mv = ", re.MULTILINE)
RESIDUAL_SPAN_MV = 20  # the residual deck's sweep, each side
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.MULTILINE)


class HeaderError(ValueError):
    """The corner's header is not the nominal header that the sample rewrite expects."""


@dataclass
class CalNoise:
    output: float  # rms at op,on from 1 kHz to 1 GHz with cal high, volts
    freq: np.ndarray
    onoise: np.ndarray  # V/sqrt(Hz) at op,on
    inoise: np.ndarray  # the same referred to the noise source
    first_bit_mv: float


@dataclass
class Loop:
    request: float  # cal_req's rising edge, seconds
    done: float  # done's rising edge
    trim_code: int  # signed, from the pins at the end
    first_bit_mv: float
    analysis_s: float
    window_noise_mv: float  # rms of op,on in the settling wait, trend removed

    def bits(self, bit_time):
        return (self.done - self.request) / bit_time


# SAMPLE HEADER
def sample_header(header, seed):
    """The nominal header of a corner rewritten to mismatch sample seed, as signoff writes one."""
    lines = header.splitlines()
    seen = set()
    seeds = 0
    rewritten = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            if len(words) != 3:
                raise HeaderError(f"unexpected library line: {line}")
            library, section = Path(words[1]).name, words[2]
            if library in MISMATCH_LIBRARIES:
                if library in seen:
                    raise HeaderError(f"{library} is loaded twice")
                if not re.fullmatch(rf"{MISMATCH_LIBRARIES[library]}_[a-z]+", section):
                    raise HeaderError(f"{library} section {section} is not a nominal corner")
                seen.add(library)
                line = f"{words[0]} {words[1]} {section}_mismatch"
            elif library not in PLAIN_LIBRARIES:
                raise HeaderError(f"unexpected library {library}")
        elif keyword == ".option":
            line, count = SEED_OPTION.subn(f"seed={seed}", line)
            seeds += count
        elif "mismatch" in line.lower():
            raise HeaderError(f"unexpected line: {line}")
        rewritten.append(line)
    missing = sorted(set(MISMATCH_LIBRARIES) - seen)
    if missing:
        raise HeaderError(f"no {', '.join(missing)} in the header")
    if seeds != 1:
        raise HeaderError(f"{seeds} seed options in the header, not one")
    # a run under --at names its parameters after the corner
    if not (rewritten and re.fullmatch(r"\* \w+( \w+=\S+)*", rewritten[0])):
        raise HeaderError("the header does not begin with its corner's name")
    rewritten[0] += f" sample {seed}"
    return "\n".join(rewritten) + "\n"


# TOP WITH A NOISE SOURCE
GATE = "gn"  # the gn follower's gate
MUX_OUTPUT = "gn_cal"  # cal_mux's gn output in the copy


def noisy_top(text, source):
    """A copy of the top with a source between cal_mux's gn output and the gn follower's gate.

    source is the source's element, from GATE to MUX_OUTPUT; it goes last, after every instance.
    """
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == "xcal"]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} Xcal lines in the top, not one")
    index = found[0]
    words = lines[index].split()
    # Xcal inp inn cal gp gn vdd vss cal_mux
    if len(words) != 9 or words[-1] != "cal_mux" or words[5] != GATE:
        raise MeasureError(f"Xcal line is not cal_mux with {GATE} as its fifth port: {lines[index]}")
    words[5] = MUX_OUTPUT
    lines[index] = " ".join(words)
    ends = [number for number in range(index + 1, len(lines)) if lines[number].strip().lower().startswith(".ends")]
    if not ends:
        raise MeasureError("the top has no .ends after Xcal")
    lines[ends[0]:ends[0]] = source.splitlines()
    return "\n".join(lines) + "\n"


def quiet_source():
    """The source held at zero, named for .noise as v.xdut.vnoise."""
    return f"Vnoise {GATE} {MUX_OUTPUT} dc 0 ac 1"


def pwl_source(times, values, per_line=6):
    """The noise as a B-source, straight lines between the points.

    A B-source's pwl sets no breakpoints. A voltage source's PWL makes every point a
    breakpoint, after which ngspice cuts the step tenfold, and that tripled the run.
    """
    points = [f"{time:.6e}, {value:.6e}" for time, value in zip(times, values)]
    rows = [", ".join(points[start:start + per_line]) for start in range(0, len(points), per_line)]
    return f"Bnoise {GATE} {MUX_OUTPUT} v = pwl(time,\n+ " + ",\n+ ".join(rows) + ")"


# NOISE SIZING
def pwl_density(freq, step):
    """One-sided density of straight lines between independent samples of unit variance.

    The two-sided spectrum is step sinc^4(f step), the triangle's transform squared.
    """
    return np.sqrt(2 * step) * np.sinc(np.asarray(freq) * step) ** 2


def pwl_sigma(freq, onoise, inoise, target_rms, step):
    """Sample sigma of the source that makes target_rms at op,on over the sweep.

    onoise over inoise is the gain from the source to op,on.
    """
    freq = np.asarray(freq, dtype=float)
    onoise = np.asarray(onoise, dtype=float)
    inoise = np.asarray(inoise, dtype=float)
    if onoise.shape != freq.shape or inoise.shape != freq.shape:
        raise MeasureError("noise spectra and frequencies differ in shape")
    if not (np.all(np.isfinite(inoise)) and np.all(inoise > 0)):
        raise MeasureError("input-referred noise is not above zero everywhere")
    if not (np.isfinite(target_rms) and target_rms > 0):
        raise MeasureError(f"target noise {target_rms} is not above zero")
    gain = onoise / inoise
    per_sigma = integrated_rms(freq, pwl_density(freq, step) * gain)
    if not per_sigma > 0:
        raise MeasureError("the source reaches op,on with no gain")
    return target_rms / per_sigma


def noise_samples(sigma, step, start, stop, seed=NOISE_SEED):
    """Times and values of the noise source: zero until start, then a fresh sample every step."""
    count = int(np.ceil((stop - start) / step)) + 1
    values = sigma * np.random.default_rng(seed).standard_normal(count)
    values[0] = 0.0
    times = start + step * np.arange(count)
    return np.concatenate(([0.0], times)), np.concatenate(([0.0], values))


# READING THE RUNS
def read_cal_noise(folder):
    log = (folder / "run.log").read_text()
    if re.search(r"^Using KLU", log, re.MULTILINE):
        raise MeasureError("the noise run used KLU, which gives wrong noise densities")
    first_bit = logged(log, "op_first_bit_mv")
    spice_total = logged(log, "onoise_total")
    try:
        plot = read_raw(folder / "cal_loop_noise.raw")[0]
        freq = plot.scale
        onoise = plot["onoise_spectrum"]
        inoise = plot["inoise_spectrum"]
        loads = [plot[name] for name in LOADS]
    except RawError as error:
        raise MeasureError(f"noise output: {error}") from None
    output = band_rms(freq, onoise, spice_total)
    if min(integrated_rms(freq, load) for load in loads) <= 0:
        raise MeasureError("the post_amp loads xrl1, xrl2 show no thermal noise at op,on")
    return CalNoise(output, freq, onoise, inoise, first_bit)


def rising_edge(time, level, threshold, after=0.0):
    """First time after 'after' at which level rises through threshold, linearly interpolated, or None."""
    above = level > threshold
    crossings = np.nonzero(~above[:-1] & above[1:] & (time[1:] > after))[0]
    if len(crossings) == 0:
        return None
    index = crossings[0]
    fraction = (threshold - level[index]) / (level[index + 1] - level[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def pin_levels(plot, index):
    return plot["trim_sign"][index], [plot[name][index] for name in TRIM_PINS]


def read_loop(folder, vdd, bit_time):
    """The controller's calibration in the transient: its edges and the trim that it holds."""
    log = (folder / "run.log").read_text()
    times = ANALYSIS_TIME.findall(log)
    if len(times) != 1:
        raise MeasureError("the transient's log gives no single analysis time")
    try:
        plot = read_raw(folder / "cal_loop.raw")[0]
        time = plot.scale
        threshold = vdd / 2
        request = rising_edge(time, plot["cal_req"], threshold)
        if request is None:
            raise MeasureError("cal_req never rose")
        done = rising_edge(time, plot["done"], threshold, request)
        if done is None:
            raise MeasureError(f"done never rose in the {(time[-1] - request) / bit_time:.0f} bits after cal_req")
        after = time > done
        if np.any(plot["fail"][after] > threshold):
            raise MeasureError("the controller raised fail")
        if np.any(plot["cal"][after] > threshold):
            raise MeasureError("cal is still high after done")
        if np.any(plot["busy"][after] > threshold):
            raise MeasureError("busy is still high after done")
        # every trim pin must sit at a rail and hold it from a bit after done to the end
        held = time > done + bit_time
        if not np.any(held):
            raise MeasureError("the run ends within a bit of done")
        for name in ["trim_sign", *TRIM_PINS]:
            level = plot[name][held]
            if np.any(np.abs(level - threshold) < 0.4 * vdd) or len(set(level > threshold)) > 1:
                raise MeasureError(f"{name} does not hold a logic level after done")
        sign, magnitude = pin_levels(plot, -1)
        trim_code = signed_trim(sign, magnitude, threshold)
        first_bit = float(plot["slicer_in"][0]) * 1e3
        cal = rising_edge(time, plot["cal"], threshold, request)
        if cal is None:
            raise MeasureError("cal never rose")
        window_noise = settled_rms(time, plot["slicer_in"], cal + WINDOW_BITS[0] * bit_time,
                                   cal + WINDOW_BITS[1] * bit_time)
    except RawError as error:
        raise MeasureError(f"transient output: {error}") from None
    return Loop(request, done, trim_code, first_bit, float(times[0]), window_noise * 1e3)


def settled_rms(time, level, start, stop, step=0.1e-9):
    """Rms of a waveform between start and stop about its straight-line trend, on a uniform grid."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("the noise window lies outside the run")
    grid = np.arange(start, stop, step)
    values = np.interp(grid, time, level)
    trend = np.polyval(np.polyfit(grid, values, 1), grid)
    return float(np.sqrt(np.mean((values - trend) ** 2)))


def same_die(figures):
    """Refuse runs whose op_first_bit_mv differ, since they would not be one die."""
    spread = max(figures.values()) - min(figures.values())
    if spread > SAME_DIE_MV:
        listing = ", ".join(f"{name} {value:.4f}" for name, value in figures.items())
        raise MeasureError(f"op_first_bit_mv differs between the runs by {spread:.4f} mV ({listing})")
    return spread


# BENCH
def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibration of the whole chain by the controller through d_cosim")
    parser.add_argument("--noise-step", type=float, default=NOISE_STEP,
                        help="spacing of the noise source's points in seconds; the largest time step is half of it")
    args = parser.parse_args(argv)
    noise_step = args.noise_step
    max_step = noise_step / STEPS_PER_POINT
    bit_time = 1 / BIT_RATE
    start = START_BITS * bit_time
    stop = start + (CAL_BITS + MARGIN_BITS) * bit_time
    try:
        setup = Setup()
        given = os.environ.get("SIGNOFF_SEED")
        if given:
            seed, built = int(given), False
        else:
            setup.header = sample_header(setup.header, SEED)
            seed, built = SEED, True
        (setup.folder / "bench_header.spice").write_text(setup.header)

        # TOPS
        tops = setup.folder / "tops"
        tops.mkdir(exist_ok=True)
        top_text = (Path(__file__).resolve().parent.parent / TOP).read_text()
        quiet = tops / "haber_lume_quiet.spice"
        quiet.write_text(noisy_top(top_text, quiet_source()))

        # NOISE WITH CAL HIGH
        noise = read_cal_noise(setup.run("noise", NOISE, {"code": CODE}, includes={TOP: quiet}))
        sigma = pwl_sigma(noise.freq, noise.onoise, noise.inoise, noise.output, noise_step)

        # CALIBRATION THROUGH THE CONTROLLER
        work = setup.folder / "transient"
        compile_logic(work, bit_time, 0.0, [bit_time / 2] * 8)
        times, values = noise_samples(sigma, noise_step, start, stop)
        noisy = tops / "haber_lume_noisy.spice"
        noisy.write_text(noisy_top(top_text, pwl_source(times, values)))
        params = {"code": CODE, "bitrate": BIT_RATE, "tstep": noise_step, "tmax": max_step, "tcal": start, "tstop": stop}
        loop = read_loop(setup.run("transient", TRANSIENT, params, includes={TOP: noisy}), setup.vdd, bit_time)
        if abs(loop.trim_code) >= END_CODE:
            raise MeasureError(f"the calibration ended at full scale ({loop.trim_code})")

        # RESIDUAL AND STEP WITH THE HELD TRIM
        folder = setup.run("residual", RESIDUAL, {"code": CODE, "trim": loop.trim_code}, includes={TOP: quiet})
        log = (folder / "run.log").read_text()
        if not RESIDUAL_LINE.search(log):
            raise MeasureError(f"with trim {loop.trim_code} the trip point lies beyond +/-{RESIDUAL_SPAN_MV:g} mV")
        residual = logged(log, "residual_mv")
        offset = logged(log, "offset_mv")
        step = step_mv(read_trips(log))
        if not step > 0:
            raise MeasureError(f"the trim step is {step:.4f} mV, not above zero")
        first_bits = {"noise": noise.first_bit_mv, "transient": loop.first_bit_mv,
                      "residual": logged(log, "op_first_bit_mv")}
        spread = same_die(first_bits)
    except (SpiceError, MeasureError, BenchError, OSError, ValueError) as error:
        print(f"cal_loop: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"seed = {seed}")
    if built:
        print(f"Mismatch sample {seed} built from the corner's nominal header (SIGNOFF_SEED unset).")
    print(f"code = {CODE}")
    print(f"op_first_bit_mv = {first_bits['residual']:.4f}")
    print(f"transient_first_bit_mv = {loop.first_bit_mv:.4f}")
    print(f"noise_first_bit_mv = {noise.first_bit_mv:.4f}")
    print(f"first_bit_spread_mv = {spread:.4f}")
    print(f"offset_mv = {offset:.4f}")
    print(f"noise_mv = {noise.output * 1e3:.4f}")
    print(f"input_noise_sigma_mv = {sigma * 1e3:.4f}")
    print(f"The noise source's samples, {noise_step * 1e9:g} ns apart, are sized so that it makes "
          f"noise_mv at op,on, the rms of the bench's own .noise run with cal high.")
    print(f"window_noise_mv = {loop.window_noise_mv:.4f}")
    print(f"window_noise_ratio = {loop.window_noise_mv / (noise.output * 1e3):.4f}")
    print(f"cal_bits = {loop.bits(bit_time):.2f}")
    print(f"trim_code = {loop.trim_code}")
    print(f"residual_mv = {residual:.4f}")
    print(f"lsb_mv = {step:.4f}")
    print(f"residual_lsb = {abs(residual) / step:.3f}")
    print(f"transient_cpu_s = {loop.analysis_s:.1f}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
