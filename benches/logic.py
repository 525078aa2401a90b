#!/usr/bin/env python3
"""Logic bench: hq_ctrl against the phase-domain loop, and its reset test"""

import argparse
import json
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import cores, cosim, frac  # noqa: E402
from hq.model import ParameterError, Parameters  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ff_cold"]

# channels of the mode: a half, near an integer from above, and near one from below
FRAC_CHANNELS = {"n8.5": (8, 0x8000), "n10.0039": (10, 256), "n11.99": (11, round(0.99 * frac.MODULUS))}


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

    # fractional-N mode: cold start at three channels and each corner
    for corner in CORNERS:
        for label, (divide, fraction) in FRAC_CHANNELS.items():
            add(f"frac_cold_start_{corner}_{label}", "frac_cold_start", corner, divide, fraction=fraction)

    # F written in lock, and the reference stopped in lock and in acquisition
    add("frac_write_in_lock", "frac_write", "tt", 10, fraction=256, new_fraction=0x8000)
    for phase in (0, 180):
        add(f"frac_ref_stop_lock_{phase}_n10.0039", "frac_reference_stop", "tt", 10, fraction=256, stage="lock", phase=phase)
    add("frac_ref_stop_lock_90_n8.5", "frac_reference_stop", "tt", 8, fraction=0x8000, stage="lock", phase=90)
    add("frac_ref_stop_acquisition_0_n8.5", "frac_reference_stop", "tt", 8, fraction=0x8000, stage="acquisition", phase=0)

    # gain from half and from one and a half times the right one, with the DTC step chosen for it
    for label, (divide, fraction) in (("n10.5", (10, 0x8000)), ("n10.0039", (10, 256))):
        for share in (0.5, 1.5):
            period = cosim.PERIOD / frac.ratio(divide, fraction)
            step = period * (1 << frac.GAIN_FRACTION_BITS) * share / frac.GAIN_RESET
            add(f"frac_gain_from_{share * 100:.0f}_{label}", "frac_convergence", "tt", divide, fraction=fraction,
                share=share, dtc_step=step)

    # the band cases in the mode, at a fraction whose residue moves fast
    for name, corner, divide, fraction, extra in (
            ("band_short_locked", "tt", 11, 0xC000, {"variant": "locked"}),
            ("band_short_relocking", "tt", 11, 0xC000, {"variant": "relocking"}),
            ("bands_short_locked", "tt", 11, 0xC000, {"variant": "locked", "upwards": True}),
            ("band_fast_locked", "ss_hot", 11, 0xC000, {"variant": "locked", "fast": True}),
            ("band_fast_bottom", "tt", 8, 0x4000, {"variant": "locked", "fast": True})):
        add(f"frac_{name}", "band_short", corner, divide, fraction=fraction, **extra)
        share = 1.005 if extra.get("fast") else 0.995
        add(f"frac_{name}_{share}", "band_short", corner, divide, fraction=fraction, share=share, **extra)

    # N = 12 with F > 0 refused, and the accumulator against its model
    add("frac_refused", "frac_refused", "tt", 11, fraction=0xC000)
    for label, (divide, fraction) in (("n10.0039", (10, 256)), ("n8.5", (8, 0x8000))):
        add(f"frac_known_answer_{label}", "frac_known_answer", "tt", divide, fraction=fraction, bb_seed=5, cycles=1000)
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
