"""IIP3 bench: two tones at 314 and 316 MHz through the trimmed amplifier."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from syltune import sim, tester, twotone  # noqa: E402

TARGET_MHZ = 315


def main():
    point = sim.Point.from_environment()
    code = tester.picked_codes(point, [TARGET_MHZ])[TARGET_MHZ].code
    result = twotone.run(point, code)
    low, high = result.low, result.high
    print(f"code = {code}")
    print(f"p_tone_dbm = {low.available_dbm:.3f}")
    print(f"out_tone_mv = {1e3 * min(low.tones.tone1, low.tones.tone2):.4f}")
    print(f"out_im3_mv = {1e3 * max(low.tones.im3_lower, low.tones.im3_upper):.5f}")
    print(f"iip3_dbm = {low.iip3_dbm:.3f}")
    print(f"p_tone_high_dbm = {high.available_dbm:.3f}")
    print(f"iip3_high_dbm = {high.iip3_dbm:.3f}")
    print(f"im3_slope = {result.slope:.3f}")


if __name__ == "__main__":
    main()
