"""Bench decks run by batch ngspice outside signoff, on a given cell netlist at a given corner."""

import os
import re
import subprocess
from pathlib import Path

from spicelib.sim.simulator import SpiceSimulatorError
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"undefined parameter|unable to open|warning from checkvalid|too (few|many) (parameters|args)|"
                    r"could not find a valid modelname")
# a guard against a hung simulator; running out of it is a failure
HANG_MINUTES = 10


class SimulationError(Exception):
    """An ngspice run that did not finish cleanly."""


def models(process):
    root = os.environ.get("PDK_ROOT", "")
    library = Path(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not library.is_file():
        raise SimulationError(f"no sky130A models under PDK_ROOT {root!r}")
    return f".lib {library} {process}"


def deck(title, body, cells=(), process="tt", vdd=1.8, temp=27, params=None):
    """Models, temperature and cells before the body's lines, parameters after them.

    A .param given late wins over the body's own, as signoff's vdd does.
    """
    late = {"vdd": vdd, **(params or {})}
    return "\n".join([f"* {title} at {process}, {vdd:g} V, {temp:g} C", models(process), f".temp {temp:g}",
                      *(f".include {cell}" for cell in cells), *body,
                      *(f".param {name}={value}" for name, value in late.items()), ".end"]) + "\n"


def bench_body(bench):
    """The lines of a bench deck without its title line and .end."""
    return [line for line in Path(bench).read_text().split("\n")[1:] if line.strip().lower() != ".end"]


def bench_deck(bench, cells, process="tt", vdd=1.8, temp=27, params=None):
    """A bench deck as signoff runs it."""
    return deck(Path(bench).stem, bench_body(bench), cells, process, vdd, temp, params)


class Run:
    """One ngspice run of a deck in its own folder, started at once and waited for by finish."""

    def __init__(self, folder, text, name="run.sp"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        (self.folder / name).write_text(text)
        self.log = self.folder / f"{name}.log"
        with open(self.log, "w") as handle:
            self.process = subprocess.Popen(["ngspice", "-b", name], cwd=self.folder, stdout=handle,
                                            stderr=subprocess.STDOUT)

    def finish(self):
        try:
            code = self.process.wait(HANG_MINUTES * 60)
        except subprocess.TimeoutExpired:
            self.process.kill()
            raise SimulationError(f"{self.log}: ngspice ran past {HANG_MINUTES} minutes") from None
        return _checked(self.log, code)


def _checked(log, code):
    """The log's text, or the failure that its exit code or its lines show."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise SimulationError(f"{log}: no log ({error.strerror or error})") from None
    errors = [match.group(0).strip() for match in ERRORS.finditer(text)]
    if code != 0 or errors:
        raise SimulationError(f"{log}: ngspice exited with {code}: {errors[:3]}")
    return text


def batch(folder, text, name="run.sp", hang_minutes=HANG_MINUTES, reuse=False):
    """One ngspice run through spicelib in its own folder, waited for; returns the log's text. With reuse, a
    folder whose deck is the same text and whose log shows a clean finish is not run again."""
    folder = Path(folder)
    deck_path, log = folder / name, folder / Path(name).with_suffix(".log")
    # a run cut short leaves a log without ngspice's closing time figures
    if reuse and deck_path.is_file() and log.is_file() and deck_path.read_text() == text:
        try:
            found = _checked(log, 0)
        except SimulationError:
            found = ""
        if "Total elapsed time" in found:
            return found
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(text)
    NGspiceSimulator.set_compatibility_mode("hsa")
    try:
        code = NGspiceSimulator.run(name, timeout=hang_minutes * 60, cwd=folder, exe_log=True)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder / name}: ngspice ran past {hang_minutes:g} minutes") from None
    except SpiceSimulatorError as error:
        raise SimulationError(f"{folder / name}: {error}") from None
    return _checked(folder / Path(name).with_suffix(".log"), code)
