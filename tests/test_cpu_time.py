import os

import pytest

from hohvik.cpu_time import CpuTimeError, bench_times, run_seconds, table


def make_run(root, bench, run, seconds, post=None):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    deck = folder / "run.sp"
    deck.write_text("title\n")
    log = folder / "run.log"
    log.write_text("done\n")
    os.utime(deck, (1000.0, 1000.0))
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))
    if post is not None:
        (folder / "post.log").write_text("bit_errors = 0\n")
        os.utime(folder / "post.log", (1000.0 + post, 1000.0 + post))
    return folder


def test_run_time_is_deck_to_last_log(tmp_path):
    assert run_seconds(make_run(tmp_path, "macro", "tt", 600.0, post=612.0)) == pytest.approx(612.0)


@pytest.mark.parametrize("order", [(30.0, 90.0), (90.0, 30.0)])
def test_longest_and_mean_in_either_order(tmp_path, order):
    for index, seconds in enumerate(order):
        make_run(tmp_path, "column", f"ss_cold_sample_{index + 1}", seconds)
    [(name, count, mean, longest, total)] = table(bench_times(tmp_path))
    assert (name, count, mean, longest, total) == ("column", 2, 60.0, 90.0, 2.0)


def test_missing_log_fails(tmp_path):
    folder = make_run(tmp_path, "snm", "tt", 1.0)
    (folder / "run.log").unlink()
    with pytest.raises(CpuTimeError):
        run_seconds(folder)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(CpuTimeError):
        bench_times(tmp_path)


def test_command_testbench_is_command_line_to_its_log(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 -m hohvik.model_bench\n")
    (folder / "command.log").write_text("access_error_pct = 0.8\n")
    os.utime(folder / "command.log.cmd", (1000.0, 1000.0))
    os.utime(folder / "command.log", (1125.0, 1125.0))
    assert bench_times(tmp_path) == {"model": [pytest.approx(125.0)]}


def test_command_testbench_without_log_fails(tmp_path):
    folder = tmp_path / "spec" / "flow" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("flow/run_flow.sh\n")
    with pytest.raises(CpuTimeError):
        run_seconds(folder)
