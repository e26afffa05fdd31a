"""Training comparison: the judgement of two run folders"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import compare_training  # noqa: E402


def report(message):
    print(f"test_compare_training: {message}", flush=True)


def write_run(folder, name, record, trace, figures, comment):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.record").write_text(f"# {comment}\n{record}\n")
    (folder / f"{name}.trace").write_text(f"# {comment}\n{trace}\n")
    (folder / f"{name}.report").write_text(f"# {comment}\n{figures}\n")


def test_runs_that_differ_only_in_comments_are_the_same(tmp_path):
    report("two runs whose files differ only in their comment lines")
    write_run(tmp_path / "base", "normal.cpp", "lane 0 0x400b1d40", "0.0,0,64,0,0", "training_us 10.4", "base tree")
    write_run(tmp_path / "head", "normal.cpp", "lane 0 0x400b1d40", "0.0,0,64,0,0", "training_us 10.4", "head tree")
    assert compare_training.compare(tmp_path / "base", tmp_path / "head", "normal.cpp") == []


@pytest.mark.parametrize("order", ["base first", "head first"])
def test_one_changed_code_is_named_in_either_order(tmp_path, order):
    report(f"a trace whose deskew code moved by one, {order}")
    write_run(tmp_path / "one", "skew.cpp", "lane 0 0x400b1d40", "0.0,0,64,29,0", "training_us 10.4", "x")
    write_run(tmp_path / "two", "skew.cpp", "lane 0 0x400b1d40", "0.0,0,64,30,0", "training_us 10.4", "x")
    folders = (tmp_path / "one", tmp_path / "two") if order == "base first" else (tmp_path / "two", tmp_path / "one")
    assert compare_training.compare(*folders, "skew.cpp") == ["trace"]


def test_changed_record_and_report_are_both_named(tmp_path):
    report("a record and a report that both changed")
    write_run(tmp_path / "base", "repair.cpp", "flagged 0x00000", "t", "failures 0", "x")
    write_run(tmp_path / "head", "repair.cpp", "flagged 0x00020", "t", "failures 1", "x")
    assert compare_training.compare(tmp_path / "base", tmp_path / "head", "repair.cpp") == ["record", "report"]


def test_missing_file_is_an_error(tmp_path):
    report("a run folder without its trace")
    write_run(tmp_path / "base", "normal.cpp", "r", "t", "f", "x")
    write_run(tmp_path / "head", "normal.cpp", "r", "t", "f", "x")
    (tmp_path / "head" / "normal.cpp.trace").unlink()
    with pytest.raises(compare_training.CompareError, match="missing .*normal.cpp.trace"):
        compare_training.compare(tmp_path / "base", tmp_path / "head", "normal.cpp")


def test_file_of_comments_only_is_an_error(tmp_path):
    report("a record that holds nothing but its comment")
    write_run(tmp_path / "base", "normal.cpp", "r", "t", "f", "x")
    write_run(tmp_path / "head", "normal.cpp", "r", "t", "f", "x")
    (tmp_path / "head" / "normal.cpp.record").write_text("# cut short\n")
    with pytest.raises(compare_training.CompareError, match="nothing but comments"):
        compare_training.compare(tmp_path / "base", tmp_path / "head", "normal.cpp")


def test_unknown_commit_is_an_error(capsys):
    report("a base commit that does not exist")
    assert compare_training.main(["--base", "0000000000000000000000000000000000000000"]) == 2
    assert "git archive" in capsys.readouterr().err
