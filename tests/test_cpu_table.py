import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cpu_table  # noqa: E402


def write(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_reads_the_last_cpu_line_of_each_run(tmp_path):
    write(tmp_path / "spec" / "loop" / "tt", "points = 12\ncpu_s = 20.5\nnote: x\ncpu_s = 1199.0\n")
    write(tmp_path / "spec" / "lines" / "ss", "cpu_s = 581\n")
    rows = dict(cpu_table.table(tmp_path))
    assert rows["spec/loop/tt"] == pytest.approx(1199.0)
    assert rows["spec/lines/ss"] == pytest.approx(581.0)


def test_a_run_without_a_cpu_line_or_with_garbage_reads_none(tmp_path):
    write(tmp_path / "a", "points = 3\n")
    write(tmp_path / "b", "cpu_s = lots\n")
    assert dict(cpu_table.table(tmp_path)) == {"a": None, "b": None}


def test_an_empty_folder_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["cpu_table.py", str(tmp_path)])
    assert cpu_table.main() == 1
    monkeypatch.setattr(sys, "argv", ["cpu_table.py", str(tmp_path / "missing")])
    assert cpu_table.main() == 2
