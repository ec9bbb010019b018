# Run-time table tests

import os

import pytest

from lunba import runtimes


def touch(path, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")
    os.utime(path, (seconds, seconds))


def test_bench_times(tmp_path):
    print("two deck runs of 10 and 30 s, and a command run of 50 s with decks of 5 and 20 s")
    spec = tmp_path / "spec"
    for run, length in (("tt", 10), ("ff_cold", 30)):
        touch(spec / "tran" / run / "run.log.cmd", 1000)
        touch(spec / "tran" / run / "run.sp", 1000)
        touch(spec / "tran" / run / "run.log", 1000 + length)
    touch(spec / "model" / "tt" / "command.log.cmd", 2000)
    for deck, start, stop in (("chain", 2001, 2006), ("sweep", 2010, 2030)):
        touch(spec / "model" / "tt" / f"{deck}.sp", start)
        touch(spec / "model" / "tt" / f"{deck}.log", stop)
    touch(spec / "model" / "tt" / "command.log", 2050)
    rows = runtimes.bench_times(spec)
    print(rows)
    assert rows["tran"] == pytest.approx((2, 30, 40, 30))
    assert rows["model"] == pytest.approx((1, 50, 50, 20))


def test_run_without_command_line(tmp_path):
    print("a run folder with no command line is refused")
    touch(tmp_path / "spec" / "ac" / "tt" / "run.log", 10)
    with pytest.raises(ValueError, match="no command line"):
        runtimes.bench_times(tmp_path / "spec")


def test_main_needs_a_run(tmp_path, capsys):
    print("a folder without a spec folder fails")
    assert runtimes.main([str(tmp_path)]) == 1


def test_runs_never_started(tmp_path):
    print("empty run folders, refused by signoff before they started, are counted apart")
    (tmp_path / "spec" / "balun" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "balun" / "ff_cold").mkdir(parents=True)
    rows = runtimes.bench_times(tmp_path / "spec")
    print(rows)
    assert rows["balun"] == (2, None, 0.0, None)


def test_time_out_flag():
    print("a 60 s run needs 7.5 minutes, and a bench without minutes is flagged")
    assert runtimes.time_out_flag(60, 8) == ""
    assert runtimes.time_out_flag(60, 7) != ""
    assert runtimes.time_out_flag(10, None) == "no time-out stated"


def test_table_flags_short_time_outs(tmp_path, capsys):
    print("a run of 50 s under a 5-minute time-out is flagged in the table")
    touch(tmp_path / "spec" / "model" / "tt" / "command.log.cmd", 100)
    touch(tmp_path / "spec" / "model" / "tt" / "command.log", 150)
    config = tmp_path / "lunba.toml"
    config.write_text('[[bench]]\nname = "model"\ncommand = "true"\nminutes = 5\n')
    assert runtimes.main([str(tmp_path), "--config", str(config)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "short: 5 min" in out and "1 benches have a time-out" in out
