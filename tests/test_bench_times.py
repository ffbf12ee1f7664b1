import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_times  # noqa: E402


def make_run(folder, start, end, log="run.log"):
    folder.mkdir(parents=True)
    deck, record = folder / "run.sp", folder / log
    deck.write_text("deck")
    record.write_text("log")
    os.utime(deck, (start, start))
    os.utime(record, (end, end))


def test_times_add_per_bench_and_pick_the_longest(tmp_path):
    make_run(tmp_path / "trim" / "tt", 1000, 1100, "command.log")
    make_run(tmp_path / "trim" / "ss_cold", 1000, 1040, "command.log")
    make_run(tmp_path / "offset" / "tt" / "1", 1000, 1002)
    make_run(tmp_path / "offset" / "tt" / "2", 1000, 1005)
    times = bench_times.bench_times(tmp_path)
    assert times["trim"] == (2, pytest.approx(140), pytest.approx(100))
    assert times["offset"] == (2, pytest.approx(7), pytest.approx(5))


def test_the_longest_run_is_found_in_either_order(tmp_path):
    make_run(tmp_path / "thd" / "tt", 1000, 1030)
    make_run(tmp_path / "thd" / "ff_hot", 1000, 1010)
    make_run(tmp_path / "step" / "tt", 1000, 1010)
    make_run(tmp_path / "step" / "ff_hot", 1000, 1030)
    times = bench_times.bench_times(tmp_path)
    assert times["thd"][2] == pytest.approx(30)
    assert times["step"][2] == pytest.approx(30)


def test_a_folder_without_a_log_is_no_run(tmp_path):
    make_run(tmp_path / "step" / "tt", 1000, 1010)
    (tmp_path / "step" / "tt" / "run.log").unlink()
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path)


def test_missing_folder_fails(tmp_path):
    assert bench_times.main([str(tmp_path / "absent")]) == 1


def test_fault_runs_count_as_benches_of_their_own(tmp_path):
    make_run(tmp_path / "spec" / "stability" / "tt", 1000, 1060)
    make_run(tmp_path / "faults" / "ccii_compensation" / "spec" / "stability" / "tt", 1000, 1030)
    times = bench_times.bench_times(tmp_path)
    assert times["stability"] == (1, pytest.approx(60), pytest.approx(60))
    assert times["faults/ccii_compensation/stability"] == (1, pytest.approx(30), pytest.approx(30))


def test_a_link_to_an_older_file_does_not_start_the_run(tmp_path):
    make_run(tmp_path / "powerdown" / "tt", 1000, 1300)
    target = tmp_path / "bril_ctrl.vvp"
    target.write_text("binary")
    os.utime(target, (100, 100))
    (tmp_path / "powerdown" / "tt" / "cosim1").symlink_to(target)
    assert bench_times.bench_times(tmp_path)["powerdown"] == (1, pytest.approx(300), pytest.approx(300))


def test_a_fault_log_over_its_own_runs_is_not_counted_again(tmp_path):
    make_run(tmp_path / "faults" / "replica_switch_gate", 1000, 1300)
    make_run(tmp_path / "faults" / "replica_switch_gate" / "run" / "spec" / "model" / "tt", 1000, 1200, "command.log")
    make_run(tmp_path / "faults" / "replica_switch_gate" / "run" / "spec" / "model" / "ff_hot", 1000, 1250, "command.log")
    times = bench_times.bench_times(tmp_path)
    assert list(times) == ["faults/replica_switch_gate/run/model"]
    assert times["faults/replica_switch_gate/run/model"] == (2, pytest.approx(450), pytest.approx(250))


def test_a_fault_without_runs_of_its_own_is_counted(tmp_path):
    make_run(tmp_path / "faults" / "ccii_layout_drain", 1000, 1007)
    assert bench_times.bench_times(tmp_path)["faults"] == (1, pytest.approx(7), pytest.approx(7))


def test_the_sum_is_printed_in_core_minutes(tmp_path, capsys):
    make_run(tmp_path / "spec" / "trim" / "tt", 1000, 1120, "command.log")
    make_run(tmp_path / "spec" / "thd" / "tt", 1000, 1060)
    assert bench_times.main([str(tmp_path)]) == 0
    assert "total 3.0 core-minutes" in capsys.readouterr().out
