import os

import pytest

from kaylo import cpu_table


def make_run(folder, seconds, start=1_000_000.0):
    folder.mkdir(parents=True)
    first = folder / "run.sp"
    last = folder / "run.log"
    first.write_text("deck\n")
    last.write_text("log\n")
    os.utime(first, (start, start))
    os.utime(last, (start + seconds, start + seconds))


def test_known_table(tmp_path):
    make_run(tmp_path / "spec" / "stab" / "tt_1", 4.0)
    make_run(tmp_path / "spec" / "stab" / "tt_2", 6.0)
    make_run(tmp_path / "spec" / "reg" / "tt", 1.5)
    table = cpu_table.bench_seconds(tmp_path / "spec")
    assert table["stab"] == (2, pytest.approx(10.0))
    assert table["reg"] == (1, pytest.approx(1.5))


@pytest.mark.parametrize("order", [(3.0, 30.0), (30.0, 3.0)])
def test_longest_bench_first_in_both_orders(tmp_path, order):
    make_run(tmp_path / "spec" / "alpha" / "tt", order[0])
    make_run(tmp_path / "spec" / "beta" / "tt", order[1])
    rows = cpu_table.format_table(cpu_table.bench_seconds(tmp_path / "spec")).splitlines()
    longest = "alpha" if order[0] > order[1] else "beta"
    assert rows[2].startswith(f"| {longest} | 1 | 30 |")
    assert rows[-1] == "| all | 2 | 33 | |"


def test_missing_folder_fails(tmp_path):
    with pytest.raises(cpu_table.TableError, match="no such folder"):
        cpu_table.bench_seconds(tmp_path / "spec")


def test_run_without_files_fails(tmp_path):
    (tmp_path / "spec" / "stab" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "stab" / "tt" / "run.sp").write_text("deck\n")
    with pytest.raises(cpu_table.TableError, match="fewer than two files"):
        cpu_table.bench_seconds(tmp_path / "spec")


def test_bench_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "stab").mkdir(parents=True)
    with pytest.raises(cpu_table.TableError, match="no runs"):
        cpu_table.bench_seconds(tmp_path / "spec")
