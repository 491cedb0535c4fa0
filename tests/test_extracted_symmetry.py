"""Mirror balance of the comparator's wiring in the extracted ppf_core."""

from pathlib import Path

import pytest

from snipsize import extracted

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "ppf_core.spice"

# The first stage gains only about 3, so the latch's imbalance reaches the input almost
# whole. 2.7 fF more from one output to the tail gave +15 mV of offset.
TOLERANCE = 0.1e-15


def report(rows):
    return "; ".join(f"{' - '.join(pair)} {farads * 1e15:.3f} fF against {' - '.join(image)} {other * 1e15:.3f} fF"
                     for pair, farads, image, other in rows)


@pytest.fixture(scope="module")
def extracted_text():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing: run `make extract` first")
    return EXTRACTED.read_text()


def test_comparator_wiring_is_balanced_in_the_extraction(extracted_text):
    rows = extracted.mirror_pairs(extracted_text)
    assert any(pair == ("cmp_outp", "cmp_tail") or image == ("cmp_outp", "cmp_tail") for pair, _, image, _ in rows)
    off = extracted.unbalanced(extracted_text, TOLERANCE)
    assert not off, report(off)


@pytest.mark.parametrize("other, fails", [("0.199f", True), ("0.201f", False)])
def test_balance_just_past_the_tolerance(other, fails):
    text = f"Cw1 cmp_outp cmp_clk 0.3f\nCw2 cmp_outn cmp_clk {other}\n"
    assert bool(extracted.unbalanced(text, TOLERANCE)) == fails


@pytest.mark.parametrize("farads, fails", [("0.099f", False), ("0.101f", True)])
def test_missing_image_counts_as_zero(farads, fails):
    text = f"Cw1 cmp_dp cmp_tail 1f\nCw2 cmp_dn cmp_tail 1f\nCw3 cmp_outn cmp_dp {farads}\n"
    off = extracted.unbalanced(text, TOLERANCE)
    assert bool(off) == fails
    if fails:
        assert off[0][2] == ("cmp_dn", "cmp_outp") and off[0][3] == 0.0
