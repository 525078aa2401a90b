"""Job times read from a sign-off run folder"""

import os

import pytest

from hq import jobs


def job(folder, place, start, end, printed):
    where = folder / place
    where.mkdir(parents=True)
    (where / "command.log.cmd").write_text("python3 benches/loop.py\n")
    (where / "command.log").write_text(printed)
    os.utime(where / "command.log.cmd", (start, start))
    os.utime(where / "command.log", (end, end))


def test_jobs_in_order_of_their_start(tmp_path):
    job(tmp_path, "spec/loop/tt", 1000, 1900, "lock_error_ps = 46.9\nloop job: 3100 s CPU with its simulators, 900 s wall\n")
    job(tmp_path, "spec/gate/ss_hot", 1000, 1660, "gate job: 820 s CPU with its simulators, 600 s wall\n")
    text = jobs.table(jobs.jobs(tmp_path), {"loop": 40, "gate": 40})
    print(text)
    lines = text.splitlines()[2:]
    assert lines[0] == "| spec/loop/tt | 0.0 | 15.0 | 15.0 | 3100 | 0.75 |"
    # queued: its command was written at 1000 s, but the bench ran 600 s until 1660 s
    assert lines[1] == "| spec/gate/ss_hot | 1.0 | 11.0 | 10.0 | 820 | 0.50 |"


def test_job_that_printed_no_cpu_is_named(tmp_path):
    job(tmp_path, "spec/model/tt", 1000, 1600, "model bench failed\n")
    text = jobs.table(jobs.jobs(tmp_path), {"model": 60})
    assert "| spec/model/tt | 0.0 | 10.0 | 10.0 | not printed | 0.33 |" in text


def test_folder_without_jobs_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        jobs.jobs(tmp_path)


def test_job_without_its_log_is_shown_as_such(tmp_path):
    job(tmp_path, "spec/loop/tt", 1000, 1900, "loop job: 3100 s CPU with its simulators, 900 s wall\n")
    (tmp_path / "spec" / "gate" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "gate" / "tt" / "command.log.cmd").write_text("")
    text = jobs.table(jobs.jobs(tmp_path), {"loop": 40, "gate": 40})
    assert "| spec/gate/tt |" in text and "no command.log" in text


def test_total_in_core_minutes_with_faults_apart(tmp_path):
    job(tmp_path, "spec/loop/tt", 1000, 1900, "loop job: 3000 s CPU with its simulators, 900 s wall\n")
    job(tmp_path, "faults/model_pump_units/run/spec/model/tt", 2000, 2600, "model job: 1200 s CPU with its simulators, 600 s wall\n")
    assert jobs.total(jobs.jobs(tmp_path)) == "CPU of the jobs: 70 core-minutes (rows 50, faults 20)"


def test_total_names_jobs_without_cpu(tmp_path):
    job(tmp_path, "spec/loop/tt", 1000, 1900, "loop job: 3000 s CPU with its simulators, 900 s wall\n")
    job(tmp_path, "spec/model/tt", 1000, 1600, "model bench failed\n")
    assert jobs.total(jobs.jobs(tmp_path)).endswith("incomplete: 1 job(s) printed no CPU")
