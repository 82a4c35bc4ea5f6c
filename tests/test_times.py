"""Tests of the usage records of bench runs and of the time table made from them."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import bench_times  # noqa: E402
import timed  # noqa: E402


def test_timed_records_child_cpu_and_exit_code(tmp_path):
    record = tmp_path / "usage.json"
    busy = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.3: pass\nraise SystemExit(3)"
    code = timed.main(["--record", str(record), sys.executable, "-c", busy])
    values = json.loads(record.read_text())
    assert code == 3 and values["exit"] == 3
    assert 0.25 <= values["cpu_s"] <= 2.0
    assert values["wall_s"] >= values["cpu_s"] * 0.5


def test_timed_writes_into_the_run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert timed.main([sys.executable, "-c", "pass"]) == 0
    assert (tmp_path / "usage.json").exists()


def test_timed_needs_a_place_for_its_record(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        timed.main([sys.executable, "-c", "pass"])


def test_timed_reports_a_command_that_does_not_start(tmp_path):
    record = tmp_path / "usage.json"
    assert timed.main(["--record", str(record), str(tmp_path / "missing")]) == 127
    assert json.loads(record.read_text())["exit"] == 127


def run_folder(root, parts, wall=None, cpu=None):
    folder = root.joinpath(*parts)
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("# run\n")
    if wall is not None:
        (folder / "usage.json").write_text(json.dumps({"wall_s": wall, "cpu_s": cpu}))
    return folder


def test_table_sums_runs_by_bench_and_keeps_faults_apart(tmp_path):
    root = tmp_path / "pll"
    run_folder(root, ["spec", "loop", "tt"], 600, 660)
    run_folder(root, ["spec", "loop", "ss_hot"], 900, 960)
    run_folder(root, ["spec", "gate", "tt"], 30, 36)
    run_folder(root, ["faults", "gate_clock", "run", "spec", "gate", "ff_cold"], 40, 48)
    runs = bench_times.bench_runs(root)
    assert ("faults", "gate", "ff_cold") not in [(group, bench, point) for group, bench, point, _ in runs]
    assert ("gate_clock", "gate", "ff_cold") in [(group, bench, point) for group, bench, point, _ in runs]
    lines, cpu, unrecorded = bench_times.report("signoff/pll.toml", root)
    assert unrecorded == 0
    assert cpu == pytest.approx(660 + 960 + 36 + 48)
    assert "| spec | loop | 2 | 15.0 | 27.0 |" in lines
    assert "| gate_clock | gate | 1 | 0.7 | 0.8 |" in lines


def test_longest_wall_is_found_in_either_order(tmp_path):
    for first, second in ((100, 400), (400, 100)):
        root = tmp_path / f"pll{first}"
        run_folder(root, ["spec", "vco", "a"], first, first)
        run_folder(root, ["spec", "vco", "b"], second, second)
        lines, _, _ = bench_times.report("x", root)
        assert "| spec | vco | 2 | 6.7 | 8.3 |" in lines


def test_whole_run_record_replaces_the_bench_sum(tmp_path):
    root = tmp_path / "pump"
    run_folder(root, ["spec", "pump", "tt"], 60, 60)
    whole = tmp_path / "pump.usage.json"
    whole.write_text(json.dumps({"wall_s": 300, "cpu_s": 1200}))
    lines, cpu, _ = bench_times.report("signoff/pump.toml", root, whole)
    assert cpu == 1200
    assert any("5.0 minutes wall, 20.0 CPU-minutes" in line for line in lines)


def test_a_run_without_a_record_is_listed_and_fails_the_table(tmp_path, capsys):
    root = tmp_path / "pll"
    run_folder(root, ["spec", "loop", "tt"], 600, 660)
    run_folder(root, ["spec", "loop", "ff_cold"])
    assert bench_times.main([str(root)]) == 1
    output = capsys.readouterr().out
    assert "| spec | loop | ff_cold | not recorded | not recorded |" in output
    assert "1 bench runs left no usage record" in output


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"wall_s": 1}', '{"wall_s": -1, "cpu_s": 2}',
                                  '{"wall_s": "1", "cpu_s": 2}'])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "usage.json"
    path.write_text(text)
    with pytest.raises(bench_times.TimesError):
        bench_times.read_record(path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(bench_times.TimesError):
        bench_times.report("x", tmp_path)
