import os

import pytest

from glaprim import times

START = 1_000_000.0


def run(folder, simulation, post=None):
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", START), ("run.log", START + simulation)):
        (folder / name).write_text("*\n")
        os.utime(folder / name, (stamp, stamp))
    if post is not None:
        (folder / "post.log").write_text("*\n")
        os.utime(folder / "post.log", (START + simulation + post, START + simulation + post))


@pytest.mark.parametrize("order", [(3.0, 7.0), (7.0, 3.0)])
def test_least_and_greatest_in_both_orders(tmp_path, order):
    run(tmp_path / "spec/eye/ss_hot", order[0], post=0.5)
    run(tmp_path / "spec/eye/tt", order[1], post=0.25)
    run(tmp_path / "spec/dc/tt", 2.0)
    found = {bench.name: bench for bench in times.benches(tmp_path)}
    assert sorted(found) == ["dc", "eye"]
    eye = found["eye"]
    assert (eye.total, eye.least, eye.greatest) == (10.0, 3.0, 7.0)
    assert sum(eye.post) == 0.75
    assert found["dc"].post == [0.0]


def test_report_sums_every_run(tmp_path, capsys):
    run(tmp_path / "spec/dc/tt", 4.0)
    run(tmp_path / "spec/dc/tt_sample_1", 6.0)
    run(tmp_path / "spec/eye/tt_bitrate_1600000000.0", 20.0)
    assert times.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["dc", "2", "10", "4.0", "6.0", "0"]
    assert lines[-1].split() == ["all", "3", "30", "0"]


def test_missing_folder_fails(tmp_path, capsys):
    assert times.main([str(tmp_path / "nothing")]) == 1
    assert "no spec folder" in capsys.readouterr().err


def test_run_without_log_fails(tmp_path):
    run(tmp_path / "spec/dc/tt", 4.0)
    (tmp_path / "spec/dc/tt/run.log").unlink()
    with pytest.raises(times.TimesError, match="no run.log"):
        times.benches(tmp_path)


def test_log_older_than_deck_fails(tmp_path):
    run(tmp_path / "spec/dc/tt", -1.0)
    with pytest.raises(times.TimesError, match="older"):
        times.benches(tmp_path)


def test_bench_without_runs_fails(tmp_path):
    (tmp_path / "spec/dc").mkdir(parents=True)
    with pytest.raises(times.TimesError, match="no run"):
        times.benches(tmp_path)


def test_empty_spec_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(times.TimesError, match="no bench"):
        times.benches(tmp_path)


def test_post_log_older_than_run_log_fails(tmp_path):
    run(tmp_path / "spec/dc/tt", 4.0, post=-2.0)
    with pytest.raises(times.TimesError, match="post.log is older"):
        times.benches(tmp_path)
