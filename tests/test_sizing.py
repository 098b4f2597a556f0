"""The sizers' shared steps: the pooled offset's ratio and the pool's check against the cells"""

import pytest

from sizer import sizing

POOL = """[single_ended]
samples = {samples}
sigma_mv = 1.5

[single_ended.devices]
xin1 = {{ w_um = 291, l_um = 0.635, ng = 30 }}
"""


def test_ratio_keeps_three_digits():
    print("a pooled sigma over the model's keeps three digits, so the last digits of a sizes file do not carry over")
    assert sizing.offset_ratio(0.9654e-3, 0.8760e-3) == 1.1
    assert sizing.offset_ratio(1.512e-3, 1.5507e-3) == 0.975
    assert sizing.offset_ratio(1.512e-3, 1.5507e-3) == sizing.offset_ratio(1.512e-3, 1.5508e-3)


def test_pool_of_the_present_cells_is_read(tmp_path):
    print("a pool of 120 samples that ran the cell's sizes gives its sigma in volts")
    path = tmp_path / "pool.toml"
    path.write_text(POOL.format(samples=120))
    assert sizing.pooled_offset("single_ended", {"xin1": (291.0, 0.635, 30)}, path) == pytest.approx(1.5e-3)


def test_stale_or_small_pool_stops_the_sizer(tmp_path):
    print("a pool of other sizes, of too few samples, or without the product stops the sizer")
    path = tmp_path / "pool.toml"
    path.write_text(POOL.format(samples=120))
    with pytest.raises(sizing.PoolError, match="other sizes"):
        sizing.pooled_offset("single_ended", {"xin1": (298.65, 0.65, 30)}, path)
    with pytest.raises(sizing.PoolError, match="no fully_differential"):
        sizing.pooled_offset("fully_differential", {}, path)
    path.write_text(POOL.format(samples=80))
    with pytest.raises(sizing.PoolError, match="fewer than 120"):
        sizing.pooled_offset("single_ended", {"xin1": (291.0, 0.635, 30)}, path)
    with pytest.raises(sizing.PoolError, match="missing"):
        sizing.pooled_offset("single_ended", {}, tmp_path / "none.toml")
