import argparse
import sys
from dataclasses import dataclass
from pathlib import Path


class CostError(RuntimeError):
    """The run folder holds no job to time."""


@dataclass
class Bench:
    name: str
    jobs: int
    thread_s: float  # spans of its jobs added up
    longest_s: float
    first_start: float
    last_end: float


def job_span(folder):
    """Start and end of one job: its earliest and latest file below the folder."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        raise CostError(f"{folder} holds no file")
    return min(times), max(times)


def bench_costs(run):
    """Each bench's jobs under a signoff run folder, faults as 'fault NAME'."""
    run = Path(run)
    spec = run / "spec"
    if not spec.is_dir():
        raise CostError(f"{spec} is missing")
    groups = {bench.name: bench for bench in sorted(spec.iterdir()) if bench.is_dir()}
    faults = run / "faults"
    if faults.is_dir():
        for fault in sorted(faults.iterdir()):
            if (fault / "run" / "spec").is_dir():
                groups[f"fault {fault.name}"] = fault / "run" / "spec"
    costs = []
    for name, folder in groups.items():
        if name.startswith("fault "):
            jobs = [job for bench in folder.iterdir() if bench.is_dir() for job in bench.iterdir() if job.is_dir()]
        else:
            jobs = [job for job in folder.iterdir() if job.is_dir()]
        if not jobs:
            raise CostError(f"{folder} holds no job folder")
        spans = [job_span(job) for job in jobs]
        lengths = [end - start for start, end in spans]
        costs.append(Bench(name, len(jobs), sum(lengths), max(lengths),
                           min(start for start, _ in spans), max(end for _, end in spans)))
    if not costs:
        raise CostError(f"{spec} holds no bench")
    return costs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Thread time of each bench of a signoff run, from its job folders")
    parser.add_argument("run", help="the run folder, such as build/signoff/haber_lume")
    args = parser.parse_args(argv)
    try:
        costs = bench_costs(args.run)
    except (CostError, OSError) as error:
        print(f"run_cost: {error}", file=sys.stderr)
        return 1
    origin = min(bench.first_start for bench in costs)
    print(f"{'bench':28} {'jobs':>5} {'thread_min':>10} {'longest_min':>11} {'start_min':>9} {'end_min':>7}")
    for bench in sorted(costs, key=lambda bench: -bench.thread_s):
        print(f"{bench.name:28} {bench.jobs:5d} {bench.thread_s / 60:10.1f} {bench.longest_s / 60:11.1f}"
              f" {(bench.first_start - origin) / 60:9.1f} {(bench.last_end - origin) / 60:7.1f}")
    print(f"{'total':28} {sum(bench.jobs for bench in costs):5d} {sum(bench.thread_s for bench in costs) / 60:10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
