import importlib.machinery
import importlib.util
import json
import os

import pytest

from conftest import ROOT

loader = importlib.machinery.SourceFileLoader("fault_times", str(ROOT / "scripts" / "fault_times"))
fault_times = importlib.util.module_from_spec(importlib.util.spec_from_loader("fault_times", loader))
loader.exec_module(fault_times)


def report(folder, items, logs=("patch.log.cmd", "build.log", "run.log")):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"checks": {"faults": {"items": items}}}))
    for item in items:
        logs_folder = folder / "faults" / item["name"]
        logs_folder.mkdir(parents=True, exist_ok=True)
        for seconds, name in zip((100.0, 104.5, 106.0), logs):
            (logs_folder / name).write_text("")
            os.utime(logs_folder / name, (seconds, seconds))
    return folder / "report.json"


def test_times_come_from_the_logs(tmp_path):
    path = report(tmp_path, [{"name": "swap", "status": "pass"}])
    assert fault_times.fault_rows(path) == [("swap", "pass", 6.0, 4.5, 1.5)]


def test_missing_report_fails(tmp_path):
    with pytest.raises(fault_times.FaultTimeError, match="no report"):
        fault_times.fault_rows(tmp_path / "report.json")


def test_garbled_report_fails(tmp_path):
    (tmp_path / "report.json").write_text("{checks")
    with pytest.raises(fault_times.FaultTimeError, match="not JSON"):
        fault_times.fault_rows(tmp_path / "report.json")


def test_report_without_faults_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"lvs": {}}}))
    with pytest.raises(fault_times.FaultTimeError, match="no faults check"):
        fault_times.fault_rows(tmp_path / "report.json")


def test_missing_log_fails(tmp_path):
    path = report(tmp_path, [{"name": "swap", "status": "pass"}], logs=("patch.log.cmd", "build.log"))
    with pytest.raises(fault_times.FaultTimeError, match="no log run.log"):
        fault_times.fault_rows(path)


def test_main_reports_a_failure(tmp_path, capsys):
    assert fault_times.main([str(tmp_path / "report.json")]) == 1
    assert "no report" in capsys.readouterr().err
