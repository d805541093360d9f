import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cpu_report


def write(folder, bench, run, name, text):
    path = folder / "spec" / bench / run / name
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_decks_and_commands_both_count(tmp_path, capsys):
    write(tmp_path, "dtc", "typ", "run.log", "code_step_ok = 1\ncpu_s = 83.4\n")
    write(tmp_path, "loop", "slow", "command.log", "cpu_s = 10\nloop: more\ncpu_s = 2307.2\n")
    assert cpu_report.main(tmp_path) == 0
    out = capsys.readouterr().out
    assert "2391 s" in out and "in 2 runs" in out


def test_a_run_without_its_figure_is_named(tmp_path, capsys):
    write(tmp_path, "model", "fast", "command.log", "model: characterise.py failed\n")
    write(tmp_path, "bias", "typ", "run.log", "cpu_s = 20.9\n")
    cpu_report.main(tmp_path)
    out = capsys.readouterr().out
    assert "no figure" in out and "1 without a figure: model/fast" in out


def test_an_empty_folder_is_no_report(tmp_path, capsys):
    assert cpu_report.main(tmp_path) == 1
