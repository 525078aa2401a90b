"""cocotb entry: run the listed cases one after another in one simulation"""

import json
import os
import time
import traceback

import cocotb

from hq import cosim


def scenarios():
    table = dict(cosim.SCENARIOS)
    try:
        import scenarios as bench
    except ModuleNotFoundError as error:
        if error.name != "scenarios":
            raise
    else:
        table.update(bench.SCENARIOS)
    return table


@cocotb.test()
async def cases(dut):
    with open(os.environ["HQ_CASES"]) as stream:
        listed = json.load(stream)
    results_path = os.environ["HQ_RESULTS"]
    table = scenarios()
    results = []
    profile = None
    if os.environ.get("HQ_PROFILE"):
        import cProfile

        profile = cProfile.Profile()
        profile.enable()
    for case in listed:
        started = time.process_time()
        cosim.progress(f"case {case['name']}: running")
        try:
            result = await table[case["scenario"]](dut, case)
        except Exception as error:
            traceback.print_exc()
            result = {"error": f"{type(error).__name__}: {error}"}
        result["name"] = case["name"]
        result["cpu"] = time.process_time() - started
        results.append(result)
        if "passed" in result:
            cosim.progress(f"case {case['name']}: {'pass' if result['passed'] else 'FAIL'}, {result['figure']}")
        elif "error" in result:
            cosim.progress(f"case {case['name']}: FAIL, {result['error']}")
        elif result.get("lock_time") is not None:
            cosim.progress(f"case {case['name']}: locked after {result['lock_time'] * 1e6:.2f} us")
        else:
            cosim.progress(f"case {case['name']}: no lock")

        # keep what is done, in case a later case ends the simulation
        with open(results_path, "w") as stream:
            json.dump(results, stream, indent=1)
    if profile is not None:
        profile.disable()
        profile.dump_stats(os.environ["HQ_PROFILE"])
