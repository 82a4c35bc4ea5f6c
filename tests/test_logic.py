"""Tests of the logic bench's report reading."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_figure_reads_counts():
    text = read("logic_good.log")
    assert logic.figure(text, "unit_failures") == 3
    assert logic.figure(text, "unknown_outputs") == 0


def test_figure_ignores_similar_names():
    text = "monitor_unit_failures = 7\nunit_failures = 2\n"
    assert logic.figure(text, "unit_failures") == 2


def test_flag_reads_one():
    assert logic.flag(read("logic_good.log"), "unreachable_flagged") == 1


def test_missing_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.figure(read("logic_good.log"), "loop_failures")


@pytest.mark.parametrize("name", ["unit_failures", "unknown_outputs"])
def test_garbled_figure_fails(name):
    with pytest.raises(logic.BenchError):
        logic.figure(read("logic_garbled.log"), name)


def test_flag_out_of_range_fails():
    with pytest.raises(logic.BenchError):
        logic.flag(read("logic_garbled.log"), "unreachable_flagged")


def test_repeated_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.figure(read("logic_twice.log"), "unit_failures")


def test_failed_run_raises(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run([sys.executable, "-c", "raise SystemExit(3)"], tmp_path, "exit")


def test_run_returns_log(tmp_path):
    text = logic.run([sys.executable, "-c", "print('unit_failures = 5')"], tmp_path, "echo")
    assert logic.figure(text, "unit_failures") == 5
    assert (tmp_path / "echo.log").is_file()


def test_sources_put_packages_first(tmp_path):
    (tmp_path / "a_block.sv").write_text("module a_block;\nendmodule\n")
    (tmp_path / "z_params.sv").write_text("package z_params;\nendpackage\n")
    names = [path.name for path in logic.sources(tmp_path)]
    assert names == ["z_params.sv", "a_block.sv"]


def test_sources_of_empty_folder_fail(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.sources(tmp_path)
