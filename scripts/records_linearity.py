# Linearity record, model and transistors

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from syltune import linearity, twotone  # noqa: E402
from syltune.records import ROOT, RUNS, TYPICAL, RecordError, write_record  # noqa: E402
from syltune.report import bench_figures, progress, prose, stamp, stamp_sentence, table  # noqa: E402

FOLDER = RUNS / "linearity_tt"
COMMAND = "make records-linearity"
CODES = (0, 5, 15)
KINDS = ("transistors", "model")
FIGURES = ("gain_db", "p1db_dbm", "iip3_dbm", "im3_dbc", "im3_slope")


def main():
    log_path = FOLDER / "spec" / "linearity" / TYPICAL / "command.log"
    if not log_path.is_file():
        raise RecordError(f"{log_path} is missing: run {COMMAND}")
    log = log_path.read_text()
    progress(f"reading {log_path.relative_to(ROOT)}")
    names = [f"code{code}_{name}" for code in CODES for name in ("peak_mhz", "tones_mhz")]
    names += [f"{kind}_code{code}_{name}" for code in CODES for kind in KINDS for name in FIGURES]
    figures = bench_figures(log, names, str(log_path.relative_to(ROOT)), RecordError)

    rows, gaps = [], []
    for code in CODES:
        for kind in KINDS:
            value = lambda name: figures[f"{kind}_code{code}_{name}"]
            rows.append((code, f"{figures[f'code{code}_peak_mhz']:.2f}", f"{figures[f'code{code}_tones_mhz']:g}", kind,
                         f"{value('gain_db'):.2f}", f"{value('p1db_dbm'):.2f}", f"{value('iip3_dbm'):.2f}",
                         f"{value('im3_dbc'):.1f}", f"{value('im3_slope'):.2f}"))
        gaps.append((code, figures[f"model_code{code}_iip3_dbm"] - figures[f"transistors_code{code}_iip3_dbm"],
                     figures[f"model_code{code}_p1db_dbm"] - figures[f"transistors_code{code}_p1db_dbm"]))
    worst_iip3 = max(gaps, key=lambda gap: abs(gap[1]))
    worst_point = max(gaps, key=lambda gap: abs(gap[2]))
    for code, iip3, point in gaps:
        print(f"code{code}_iip3_gap_db = {iip3:.3f}")
        print(f"code{code}_p1db_gap_db = {point:.3f}")

    low, high = twotone.LEVELS_DBM
    sections = [
        prose(f"""Codes {', '.join(map(str, CODES[:-1]))} and {CODES[-1]} were driven at {TYPICAL} on the extracted
transistors and on the model characterised beside them in the same run, each code at the transistors' gain peak
with the tones on the nearest 0.5 MHz. The input 1 dB point is the available power of one tone at which the gain
from the EMF falls 1 dB under its value at {linearity.REFERENCE_DBM:g} dBm. It was found on a ladder from
{linearity.LADDER_DBM[0]:g} to {linearity.LADDER_DBM[-1]:g} dBm in 2 dB steps and then in
{2 / linearity.REFINE_STEPS:g} dB steps inside the step that crosses. Each level is a transient of 3 us whose last
1 us is fitted after a check that the output moved under {linearity.SETTLED_PCT_PER_US:g}% per us over the 1 us
before. IIP3 comes from the iip3 bench's own two tones and rule (python/syltune/twotone.py): tones 2 MHz apart at
{low:g} dBm a tone, the lower IM3 product, and the IM3 slope to {high:g} dBm."""),
        prose(stamp_sentence(stamp(COMMAND))),
        table(("code", "peak (MHz)", "tones about (MHz)", "circuit", f"gain at {linearity.REFERENCE_DBM:g} dBm (dB)",
               "1 dB point (dBm)", "IIP3 (dBm)", f"IM3 at {low:g} dBm (dBc)", "IM3 slope"), rows),
        prose(f"""The model's IIP3 lies within {abs(worst_iip3[1]):.2f} dB of the transistors' at these codes (the
largest gap at code {worst_iip3[0]}), and its 1 dB point within {abs(worst_point[2]):.2f} dB (code
{worst_point[0]}). The model's drain current carries the mixed and drain-side terms fitted from a DC grid of
the extracted core (gate 50 mV and drain 0.5 V either side of the bias), bounded beyond about 0.1 V of gate and
0.6 V of drain, so its compression comes from the gate law and the cascode's limit. The datasheet takes the 1 dB
point from the transistors."""),
        prose(f"""The run: ``signoff sim corners/records.toml linearity --corner {TYPICAL} --samples 0 --out
{FOLDER.relative_to(ROOT)}``, made by ``{COMMAND}``."""),
    ]
    write_record("linearity", "Compression and IIP3 against code, model and transistors", sections)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        print(f"records_linearity.py: {error}", file=sys.stderr)
        sys.exit(2)
