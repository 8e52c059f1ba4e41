"""ngspice runs, each in a folder of its own, with the corner's models."""

import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from convclock import runstore

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "convclock.limits.toml"
CONFIG = ROOT / "signoff" / "convclock.toml"
# the levels above the leaf cells, and the bench fixture that holds the bank units static
LEVELS = ["cells/mmd.spice", "cells/convclock.spice", "bench/bank_hold.inc"]

KIT_LIBS = [
    ("cornerMOSlv.lib", "mos_{process}"),
    ("cornerMOShv.lib", "mos_{process}"),
    ("cornerRES.lib", "res_{res}"),
    ("cornerCAP.lib", "cap_{cap}"),
    ("cornerHBT.lib", "hbt_{hbt}"),
    ("cornerDIO.lib", "dio_{process}"),
]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# a figure is "name = value" on one line; the value may be followed by more text
FIGURE = re.compile(r"^[ \t]*([A-Za-z_][A-Za-z0-9_.]*)[ \t]*=(.*)$")
VALUE = re.compile(r"^[ \t]*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)"
                   r"(?:[ \t,]|$)", re.I)


# a gmin or source stepping that fails before another method converges is no failure
BAD = ("Error:", "error:", "Timestep too small", "doAnalyses:", "simulation(s) aborted",
       "Could not find")
FAILED = re.compile(r"\bfailed\b", re.I)
# d_cosim's Icarus shim reports a time step that ngspice takes back after the Verilog has
# moved on; the logic's state is kept, and we count these instead of failing the run
REVERSAL = "in Icarus Shim VPI"


class SimulationError(RuntimeError):
    pass


# progress lines
_PRINTING = threading.Lock()


def progress(text):
    """One progress line on stdout, whole, whichever thread prints it. signoff reads every
    "name = number" line of a bench's output as a figure, so a progress line must hold none."""
    if FIGURE.match(text) or "\n" in text:
        raise ValueError(f"a progress line must not read as a figure: {text!r}")
    with _PRINTING:
        sys.stdout.write(text + "\n")
        sys.stdout.flush()


def run_label(folder):
    """A run folder as the progress lines name it, relative to signoff's folder or the project."""
    folder = Path(folder).resolve()
    for base in (os.environ.get("SIGNOFF_DIR"), ROOT / "build", ROOT):
        if base and folder.is_relative_to(Path(base).resolve()):
            return str(folder.relative_to(Path(base).resolve()))
    return str(folder)


class Stage:
    """Progress lines at the start and end of a run or a group of runs, with the wall time."""

    def __init__(self, name):
        self.name = name

    def __enter__(self):
        self.start = time.monotonic()
        progress(f"{self.name}: started")
        return self

    def __exit__(self, kind, *_):
        seconds = time.monotonic() - self.start
        progress(f"{self.name}: {'done in' if kind is None else 'stopped after'} {seconds:.0f} s")
        return False


def project_label(folder):
    """A run folder relative to the project's root, which names it for every bench."""
    folder = Path(folder).resolve()
    return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)


def kit_dir():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise SimulationError(f"no ihp-sg13g2 ngspice models under {pdk_root}")
    return path


def corners():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    return {entry["name"]: entry for entry in limits["corner"]}


def corner(name):
    table = corners()
    if name not in table:
        raise SimulationError(f"unknown corner '{name}', the limits file has {sorted(table)}")
    return table[name]


def header_text(name):
    return entry_header(corner(name))


def entry_header(entry):
    """The kit's libraries, temperature and supplies of one corner entry."""
    keys = {
        "process": entry["process"],
        "res": entry.get("res", "typ"),
        "cap": entry.get("cap", "typ"),
        "hbt": entry.get("hbt", "typ"),
    }
    models = kit_dir() / "models"
    lines = [f"* {entry['name']}"]
    for library, section in KIT_LIBS:
        lines.append(f".lib {models / library} {section.format(**keys)}")
    lines.append(f".temp {entry['temp']}")
    lines.append(f".param vdd={entry['vdd']}")
    for param, value in entry.get("params", {}).items():
        lines.append(f".param {param}={value}")
    return "\n".join(lines) + "\n"


def leaf_cells():
    """Each listed cell's netlist: Magic's extraction where the cell is drawn, else its schematic.
    CONVCLOCK_SCHEMATIC=1 takes the schematics throughout, for runs that compare the two."""
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    chosen = []
    for cell in config.get("cell", []):
        if cell.get("layout") and not os.environ.get("CONVCLOCK_SCHEMATIC"):
            chosen.append((cell["name"], ROOT / "build" / "extracted" / f"{cell['name']}.spice"))
        else:
            chosen.append((cell["name"], ROOT / cell["schematic"]))
    return chosen


def netlist_text(only=None):
    parts = ["* leaf cells"]
    chosen = leaf_cells()
    if only is not None:
        known = {name for name, _ in chosen}
        missing = sorted(set(only) - known)
        if missing:
            raise SimulationError(f"cells {missing} are not listed in {CONFIG.name}")
        chosen = [(name, path) for name, path in chosen if name in only]
    for name, path in chosen:
        if not path.is_file():
            raise SimulationError(f"cell {name}: no netlist at {path} (make layout extracts a drawn cell)")
        parts.append(path.read_text())
    return "\n".join(parts) + "\n"


def spiceinit_text():
    osdi = kit_dir() / "osdi"
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    lines += [f"osdi '{osdi / name}'" for name in OSDI]
    return "\n".join(lines) + "\n"


@dataclass
class Setup:
    """Where a run takes its models and cells: signoff's files, or our own for a corner."""

    corner: str
    header: str
    netlist: str
    temp: float
    vdd: float
    params: dict = field(default_factory=dict)

    @classmethod
    def from_environment(cls, corner_name=None, cells=None):
        if os.environ.get("SIGNOFF_HEADER"):
            name = os.environ["SIGNOFF_CORNER"]
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            entry = corner(name)
            return cls(name, header, netlist, float(os.environ["SIGNOFF_TEMP"]),
                       float(os.environ["SIGNOFF_VDD"]), dict(entry.get("params", {})))
        if corner_name is None:
            raise SimulationError("no corner given and no SIGNOFF_HEADER in the environment")
        entry = corner(corner_name)
        return cls(corner_name, header_text(corner_name), netlist_text(cells), float(entry["temp"]),
                   float(entry["vdd"]), dict(entry.get("params", {})))

    def header_at(self, temp=None):
        if temp is None:
            return self.header
        text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp}", self.header, flags=re.M)
        if count == 0:
            text += f".temp {temp}\n"
        return text


@dataclass
class Result:
    folder: Path
    figures: dict
    log: str

    def __getitem__(self, name):
        if name not in self.figures:
            raise SimulationError(f"{self.folder}: no figure '{name}' in the log")
        return self.figures[name]

    def table(self, name):
        """Columns written by wrdata, as a list of float rows."""
        path = self.folder / name
        if not path.is_file():
            raise SimulationError(f"{self.folder}: no data file {name}")
        rows = []
        lines = [line for line in path.read_text().splitlines() if line.strip()]
        if lines and re.match(r"\s*[A-Za-z]", lines[0]):
            lines = lines[1:]  # the names that wr_vecnames writes
        for number, line in enumerate(lines, 1):
            try:
                rows.append([float(item) for item in line.split()])
            except ValueError as error:
                raise SimulationError(f"{path}: line {number} is not numbers") from error
        if not rows:
            raise SimulationError(f"{path}: empty")
        return rows


def parse_figures(text):
    """Every "name = value" line of a log. A name with no number after it on its own line,
    or printed twice with two values, fails. A deck that echoes a measured value prints it
    with fewer digits than the measure line, so repeats that agree to 1e-5 are one value."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        name, rest = found.group(1).lower(), found.group(2)
        number = VALUE.match(rest)
        if not number:
            raise SimulationError(f"figure line without a number: '{line.strip()}'")
        value = float(number.group(1))
        if name in figures and not (math.isclose(figures[name], value, rel_tol=1e-5, abs_tol=1e-30)
                                    or (math.isnan(value) and math.isnan(figures[name]))):
            raise SimulationError(f"figure {name} printed twice, {figures[name]:g} and {value:g}")
        figures[name] = value
    return figures


def run(deck, folder, setup, params=None, temp=None, files=(), generated=None, timeout=3600):
    """Run one deck in its own folder and return the figures it printed.

    The deck includes header.spice, params.spice and cells.spice from the folder, and the
    levels above the leaf cells by their bare file names.
    """
    deck = Path(deck)
    if not deck.is_absolute():
        deck = ROOT / deck
    if not deck.is_file():
        raise SimulationError(f"no deck at {deck}")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    (folder / ".spiceinit").write_text(spiceinit_text())
    (folder / "header.spice").write_text(setup.header_at(temp))
    (folder / "cells.spice").write_text(setup.netlist)
    lines = [f".param {key}={value}" for key, value in (params or {}).items()]
    (folder / "params.spice").write_text("* bench parameters\n" + "\n".join(lines) + "\n")
    for level in LEVELS:
        if (ROOT / level).is_file():
            shutil.copy(ROOT / level, folder / Path(level).name)
    for item in files:
        shutil.copy(ROOT / item if not Path(item).is_absolute() else item, folder)
    for name, text in (generated or {}).items():
        (folder / name).write_text(text)
    shutil.copy(deck, folder / deck.name)

    inputs = {path.name for path in folder.iterdir()}
    with runstore.claim(folder, deck.name) as entry:
        if entry is not None and entry.found:
            stored = entry.restore(folder)
            progress(f"run {deck.stem} {setup.corner} in {run_label(folder)}: taken from the "
                     f"same run in {stored['made_in']}")
            done = subprocess.CompletedProcess(["ngspice", "-b", deck.name], stored["returncode"],
                                               stored["stdout"], stored["stderr"])
            return checked(deck, folder, done)
        try:
            with Stage(f"run {deck.stem} {setup.corner} in {run_label(folder)}"):
                done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                      capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{deck.name} in {folder}: no end after {timeout} s") from error
        result = checked(deck, folder, done)
        if entry is not None:
            entry.publish(folder, inputs, done.stdout, done.stderr, done.returncode,
                          project_label(folder))
        return result


def checked(deck, folder, done):
    """The figures of a finished ngspice run, its log kept in the folder and judged."""
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if not done.stdout.strip():
        raise SimulationError(f"{deck.name} in {folder}: ngspice wrote nothing")
    if done.returncode != 0:
        raise SimulationError(f"{deck.name} in {folder}: ngspice exit {done.returncode}\n{tail(log)}")
    reversals = 0
    for line in log.splitlines():
        if REVERSAL in line and "time reversal" in line:
            reversals += 1
            continue
        if any(bad in line for bad in BAD) or (FAILED.search(line) and "stepping failed" not in line):
            raise SimulationError(f"{deck.name} in {folder}: '{line.strip()}'\n{tail(log)}")
    figures = parse_figures(done.stdout)
    if reversals:
        figures["cosim_time_reversals"] = float(reversals)
    return Result(folder, figures, log)


def run_many(jobs, workers=None):
    """Run (key, kwargs) jobs in parallel, one folder and one ngspice thread each."""
    workers = workers or max(1, min(len(jobs), os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(run, **kwargs) for key, kwargs in jobs}
        return {key: future.result() for key, future in futures.items()}


def tail(text, lines=30):
    return "\n".join(text.splitlines()[-lines:])


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Run one bench deck at one corner.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--cells", help="comma-separated leaf cells to include (default: all listed)")
    parser.add_argument("--out", help="run folder (default build/runs/DECK-CORNER)")
    args = parser.parse_args(argv)

    params = {}
    for item in args.param:
        name, _, value = item.partition("=")
        if not value:
            parser.error(f"--param wants NAME=VALUE, got '{item}'")
        params[name] = value
    cells = args.cells.split(",") if args.cells else None
    setup = Setup.from_environment(args.corner, cells)
    folder = args.out or ROOT / "build" / "runs" / f"{Path(args.deck).stem}-{args.corner}"
    result = run(args.deck, folder, setup, params, args.temp)
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}")
    print(f"run folder: {result.folder}")


if __name__ == "__main__":
    main()
