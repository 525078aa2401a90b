"""Stored ngspice results, keyed by what each run simulates"""

import fcntl
import hashlib
import json
import os
import re
import shutil
from contextlib import contextmanager
from pathlib import Path

ENVIRONMENT = "HQ_SPICE_CACHE"
TOKEN = "<RUN_FOLDER>"

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(.*)$", re.IGNORECASE)

_opaque = {}


class CacheError(Exception):
    """A run's key could not be formed, or a stored entry is damaged."""


def store():
    """The store's folder, or None when runs are not kept."""
    folder = os.environ.get(ENVIRONMENT)
    return Path(folder) if folder else None


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()


def _digest(data):
    return hashlib.sha256(data if isinstance(data, bytes) else data.encode()).hexdigest()


def opaque_digest(path):
    """A kit file's digest by its whole content, kept for the life of the process."""
    stat = path.stat()
    mark = (str(path), stat.st_mtime_ns, stat.st_size)
    if mark not in _opaque:
        _opaque[mark] = _digest(path.read_bytes())
    return _opaque[mark]


def joined_lines(text):
    """Lines with comments dropped and + lines joined, in their own case.

    hq.spice.logical_lines is not used here: it drops all after a $, which in a .control section is a
    variable ($&supply, {$output}), so two different decks would share a key."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def include_path(name, folder):
    name = name.strip("'\"")
    path = Path(name)
    if not path.is_absolute():
        path = folder / path
    return path


class Netlist:
    """The deck's own lines and every subcircuit of the project netlists that it includes."""

    def __init__(self):
        self.top = []
        self.cells = {}
        self.seen = set()

    def read(self, text, folder):
        open_cells = []
        for line in joined_lines(text):
            match = INCLUDE.match(line)
            if match:
                self.include(match, folder)
                continue
            word = line.split()[0].lower()
            if word == ".subckt":
                fields = line.split()
                if len(fields) < 2:
                    raise CacheError("a .subckt line without a name")
                open_cells.append((fields[1].lower(), [line]))
            elif word == ".ends" and open_cells:
                name, body = open_cells.pop()
                body.append(line)
                self.cells.setdefault(name, []).append("\n".join(body))
            elif open_cells:
                open_cells[-1][1].append(line)
            else:
                # the deck's lines, and a project netlist's own lines outside its subcircuits (.param, .model)
                self.top.append(line)
        if open_cells:
            raise CacheError(f".subckt {open_cells[-1][0]} has no .ends")

    def include(self, match, folder):
        kind, name, rest = match.group(1).lower(), match.group(2), match.group(3)
        path = include_path(name, folder)
        kit = kit_root()
        if not path.is_file():
            # the kit's start-up file lets ngspice find kit files by name alone
            self.top.append(f".{kind} {name}{rest}")
            return
        path = path.resolve()
        if kit in path.parents or kind == "lib":
            self.top.append(f".{kind} <{opaque_digest(path)}>{rest}")
            return
        if path in self.seen:
            return
        self.seen.add(path)
        self.read(path.read_text(errors="replace"), path.parent)

    def reached(self):
        """Names of the subcircuits that the deck's own instances reach, through the project netlists."""
        found, pending = set(), [line for line in self.top if line[:1].lower() == "x"]
        while pending:
            line = pending.pop()
            fields = line.split()
            # an instance's subcircuit is its last field before the first name=value
            names = []
            for field in fields[1:]:
                if "=" in field or field.lower() == "params:":
                    break
                names.append(field)
            if not names:
                continue
            name = names[-1].lower()
            if name in found or name not in self.cells:
                continue
            found.add(name)
            for body in self.cells[name]:
                pending += [item for item in body.splitlines()[1:] if item[:1].lower() == "x"]
        return found


def data_files(lines, folder):
    """Files named by a token of the given lines that exist now, read by content."""
    found = {}
    for line in lines:
        if INCLUDE.match(line):
            continue
        for token in re.split(r"[\s=,()'\"]+", line):
            if "/" not in token and "." not in token:
                continue
            if len(token) > 400:
                continue
            path = include_path(token, folder)
            try:
                if path.is_file():
                    found[token] = _digest(path.read_bytes())
            except OSError:
                continue
    return found


def program_mark():
    program = shutil.which("ngspice")
    if not program:
        raise CacheError("ngspice is not on PATH")
    stat = Path(program).resolve().stat()
    return f"{Path(program).resolve()} {stat.st_size} {stat.st_mtime_ns}"


def run_key(name, text, folder):
    """The key of a run of deck text `text`, named `name`, in `folder`.

    It hashes the deck with its run folder's path replaced, every kit file it includes by content, the
    project subcircuits that its instances reach (so a change to a cell moves only the runs that use it),
    any other file that the deck names and that exists now, the folder's start-up file and ngspice itself.
    """
    folder = Path(folder)

    def own(item):
        return item.replace(str(folder.resolve()), TOKEN).replace(str(folder), TOKEN)

    netlist = Netlist()
    netlist.read(text, folder)
    reached = sorted(netlist.reached())
    data = data_files(netlist.top + [body for cell in reached for body in netlist.cells[cell]], folder)
    parts = {
        "name": name,
        "top": [own(line) for line in netlist.top],
        "cells": {cell: [own(body) for body in netlist.cells[cell]] for cell in reached},
        "data": {own(token): digest for token, digest in data.items()},
        "spiceinit": _digest((folder / ".spiceinit").read_bytes()) if (folder / ".spiceinit").is_file() else "",
        "program": program_mark(),
    }
    return _digest(json.dumps(parts, sort_keys=True))


def snapshot(folder):
    """Every file under folder with its size and change time."""
    found = {}
    for path in Path(folder).rglob("*"):
        if path.is_file():
            stat = path.stat()
            found[str(path.relative_to(folder))] = (stat.st_size, stat.st_mtime_ns)
    return found


def _swap(data, old, new):
    return data.replace(old.encode(), new.encode())


@contextmanager
def entry_lock(key):
    """Hold the key's lock: a second run of the same key waits here until the first has stored its result."""
    folder = store()
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"{key}.lock", "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield folder / key
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def load(entry, folder, log_name):
    """Copy a stored run into folder; return its log text, or None when the key was never stored."""
    record = entry / "record.json"
    if not record.is_file():
        return None
    try:
        meta = json.loads(record.read_text())
        folder = Path(folder)
        for relative in meta["files"]:
            target = folder / relative
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_bytes(_swap((entry / "files" / relative).read_bytes(), TOKEN, str(folder)))
        log = meta["log"].replace(TOKEN, str(folder))
    except (OSError, KeyError, ValueError) as error:
        raise CacheError(f"stored run {entry.name} is damaged: {error}") from None
    (folder / log_name).write_text(log)
    return log


def save(entry, folder, before, log, cpu):
    """Store the files that a run wrote in folder, beside its log and CPU time."""
    folder = Path(folder)
    after = snapshot(folder)
    written = sorted(name for name, mark in after.items() if before.get(name) != mark)
    partial = entry.with_name(entry.name + ".partial")
    shutil.rmtree(partial, ignore_errors=True)
    for relative in written:
        target = partial / "files" / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        data = (folder / relative).read_bytes()
        target.write_bytes(_swap(_swap(data, str(folder.resolve()), TOKEN), str(folder), TOKEN))
    partial.mkdir(parents=True, exist_ok=True)
    record = {"files": written, "cpu_s": cpu,
              "log": log.replace(str(folder.resolve()), TOKEN).replace(str(folder), TOKEN)}
    (partial / "record.json").write_text(json.dumps(record))
    shutil.rmtree(entry, ignore_errors=True)
    partial.rename(entry)
