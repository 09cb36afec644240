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
LOCKED = "signoff/syltune.toml"
CROSSING_BENCHES = ("sweep", "trim", "stability", "power")
TOLERANCE_BENCHES = ("trim", "sweep", "stability")

# The code follows the drain tank, so the match is worst where the input tank
# sits furthest under it (slow, hot, capacitance high), the input's real part
# is highest (fast, cold), and code 15's reach is thinnest (slow, hot,
# capacitance low).
TOLERANCE_BASES = ("ss_085C_1v62_rchigh", "ff_n40C_1v98_rchigh", "ss_085C_1v62_rclow")
PARTS = (0.95, 0.98, 0.99, 1.01, 1.02, 1.05)
REFERENCES = (0.9, 1.1)
PAIR_STEPS = (0.01, 0.02, 0.05)


def tolerance_settings():
    """Each tolerance case as the --at words of one run."""
    settings = [()]
    settings += [(f"{part}={factor}",) for part in ("lg_tol", "ld_tol") for factor in PARTS]
    settings += [(f"iref_tol={factor}",) for factor in REFERENCES]

    # pairs that detune the two tanks the same way, with the reference at both ends
    for step in PAIR_STEPS:
        for sign in (1, -1):
            for reference in REFERENCES:
                settings.append((f"lg_tol={1 + sign * step:g}", f"ld_tol={1 - sign * step:g}",
                                 f"iref_tol={reference}"))
    return settings


def own_corners(config):
    """Corners that a configuration adds to the ones it includes."""
    corners = tomllib.loads((ROOT / config).read_text()).get("corner", [])
    if not corners:
        raise SystemExit(f"{config} adds no corners")
    return [corner["name"] for corner in corners]


def jobs():
    """(config, bench, corner, settings) of every run of the records."""
    listed = [(CROSSINGS, bench, corner, ()) for corner in own_corners(CROSSINGS) for bench in CROSSING_BENCHES]
    listed += [(LOCKED, bench, corner, setting) for corner in TOLERANCE_BASES
               for setting in tolerance_settings() for bench in TOLERANCE_BENCHES]
    return listed


def folder_name(bench, corner, setting):
    return "_".join([bench, corner] + [word.replace("=", "") for word in setting])


def run(job):
    config, bench, corner, setting = job
    name = folder_name(bench, corner, setting)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(OUT / name)]
    for word in setting:
        command += ["--at", word]
    log = OUT / f"{name}.log"
    with log.open("w") as stream:
        code = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    print(f"{'done' if code == 0 else 'FAILED'} {name}", flush=True)
    return {"config": config, "bench": bench, "corner": corner, "at": list(setting), "folder": name, "exit": code}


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
    print(f"{len(results) - len(failed)} of {len(results)} runs met every row, manifest in {OUT / 'manifest.json'}")
    if failed:
        print("failed: " + ", ".join(failed))
        sys.exit(1)


if __name__ == "__main__":
    main()
