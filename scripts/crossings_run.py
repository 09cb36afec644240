"""Corner crossings and board tolerance records."""

import argparse
import json
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from syltune import report  # noqa: E402

OUT = ROOT / "build" / "crossings"
CROSSINGS = "corners/crossings.toml"
TOLERANCES = "corners/tolerances.toml"
CROSSING_BENCHES = ("sweep", "trim", "stability", "power")
TOLERANCE_BENCHES = ("trim", "sweep", "stability")
TOLERANCE_BASES = ("ss_085C_1v62_rchigh", "ff_n40C_1v98_rchigh")

# single parts at 2% and 5%, the reference at 90% and 110%
SINGLES = ("lg_tol=0.95,0.98,1.02,1.05", "ld_tol=0.95,0.98,1.02,1.05", "iref_tol=0.9,1.1")
PAIR_REFERENCE = "iref_tol=0.9,1.1"


def own_corners(config):
    """Corners that a configuration adds to the ones it includes."""
    corners = tomllib.loads((ROOT / config).read_text()).get("corner", [])
    if not corners:
        raise SystemExit(f"{config} adds no corners")
    return [corner["name"] for corner in corners]


def jobs():
    """(config, bench, corner, at) of every run of the records."""
    listed = [(CROSSINGS, bench, corner, None) for corner in own_corners(CROSSINGS) for bench in CROSSING_BENCHES]
    for corner in TOLERANCE_BASES:
        for bench in TOLERANCE_BENCHES:
            listed.append((TOLERANCES, bench, corner, None))
            listed += [(TOLERANCES, bench, corner, at) for at in SINGLES]
    listed += [(TOLERANCES, bench, corner, PAIR_REFERENCE)
               for corner in own_corners(TOLERANCES) for bench in TOLERANCE_BENCHES]
    return listed


def folder_name(bench, corner, at):
    return f"{bench}_{corner}" + (f"_{at.split('=')[0]}" if at else "")


def run(job):
    config, bench, corner, at = job
    name = folder_name(bench, corner, at)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(OUT / name)]
    if at:
        command += ["--at", at]
    log = OUT / f"{name}.log"
    with log.open("w") as stream:
        code = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    print(f"{'done' if code == 0 else 'FAILED'} {name}", flush=True)
    return {"config": config, "bench": bench, "corner": corner, "at": at, "folder": name, "exit": code}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="runs at once, one ngspice thread each")
    options = parser.parse_args()

    # stamp the run before it starts, so a tree edited meanwhile is not credited
    OUT.mkdir(parents=True, exist_ok=True)
    stamp = report.stamp("make crossings")
    listed = jobs()
    print(f"{len(listed)} runs on {options.jobs} workers at {stamp['commit']}", flush=True)

    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(run, listed))

    (OUT / "manifest.json").write_text(json.dumps({"stamp": stamp, "runs": results}, indent=1))
    failed = [result["folder"] for result in results if result["exit"] != 0]
    print(f"{len(results) - len(failed)} of {len(results)} runs finished, manifest in {OUT / 'manifest.json'}")
    if failed:
        print("failed: " + ", ".join(failed))
        sys.exit(1)


if __name__ == "__main__":
    main()
