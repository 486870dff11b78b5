import json
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))
import budget  # noqa: E402
from ngspice_run import BenchError  # noqa: E402


def write_run(spec, bench, run, text):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


@pytest.fixture
def signoff_folder(tmp_path):
    config = tmp_path / "bigflip_test_n4"
    spec = config / "spec"
    write_run(spec, "flip", "tt", "eta_f = 0.67\ncpu_s = 42.5\n")
    write_run(spec, "flip", "ss_hot", "cpu_s = 40.0\n")
    write_run(spec, "flip", "tt_sample_1", "cpu_s = 20.0\n")
    write_run(spec, "flip", "tt_sample_2", "cpu_s = 22.0\n")
    write_run(spec, "leak", "tt_temp_85", "cpu_s = 2.0\n")
    (spec / "table.md").write_text("| Row |\n")
    (config / "report.json").write_text(json.dumps({"checks": {"drc": {"seconds": 163.2}, "spec": {"seconds": 283}}}))
    return tmp_path


def test_each_run_and_the_samples_summed(signoff_folder):
    times = budget.bench_times(signoff_folder / "bigflip_test_n4" / "spec")
    assert times["flip"] == {"ss_hot": 40.0, "tt": 42.5, "tt_sample_1": 20.0, "tt_sample_2": 22.0}
    assert budget.grouped(times["flip"]) == {"ss_hot": (1, 40.0), "tt": (1, 42.5), "tt samples": (2, 42.0)}


def test_the_report_prints_the_total(signoff_folder, capsys):
    assert budget.main(["bigflip_test_n4", "--build", str(signoff_folder)]) == 0
    out = capsys.readouterr().out
    assert "flip: ss_hot 40.0, tt 42.5, tt samples 42.0 (2 runs)" in out
    assert "benches together: 126.5 s" in out and "drc 163" in out


def test_a_run_without_cpu_time_fails(signoff_folder):
    write_run(signoff_folder / "bigflip_test_n4" / "spec", "power", "tt", "p_ratio = 14.7\n")
    with pytest.raises(BenchError, match="no figure for cpu_s"):
        budget.bench_times(signoff_folder / "bigflip_test_n4" / "spec")


def test_a_garbled_cpu_time_fails(signoff_folder):
    write_run(signoff_folder / "bigflip_test_n4" / "spec", "power", "tt", "cpu_s = fast\n")
    with pytest.raises(BenchError, match="not a number"):
        budget.bench_times(signoff_folder / "bigflip_test_n4" / "spec")


def test_a_run_without_its_log_fails(signoff_folder):
    (signoff_folder / "bigflip_test_n4" / "spec" / "power" / "tt").mkdir(parents=True)
    with pytest.raises(BenchError, match="command.log is missing"):
        budget.bench_times(signoff_folder / "bigflip_test_n4" / "spec")


def test_a_missing_run_or_report_fails(signoff_folder, capsys):
    assert budget.main(["bigflip_other_n4", "--build", str(signoff_folder)]) == 1
    (signoff_folder / "bigflip_test_n4" / "report.json").write_text("{\"checks\": 3}")
    assert budget.main(["bigflip_test_n4", "--build", str(signoff_folder)]) == 1
    assert "error" in capsys.readouterr().err


def test_an_empty_spec_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(BenchError, match="no bench runs"):
        budget.bench_times(tmp_path / "spec")
