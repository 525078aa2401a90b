"""Cores shared by every simulator run on the machine, the run whose bench is due first served first"""

import fcntl
import os
import random
import tempfile
import threading
import time
import tomllib
from contextlib import contextmanager
from pathlib import Path

# one lock file a core, shared by every bench that runs here at the same time
FOLDER = Path(os.environ.get("HQ_CORES") or Path(tempfile.gettempdir()) / "hadal-quad-cores")
COUNT = len(os.sched_getaffinity(0))

# pause between two looks at the locks; it sets how soon a freed core is seen, and limits nothing
POLL = 0.2

# the time (seconds since the epoch) by which the bench of this process should be done; the processes it
# starts inherit it
DUE = "HQ_CORES_DUE"

# a process that set no due time is due this long after its first run asks for a core
UNSET = 3600.0

CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "hadal_quad.toml"

_serial = threading.Lock()
_first = []


def due_in(seconds):
    """Mark the runs of this process, and of the processes it starts, as due `seconds` from now."""
    os.environ[DUE] = f"{time.time() + seconds:.3f}"


def bench_due(bench, config=CONFIG):
    """Mark this process due at half of the bench's time-out in the sign-off configuration, from now."""
    benches = tomllib.loads(Path(config).read_text()).get("bench", [])
    minutes = [item["minutes"] for item in benches if item.get("name") == bench]
    if len(minutes) != 1:
        raise KeyError(f"{config} holds {len(minutes)} benches named {bench}, need one")
    due_in(minutes[0] * 60 / 2)


def due():
    """This process's due time."""
    if os.environ.get(DUE):
        return float(os.environ[DUE])
    if not _first:
        _first.append(time.time() + UNSET)
    return _first[0]


def _held(path):
    """Whether another process holds the lock of path."""
    try:
        with open(path, "a") as handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_SH | fcntl.LOCK_NB)
            except BlockingIOError:
                return True
            fcntl.flock(handle, fcntl.LOCK_UN)
    except FileNotFoundError:
        pass
    return False


def _earlier_waiting(own):
    """Whether a run due before this one is waiting (its marker sorts first and is locked)."""
    return any(path.name < own.name and _held(path) for path in (FOLDER / "waiting").glob("*"))


def _take(order):
    for number in order:
        handle = open(FOLDER / f"core{number}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return handle
        except BlockingIOError:
            handle.close()
    return None


@contextmanager
def core():
    """Hold one of the machine's cores for the length of one simulator run.

    A waiting run shows itself by a locked marker named by its due time, and takes a free core only when
    no run due before it is waiting, so the bench nearest its time-out goes first.
    """
    (FOLDER / "waiting").mkdir(parents=True, exist_ok=True)
    order = list(range(COUNT))
    random.Random(os.getpid() * 1000 + threading.get_ident() % 1000).shuffle(order)

    own = FOLDER / "waiting" / f"{due():017.3f}.{os.getpid()}.{threading.get_ident()}"
    marker = open(own, "a")
    fcntl.flock(marker, fcntl.LOCK_EX)
    try:
        while True:
            with _serial:
                handle = None if _earlier_waiting(own) else _take(order)
            if handle:
                break
            time.sleep(POLL)
    finally:
        fcntl.flock(marker, fcntl.LOCK_UN)
        marker.close()
        own.unlink(missing_ok=True)
    try:
        yield
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()
