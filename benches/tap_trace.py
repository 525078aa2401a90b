#!/usr/bin/env python3
"""Tap coupling trace of the drawn ring's spacing"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TAP_LOADS = ROOT / "layout" / "tap_loads.py"

# netlist changes of the trace, as tap_loads.py options
VARIANTS = {
    "extracted": [],
    "ground_all": ["--ground", "45", "--ground", "90", "--ground", "135", "--ground", "180"],
    "ground_135": ["--ground", "135"],
    "ground_180": ["--ground", "180"],
    # the first ring's two parts of its 135 degree couplings: the end taps loaded to the inner taps' switched
    # load, and the couplings grounded with their switched share added back
    "end_loads": ["--load", "p1=2.2", "--load", "n4=2.2"],
    "ground_135_switched": ["--ground", "135", "--load", "p1=0.41", "--load", "p2=2.52", "--load", "p3=2.52",
                            "--load", "p4=2.52", "--load", "n1=2.50", "--load", "n2=2.52", "--load", "n3=2.42",
                            "--load", "n4=0.29"],
}
DEFAULT = ["extracted", "ground_all", "ground_135", "ground_180"]
VDD = {"tt": 1.2, "ss_hot": 1.14, "ff_cold": 1.26}


def run(command, environment=None, log=None):
    """Run a step of the trace; its output is kept in log, and a failure stops the trace."""
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    if log:
        Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(map(str, command))} exited with {done.returncode}\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    return done.stdout


def figure(text, pattern, what):
    found = re.search(pattern, text, re.MULTILINE)
    if not found:
        raise RuntimeError(f"no {what} in the output")
    return found.group(1)


def trace(name, options, arguments, folder):
    """One netlist of the trace through the quadrature bench, at a held band and V_C."""
    netlist = Path(arguments.netlist).resolve()
    rings = folder / name / "netlist"
    if options:
        run([sys.executable, TAP_LOADS, netlist, *options, "--output", rings])
    else:
        rings.mkdir(parents=True, exist_ok=True)
        (rings / "hq_cco.spice").write_text(netlist.read_text())

    # the bench of the tree under trace, with the changed ring in place of the drawn one
    environment = dict(os.environ, HQ_EXTRACTED=str(rings))
    bench = folder / name / "bench"
    text = run([sys.executable, Path(arguments.tree).resolve() / "benches" / "quadrature.py", "--corner", arguments.corner,
                "--band", str(arguments.band), "--vc", str(arguments.vc), "--folder", bench],
               environment, folder / name / "bench.log")
    taps = run([sys.executable, TAP_LOADS, "--waveform", bench / "dts" / "dts.txt", "--vdd", str(VDD[arguments.corner])])
    return {
        "frequency": figure(text, r"^frequency_mhz = (\S+)", "frequency"),
        "pins": figure(text, r"clock pins: spacings (.+?) deg", "pin spacings"),
        "error": figure(text, r"^quadrature_error_deg = (\S+)", "quadrature error"),
        "taps": figure(taps, r"spacings (.+?) deg", "tap spacings"),
        "taps_error": figure(taps, r"error (\S+) deg", "tap error"),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(VDD))
    parser.add_argument("--band", type=int, required=True, help="band held in every run")
    parser.add_argument("--vc", type=float, required=True, help="V_C held in every run")
    parser.add_argument("--netlist", default="build/extracted/hq_cco.spice", help="extracted hq_cco netlist")
    parser.add_argument("--tree", default=str(ROOT), help="project tree whose quadrature bench and cells are run")
    parser.add_argument("--variant", action="append", default=[], metavar="NAME",
                        help=f"netlists to run, of {', '.join(VARIANTS)} (default: {', '.join(DEFAULT)})")
    parser.add_argument("--folder", help="run folder (default build/tap_trace/CORNER)")
    arguments = parser.parse_args()
    names = arguments.variant or DEFAULT
    unknown = [name for name in names if name not in VARIANTS]
    if unknown:
        parser.error(f"unknown variant {', '.join(unknown)}")
    folder = Path(arguments.folder or f"build/tap_trace/{arguments.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # every netlist runs side by side; the bench's runs share the cores through hq.cores
    print(f"tap trace at {arguments.corner}, band {arguments.band}, V_C {arguments.vc} V, {len(names)} netlists, "
          f"bench of {arguments.tree}", flush=True)
    with ThreadPoolExecutor(max_workers=len(names)) as pool:
        jobs = {name: pool.submit(trace, name, VARIANTS[name], arguments, folder) for name in names}
        results = {name: job.result() for name, job in jobs.items()}

    print("| Netlist | Ring (MHz) | Spacings at the pins (deg) | quadrature_error_deg | Ring taps' spacings (deg) | Ring taps' error (deg) |")
    print("|---|---|---|---|---|---|")
    for name in names:
        found = results[name]
        print(f"| {name} | {found['frequency']} | {found['pins']} | {found['error']} | {found['taps']} | {found['taps_error']} |")
    for name in names:
        print(f"{name}_error_deg = {results[name]['error']}")
        print(f"{name}_taps_error_deg = {results[name]['taps_error']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as error:
        print(f"tap trace failed: {error}", file=sys.stderr)
        sys.exit(1)
