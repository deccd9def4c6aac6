import argparse
import sys
from pathlib import Path

from .yield_record import RecordError, figure, figures, runs, seed

COLUMNS = ("offset_mv", "op_first_bit_mv", "trim_code", "residual_mv", "lsb_mv", "residual_lsb", "cal_bits",
           "input_noise_sigma_mv", "transient_cpu_s")


def samples(folder, corner, count):
    """Figures of every sample run of cal_loop at one corner, by seed; a missing run or figure is an error."""
    found = {}
    for name, (run, run_corner, _, sample) in runs(folder, "cal_loop", [corner]).items():
        if run_corner != corner or sample is None:
            continue
        log = run / "command.log"
        if not log.is_file():
            raise RecordError(f"{run}: no command.log")
        values = figures(log)
        drawn = seed(run / "header.spice")
        if figure(values, "seed", name) != drawn:
            raise RecordError(f"{name}: the bench says seed {values['seed']:g}, the header {drawn}")
        found[drawn] = {column: figure(values, column, name) for column in COLUMNS}
    if len(found) != count:
        raise RecordError(f"{corner}: {len(found)} sample runs with every figure, not {count}")
    return found


def table(corner, found):
    lines = [f"cal_loop at {corner}, seeded noise, gm_core extracted, the other blocks schematic",
             "  seed  offset_mv  first_bit_mv  trim_code  residual_mv  residual_lsb  cal_bits  cpu_s"]
    for drawn in sorted(found):
        row = found[drawn]
        lines.append(f"{drawn:6d} {row['offset_mv']:10.2f} {row['op_first_bit_mv']:13.4f} {row['trim_code']:10.0f}"
                     f" {row['residual_mv']:12.3f} {row['residual_lsb']:13.3f} {row['cal_bits']:9.2f}"
                     f" {row['transient_cpu_s']:6.0f}")
    worst = max(found, key=lambda drawn: found[drawn]["residual_lsb"])
    over = sum(row["residual_lsb"] > 2 for row in found.values())
    lines.append(f"{corner}: {over} of {len(found)} samples above 2 LSB; largest {found[worst]['residual_lsb']:.3f} LSB"
                 f" (seed {worst})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of cal_loop under fixed-seed mismatch")
    parser.add_argument("folder", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--samples", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        tables = [table(corner, samples(args.folder, corner, args.samples)) for corner in args.corners.split(",")]
    except (RecordError, OSError) as error:
        print(f"cal_loop_record: {error}", file=sys.stderr)
        return 1
    print("\n\n".join(tables))
    return 0


if __name__ == "__main__":
    sys.exit(main())
