import os

import pytest

from lockin import run_times


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    for name, t in (("run.sp", start), ("run.log", end)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (t, t))


def test_bench_sums_its_runs(tmp_path):
    make_run(tmp_path / "spec" / "phase1g" / "tt", 1000, 1360)
    make_run(tmp_path / "spec" / "phase1g" / "ss_cold", 1000, 1120)
    make_run(tmp_path / "spec" / "noise" / "tt", 50, 60)
    found = run_times.bench_times(tmp_path)
    assert found["phase1g"] == (2, 480, 360)
    assert found["noise"] == (1, 10, 10)


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_times.bench_times(tmp_path)
    (tmp_path / "spec" / "noise" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        run_times.bench_times(tmp_path)
    assert run_times.main([str(tmp_path)]) == 1
