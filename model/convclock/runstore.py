"""Finished ngspice runs kept by their inputs, so a bench that meets the same run takes it."""

import fcntl
import hashlib
import json
import os
import re
import shutil
from contextlib import contextmanager
from pathlib import Path

ENVIRONMENT = "CONVCLOCK_RUN_STORE"
FORMAT = "convclock run store 1"
CELLS = "cells.spice"
RECORD = "run.json"

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)
INLINE_COMMENT = re.compile(r"\s[$;].*$")


def logical_lines(text):
    """A netlist's lines with continuations joined, comments and blank lines dropped, the
    spacing made single and the case lowered, as ngspice reads them."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = " ".join(INLINE_COMMENT.sub("", " " + line).split()).lower()
        if not line:
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_subcircuits(lines):
    """(top-level lines, {lower-case name: [definition lines, ...]})"""
    top, blocks, current = [], {}, None
    for line in lines:
        found = SUBCKT.match(line)
        if found:
            current = [line]
            blocks.setdefault(found.group(1).lower(), []).append(current)
        elif current is not None:
            current.append(line)
            if ENDS.match(line):
                current = None
        else:
            top.append(line)
    return top, blocks


def instance_of(line):
    """The subcircuit an X line instantiates: its last token that is no parameter."""
    if not line[:1].lower() == "x":
        return None
    words = [word for word in line.split()[1:] if "=" not in word and word.lower() != "params:"]
    return words[-1].lower() if words else None


def included(folder, deck):
    """The folder's files that the deck reads, itself first."""
    seen, queue = [], [deck]
    while queue:
        name = queue.pop(0)
        if name in seen or not (folder / name).is_file():
            continue
        seen.append(name)
        for line in (folder / name).read_text(errors="replace").splitlines():
            found = INCLUDE.match(line)
            if found and "/" not in found.group(1):
                queue.append(found.group(1))
    return seen


def cell_text(folder, deck):
    """The cells a deck reaches, each definition once, in name order, after the top-level
    lines. Two benches whose netlists differ only in comments, order or cells the deck never
    instantiates give the same text."""
    cells_top, cells = split_subcircuits(logical_lines((folder / CELLS).read_text()))
    others = {}
    roots = [line for line in cells_top]
    for name in included(folder, deck):
        if name == CELLS:
            continue
        top, blocks = split_subcircuits(logical_lines((folder / name).read_text(errors="replace")))
        roots += top
        for key, definitions in blocks.items():
            others.setdefault(key, []).extend(definitions)

    reached, queue = set(), [instance_of(line) for line in roots]
    while queue:
        name = queue.pop()
        if name is None or name in reached:
            continue
        reached.add(name)
        for definition in cells.get(name, []) + others.get(name, []):
            queue += [instance_of(line) for line in definition[1:]]
    parts = cells_top[:]
    for name in sorted(reached & set(cells)):
        for definition in cells[name]:
            parts += definition
    return "\n".join(parts) + "\n"


def simulator():
    path = shutil.which("ngspice")
    if path is None:
        return "no ngspice"
    status = os.stat(path)
    return f"{os.path.realpath(path)} {status.st_size} {status.st_mtime_ns}"


def run_key(folder, deck):
    """Digest of everything a run in `folder` reads: the simulator, every file the folder
    holds, and the cells that the deck reaches."""
    folder = Path(folder)
    digest = hashlib.sha256()
    digest.update(f"{FORMAT}\n{simulator()}\ndeck {deck}\n".encode())
    for path in sorted(folder.iterdir()):
        if not path.is_file():
            continue
        content = cell_text(folder, deck).encode() if path.name == CELLS else path.read_bytes()
        digest.update(f"file {path.name} {len(content)}\n".encode())
        digest.update(content)
    return digest.hexdigest()


def location():
    """The store that CI names for its run, or None. A relative path is taken from the
    project's root, so a fault's copy keeps a store of its own."""
    value = os.environ.get(ENVIRONMENT)
    if not value:
        return None
    path = Path(value)
    if not path.is_absolute():
        path = Path(__file__).resolve().parents[2] / path
    return path


class Entry:
    """One key's place in the store, locked while a run makes it."""

    def __init__(self, root, key):
        self.path = root / key
        self.key = key

    @property
    def found(self):
        return (self.path / RECORD).is_file()

    def restore(self, folder):
        """Copy the stored outputs into the run folder and return the stored run record."""
        record = json.loads((self.path / RECORD).read_text())
        for name in record["outputs"]:
            shutil.copy(self.path / name, Path(folder) / name)
        return record

    def publish(self, folder, inputs, stdout, stderr, returncode, label):
        """Keep a finished run: its outputs, what it printed and where it ran."""
        folder = Path(folder)
        if self.found:
            return
        staging = self.path.with_name(f"{self.key}.{os.getpid()}.part")
        if staging.exists():
            shutil.rmtree(staging)
        staging.mkdir(parents=True)
        outputs = sorted(path.name for path in folder.iterdir()
                         if path.is_file() and path.name not in inputs and path.name != "ngspice.log")
        for name in outputs:
            shutil.copy(folder / name, staging / name)
        record = {"outputs": outputs, "stdout": stdout, "stderr": stderr,
                  "returncode": returncode, "made_in": label}
        (staging / RECORD).write_text(json.dumps(record))
        staging.rename(self.path)


@contextmanager
def claim(folder, deck):
    """The store's entry for a run whose inputs are in `folder`, or None without a store.

    A run of the same inputs elsewhere holds the entry's lock until it has finished, so a
    bench that meets it waits and then takes its outputs instead of running it again.
    """
    root = location()
    if root is None:
        yield None
        return
    root.mkdir(parents=True, exist_ok=True)
    entry = Entry(root, run_key(folder, deck))
    with open(root / f"{entry.key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield entry
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
