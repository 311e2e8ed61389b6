"""ngspice runs for the command benches, on the circuit and corner that signoff hands over."""

from __future__ import annotations

import copy
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "fixture.sp"
# ngspice runs side by side in one command testbench, each on one thread
WORKERS = 4
DUT = "Xdut vdd 0 inp inn outp outn vrefp vrefn vcm ibias trim0 trim1 trim2 trim3 trim4 wheeltrim"

# Lines of an ngspice log that make its results worthless.
_FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"unable to open|undefined parameter|no such vector|singular matrix", re.I | re.M)
_FAILED = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+).*failed!|^\s*error: measure\s+(\w+)", re.I | re.M)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class SimulationError(RuntimeError):
    """An ngspice run that failed, or printed no value where one was needed."""


class Corner:
    """The corner of this run, as signoff gives it in the environment."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set; run this bench through signoff") from None
        self.seed = environ.get("SIGNOFF_SEED", "")
        self._header_text = self.header.read_text()
        if ".temp" not in self._header_text or ".param vdd" not in self._header_text:
            raise SimulationError(f"{self.header} has no .temp or .param vdd line")

    def header_at(self, temp=None, vdd=None, text=None):
        """The corner's model header, or another header text, moved to another temperature or supply."""
        text = self._header_text if text is None else text
        if temp is not None:
            text = re.sub(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
        if vdd is not None:
            text = re.sub(r"(?m)^\.param vdd=\S+", f".param vdd={vdd:g}", text)
        return text

    def with_header(self, text):
        """This corner with another model header, for instance one of the kit's process draws."""
        other = copy.copy(self)
        other._header_text = text
        return other


def deck(corner, body, temp=None, vdd=None, params=None):
    """A whole deck: models, the cells under test, the fixture and a control body."""
    lines = [f"* wheeltrim at {corner.name}", corner.header_at(temp, vdd), f'.include "{corner.netlist}"',
             f'.include "{FIXTURE}"', DUT]
    settings = {"vdd": corner.vdd if vdd is None else vdd, **(params or {})}
    lines += [f".param {name}={value}" for name, value in settings.items()]
    return "\n".join(lines + [body, ".end", ""])


def block_deck(corner, title, circuit, control, temp=None, vdd=None, includes=(), header=None):
    """A deck of single blocks around the cells under test, with no fixture and no macro.

    ``header`` replaces the corner's model header (a mismatch header, for instance).
    """
    lines = [f"* {title} at {corner.name}", corner.header_at(temp, vdd, header), f'.include "{corner.netlist}"',
             *[f'.include "{path}"' for path in includes], f".param vdd={corner.vdd if vdd is None else vdd:g}",
             circuit, ".control", control, ".endc", ".end", ""]
    return "\n".join(lines)


def run(corner, name, text, minutes=30):
    """Run one deck in the bench's folder and return its log. Any error raises SimulationError."""
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice had not finished after {minutes} minutes") from None
    log = done.stdout + done.stderr
    (corner.folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or (fatal := _FATAL.search(log)):
        cause = fatal[0].strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({cause}); see {corner.folder / (name + '.log')}")
    return log


def values(log, *names):
    """The named figures that a log printed, each checked: a failed or missing measure raises."""
    failed = {(match[1] or match[2]).lower() for match in _FAILED.finditer(log)}
    found = {}
    for match in _VALUE.finditer(log):
        found[match[1].lower()] = float(match[2])
    result = []
    for name in names:
        key = name.lower()
        if key in failed or key not in found or not math.isfinite(found[key]):
            raise SimulationError(f"the measure {name} found nothing")
        result.append(found[key])
    return result


def parallel(function, jobs, workers=WORKERS):
    """function(job) for every job, at most ``workers`` at a time, the results in the jobs' order.

    The first job that raises ends the call with its exception: the jobs not yet started are dropped and
    the running ones finish.
    """
    jobs = list(jobs)
    if workers <= 1 or len(jobs) <= 1:
        return [function(job) for job in jobs]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, job) for job in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


def bench_main(main, name, errors=()):
    """Run a command testbench's main; a failed simulation or measurement ends it non-zero, as signoff expects."""
    try:
        main()
    except (SimulationError, *errors) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
