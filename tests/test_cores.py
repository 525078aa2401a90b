"""Machine-wide cores for simulator runs"""

import threading
import time

import pytest

from hq import cores


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setattr(cores, "FOLDER", tmp_path / "cores")
    monkeypatch.setattr(cores, "POLL", 0.01)
    monkeypatch.setattr(cores, "_ahead", False)
    return tmp_path


def test_never_more_runs_than_cores(folder, monkeypatch):
    monkeypatch.setattr(cores, "COUNT", 3)
    running, most = [0], [0]
    lock = threading.Lock()

    def run():
        with cores.core():
            with lock:
                running[0] += 1
                most[0] = max(most[0], running[0])
            time.sleep(0.05)
            with lock:
                running[0] -= 1

    threads = [threading.Thread(target=run) for _ in range(10)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    print(f"at most {most[0]} runs at once on 3 cores")
    assert most[0] == 3


def test_core_freed_after_a_failed_run(folder, monkeypatch):
    monkeypatch.setattr(cores, "COUNT", 1)
    with pytest.raises(RuntimeError):
        with cores.core():
            raise RuntimeError("simulator failed")
    started = time.monotonic()
    with cores.core():
        pass
    assert time.monotonic() - started < 1.0


def test_others_hold_back_while_a_run_waits_ahead(folder, monkeypatch):
    monkeypatch.setattr(cores, "COUNT", 1)
    (cores.FOLDER / "ahead").mkdir(parents=True)

    # a waiting run of another process, shown by its locked marker
    import fcntl
    marker = open(cores.FOLDER / "ahead" / "12345.1", "a")
    fcntl.flock(marker, fcntl.LOCK_EX)
    got = []
    thread = threading.Thread(target=lambda: (cores.core().__enter__(), got.append(True)), daemon=True)
    thread.start()
    time.sleep(0.2)
    assert not got, "a run took the free core while another waited ahead of it"

    # the marker released, the core is taken
    fcntl.flock(marker, fcntl.LOCK_UN)
    marker.close()
    thread.join(timeout=2)
    assert got == [True]


def test_stale_marker_of_a_finished_process_is_ignored(folder, monkeypatch):
    monkeypatch.setattr(cores, "COUNT", 1)
    (cores.FOLDER / "ahead").mkdir(parents=True)
    (cores.FOLDER / "ahead" / "99999.1").write_text("")
    started = time.monotonic()
    with cores.core():
        pass
    assert time.monotonic() - started < 1.0
