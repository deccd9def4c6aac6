import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/haber_lume_ctrl.sv", "tb/chain_standin.sv", "tb/ctrl_tb.sv"]
# the clock gate's model, from the kit
CELL_MODELS = ["sg13g2_udp.v", "sg13g2_stdcell.v"]
# Icarus warns about the kit's own models (implicit wires, ifnone timing paths), which the
# project does not edit; a warning on a project file still stops the bench.
KIT_NOTICE = re.compile(r"^\S*/sg13g2_stdcell/verilog/sg13g2_\w+\.v:\d+: (warning|sorry): ")
FIGURES = ("cases", "listed_misses", "preamble_bits", "failures")
FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+)\s*$", re.MULTILINE)


class BenchError(RuntimeError):
    """The bench could not be built or did not finish."""


def read_figures(log):
    """The bench's closing figures; a missing one is an error, never a zero."""
    found = dict(FIGURE_LINE.findall(log))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return {name: int(found[name]) for name in FIGURES}


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    missing = [name for name in CELL_MODELS if not (folder / name).is_file()]
    if missing:
        raise BenchError(f"the kit's cell models {', '.join(missing)} are not in {folder}")
    return [str(folder / name) for name in CELL_MODELS]


def compiler_errors(stderr):
    """Lines of iverilog's output other than its known notices on the kit's models."""
    return [line for line in stderr.splitlines() if line.strip() and not KIT_NOTICE.match(line.strip())]


def run(work, sources=SOURCES, defines=()):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    sources = [*sources, *cell_models()]
    work.mkdir(parents=True, exist_ok=True)
    image = work / "ctrl_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", *[f"-D{name}" for name in defines], "-o", str(image),
                            *sources], capture_output=True, text=True)
    errors = compiler_errors(build.stderr)
    if build.returncode or errors:
        raise BenchError(f"iverilog: {chr(10).join(errors) or 'exit ' + str(build.returncode)}")
    bench = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log = bench.stdout + bench.stderr
    (work / "ctrl_tb.log").write_text(log)
    if bench.returncode:
        raise BenchError(f"vvp stopped with exit {bench.returncode}:\n{log}")
    if "$finish called" not in log:
        raise BenchError(f"the bench did not reach its end:\n{log}")
    return log, read_figures(log)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/ctrl_tb"))
    try:
        log, _ = run(work)
    except (BenchError, OSError) as error:
        print(f"ctrl_tb: {error}", file=sys.stderr)
        return 1
    print(log, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
