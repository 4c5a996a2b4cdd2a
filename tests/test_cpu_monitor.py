import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cpu_monitor  # noqa: E402

CASE = ROOT / "tests" / "cases" / "cpu_runs.tsv"


def test_bench_and_point_of_a_run_folder():
    assert cpu_monitor.bench_of("/ci/build/signoff/adc/spec/dclevels/tt") == ("dclevels", "tt")
    assert cpu_monitor.bench_of("/ci/build/signoff/adc/spec/offset/tt_sample_3") == ("offset", "tt_sample_3")
    assert cpu_monitor.bench_of("/tmp/elsewhere") == ("/tmp/elsewhere", "")


def test_report_sums_each_bench(capsys):
    cpu_monitor.report(CASE)
    lines = capsys.readouterr().out.splitlines()
    dclevels = next(line for line in lines if line.startswith("dclevels")).split()
    assert dclevels[1:] == ["2", "15.0", "10.0", "15.0"]
    assert lines[-1].split()[1:] == ["4", "15.9"]


def test_a_table_without_header_or_runs_fails(tmp_path):
    empty = tmp_path / "runs.tsv"
    empty.write_text("pid\tfolder\tcpu_s\twall_s\n")
    with pytest.raises(SystemExit):
        cpu_monitor.report(empty)
    empty.write_text("")
    with pytest.raises(SystemExit):
        cpu_monitor.report(empty)


def test_the_watcher_writes_its_table_on_sigterm(tmp_path):
    table = tmp_path / "runs.tsv"
    watcher = subprocess.Popen([sys.executable, str(ROOT / "scripts" / "cpu_monitor.py"), str(table)])
    try:
        watcher.wait(2)
    except subprocess.TimeoutExpired:
        watcher.terminate()
    assert watcher.wait(10) == 0
    assert table.read_text().startswith("pid\tfolder\tcpu_s\twall_s\n")
