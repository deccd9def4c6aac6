import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# ngspice prints these for a run that must not be trusted
FATAL = re.compile(
    r"^(error|.*\berror:|.*simulation\(s\) aborted|.*timestep too small|.*singular matrix|"
    r".*no such vector|.*gmin stepping failed.*source stepping failed)",
    re.IGNORECASE,
)


class SpiceError(RuntimeError):
    """ngspice failed or left no result."""


class Setup:
    """Corner, work folder and netlists of one signoff command run."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise SpiceError(f"not started by signoff: {', '.join(missing)} unset")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.folder.mkdir(parents=True, exist_ok=True)
        self._write_spiceinit()

    def _write_spiceinit(self):
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / "osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        for name in OSDI:
            path = osdi / name
            if not path.is_file():
                raise SpiceError(f"kit model {path} is missing")
            lines.append(f"osdi {path}")
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def run(self, name, template, params=None, osdi=(), includes=None, may_fail=()):
        """Run a bench deck with the corner's header, the cells, parameter overrides and extra OSDI models.

        includes maps a file that the deck includes, as the deck names it, to a file to include in its place.
        may_fail names measures whose failure the deck itself handles, so their error lines are not fatal.
        """
        includes = dict(includes or {})
        body = (ROOT / template).read_text().splitlines()
        title, body = body[0], body[1:]
        while body and body[-1].strip().lower() in ("", ".end"):
            body.pop()
        overrides = " ".join(f"{key}={value!r}" if isinstance(value, str) else f"{key}={value:.10g}"
                             for key, value in (params or {}).items())
        deck = [title, self.header.rstrip(), f".include {self.netlist}"]
        for line in body:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include" and words[1] in includes:
                line = f".include {Path(includes.pop(words[1])).resolve()}"
            elif len(words) == 2 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
                beside = (ROOT / template).parent / words[1]
                line = f".include {beside if beside.exists() else ROOT / words[1]}"
            deck.append(line)
        if includes:
            raise SpiceError(f"{template} does not include {', '.join(includes)}")
        deck += [line for line in self.header.splitlines() if line.lower().startswith(".param")]
        if overrides:
            deck.append(f".param {overrides}")
        deck.append(".end")
        work = self.folder / name
        work.mkdir(exist_ok=True)
        init = (self.folder / ".spiceinit").read_text()
        for path in osdi:
            if not Path(path).is_file():
                raise SpiceError(f"compiled model {path} is missing")
            init += f"osdi {path}\n"
        (work / ".spiceinit").write_text(init)
        (work / "run.sp").write_text("\n".join(deck) + "\n")
        for old in work.glob("*.raw"):
            old.unlink()
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (work / "run.log").write_text(log)
        handled = re.compile(rf"^error: measure\s+({'|'.join(map(re.escape, may_fail))})\s", re.IGNORECASE)
        bad = [line for line in log.splitlines()
               if FATAL.match(line.strip()) and not (may_fail and handled.match(line.strip()))]
        if result.returncode != 0 or bad:
            raise SpiceError(f"{work / 'run.log'}: exit {result.returncode}; " + "; ".join(bad[:3]))
        return work
