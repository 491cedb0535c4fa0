import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench_times  # noqa: E402


def make_run(folder, start, end, names=("run.sp", "run.log")):
    folder.mkdir(parents=True)
    for name, stamp in zip(names, (start, end)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (stamp, stamp))


def test_spans_add_up_per_bench(tmp_path):
    make_run(tmp_path / "buf_ac" / "tt_temp_25", 1000, 1030)
    make_run(tmp_path / "buf_ac" / "ss_temp_25", 1000, 1090)
    make_run(tmp_path / "phase" / "tt_temp_25", 2000, 2600)
    minutes = bench_times.bench_minutes(tmp_path)
    assert minutes == {"phase": (10.0, 1), "buf_ac": (2.0, 2)}
    assert list(minutes) == ["phase", "buf_ac"]


def test_largest_first_in_either_order(tmp_path):
    make_run(tmp_path / "a" / "run", 0, 60)
    make_run(tmp_path / "b" / "run", 0, 120)
    assert list(bench_times.bench_minutes(tmp_path)) == ["b", "a"]
    make_run(tmp_path / "c" / "run", 0, 180)
    assert list(bench_times.bench_minutes(tmp_path)) == ["c", "b", "a"]


def test_command_bench_counts_its_subfolders(tmp_path):
    run = tmp_path / "noise" / "ss_temp_-40"
    make_run(run, 100, 100, names=("cells.spice",))
    make_run(run / "jitter", 100, 400, names=("deck.sp", "ngspice.log"))
    assert bench_times.bench_minutes(tmp_path) == {"noise": (5.0, 1)}


def test_missing_or_empty_folders_fail(tmp_path):
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_minutes(tmp_path / "nothing")
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_minutes(tmp_path)
    (tmp_path / "phase").mkdir()
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_minutes(tmp_path)
    make_run(tmp_path / "phase" / "run", 0, 0, names=("run.sp",))
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_minutes(tmp_path)


def test_main_fails_without_runs(tmp_path, capsys):
    assert bench_times.main(["bench_times.py", str(tmp_path / "nothing")]) == 1
    assert "missing" in capsys.readouterr().err
    assert bench_times.main(["bench_times.py"]) == 2
