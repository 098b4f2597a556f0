# Tests of the pooled offset and its reader

import statistics
import tomllib
from pathlib import Path

import pytest

from sizer import offset_pool

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POOL = ROOT / "sizer" / "offset_pool.toml"


@pytest.fixture(scope="module")
def pool():
    return tomllib.loads(POOL.read_text())


# Committed pool against the committed cores
def test_pool_says_how_it_was_generated():
    head = POOL.read_text().splitlines()[0]
    assert "make offset-pool" in head and "Do not edit by hand" in head


@pytest.mark.parametrize("product", offset_pool.PRODUCTS, ids=lambda product: product.key)
def test_pool_sizes_are_the_committed_cores(pool, product):
    print(f"offset pool: {product.key} sizes against {product.schematic}")
    designed = offset_pool.mos_sizes((ROOT / product.schematic).read_text(), product.cell, product.schematic)
    recorded = pool[product.key]["devices"]
    assert sorted(recorded) == sorted(designed), f"{product.schematic} holds other MOS instances: run make offset-pool"
    for name, size in designed.items():
        assert recorded[name] == {key: pytest.approx(value, rel=1e-9) for key, value in size.items()}, \
            f"{name} in {product.schematic} was resized after the pool: run make offset-pool"


@pytest.mark.parametrize("product", offset_pool.PRODUCTS, ids=lambda product: product.key)
def test_pool_is_large_enough(pool, product):
    figures = pool[product.key]
    print(f"offset pool: {product.key} holds {figures['samples']} samples in {len(figures['seeds'])} sets")
    assert figures["samples"] >= offset_pool.LEAST_SAMPLES
    assert len(figures["seeds"]) == len(figures["sample_seed_ranges"]) == len(figures["set_sigma_mv"])
    assert figures["netlist"] == "schematic" and figures["corner"] == "tt" and figures["bench"] == product.bench
    assert 0 < figures["sigma_mv"] and all(0 < sigma for sigma in figures["set_sigma_mv"])


@pytest.mark.parametrize("product", offset_pool.PRODUCTS, ids=lambda product: product.key)
def test_pool_seeds_are_not_the_rows(pool, product):
    figures = pool[product.key]
    print(f"offset pool: {product.key} seeds against the row {product.row}")
    assert figures["row_samples"] == offset_pool.row_samples(product), \
        f"the row {product.row} now takes another number of samples: run make offset-pool"
    assert len(set(figures["seeds"])) == len(figures["seeds"])
    row_low, row_high = figures["row_sample_seed_range"]
    ranges = sorted(figures["sample_seed_ranges"])
    for low, high in ranges:
        assert high < row_low or low > row_high, f"ngspice seeds {low} to {high} meet the row's {row_low} to {row_high}"
    for (_, high), (low, _) in zip(ranges, ranges[1:]):
        assert high < low, "two sets share ngspice seeds"


# Netlist reader
def test_sizes_read_suffixes_and_continuations():
    text = ("* core\n.subckt core a b\nxa a b c c sg13_hv_pmos w=1.5e-06 l=500n ng=1\n"
            "xb a b\n+ c c sg13_hv_nmos w=2u\n+ l=0.5u ng=3 $ note\nxc a b cap_cmim w=5.77u l=5.77u\n.ends core\n"
            ".subckt other a\nxd a a a a sg13_hv_nmos w=9u l=9u ng=9\n.ends other\n")
    sizes = offset_pool.mos_sizes(text, "core", "case")
    assert sizes == {"xa": {"w_um": 1.5, "l_um": 0.5, "ng": 1}, "xb": {"w_um": 2.0, "l_um": 0.5, "ng": 3}}


@pytest.mark.parametrize("text, message", [
    (".subckt core a\nxa a a a a sg13_hv_nmos w=2u l=1u\n.ends\n", "gives no ng"),
    (".subckt core a\nxa a a a a sg13_hv_nmos w=2u l=1x ng=1\n.ends\n", "is not a length"),
    (".subckt core a\nxa a a a a sg13_hv_nmos w=2u l=1u ng=1.5\n.ends\n", "not a whole number"),
    (".subckt core a\nxc a a cap_cmim w=5u l=5u\n.ends\n", "holds no MOS instance"),
    (".subckt other a\n.ends\n", "no subcircuit core"),
])
def test_sizes_refuse_garbled_netlists(text, message):
    with pytest.raises(offset_pool.PoolError, match=message):
        offset_pool.mos_sizes(text, "core", "case")


# Sample reader on signoff's run folders
def test_good_set():
    print("offset pool: reading the good case")
    found = offset_pool.read_set(CASES / "offset_pool_good", "ota_offset", "ota_offset", "ota", 3)
    assert found.seeds == [1010001, 1010002, 1010003]
    assert found.offsets == [-1.102153947, 0.2712, -3.2141]
    assert found.sigma == pytest.approx(statistics.stdev(found.offsets))
    assert found.netlist == "schematic"
    assert found.sizes == {"xin1": {"w_um": 10.0, "l_um": 0.5, "ng": 2}, "xin2": {"w_um": 10.0, "l_um": 0.5, "ng": 2}}


def test_offset_from_the_measurement_script():
    print("offset pool: reading offsets that a post script printed")
    found = offset_pool.read_set(CASES / "offset_pool_post", "ota_fd_offset", "fd_ota_offset", "ota_fd", 2)
    assert found.offsets == [7.398, -2.3783]


@pytest.mark.parametrize("case, samples, message", [
    ("offset_pool_good", 4, "holds 3 samples, not 4"),
    ("offset_pool_unparsed", 3, "printed offset_mv 0 times"),
    ("offset_pool_nonfinite", 3, "is not finite"),
    ("offset_pool_seed", 3, "sets the seed 1, not 1010002"),
])
def test_broken_sets_fail(case, samples, message):
    print(f"offset pool: reading {case}")
    with pytest.raises(offset_pool.PoolError, match=message):
        offset_pool.read_set(CASES / case, "ota_offset", "ota_offset", "ota", samples)


def test_missing_set_fails(tmp_path):
    with pytest.raises(offset_pool.PoolError, match="is missing"):
        offset_pool.read_set(tmp_path, "ota_offset", "ota_offset", "ota", 3)


def test_set_folder_names_its_seed():
    assert offset_pool.set_seed("build/offset_pool/single_ended/seed_101") == 101
    with pytest.raises(offset_pool.PoolError, match="seed_N"):
        offset_pool.set_seed("build/offset_pool/single_ended/row")


def test_section_is_replaced(tmp_path):
    document = tmp_path / "page.rst"
    document.write_text(f"Head\n\n{offset_pool.BEGIN}\n\nold\n\n{offset_pool.END}\n\nTail\n")
    offset_pool.write_section(document, f"{offset_pool.BEGIN}\n\nnew\n\n{offset_pool.END}", offset_pool.BEGIN,
                              offset_pool.END)
    assert document.read_text() == f"Head\n\n{offset_pool.BEGIN}\n\nnew\n\n{offset_pool.END}\n\nTail\n"
    document.write_text("Head\n")
    with pytest.raises(offset_pool.CompareError, match="has no"):
        offset_pool.write_section(document, "new", offset_pool.BEGIN, offset_pool.END)
