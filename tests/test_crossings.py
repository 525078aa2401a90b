"""Results of the crossing runs from their folders"""

import json

from hq import crossings

TUNING = """tuning_low_mhz = 310.00
tuning_high_mhz = 640.00
band_overlap_pct = 5.0
ceiling_mhz = 900.0
divide_error_counts = 0
"""


def folder_with(tmp_path, job, output, exit_code=0, errors=""):
    folder = tmp_path / "slow_cold" / job
    folder.mkdir(parents=True)
    (folder / crossings.OUTPUT).write_text(output)
    (folder / crossings.ERRORS).write_text(errors)
    record = {"crossing": "slow_cold", "job": job, "command": "python3 x", "extracted": "build/extracted",
              "exit": exit_code, "started": "2026-12-22T00:00:00+00:00", "wall_s": 1.0, "cpu_s": 1.0}
    (folder / crossings.RECORD).write_text(json.dumps(record))
    return folder


def by_figure(rows):
    return {row.figure: row for row in rows}


def test_limits_both_ways(tmp_path):
    print("tuning figures against range_low, range_high, band_overlap and divide_ceiling")
    folder = folder_with(tmp_path, "tuning", TUNING)
    rows = by_figure(crossings.job_rows(folder, "slow_cold", "tuning", crossings.spec_rows()))
    assert rows["Lowest frequency, band 0 at 0.35 V"].status == "met"
    assert rows["Highest frequency, band 7 at vdd - 0.35 V"].status == "met"
    assert rows["Least overlap of adjacent bands across 400 to 600 MHz"].status == "missed"
    assert rows["Divide error at the ceiling"].status == "met"
    assert rows["Ring ceiling, band 7 with V_C at vdd"].status == "no limit"
    assert all(row.source == "extracted ring" for row in rows.values())

    # a low end above 400 MHz and a high end below 600 MHz both miss
    folder = folder_with(tmp_path / "swapped", "tuning",
                         TUNING.replace("310.00", "640.00").replace("tuning_high_mhz = 640.00", "tuning_high_mhz = 310.00"))
    rows = by_figure(crossings.job_rows(folder, "slow_cold", "tuning", crossings.spec_rows()))
    assert rows["Lowest frequency, band 0 at 0.35 V"].status == "missed"
    assert rows["Highest frequency, band 7 at vdd - 0.35 V"].status == "missed"


def test_failed_and_missing_runs_miss(tmp_path):
    print("a crash, a garbled line and a run that never started are missed rows")
    folder = folder_with(tmp_path, "gate", "gate bench at slow_cold\n", exit_code=1,
                         errors="gate bench failed: no V_C within 1% of 600 MHz\n")
    rows = crossings.job_rows(folder, "slow_cold", "gate", crossings.spec_rows())
    assert rows and all(row.status.startswith("missed") for row in rows if row.status != "no limit")
    assert any("no V_C within 1% of 600 MHz" in row.status for row in rows)

    folder = folder_with(tmp_path / "garbled", "model", "bandwidth_n8_mhz = fast\n")
    rows = crossings.job_rows(folder, "slow_cold", "model", crossings.spec_rows())
    assert any(row.status.startswith("missed (unparsed value") for row in rows)
    assert all(row.source.startswith("model") for row in rows)

    rows = crossings.job_rows(tmp_path / "slow_cold" / "hq_vi", "slow_cold", "hq_vi", crossings.spec_rows())
    assert [row.status for row in rows] == ["missed (not run)"]


def test_divider_count(tmp_path):
    print("the divider deck's five N, one of them off")
    lines = [f"divide n={n} period_s=1e-09 worst_ratio_error={1.0 if n == 9 else 0} delay_s=3.3e-10" for n in range(8, 13)]
    folder = folder_with(tmp_path, "hq_divider", "\n".join(lines) + "\n")
    rows = crossings.job_rows(folder, "slow_cold", "hq_divider", crossings.spec_rows())
    count = rows[0]
    assert count.value == "1" and count.status == "missed"
    assert rows[0].source == "schematic"

    folder = folder_with(tmp_path / "short", "hq_divider", "\n".join(lines[:4]) + "\n")
    rows = crossings.job_rows(folder, "slow_cold", "hq_divider", crossings.spec_rows())
    assert rows[0].status.startswith("missed")


def test_dead_zone_must_be_above_zero(tmp_path):
    print("equal widths at a 50 ps lead read as a dead zone")
    lines = [
        "widths lead_ps=0 up_ps=210 dn_ps=212",
        "widths lead_ps=50 up_ps=260 dn_ps=210",
        "widths lead_ps=-50 up_ps=211 dn_ps=211",
        "detect fb_period_ns=25 up_pct=40 dn_pct=2",
        "detect fb_period_ns=16 up_pct=2 dn_pct=40",
        "clear lead_ps=1000 up_before_mv=3 dn_before_mv=2 first_up_ns=24 first_dn_ns=25",
        "held lead_ps=0 up_max_mv=4 dn_max_mv=5",
    ]
    folder = folder_with(tmp_path, "hq_pfd", "\n".join(lines) + "\n")
    rows = by_figure(crossings.job_rows(folder, "slow_cold", "hq_pfd", crossings.spec_rows()))
    assert rows["Least width difference at a 50 ps lead either way (dead zone)"].status == "missed"
    assert rows["Shortest reset pulse, lead 0"].status == "met"
    assert rows["Frequency detection steers the right way at fb 40 and 62.5 MHz"].status == "met"
