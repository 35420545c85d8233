"""Sizing target of issue 2: sa13_inv_x1's FO4 within 10 % of the kit inv_1, both extracted."""
import pytest

from sa13 import fo4kit


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_inv_x1_fo4_within_target_of_kit_inv_1(corner):
    ours, kit_x, kit_s = fo4kit.compare("sa13_inv_x1", corner)
    assert 10 < kit_x < 500 and 10 < ours < 500        # the benches measured something
    assert kit_x > kit_s                                 # extraction adds wiring the schematic lacks
    assert fo4kit.within_target(ours, kit_x), f"{corner}: ours {ours:.1f} ps, kit {kit_x:.1f} ps"
