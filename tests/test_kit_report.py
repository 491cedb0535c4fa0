import tomllib
from pathlib import Path

import pytest

from snipsize import cli, kitfigures, report

ROOT = Path(__file__).resolve().parents[1]
KIT = ROOT / "design" / "kit.toml"


@pytest.fixture(scope="module")
def figures():
    return kitfigures.load(KIT)


def table(text):
    """Value cells of the report by quantity, split into number and unit."""
    rows = {}
    for line in text.splitlines()[3:]:
        quantity, value, _ = (cell.strip() for cell in line.strip("|").split("|"))
        number, _, unit = value.partition(" ")
        rows[quantity] = (float(number), unit)
    return rows


def expected(figures):
    resistor, capacitor, switch = figures.resistor, figures.capacitor, figures.switch
    alpha = dict(zip(resistor.temperatures_c, resistor.alpha_per_k))
    return {
        "TC1": (resistor.tc1_per_k * 1e6, "ppm/K"),
        "TC2": (resistor.tc2_per_k2 * 1e6, "ppm/K^2"),
        "alpha at -40 C": (alpha[-40.0] * 1e6, "ppm/K"),
        "alpha at 25 C": (alpha[25.0] * 1e6, "ppm/K"),
        "alpha at 125 C": (alpha[125.0] * 1e6, "ppm/K"),
        "R at res high": (resistor.corner_high, "x nominal"),
        "R at res low": (resistor.corner_low, "x nominal"),
        "C at cap high": (capacitor.corner_high, "x nominal"),
        "C at cap low": (capacitor.corner_low, "x nominal"),
        "switch on-resistance peak at 3.3 V": (switch.ron_peak_ohm_ss_125c_3v3 / 1e3, "kOhm"),
        "switch on-resistance peak at 3.0 V": (switch.ron_peak_ohm_ss_125c_3v0 / 1e3, "kOhm"),
        "switch leakage at 25 C, from the bias side": (switch.leak_from_bias_a_25c * 1e12, "pA"),
        "switch leakage at 25 C, into ground": (switch.leak_into_ground_a_25c * 1e12, "pA"),
        "switch leakage at 125 C, from the bias side": (switch.leak_from_bias_a_125c * 1e12, "pA"),
        "switch leakage at 125 C, into ground": (switch.leak_into_ground_a_125c * 1e12, "pA"),
    }


def test_every_kit_figure_appears_with_its_unit(figures):
    rows = table(report.kit_report(figures))
    wanted = expected(figures)
    assert set(rows) == set(wanted)
    for quantity, (value, unit) in wanted.items():
        # four printed digits at least
        assert rows[quantity] == (pytest.approx(value, rel=5e-4), unit), quantity


def test_alpha_by_hand_from_the_committed_coefficients(figures):
    rows = table(report.kit_report(figures))
    assert rows["alpha at 25 C"] == rows["TC1"]
    tc1, tc2 = 0.000495952, 1.20578e-06
    assert rows["TC1"][0] == pytest.approx(tc1 * 1e6, abs=0.005)
    # alpha = (tc1 + 2 tc2 x) / (1 + tc1 x + tc2 x^2) with x = T - 25 C
    assert rows["alpha at -40 C"][0] == pytest.approx((tc1 - 2 * tc2 * 65) / (1 - tc1 * 65 + tc2 * 65 ** 2) * 1e6,
                                                       abs=0.005)
    assert rows["alpha at 125 C"][0] == pytest.approx((tc1 + 2 * tc2 * 100) / (1 + tc1 * 100 + tc2 * 100 ** 2) * 1e6,
                                                       abs=0.005)


def test_kit_command_prints_the_table_before_the_file(figures, tmp_path, monkeypatch, capsys):
    out = tmp_path / "kit.toml"
    monkeypatch.setattr(kitfigures, "main", lambda spec_path, out_path: (figures, tmp_path / "run"))
    assert cli.main(["kit", "--out", str(out)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "Kit figures from the models:"
    assert any(line.startswith("| alpha at 25 C | ") for line in lines)
    assert lines[-2:] == [f"ran in {tmp_path / 'run'}", f"wrote {out}"]


# A missing key, a missing table and a value of the wrong type are refused by the load tests in
# test_kitfigures.py, on a freshly measured file. These cases need only the committed file.
@pytest.mark.parametrize("old, new, key", [
    ("tc1_per_k = 0.000495952", "tc1_per_k = nan", "resistor.tc1_per_k"),
    ("ratio_125 = 1.0", "ratio_125 = inf", "capacitor.ratio_125"),
    ("ratio = [0.972858,", "ratio = [-inf,", "resistor.ratio"),
])
def test_value_that_is_not_finite_fails_to_load(old, new, key, tmp_path):
    path = tmp_path / "kit.toml"
    path.write_text(replaced(old, new))
    with pytest.raises(ValueError, match=f"'{key}' holds .* not a finite number"):
        kitfigures.load(path)


@pytest.mark.parametrize("old, new", [("leak_bias_v = 1.65", "leak_bias_v = 1.6.5"),
                                      ("corner_low = 0.852629", "corner_low = ")])
def test_unreadable_value_fails_to_load(old, new, tmp_path):
    path = tmp_path / "kit.toml"
    path.write_text(replaced(old, new))
    # the commands catch ValueError, which tomllib's error is
    with pytest.raises(tomllib.TOMLDecodeError):
        kitfigures.load(path)


def replaced(old, new):
    text = KIT.read_text()
    assert text.count(old) == 1
    return text.replace(old, new)
