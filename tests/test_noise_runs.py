import math
import tomllib
from pathlib import Path

import pytest

from snipsize import kitfigures, loop, noise, sim, sizes, solve, theory

ROOT = Path(__file__).resolve().parents[1]
DESIGN = sizes.load(ROOT / "design" / "sizes.toml")
DECKS = noise.read_decks(ROOT / "benches")
RECORD = ROOT / "design" / "noise.toml"

# the derivation's differential reading must hold to this, and the single-ended one must miss by more
READING_TOLERANCE = 0.25


FRONTEND = [ROOT / "cells" / f"{name}.spice" for name in ("ppf_frontend", "ppf_core", "test_mux4", "test_buf")]
NODES = noise.comparator_nodes("".join(path.read_text() for path in FRONTEND))


def schematic(corner="tt", vdd=3.3, temp=25.0):
    head = sim.header(corner, vdd, temp)
    return lambda text: sim.compose(text, FRONTEND, head)


@pytest.fixture(scope="module")
def static_tt(tmp_path_factory):
    """Sizing and static runs on the schematic at tt and 25 C."""
    return noise.run_static(DECKS, schematic(), tmp_path_factory.mktemp("noise_static"), DESIGN.c_tot_f, NODES)


def test_strings_read_4kt_over_r(static_tt):
    strings, _ = static_tt
    for name in noise.STRINGS:
        for side in noise.SIDES:
            thermal = noise.thermal_density(strings[f"{name}_{side}_ohm"], strings["temp_c"])
            assert strings[f"{name}_{side}_a2_hz"] / thermal == pytest.approx(1.0, abs=0.01)
        # the kit's resistance at tt and 25 C is the drawn one
        drawn = (DESIGN.n_r1 if name == "r1" else DESIGN.n_r2) * DESIGN.r_unit_ohm
        assert strings[f"{name}_ohm"] / drawn == pytest.approx(1.0, abs=0.02)


def _pair(result, first, second, tolerance):
    for node, figures in result.items():
        assert noise.agree(figures[second], figures[first], tolerance), (node, figures)
        # the same pair with the second just past its tolerance
        assert not noise.agree(figures[first] * (1 + 1.01 * tolerance), figures[first], tolerance)
        assert not noise.agree(figures[first] * (1 - 1.01 * tolerance), figures[first], tolerance)


def test_static_noise_against_transient(static_tt):
    _pair(static_tt[1], "noise", "transient", noise.NOISE_AGAINST_TRANSIENT)


def test_static_hand_against_noise(static_tt):
    _pair(static_tt[1], "hand", "noise", noise.HAND_AGAINST_NOISE)


def test_static_hand_against_transient(static_tt):
    _pair(static_tt[1], "hand", "transient", noise.HAND_AGAINST_TRANSIENT)


def _predicted(corner, vdd, temp):
    figures = kitfigures.load(ROOT / "design" / "kit.toml")
    result = solve.predict(DESIGN, figures, "planned", corner, temp, vdd=vdd)
    return {reading: theory.jitter(result, reading) for reading in theory.READINGS}


def _decides_differential(measured, predicted):
    differential = predicted[theory.DIFFERENTIAL]
    single = predicted[theory.SINGLE_ENDED]
    return (abs(measured / differential - 1) <= READING_TOLERANCE
            and abs(measured / single - 1) > READING_TOLERANCE)


def test_reading_check_by_hand():
    predicted = {theory.DIFFERENTIAL: 15e-12, theory.SINGLE_ENDED: 30e-12}
    assert _decides_differential(15e-12 * 1.24, predicted)
    assert not _decides_differential(15e-12 * 1.26, predicted)
    assert not _decides_differential(15e-12 * 0.74, predicted)
    assert not _decides_differential(30e-12, predicted)


def test_transient_jitter_decides_the_differential_reading(tmp_path):
    """The filter's jitter on the schematic at tt and 25 C against the derivation's two readings."""
    result = noise.measure(DESIGN, DECKS, schematic(), tmp_path, 3.3, 25.0, NODES)
    predicted = _predicted("tt", 3.3, 25.0)
    assert _decides_differential(result["sigma_filter"], predicted), (result["sigma_filter"], predicted)


def _record():
    data = tomllib.loads(RECORD.read_text())
    return data, data.get("points", {})


def test_record_is_of_the_current_sizes():
    data, _ = _record()
    assert data["source"]["sizes"] == sim.file_tag(ROOT / "design" / "sizes.toml")


def test_record_holds_every_point_of_the_row():
    _, points = _record()
    assert len(points) == 6
    for point in points.values():
        assert point["crossings_measured"] >= noise.MIN_CROSSINGS
        assert point["crossings"] == noise.crossings(DESIGN.f_drive_hz)


def test_record_matches_the_differential_reading_at_every_point():
    _, points = _record()
    for name, point in points.items():
        predicted = _predicted(point["corner"], point["vdd"], point["temp_c"])
        assert _decides_differential(point["sigma_filter_ps"] * 1e-12, predicted), (name, point, predicted)


def test_record_sigma_t_is_its_parts_in_quadrature():
    _, points = _record()
    for point in points.values():
        assert point["sigma_t_ps"] == pytest.approx(math.hypot(point["sigma_filter_ps"], point["sigma_cmp_ps"]),
                                                    rel=2e-3)


def test_tracking_loop_for_the_record():
    sigma_t, crossings = loop.bench_figures(RECORD)
    model = loop.tracking(sigma_t, crossings, trials=800).rms_s
    assert loop.within(model, loop.formula(sigma_t, crossings), 0.10)
