import pytest

from snipsize import extracted

NETLIST = """\
* cut from an extracted ppf_core
.subckt ppf_core vdd vss ppf_outp ppf_outn
X2 ppf_outn drv_n sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
Cw57 drv_n ppf_outp 1.92115e-14
Cw97 drv_p ppf_outp 12.4631f
Cw270 ppf_outn ppf_outp 7.05066e-15
Cw272 ppf_outp vss 5.68873e-15
Cw300 ppf_outn vss 6e-15
.ends
"""

# pytest.approx also passes anything within 1e-12 of the expected value, which covers every
# capacitance here in farads, so the figures are compared in fF


def test_sum_with_the_mirror_node_counted_twice():
    total = extracted.node_capacitance(NETLIST, "ppf_outp", mirror="ppf_outn")
    assert total * 1e15 == pytest.approx(19.2115 + 12.4631 + 2 * 7.05066 + 5.68873)


def test_without_a_mirror_each_capacitor_counts_once():
    total = extracted.node_capacitance(NETLIST, "ppf_outn")
    assert total * 1e15 == pytest.approx(7.05066 + 6)


def test_node_without_wiring_fails():
    with pytest.raises(extracted.ExtractedError, match="no wiring"):
        extracted.node_capacitance(NETLIST, "clk_drive")


@pytest.mark.parametrize("line", ["Cw1 ppf_outp vss 5x", "Cw1 ppf_outp vss", "Cw1 ppf_outp vss 1meg"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(extracted.ExtractedError):
        extracted.node_capacitance(NETLIST + line + "\n", "ppf_outp")


def test_values_with_suffixes():
    assert extracted.value("1.5f") * 1e15 == pytest.approx(1.5)
    assert extracted.value("2p") * 1e15 == pytest.approx(2000)
    assert extracted.value("3e-15") * 1e15 == pytest.approx(3)


def test_loads_split_by_what_they_carry():
    loads = extracted.node_loads(NETLIST, "ppf_outp", mirror="ppf_outn", opposite="drv_n", inphase="drv_p")
    assert loads["opposite"] * 1e15 == pytest.approx(19.2115)
    assert loads["inphase"] * 1e15 == pytest.approx(12.4631)
    assert loads["ground"] * 1e15 == pytest.approx(2 * 7.05066 + 5.68873)
    swapped = extracted.node_loads(NETLIST, "ppf_outp", mirror="ppf_outn", opposite="drv_p", inphase="drv_n")
    assert (swapped["opposite"], swapped["inphase"]) == (loads["inphase"], loads["opposite"])


# mirror images

LATCH = """\
* cut from an extracted comparator
.subckt cmp vdd vss cmp_outp cmp_outn
Cw1 cmp_outp cmp_tail 0.4f
Cw2 cmp_tail cmp_outp 0.1f
Cw3 cmp_outn cmp_tail 0.45f
Cw4 cmp_dp vss 1.5f
Cw5 cmp_outn cmp_outp 3f
Cw6 cmp_sp drv_n 0.2f
Cw7 cmp_outp cmp_outp 9f
.ends
"""


@pytest.mark.parametrize("net, image", [
    ("cmp_outp", "cmp_outn"), ("cmp_dn", "cmp_dp"), ("cmp_sp", "cmp_sn"), ("drv_p", "drv_n"),
    ("ppf_outn", "ppf_outp"), ("cmp_tail", "cmp_tail"), ("clk_cmp", "clk_cmp"), ("cmp_clk", "cmp_clk"),
    ("vss", "vss"), ("cmp_dpx", "cmp_dpx"), ("cmp_p", "cmp_p"),
])
def test_mirror_swaps_only_the_differential_nets(net, image):
    assert extracted.mirror(net) == image


def test_couplings_sum_both_orders_and_drop_a_net_to_itself():
    pairs = extracted.couplings(LATCH)
    assert pairs[("cmp_outp", "cmp_tail")] * 1e15 == pytest.approx(0.5)
    assert ("cmp_outp", "cmp_outp") not in pairs
    with pytest.raises(extracted.ExtractedError, match="no capacitance"):
        extracted.couplings(".subckt cmp a b\nX1 a b c d nfet\n.ends\n")


def test_mirror_pairs_worst_first_with_a_missing_image_at_zero():
    rows = extracted.mirror_pairs(LATCH)
    assert [(row[0], row[2]) for row in rows] == [
        (("cmp_dp", "vss"), ("cmp_dn", "vss")),
        (("cmp_sp", "drv_n"), ("cmp_sn", "drv_p")),
        (("cmp_outp", "cmp_tail"), ("cmp_outn", "cmp_tail")),
    ]
    assert rows[0][3] == 0.0 and rows[1][3] == 0.0
    assert rows[2][1] * 1e15 == pytest.approx(0.5) and rows[2][3] * 1e15 == pytest.approx(0.45)


@pytest.mark.parametrize("larger", ["cmp_outp", "cmp_outn"])
def test_either_side_larger_is_unbalanced(larger):
    smaller = extracted.mirror(larger)
    text = f"Cw1 {larger} cmp_tail 0.3f\nCw2 {smaller} cmp_tail 0.1f\n"
    (row,) = extracted.unbalanced(text, 0.1e-15)
    assert abs(row[1] - row[3]) * 1e15 == pytest.approx(0.2)


def test_mirror_pairs_need_a_comparator_net():
    with pytest.raises(extracted.ExtractedError, match="no capacitance on a net"):
        extracted.mirror_pairs(NETLIST)


def test_mirror_pairs_refuse_a_garbled_capacitor():
    with pytest.raises(extracted.ExtractedError):
        extracted.mirror_pairs(LATCH + "Cw8 cmp_outn vss 2x\n")
