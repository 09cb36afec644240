# Trim record tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import records_trim  # noqa: E402
from syltune import records  # noqa: E402


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_summary_names_target_code_and_misses(order):
    outcomes = [records.Outcome(285, 15, 286.0), records.Outcome(300, 11, 296.5),
                records.Outcome(315, 7, 324.5), records.Outcome(330, 3, 331.0),
                records.Outcome(345, None, None, "refused: target above the reach")]
    if order == "descending":
        outcomes.reverse()
    summary = records_trim.summarise(outcomes)
    print(summary)
    assert (summary.largest_target, summary.largest_code) == (315, 7)
    assert summary.largest_mhz == pytest.approx(9.5)
    assert summary.typical_mhz == pytest.approx(2.25)
    assert sorted(outcome.target for outcome in summary.misses) == [315, 345]
