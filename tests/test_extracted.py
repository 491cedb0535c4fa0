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


def test_sum_with_the_mirror_node_counted_twice():
    total = extracted.node_capacitance(NETLIST, "ppf_outp", mirror="ppf_outn")
    assert total == pytest.approx(19.2115e-15 + 12.4631e-15 + 2 * 7.05066e-15 + 5.68873e-15)


def test_without_a_mirror_each_capacitor_counts_once():
    total = extracted.node_capacitance(NETLIST, "ppf_outn")
    assert total == pytest.approx(7.05066e-15 + 6e-15)


def test_node_without_wiring_fails():
    with pytest.raises(extracted.ExtractedError, match="no wiring"):
        extracted.node_capacitance(NETLIST, "clk_drive")


@pytest.mark.parametrize("line", ["Cw1 ppf_outp vss 5x", "Cw1 ppf_outp vss", "Cw1 ppf_outp vss 1meg"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(extracted.ExtractedError):
        extracted.node_capacitance(NETLIST + line + "\n", "ppf_outp")


def test_values_with_suffixes():
    assert extracted.value("1.5f") == pytest.approx(1.5e-15)
    assert extracted.value("2p") == pytest.approx(2e-12)
    assert extracted.value("3e-15") == pytest.approx(3e-15)


def test_loads_split_by_what_they_carry():
    loads = extracted.node_loads(NETLIST, "ppf_outp", mirror="ppf_outn", opposite="drv_n", inphase="drv_p")
    assert loads["opposite"] == pytest.approx(19.2115e-15)
    assert loads["inphase"] == pytest.approx(12.4631e-15)
    assert loads["ground"] == pytest.approx(2 * 7.05066e-15 + 5.68873e-15)
    swapped = extracted.node_loads(NETLIST, "ppf_outp", mirror="ppf_outn", opposite="drv_p", inphase="drv_n")
    assert (swapped["opposite"], swapped["inphase"]) == (loads["inphase"], loads["opposite"])
