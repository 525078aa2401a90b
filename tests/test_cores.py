"""Machine-wide cores for simulator runs"""

import threading
import time

import pytest

from hq import cores


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setattr(cores, "FOLDER", tmp_path / "cores")
    monkeypatch.setattr(cores, "POLL", 0.01)
    monkeypatch.delenv(cores.DUE, raising=False)
    monkeypatch.setattr(cores.atexit, "register", lambda *arguments: None)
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


def hold_marker(name):
    """A waiting run of another process, shown by its locked marker."""
    import fcntl
    (cores.FOLDER / "waiting").mkdir(parents=True, exist_ok=True)
    marker = open(cores.FOLDER / "waiting" / name, "a")
    fcntl.flock(marker, fcntl.LOCK_EX)
    return marker


def test_a_run_due_later_holds_back_while_an_earlier_one_waits(folder, monkeypatch):
    monkeypatch.setattr(cores, "COUNT", 1)
    cores.due_in(600)
    marker = hold_marker(f"{cores.due() - 1:017.3f}.12345.1")
    got = []
    thread = threading.Thread(target=lambda: (cores.core().__enter__(), got.append(True)), daemon=True)
    thread.start()
    time.sleep(0.2)
    assert not got, "a run took the free core while a run due before it waited"

    # the earlier run served, the core is taken
    marker.close()
    thread.join(timeout=2)
    assert got == [True]


def test_a_run_due_first_does_not_wait_for_later_ones(folder, monkeypatch):
    monkeypatch.setattr(cores, "COUNT", 1)
    cores.due_in(600)
    marker = hold_marker(f"{cores.due() + 1:017.3f}.12345.1")
    started = time.monotonic()
    with cores.core():
        pass
    marker.close()
    assert time.monotonic() - started < 1.0


def test_stale_marker_of_a_finished_process_is_ignored(folder, monkeypatch):
    monkeypatch.setattr(cores, "COUNT", 1)
    (cores.FOLDER / "waiting").mkdir(parents=True)
    (cores.FOLDER / "waiting" / "00000000000.000.99999.1").write_text("")
    started = time.monotonic()
    with cores.core():
        pass
    assert time.monotonic() - started < 1.0


def test_bench_due_at_half_its_time_out(folder, tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[bench]]\nname = "loop"\nminutes = 40\n[[bench]]\nname = "gate"\nminutes = 30\n')
    before = time.time()
    cores.bench_due("loop", config)
    assert before + 1199.99 <= cores.due() <= time.time() + 1200.01
    with pytest.raises(KeyError):
        cores.bench_due("flow", config)


def test_every_bench_of_the_configuration_has_a_time_out(folder):
    for bench in ("tuning", "model", "loop", "quadrature", "gate", "logic"):
        cores.bench_due(bench)
        assert cores.due() > time.time()
    cores.bench_due("ring", cores.CONFIG.with_name("hadal_quad_ring.toml"))
    assert cores.due() > time.time()


def test_a_long_run_goes_before_short_runs_due_a_little_earlier(folder, monkeypatch):
    monkeypatch.setattr(cores, "COUNT", 1)
    cores.due_in(600)
    marker = hold_marker(f"{cores.due() - 60:017.3f}.12345.1")
    started = time.monotonic()
    with cores.expect(300):
        with cores.core():
            pass
    marker.close()
    assert time.monotonic() - started < 1.0

    # the same run expected short waits
    marker = hold_marker(f"{cores.due() - 60:017.3f}.12345.1")
    got = []
    thread = threading.Thread(target=lambda: (cores.core().__enter__(), got.append(True)), daemon=True)
    thread.start()
    time.sleep(0.2)
    assert not got
    marker.close()
    thread.join(timeout=2)
    assert got == [True]
