import os

import pytest

from glass_ear.run_times import RunTimesError, main, runs, summary, table


def tool_run(root, folder, name, begin, end):
    path = root / folder
    path.mkdir(parents=True, exist_ok=True)
    (path / f"{name}.log.cmd").write_text("cd . && true\n")
    (path / f"{name}.log").write_text("done\n")
    os.utime(path / f"{name}.log.cmd", (begin, begin))
    os.utime(path / f"{name}.log", (end, end))


@pytest.fixture
def signoff_folder(tmp_path):
    tool_run(tmp_path, "spec/model/tt", "command", 1000, 1400)
    tool_run(tmp_path, "spec/bias/tt", "command", 1010, 1070)
    tool_run(tmp_path, "spec/bias/tt_sample_1", "command", 1020, 1065)
    tool_run(tmp_path, "spec/bias/tt_sample_2", "command", 1030, 1100)
    tool_run(tmp_path, "cells/bias", "extract", 990, 994)
    return tmp_path


def test_runs_start_from_the_first(signoff_folder):
    found = {name: (start, seconds) for name, start, seconds in runs(signoff_folder)}
    assert found["spec/model/tt/command"] == (10, 400)
    assert found["cells/bias/extract"] == (0, 4)
    assert found["spec/bias/tt_sample_2/command"] == (40, 70)


def test_samples_fold_and_longest_comes_first(signoff_folder):
    rows = summary(runs(signoff_folder))
    assert [row[0] for row in rows] == ["spec/model/tt/command", "spec/bias/tt_samples/command",
                                        "spec/bias/tt/command", "cells/bias/extract"]
    assert rows[1] == ("spec/bias/tt_samples/command", 2, 30, 110, 45, 70)
    assert table(rows)[3] == "| spec/bias/tt_samples/command | 2 | 30 | 110 | 45 to 70 |"


def test_order_of_entries_does_not_matter(tmp_path):
    tool_run(tmp_path, "spec/a/tt_sample_1", "command", 100, 190)
    tool_run(tmp_path, "spec/a/tt_sample_2", "command", 100, 130)
    tool_run(tmp_path, "spec/b/tt", "command", 100, 150)
    rows = summary(runs(tmp_path))
    assert rows[0][0] == "spec/a/tt_samples/command" and rows[0][4:] == (30, 90)
    assert rows[1][0] == "spec/b/tt/command"


def test_log_missing_fails(signoff_folder):
    (signoff_folder / "spec/bias/tt/command.log").unlink()
    with pytest.raises(RunTimesError, match="has no command.log"):
        runs(signoff_folder)


def test_log_older_than_its_command_fails(signoff_folder):
    os.utime(signoff_folder / "spec/bias/tt/command.log", (900, 900))
    with pytest.raises(RunTimesError, match="older"):
        runs(signoff_folder)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(RunTimesError, match="no tool run"):
        runs(tmp_path)
    assert main([str(tmp_path)]) == 1
