import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from snipsize import cli, kitfigures, sim

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "sizes.toml"
SPEC = ROOT / "specs" / "default.toml"


def study_args(**changes):
    values = dict(name="driver_delay", corner="tt", temp=25.0, vdd=3.3, res="nom", cap="nom",
                  netlist="cells/ppf_core.spice", sizes=str(SIZES))
    return argparse.Namespace(**{**values, **changes})


def test_study_folders_carry_every_condition_and_never_repeat(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    first, again = cli.study_folder(study_args()), cli.study_folder(study_args())
    assert first != again and first.is_dir() and again.is_dir()
    assert first.parent == again.parent == Path("build/studies")
    tag = sim.file_tag(SIZES)
    assert first.name.startswith(f"driver_delay_tt_25C_3.3V_res-nom_cap-nom_cells-ppf_core_{tag}_")

    supply = cli.study_folder(study_args(vdd=3.6))
    assert supply.name.startswith("driver_delay_tt_25C_3.6V_")

    other = tmp_path / "sizes.toml"
    other.write_text(SIZES.read_text() + "\n")
    assert sim.file_tag(other) != tag
    assert sim.file_tag(other) in cli.study_folder(study_args(sizes=str(other))).name

    cold = cli.study_folder(study_args(corner="ss", temp=-40.0, res="high", cap="high",
                                       netlist="build/extracted/ppf_core.spice"))
    assert cold.name.startswith("driver_delay_ss_-40C_3.3V_res-high_cap-high_extracted-ppf_core_")


def test_kit_folders_carry_the_specification_and_never_repeat(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    first, again = kitfigures.run_folder(SPEC), kitfigures.run_folder(SPEC)
    assert first != again and first.is_dir() and again.is_dir()
    assert first.parent == tmp_path / "build" / "kit"
    assert first.name.startswith(f"kit_{sim.file_tag(SPEC)}_")

    other = tmp_path / "default.toml"
    other.write_text(SPEC.read_text() + "\n")
    assert not kitfigures.run_folder(other).name.startswith(f"kit_{sim.file_tag(SPEC)}_")


def figures(output):
    found = {}
    for line in output.splitlines():
        name, sign, value = line.partition(" = ")
        if sign:
            found[name.strip()] = value.split()[0]
    return found


def test_studies_started_together_at_two_supplies_keep_their_own_output():
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    runs = {vdd: subprocess.Popen([sys.executable, "-m", "snipsize.cli", "study", "driver_delay", "--vdd", vdd,
                                   "--netlist", "cells/ppf_core.spice"],
                                  cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            for vdd in ("3.0", "3.6")}
    results = {vdd: run.communicate() + (run.returncode,) for vdd, run in runs.items()}
    for vdd, (_, error, code) in results.items():
        assert code == 0, f"study at {vdd} V failed:\n{error}"

    low, high = (float(figures(results[vdd][0])["node_max"]) for vdd in ("3.0", "3.6"))
    assert low < high

    folders = {vdd: ROOT / output.splitlines()[-1].removeprefix("ran in ") for vdd, (output, _, _) in results.items()}
    assert folders["3.0"] != folders["3.6"]
    for vdd, folder in folders.items():
        assert f"_{float(vdd):g}V_" in folder.name
        assert f".param vdd={vdd}\n" in (folder / "deck.sp").read_text()

    for folder in folders.values():
        shutil.rmtree(folder)
