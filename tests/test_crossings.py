"""Settings and labels of the crossings and tolerance records."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import crossings_run  # noqa: E402
import crossings_table  # noqa: E402


def test_pairs_detune_both_tanks_the_same_way():
    pairs = [setting for setting in crossings_run.tolerance_settings() if len(setting) == 3]
    print(f"{len(pairs)} pairs")
    assert len(pairs) == 12
    for lg, ld, reference in pairs:
        lg_factor = float(lg.split("=")[1])
        ld_factor = float(ld.split("=")[1])
        assert lg.startswith("lg_tol=") and ld.startswith("ld_tol=") and reference.startswith("iref_tol=")
        assert abs((lg_factor - 1) + (ld_factor - 1)) < 1e-9 and lg_factor != 1


def test_every_run_has_its_own_folder():
    folders = [crossings_run.folder_name(*job[1:]) for job in crossings_run.jobs()]
    assert len(folders) == len(set(folders))


def test_setting_labels():
    assert crossings_table.setting_label(()) == "nominal"
    assert crossings_table.setting_label(("ld_tol=0.98",)) == "Ld -2%"
    label = crossings_table.setting_label(("lg_tol=1.05", "ld_tol=0.95", "iref_tol=0.9"))
    assert label == "Lg +5%, Ld -5%, reference -10%"


def test_verdicts_keep_what_signoff_printed(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("row s11_285, met on the schematic: -13.6 dB (at most -10) at tt_027C_1v80\n"
                   "row reach_code15, missed on the schematic: 281.5 MHz (at most 281) at ss_085C_1v62_rclow\n")
    found = crossings_table.verdicts(log)
    assert found["s11_285"][0] is True
    assert found["reach_code15"] == (False, "missed on the schematic: 281.5 MHz (at most 281) at ss_085C_1v62_rclow")
