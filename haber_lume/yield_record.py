import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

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


def ber_runs(folder, corners, key_of):
    table = {}
    for run, corner, params, sample in runs(folder, "ber", corners).values():
        found = figures(run / "command.log")
        entry = {name: figure(found, name, run) for name in ("errors", "bits_right", "eye_height_mv", "code")}
        entry["op_first_bit_mv"] = found.get("op_first_bit_mv")
        entry["seed"] = seed(run / "header.spice")
        table[key_of(corner, params, sample)] = entry
    return table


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


def record(folder, corners, samples, steps, reference_sigma_mv):
    lines = ["gm_core extracted from its layout, the other blocks schematic with estimated wire loads.", ""]
    offsets = offset_samples(folder / "offset", corners, samples)
    nominal = {}
    for corner in corners:
        run = folder / "offset_nominal" / "spec" / "offset" / corner
        if not run.is_dir():
            raise RecordError(f"{run} is missing")
        nominal[corner] = figure(figures(run / "run.log"), "offset_mv", run)
    bers = ber_runs(folder / "ber", corners, lambda corner, params, sample: (corner, sample))
    margin = ber_runs(folder / "margin", corners, lambda corner, params, sample: (corner, params.get("input_offset")))

    # MISMATCH SAMPLES
    worst_pair = 0.0
    for corner in corners:
        lines.append(f"ber under mismatch at {corner}, bench offset with the same seed")
        lines.append("sample  seed  offset_mv  errors  bits_right  eye_mv  op_first_bit_mv ber/offset")
        for sample in range(1, samples + 1):
            if (corner, sample) not in bers:
                raise RecordError(f"ber {corner} sample {sample} is missing")
            ber, offset = bers[corner, sample], offsets[corner, sample]
            if ber["seed"] != offset["seed"]:
                raise RecordError(f"{corner} sample {sample}: seed {ber['seed']} in ber, {offset['seed']} in offset")
            if ber["op_first_bit_mv"] is None:
                raise RecordError(f"ber {corner} sample {sample}: no op_first_bit_mv")
            worst_pair = max(worst_pair, abs(ber["op_first_bit_mv"] - offset["op_first_bit_mv"]))
            lines.append(f"{sample:6d}  {ber['seed']:4d}  {offset['offset_mv']:9.2f}  {ber['errors']:6.0f}  "
                         f"{ber['bits_right']:10.0f}  {ber['eye_height_mv']:6.1f}  "
                         f"{ber['op_first_bit_mv']:.4f} / {offset['op_first_bit_mv']:.4f}")
        values = np.array([offsets[corner, sample]["offset_mv"] for sample in range(1, samples + 1)])
        failed = sum(bers[corner, sample]["errors"] > 0 for sample in range(1, samples + 1))
        sigma = float(np.std(values, ddof=1)) if samples > 1 else float("nan")
        lines.append(f"{corner}: {failed} of {samples} samples make errors; offset mean {values.mean():.2f} mV, "
                     f"sigma {sigma:.2f} mV (n - 1), nominal {nominal[corner]:.2f} mV")
        lines.append("")
    lines.append(f"pairing: op,on at the first bit differs by at most {worst_pair:.4f} mV between ber and offset")
    lines.append("")

    # STATIC OFFSET ON THE NOMINAL CHAIN
    for corner in corners:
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
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record of ber under mismatch and static offset")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--input-offsets", required=True, help="the steps given to --at input_offset, in volts")
    parser.add_argument("--reference-sigma-mv", type=float, default=13.0, help="offset_sigma of the last signoff run")
    args = parser.parse_args(argv)
    try:
        steps = [float(value) for value in args.input_offsets.split(",")]
        print(record(args.folder, args.corners.split(","), args.samples, steps, args.reference_sigma_mv))
    except (RecordError, OSError, ValueError) as error:
        print(f"yield_record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
