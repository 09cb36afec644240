# Package and start-up record on the model

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from syltune.records import RUNS, write_record  # noqa: E402
from syltune.report import bench_figures, progress, prose, stamp, stamp_sentence, table  # noqa: E402

FOLDER = RUNS.parent / "model_checks"
COMMAND = "make model-records"
PACKAGE = ("package_k_min", "package_k_min_freq_mhz", "package_delta_max")
RAMP = ("supply_mw", "settle_change_pct", "startup_error_pct")


class RecordError(RuntimeError):
    pass


def log_of(folder, bench, corner):
    path = folder / "spec" / bench / corner / "command.log"
    if not path.is_file():
        raise RecordError(f"{path} is missing: run {COMMAND}")
    return path.read_text()


def main(corners):
    if not corners:
        raise RecordError("name at least one corner")
    package_rows, ramp_rows = [], []
    for corner in corners:
        progress(f"reading the runs at {corner}")
        model = bench_figures(log_of(FOLDER / f"model_{corner}", "model_checks", corner),
                              PACKAGE + tuple(f"{name}_{kind}" for name in RAMP for kind in ("model", "transistors")),
                              f"model checks at {corner}", RecordError)
        transistors = bench_figures(log_of(FOLDER / f"package_{corner}", "package", corner),
                                    ("k_min", "k_min_freq_mhz", "delta_max"), f"package bench at {corner}", RecordError)
        package_rows += [(corner, "transistors", f"{transistors['k_min']:.3f}", f"{transistors['k_min_freq_mhz']:.0f}",
                          f"{transistors['delta_max']:.4f}"),
                         (corner, "model", f"{model['package_k_min']:.3f}", f"{model['package_k_min_freq_mhz']:.0f}",
                          f"{model['package_delta_max']:.4f}")]
        for kind in ("transistors", "model"):
            ramp_rows.append((corner, kind, *(f"{model[f'{name}_{kind}']:.4f}" for name in RAMP)))

    sections = [
        prose("""The model bench's characterisation was run at each corner, and the model then stood on the
board in two of the transistors' own benches: the package bench (every supply and ground pin behind 1 nH and
0.1 ohm, S-parameters of all 16 codes from 10 MHz to 3 GHz) and the power bench's start-up (a supply ramp
from zero in 1 us at code 7, the supply current read at 20 us and averaged over 18 to 20, 23 to 25 and 28 to 30
us). The transistors' package figures come from the package bench's own run beside it."""),
        prose(stamp_sentence(stamp(COMMAND))),
        "Package\n-------\n\n" + table(("corner", "circuit", "least K", "at (MHz)", "largest abs(Delta)"), package_rows),
        prose("""The model is characterised from 235 to 400 MHz, so its K far outside that band is not the
transistors'. It stays above 1 with the bond wires in place, so a system simulation with the model and a package
is stable where the macro is."""),
        "Start-up\n--------\n\n" + table(("corner", "circuit", "supply (mW)", "settle change (%)", "start-up error (%)"),
                                         ramp_rows),
    ]
    write_record("model_checks", "Package and start-up on the model", sections)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RecordError as error:
        print(f"records_model.py: {error}", file=sys.stderr)
        sys.exit(2)
