"""Cores shared by every simulator run on the machine, the run whose bench is due first served first"""

import atexit
import contextvars
import fcntl
import os
import random
import resource
import tempfile
import threading
import time
import tomllib
from contextlib import contextmanager
from pathlib import Path

# one lock file a core, shared by every bench that runs here at the same time
FOLDER = Path(os.environ.get("HQ_CORES") or Path(tempfile.gettempdir()) / "hadal-quad-cores")
# HQ_CORE_COUNT holds a run to the first few of them, so that it leaves the rest to other work
COUNT = int(os.environ.get("HQ_CORE_COUNT") or len(os.sched_getaffinity(0)))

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

# CPU seconds that the caller expects its next run to take; a long run waits as if due that much earlier
_expected = contextvars.ContextVar("expected", default=0.0)


def expected():
    """The CPU time that the caller expects its next run to take (0 when it gave none)."""
    return _expected.get()


@contextmanager
def expect(seconds):
    """Runs made inside this block (in this thread) are expected to take about `seconds` of CPU each.

    A run is ranked by its job's due time less its expected length, so that a long run that sets the end of
    its job starts before short runs of a job due a little earlier. A run that starts a chain of runs may
    give the length of the whole chain.
    """
    token = _expected.set(float(seconds))
    try:
        yield
    finally:
        _expected.reset(token)


def due_in(seconds):
    """Mark the runs of this process, and of the processes it starts, as due `seconds` from now."""
    os.environ[DUE] = f"{time.time() + seconds:.3f}"


def bench_due(bench, config=CONFIG):
    """Mark this process due at half of the bench's time-out in the sign-off configuration, from now.

    The job's CPU time (its own and its simulators') and wall time are printed when it ends.
    """
    benches = tomllib.loads(Path(config).read_text()).get("bench", [])
    minutes = [item["minutes"] for item in benches if item.get("name") == bench]
    if len(minutes) != 1:
        raise KeyError(f"{config} holds {len(minutes)} benches named {bench}, need one")
    due_in(minutes[0] * 60 / 2)
    atexit.register(_spent, bench, time.time())


def _spent(bench, started):
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"{bench} job: {cpu:.0f} s CPU with its simulators, {time.time() - started:.0f} s wall", flush=True)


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

    A waiting run shows itself by a locked marker named by its due time less its expected length, and takes
    a free core only when no run ranked before it is waiting, so the bench nearest its time-out goes first,
    and its longest runs before its short ones.
    """
    (FOLDER / "waiting").mkdir(parents=True, exist_ok=True)
    order = list(range(COUNT))
    random.Random(os.getpid() * 1000 + threading.get_ident() % 1000).shuffle(order)

    own = FOLDER / "waiting" / f"{max(due() - _expected.get(), 0):017.3f}.{os.getpid()}.{threading.get_ident()}"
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
