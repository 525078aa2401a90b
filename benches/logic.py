#!/usr/bin/env python3
"""Logic bench: hq_ctrl against the phase-domain loop, and its reset test"""

import argparse
import json
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import cores, cosim  # noqa: E402
from hq.model import ParameterError, Parameters  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ff_cold"]


def case_list(sets):
    """Every case of the bench, in the order it runs."""
    cases = []

    def add(name, scenario, corner, divide, **extra):
        cases.append({"name": name, "scenario": scenario, "parameters": sets[corner], "divide": divide, **extra})

    # cold start at each corner
    for corner in CORNERS:
        for divide in (8, 10, 12):
            add(f"cold_start_{corner}_n{divide}", "cold_start_case", corner, divide)

    # calibration that cannot succeed, at the corners that the scaling moves further out of reach
    for corner in ("tt", "ss_hot"):
        add(f"scaled_0.6_{corner}_n12", "calibration_failure", corner, 12, scale=0.6)
    for corner in ("tt", "ff_cold"):
        add(f"scaled_1.6_{corner}_n8", "calibration_failure", corner, 8, scale=1.6)

    # reference stopped, returning at four phases of fb, at N = 10 and at both ends of N
    for divide, suffix in ((10, ""), (8, "_n8"), (12, "_n12")):
        for stage in ("acquisition", "lock_windows", "lock", "relock"):
            for phase in (0, 90, 180, 270):
                add(f"ref_stop_{stage}_{phase}{suffix}", "reference_stop", "tt", divide, stage=stage, phase=phase)
    add("missing_edge_in_lock", "missing_edge", "tt", 10)
    add("ref_lost_for_good", "reference_lost", "tt", 10)

    # band topping out 2 % short of 600 MHz
    add("band_short_locked", "band_short", "tt", 12, variant="locked")
    add("band_short_relocking", "band_short", "tt", 12, variant="relocking")
    add("bands_short_locked", "band_short", "tt", 12, variant="locked", upwards=True)

    # band bottoming out 2 % above the target, with a neighbour below it and with none
    add("band_fast_locked", "band_short", "ss_hot", 12, variant="locked", fast=True)
    add("band_fast_bottom", "band_short", "tt", 8, variant="locked", fast=True)

    # the same bands only half a percent out, where most count windows still read exactly M
    add("band_short_locked_0.995", "band_short", "tt", 12, variant="locked", share=0.995)
    add("band_short_relocking_0.995", "band_short", "tt", 12, variant="relocking", share=0.995)
    add("bands_short_locked_0.995", "band_short", "tt", 12, variant="locked", upwards=True, share=0.995)
    add("band_fast_locked_1.005", "band_short", "ss_hot", 12, variant="locked", fast=True, share=1.005)
    add("band_fast_bottom_1.005", "band_short", "tt", 8, variant="locked", fast=True, share=1.005)

    # reference gaps inside count windows
    add("gap_in_vmid_count", "count_gap", "ff_cold", 8, force=1, gap=130e-9)
    add("gap_in_far_end_count", "count_gap", "ff_cold", 8, force=2, gap=130e-9)

    # ref-to-fb offset with jitter
    for offset in (-1.0, -0.5, 0.0, 0.5, 1.0):
        add(f"offset_{offset:+.1f}ns", "offset_sweep", "tt", 10, offset=offset * 1e-9, jitter=50e-12, seed=11)

    # new N while locked
    for corner in ("ss_hot", "ff_cold"):
        add(f"divide_8_to_12_{corner}", "divide_change", corner, 8, new_divide=12)
        add(f"divide_12_to_8_{corner}", "divide_change", corner, 12, new_divide=8)

    # reset and register port
    add("reset_in_lock", "reset_locked", "tt", 10)
    add("divide_refused", "refused_divide", "tt", 10)
    add("unused_addresses", "unused_addresses", "tt", 10)
    add("recal_and_override", "recal_and_override", "tt", 10)

    # writes on the cycles around the end of the bias wait and of a recalibration's close
    for offset in range(-2, 3):
        add(f"div_at_bias_end_{offset:+d}", "bias_exit_write", "tt", 10, offset=offset, new_divide=12)
    for cycles in range(1, 7):
        add(f"recal_then_div_{cycles}", "second_write", "tt", 10, first=(cosim.CTRL, 0x03), cycles=cycles, new_divide=12)
    for cycles in range(1, 7):
        add(f"div_then_div_{cycles}", "second_write", "tt", 10, first=(cosim.DIV, 12), cycles=cycles, new_divide=8)

    # band override two counts out of reach
    add("override_short_2_counts", "override_out_of_reach", "tt", 10, fast=False, counts=2)
    add("override_fast_2_counts", "override_out_of_reach", "tt", 10, fast=True, counts=2)
    return cases


def reset_test(runner, folder):
    """Unknown output bits after reset, from the Icarus reset test."""
    result_file = folder / "reset_test.json"
    if result_file.exists():
        result_file.unlink()
    cosim.simulate(runner, "reset_check", folder, {"HQ_RESULTS": str(result_file)})
    if not result_file.is_file():
        raise cosim.CosimError("the reset test wrote no result")
    result = json.loads(result_file.read_text())
    if result["unknown"]:
        print(f"unknown after reset: {', '.join(result['unknown'])}")
    return len(result["unknown"])


def main():
    # this job's simulator runs wait behind those of jobs due before it (hq.cores)
    cores.bench_due("logic")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/logic/bench", help="run folder when run outside sign-off")
    parser.add_argument("--parameters", default=str(ROOT / "tests" / "cases"),
                        help="folder holding parameters_CORNER.json for the three corners")
    parser.add_argument("--only", help="run only the cases whose names contain this text")
    parser.add_argument("--traces", action="store_true", help="write each case's recorded changes under the run folder")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", arguments.folder)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if arguments.traces:
        os.environ["HQ_TRACES"] = str(folder / "traces")
    print(f"logic bench in {folder}")

    # parameter sets of the three corners
    sets = {}
    for corner in CORNERS:
        path = Path(arguments.parameters) / f"parameters_{corner}.json"
        Parameters.load(path)
        sets[corner] = str(path.resolve())
        print(f"parameters at {corner}: {path}")

    print("building hq_ctrl for Icarus")
    runner = cosim.build(folder)

    print("reset test")
    unknown = reset_test(runner, folder)

    cases = case_list(sets)
    if arguments.only:
        cases = [case for case in cases if arguments.only in case["name"]]
    print(f"running {len(cases)} cases")
    results = cosim.run_cases(cases, folder, runner=runner)

    failed = [result["name"] for result in results if not result.get("passed")]
    for result in results:
        if not result.get("passed"):
            reason = result.get("error") or "; ".join(result.get("failed", [])) or "no verdict"
            print(f"failed case {result['name']}: {reason}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")
    print(f"failures = {len(failed)}")
    print(f"cases = {len(results)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (cosim.CosimError, ParameterError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
