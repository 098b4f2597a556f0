"""The sizers' pooled offset ratio and the pool's check against the cells"""

import pytest

from sizer import sizing

POOL = """[single_ended]
samples = {samples}
sigma_mv = {sigma}

[single_ended.devices]
{devices}
"""


def present_devices():
    """The single-ended core's devices as cells/ota.spice holds them, in the pool's form."""
    schematic = sizing.ROOT / "cells" / "ota.spice"
    devices = sizing.mos_sizes(schematic.read_text(), "ota", str(schematic))
    return "\n".join(f"{name} = {{ w_um = {size['w_um']}, l_um = {size['l_um']}, ng = {size['ng']} }}"
                     for name, size in devices.items())


def write_pool(path, samples=120, sigma=1.5, devices=None):
    path.write_text(POOL.format(samples=samples, sigma=sigma, devices=devices or present_devices()))
    return path


def test_ratio_keeps_three_digits(tmp_path):
    print("a pooled sigma over the model's keeps three digits, so the last digits of a sizes file do not carry over")
    pool = write_pool(tmp_path / "pool.toml", sigma=1.512)
    assert sizing.pooled_offset_ratio("single_ended", "ota", 1.5507e-3, pool) == 0.975
    assert sizing.pooled_offset_ratio("single_ended", "ota", 1.5508e-3, pool) == 0.975


def test_stale_or_small_pool_stops_the_sizer(tmp_path):
    print("a pool of other sizes, of too few samples, without the product, or missing stops the sizer")
    pool = write_pool(tmp_path / "pool.toml", devices="xin1 = { w_um = 298.65, l_um = 0.65, ng = 30 }")
    with pytest.raises(sizing.PoolError, match="other sizes"):
        sizing.pooled_offset_ratio("single_ended", "ota", 1.5e-3, pool)
    with pytest.raises(sizing.PoolError, match="no fully_differential"):
        sizing.pooled_offset_ratio("fully_differential", "ota_fd", 1.5e-3, pool)
    pool = write_pool(tmp_path / "pool.toml", samples=80)
    with pytest.raises(sizing.PoolError, match="fewer than 120"):
        sizing.pooled_offset_ratio("single_ended", "ota", 1.5e-3, pool)
    with pytest.raises(sizing.PoolError, match="missing"):
        sizing.pooled_offset_ratio("single_ended", "ota", 1.5e-3, tmp_path / "none.toml")
