"""Cores shared by every simulator run on the machine"""

import fcntl
import os
import random
import tempfile
import threading
import time
from contextlib import contextmanager
from pathlib import Path

# one lock file a core, shared by every bench that runs here at the same time
FOLDER = Path(os.environ.get("HQ_CORES") or Path(tempfile.gettempdir()) / "hadal-quad-cores")
COUNT = len(os.sched_getaffinity(0))

# pause between two looks at the locks; it sets how soon a freed core is seen, and limits nothing
POLL = 0.2

# runs of a process that calls ahead() take a free core before any run that did not
_ahead = False
_serial = threading.Lock()


def ahead():
    """Give this process's runs a free core before those of benches that did not call this."""
    global _ahead
    _ahead = True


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


def _waiting_ahead(own):
    return any(path != own and _held(path) for path in (FOLDER / "ahead").glob("*"))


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
    """Hold one of the machine's cores for the length of one simulator run."""
    (FOLDER / "ahead").mkdir(parents=True, exist_ok=True)
    order = list(range(COUNT))
    random.Random(os.getpid() * 1000 + threading.get_ident() % 1000).shuffle(order)

    # announce a run that goes ahead while it waits, so that the others hold back
    marker = None
    if _ahead:
        marker = open(FOLDER / "ahead" / f"{os.getpid()}.{threading.get_ident()}", "a")
        fcntl.flock(marker, fcntl.LOCK_EX)
    own = Path(marker.name) if marker else None
    try:
        while True:
            with _serial:
                handle = None if (not _ahead and _waiting_ahead(own)) else _take(order)
            if handle:
                break
            time.sleep(POLL)
    finally:
        if marker:
            fcntl.flock(marker, fcntl.LOCK_UN)
            marker.close()
            own.unlink(missing_ok=True)
    try:
        yield
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()
