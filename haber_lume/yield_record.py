import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

PAIRING_MV = 0.01  # op,on of one die in two benches agrees to the last printed digits
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
SEED = re.compile(r"^\.option\b.*\bseed=(\d+)", re.IGNORECASE | re.MULTILINE)


class RecordError(RuntimeError):
    """A run of the sweep is missing or printed no usable figure."""


def figures(log):
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def figure(found, name, where):
    if name not in found:
        raise RecordError(f"{where}: no {name}")
    return found[name]


def seed(deck):
    found = SEED.findall(deck.read_text())
    if len(found) != 1:
        raise RecordError(f"{deck}: no single seed option")
    return int(found[0])


def split_folder(name, corners):
    """Corner, parameters and sample of a run folder that signoff sim named."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            rest = name[len(corner):]
            break
    else:
        return None
    sample = None
    match = re.search(r"_sample_(\d+)$", rest)
    if match:
        sample = int(match.group(1))
        rest = rest[:match.start()]
    params = dict(re.findall(r"_(bitrate|input_offset)_([^_]+)", rest))
    if "".join(f"_{key}_{value}" for key, value in params.items()) != rest:
        return None
    return corner, {key: float(value) for key, value in params.items()}, sample


def runs(folder, bench, corners):
    base = folder / "spec" / bench
    if not base.is_dir():
        raise RecordError(f"{base} is missing")
    found = {}
    for run in sorted(base.iterdir()):
        parts = split_folder(run.name, corners)
        if run.is_dir() and parts:
            found[run.name] = (run, *parts)
    return found


def offset_samples(folder, corners, samples):
    table = {}
    named = runs(folder, "offset", corners)
    for corner in corners:
        for sample in range(1, samples + 1):
            run = folder / "spec" / "offset" / f"{corner}_sample_{sample}"
            if run.name not in named:
                raise RecordError(f"{run} is missing")
            found = figures(run / "run.log")
            table[corner, sample] = {
                "offset_mv": figure(found, "offset_mv", run),
                "op_first_bit_mv": figure(found, "op_first_bit_mv", run),
                "seed": seed(run / "run.sp"),
            }
    return table


BER_FIGURES = ("errors", "bits_right", "eye_height_mv", "code")
CALIBRATED_FIGURES = BER_FIGURES + ("trim_code", "residual_mv", "search_first_bit_mv", "trimmed_first_bit_mv",
                                    "op_first_bit_mv")
DRIFT_FIGURES = ("offset_mv", "op_first_bit_mv", "trim_code", "residual_mv", "residual_mv_at_minus40c",
                 "residual_mv_at_105c")


def ber_runs(folder, corners, key_of, bench="ber", names=BER_FIGURES, missing=None):
    """Figures of each run; a run that printed none is refused, or listed in missing when one is given."""
    table = {}
    for run, corner, params, sample in runs(folder, bench, corners).values():
        found = figures(run / "command.log")
        if missing is not None and not any(name in found for name in names):
            missing.append(run.name)
            continue
        entry = {name: figure(found, name, run) for name in names}
        entry.setdefault("op_first_bit_mv", found.get("op_first_bit_mv"))
        entry["seed"] = seed(run / "header.spice")
        table[key_of(corner, params, sample)] = entry
    return table


def paired(sample, where, first, second, name):
    """The two benches' figures of one die, refused unless they agree."""
    if abs(first - second) > PAIRING_MV:
        raise RecordError(f"{where} sample {sample}: {name} {first:.4f} and {second:.4f} mV are not one die")
    return abs(first - second)


def sigma(values):
    values = np.asarray(values, dtype=float)
    return float(np.std(values, ddof=1)) if len(values) > 1 else float("nan")


def calibrated(folder, corners, samples, offsets, bers):
    """Errors before and after calibration on the same seeds, with the search's trim and residual."""
    lines = []
    after = ber_runs(folder, corners, lambda corner, params, sample: (corner, sample), "ber_cal", CALIBRATED_FIGURES)
    worst = 0.0
    for corner in corners:
        lines.append(f"ber at {corner} before and after calibration, the same seeds")
        lines.append("sample  seed  offset_mv  trim_code  residual_mv  errors_before  errors_after  "
                     "eye_before_mv  eye_after_mv")
        for sample in range(1, samples + 1):
            if (corner, sample) not in after:
                raise RecordError(f"ber_cal {corner} sample {sample} is missing")
            cal, offset = after[corner, sample], offsets[corner, sample]
            ber = bers.get((corner, sample), {"errors": math.nan, "eye_height_mv": math.nan})
            if cal["seed"] != offset["seed"]:
                raise RecordError(f"{corner} sample {sample}: seed {cal['seed']} in ber_cal, {offset['seed']} in offset")
            worst = max(worst,
                        paired(sample, corner, cal["search_first_bit_mv"], offset["op_first_bit_mv"], "untrimmed op,on"),
                        paired(sample, corner, cal["op_first_bit_mv"], cal["trimmed_first_bit_mv"], "trimmed op,on"))
            lines.append(f"{sample:6d}  {cal['seed']:4d}  {offset['offset_mv']:9.2f}  {cal['trim_code']:9.0f}  "
                         f"{cal['residual_mv']:11.3f}  {ber['errors']:13.0f}  {cal['errors']:12.0f}  "
                         f"{ber['eye_height_mv']:13.1f}  {cal['eye_height_mv']:12.1f}")
        numbers = range(1, samples + 1)
        before = [sample for sample in numbers if (corner, sample) in bers]
        before_failed = sum(bers[corner, sample]["errors"] > 0 for sample in before)
        after_failed = sum(after[corner, sample]["errors"] > 0 for sample in numbers)
        residuals = [after[corner, sample]["residual_mv"] for sample in numbers]
        lines.append(f"{corner}: {before_failed} of {len(before)} measured samples make errors before calibration, "
                     f"{after_failed} of {samples} after; residual sigma {sigma(residuals):.3f} mV (n - 1), "
                     f"largest {max(abs(value) for value in residuals):.3f} mV")
        lines.append("")
    lines.append(f"pairing: the search and ber_cal agree with offset and with each other within {worst:.4f} mV")
    lines.append("")
    return lines


def drift_record(folder, corner, samples, offsets):
    """Residual after calibration at 27 C, read again at -40 and 105 C with the same trim."""
    runs_found = ber_runs(folder, [corner], lambda corner, params, sample: sample, "trim_drift", DRIFT_FIGURES)
    lines = [f"calibrated at {corner} (27 C), residual with the same trim at -40 and 105 C",
             "sample  seed  offset_mv  trim_code  residual_27c_mv  residual_minus40c_mv  residual_105c_mv"]
    worst = 0.0
    for sample in range(1, samples + 1):
        if sample not in runs_found:
            raise RecordError(f"trim_drift {corner} sample {sample} is missing")
        run = runs_found[sample]
        worst = max(worst, paired(sample, corner, run["op_first_bit_mv"], offsets[corner, sample]["op_first_bit_mv"],
                                  "untrimmed op,on"))
        lines.append(f"{sample:6d}  {run['seed']:4d}  {run['offset_mv']:9.2f}  {run['trim_code']:9.0f}  "
                     f"{run['residual_mv']:15.3f}  {run['residual_mv_at_minus40c']:20.3f}  "
                     f"{run['residual_mv_at_105c']:16.3f}")
    for name, label in (("residual_mv", "27 C"), ("residual_mv_at_minus40c", "-40 C"), ("residual_mv_at_105c", "105 C")):
        values = [runs_found[sample][name] for sample in range(1, samples + 1)]
        lines.append(f"{corner} at {label}: residual sigma {sigma(values):.3f} mV (n - 1), "
                     f"largest {max(abs(value) for value in values):.3f} mV")
    lines.append(f"pairing: trim_drift agrees with offset within {worst:.4f} mV")
    lines.append("")
    return lines


def received_range(points):
    """Lowest and highest static offset received without error, walking out from zero.

    points maps an offset in volts to its error count and must hold 0. A side
    whose every point passes is returned with open = True.
    """
    if 0.0 not in points:
        raise RecordError("the offset steps hold no zero point")
    if points[0.0] != 0:
        raise RecordError("the chain makes errors with no offset added")
    result = {}
    for side, order in (("high", sorted(v for v in points if v > 0)),
                        ("low", sorted((v for v in points if v < 0), reverse=True))):
        last, closed = 0.0, False
        for value in order:
            if points[value] != 0:
                closed = True
                break
            last = value
        result[side] = (last, not closed)
    return result


def share_beyond(high, low, sigma):
    """Share of a zero-mean Gaussian of this sigma beyond high above or beyond -low below."""
    if sigma <= 0 or high < 0 or low < 0:
        raise ValueError("sigma must be positive and the margins not negative")
    upper = 0.5 * math.erfc(high / (sigma * math.sqrt(2)))
    lower = 0.5 * math.erfc(low / (sigma * math.sqrt(2)))
    return upper + lower


def record(folder, corners, samples, steps, reference_sigma_mv, drift_corner=None):
    # The controller on the transistor chain (cal_loop) costs 5 to 10 CPU-minutes a die, so the
    # calibrated column comes from the DC search, and the record says so.
    lines = ["gm_core extracted from its layout, the other blocks schematic with estimated wire loads.",
             "calibrated column: the DC trim search of benches/trim_search.sp (bench ber_cal), not the controller.",
             ""]
    offsets = offset_samples(folder / "offset", corners, samples)
    nominal = {}
    for corner in corners:
        run = folder / "offset_nominal" / "spec" / "offset" / corner
        if not run.is_dir():
            raise RecordError(f"{run} is missing")
        nominal[corner] = figure(figures(run / "run.log"), "offset_mv", run)
    missing = []
    bers = ber_runs(folder / "ber", corners, lambda corner, params, sample: (corner, sample), missing=missing)
    margin = ber_runs(folder / "margin", corners,
                      lambda corner, params, sample: (corner, params.get("input_offset"))) if steps else {}

    # MISMATCH SAMPLES
    worst_pair = 0.0
    for corner in corners:
        lines.append(f"ber under mismatch at {corner}, bench offset with the same seed")
        lines.append("sample  seed  offset_mv  errors  bits_right  eye_mv  op_first_bit_mv ber/offset")
        for sample in range(1, samples + 1):
            offset = offsets[corner, sample]
            if (corner, sample) not in bers:
                if not any(name.startswith(corner + "_") and name.endswith(f"_sample_{sample}") for name in missing):
                    raise RecordError(f"ber {corner} sample {sample} is missing")
                lines.append(f"{sample:6d}  {offset['seed']:4d}  {offset['offset_mv']:9.2f}  no figure: the run printed none")
                continue
            ber = bers[corner, sample]
            if ber["seed"] != offset["seed"]:
                raise RecordError(f"{corner} sample {sample}: seed {ber['seed']} in ber, {offset['seed']} in offset")
            if ber["op_first_bit_mv"] is None:
                raise RecordError(f"ber {corner} sample {sample}: no op_first_bit_mv")
            worst_pair = max(worst_pair, abs(ber["op_first_bit_mv"] - offset["op_first_bit_mv"]))
            lines.append(f"{sample:6d}  {ber['seed']:4d}  {offset['offset_mv']:9.2f}  {ber['errors']:6.0f}  "
                         f"{ber['bits_right']:10.0f}  {ber['eye_height_mv']:6.1f}  "
                         f"{ber['op_first_bit_mv']:.4f} / {offset['op_first_bit_mv']:.4f}")
        values = np.array([offsets[corner, sample]["offset_mv"] for sample in range(1, samples + 1)])
        measured = [sample for sample in range(1, samples + 1) if (corner, sample) in bers]
        failed = sum(bers[corner, sample]["errors"] > 0 for sample in measured)
        sigma = float(np.std(values, ddof=1)) if samples > 1 else float("nan")
        lines.append(f"{corner}: {failed} of {len(measured)} measured samples make errors "
                     f"({samples - len(measured)} without a figure); offset mean {values.mean():.2f} mV, "
                     f"sigma {sigma:.2f} mV (n - 1), nominal {nominal[corner]:.2f} mV")
        lines.append("")
    lines.append(f"pairing: op,on at the first bit differs by at most {worst_pair:.4f} mV between ber and offset")
    lines.append("")

    # CALIBRATED MODE
    lines += calibrated(folder / "ber_cal", corners, samples, offsets, bers)
    if drift_corner:
        lines += drift_record(folder / "drift", drift_corner, samples, offsets)

    # STATIC OFFSET ON THE NOMINAL CHAIN
    if not steps:
        lines += ["static offset steps: not run (INPUT_OFFSETS empty)", ""]
    for corner in corners if steps else ():
        if (corner, None) not in bers:
            raise RecordError(f"nominal ber at {corner} is missing")
        points = {0.0: bers[corner, None]["errors"]}
        lines.append(f"nominal chain at {corner}, static offset added at the source")
        lines.append("input_offset_mv  errors  bits_right")
        lines.append(f"{0.0:15.1f}  {points[0.0]:6.0f}  {bers[corner, None]['bits_right']:10.0f}")
        for step in steps:
            if (corner, step) not in margin:
                raise RecordError(f"ber at {corner} with input_offset {step} is missing")
            points[step] = margin[corner, step]["errors"]
            lines.append(f"{step * 1e3:15.1f}  {points[step]:6.0f}  {margin[corner, step]['bits_right']:10.0f}")
        sides = received_range(points)
        high, high_open = sides["high"]
        low, low_open = sides["low"]
        lines.append(f"{corner}: received without error from {low * 1e3:.1f} to {high * 1e3:.1f} mV added"
                     + (" (no failing step above)" if high_open else "")
                     + (" (no failing step below)" if low_open else ""))
        # A sample tripping at vt receives as the nominal chain does with vt0 - vt added.
        lines.append(f"{corner}: so a trip point from {(nominal[corner] - high * 1e3):.1f} to "
                     f"{(nominal[corner] - low * 1e3):.1f} mV works (nominal trip {nominal[corner]:.2f} mV)")
        sigmas = [(f"{reference_sigma_mv:g} mV (30 samples at tt, offset_sigma row)", reference_sigma_mv)]
        values = np.array([offsets[corner, sample]["offset_mv"] for sample in range(1, samples + 1)])
        if samples > 1:
            sigmas.append((f"{np.std(values, ddof=1):.2f} mV ({samples} samples at {corner}, this run)",
                           float(np.std(values, ddof=1))))
        for label, sigma in sigmas:
            both = share_beyond(high * 1e3, abs(low) * 1e3, sigma)
            narrow = min(high, abs(low)) * 1e3
            symmetric = share_beyond(narrow, narrow, sigma)
            lines.append(f"{corner}: sigma {label}: {100 * both:.2f}% of dies beyond the two margins, "
                         f"{100 * symmetric:.2f}% by 2(1 - Phi({narrow:.1f} mV / sigma))")
        lines.append("")
    if missing:
        lines.append(f"runs without a figure: {', '.join(sorted(missing))}")
    return "\n".join(lines), missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record of ber under mismatch and static offset")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--input-offsets", required=True, help="the steps given to --at input_offset, in volts")
    parser.add_argument("--reference-sigma-mv", type=float, default=13.0, help="offset_sigma of the last signoff run")
    parser.add_argument("--drift-corner", help="corner of the drift runs, one of the corners")
    args = parser.parse_args(argv)
    try:
        steps = [float(value) for value in args.input_offsets.split(",") if value]
        corners = args.corners.split(",")
        if args.drift_corner and args.drift_corner not in corners:
            raise RecordError(f"the drift corner {args.drift_corner} is not one of {corners}")
        text, missing = record(args.folder, corners, args.samples, steps, args.reference_sigma_mv, args.drift_corner)
        print(text)
        if missing:
            print(f"yield_record: {len(missing)} runs printed no figure", file=sys.stderr)
            return 1
    except (RecordError, OSError, ValueError) as error:
        print(f"yield_record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
