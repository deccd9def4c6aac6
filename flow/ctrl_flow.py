#!/usr/bin/env python3
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
DESIGN = "haber_lume_ctrl"
PLATFORM = "ihp-sg13g2"
CORES = 2
CORNERS = ("slow", "fast")
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
REPORTS = (
    [f"timing_{check}_{corner}.rpt" for check in ("setup", "hold") for corner in CORNERS]
    + [f"timing_clock_skew_{corner}.rpt" for corner in CORNERS]
    + ["timing_electrical.rpt", "antennas.rpt", "route_drc.rpt", "figures.txt"]
)


class FlowError(Exception):
    pass


def fail(message):
    print(f"ctrl_flow: {message}", file=sys.stderr)
    sys.exit(1)


def note(message):
    print(f"ctrl_flow: {message}", file=sys.stderr, flush=True)


def relative(path):
    try:
        return path.relative_to(ROOT)
    except ValueError:
        return path


# TOOLS AND INPUTS
def check_tools():
    flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    if not (flow_home / "Makefile").is_file() or not (flow_home / "platforms" / PLATFORM).is_dir():
        raise FlowError(f"FLOW_HOME={flow_home} holds no ORFS flow with the {PLATFORM} platform")
    for tool in ("openroad", "yosys", "klayout", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    return flow_home


def rtl_file():
    chosen = os.environ.get("CTRL_RTL")
    path = Path(chosen) if chosen else ROOT / "rtl" / f"{DESIGN}.sv"
    path = path if path.is_absolute() else Path.cwd() / path
    if not path.is_file():
        source = "CTRL_RTL" if chosen else "the default RTL"
        raise FlowError(f"{source} {path} does not exist")
    return path.resolve()


# ORFS RUN
def run_orfs(flow_home, rtl):
    # Every run starts from an empty folder: ORFS does not rebuild for a changed config or an older RTL file.
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    (WORK / "rtl_source").write_text(f"{rtl}\n")

    # Run from make, the outer make's MAKEFLAGS would carry its own command line (CTRL_RTL as given) into ORFS.
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.update(CTRL_RTL=str(rtl), FLOW_HOME=str(flow_home))
    command = [
        "make", f"--file={flow_home / 'Makefile'}", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", "finish",
    ]
    log = WORK / "flow.log"
    note(f"ORFS on {relative(rtl)}, log in {relative(log)}")
    with log.open("w") as stream:
        status = subprocess.run(command, cwd=WORK, env=env, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-15:])
        raise FlowError(f"ORFS stopped with status {status}; end of {relative(log)}:\n{tail}")


def results_dir():
    return WORK / "results" / PLATFORM / DESIGN / "base"


def logs_dir():
    return WORK / "logs" / PLATFORM / DESIGN / "base"


def orfs_reports_dir():
    return WORK / "reports" / PLATFORM / DESIGN / "base"


# FINAL REPORTS
def run_report(flow_home):
    results = results_dir()
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"ORFS left no {name} in {relative(results)}")

    final = WORK / "final"
    final.mkdir(exist_ok=True)
    libraries = flow_home / "platforms" / PLATFORM / "lib"
    env = dict(
        os.environ,
        CTRL_RESULTS=str(results),
        CTRL_REPORTS=str(final),
        CTRL_SDC=str(FLOW / "constraint.sdc"),
        SLOW_LIB_FILES=str(libraries / LIBRARIES["slow"]),
        FAST_LIB_FILES=str(libraries / LIBRARIES["fast"]),
    )
    command = ["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit",
               str(FLOW / "ctrl_report.tcl")]
    log = final / "ctrl_report.log"
    with log.open("w") as stream:
        status = subprocess.run(command, cwd=final, env=env, stdout=stream, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"^\[ERROR", text, re.M):
        raise FlowError(f"the final timing run failed (status {status}); see {relative(log)}")
    return text


def read_figures(report_log):
    figures = {}
    for name, value in re.findall(r"^figure (\S+) (\S+)$", report_log, re.M):
        figures[name] = float(value)

    antennas = {}
    for code, kind in (("ANT-0002", "net"), ("ANT-0001", "pin")):
        found = re.findall(rf"\[INFO {code}\] Found (\d+) {kind} violations", report_log)
        if found:
            antennas[kind] = int(found[-1])
    if len(antennas) < 2:
        raise FlowError("check_antennas left no count of violating nets and pins")

    route_log = logs_dir() / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"no detailed-routing log at {relative(route_log)}")
    counts = re.findall(r"Number of violations = (\d+)", route_log.read_text(errors="replace"))
    if not counts:
        raise FlowError(f"{relative(route_log)} gives no count of routing violations")

    timing = [f"{check}_{kind}_{corner}_ns" for check in ("setup", "hold")
              for kind in ("slack", "tns") for corner in CORNERS]
    expected = timing + ["cell_count", "logic_cells", "fill_cells", "core_area_um2", "die_area_um2"]
    missing = [name for name in expected if name not in figures]
    if missing:
        raise FlowError(f"the final timing run printed no {', '.join(missing)}")
    # OpenSTA gives a slack of about 1e30 where no path is constrained.
    unconstrained = [name for name in timing if not math.isfinite(figures[name]) or abs(figures[name]) > 1e6]
    if unconstrained:
        raise FlowError(f"no constrained path for {', '.join(unconstrained)}")

    lines = []
    for check in ("setup", "hold"):
        slack = min(figures[f"{check}_slack_{corner}_ns"] for corner in CORNERS)
        lines.append((f"{check}_slack_ns", f"{slack:.3f}"))
    for check in ("setup", "hold"):
        tns = min(figures[f"{check}_tns_{corner}_ns"] for corner in CORNERS)
        lines.append((f"{check}_tns_ns", f"{tns:.3f}"))
    for check in ("setup", "hold"):
        for kind in ("slack", "tns"):
            for corner in CORNERS:
                name = f"{check}_{kind}_{corner}_ns"
                lines.append((name, f"{figures[name]:.3f}"))
    lines.append(("drc_violations", counts[-1]))
    lines.append(("antenna_violations", str(antennas["net"])))
    lines.append(("antenna_pin_violations", str(antennas["pin"])))
    for name in ("cell_count", "logic_cells", "fill_cells"):
        lines.append((name, str(int(figures[name]))))
    for name in ("core_area_um2", "die_area_um2"):
        lines.append((name, f"{figures[name]:.1f}"))
    return lines


# COPIES FOR SIGN-OFF
def copy_reports(lines):
    final = WORK / "final"
    drc = orfs_reports_dir() / "5_route_drc.rpt"
    if not drc.is_file():
        raise FlowError(f"detailed routing wrote no {relative(drc)}")
    shutil.copy(drc, final / "route_drc.rpt")
    (final / "figures.txt").write_text("".join(f"{name} = {value}\n" for name, value in lines))

    target = os.environ.get("SIGNOFF_DIR")
    if not target:
        return
    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    for name in REPORTS:
        if not (final / name).is_file():
            raise FlowError(f"no {relative(final / name)} to copy to SIGNOFF_DIR")
        shutil.copy(final / name, target / name)


def main():
    start = time.monotonic()
    try:
        flow_home = check_tools()
        rtl = rtl_file()
        run_orfs(flow_home, rtl)
        lines = read_figures(run_report(flow_home))
        copy_reports(lines)
    except FlowError as error:
        fail(error)

    for name, value in lines:
        print(f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    note(f"{time.monotonic() - start:.0f} s wall, {used.ru_utime + used.ru_stime:.0f} s CPU; "
         f"cell_count includes {dict(lines)['fill_cells']} fill cells (the platform has no tap cells)")


if __name__ == "__main__":
    main()
