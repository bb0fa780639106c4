# ==============================================================================
# test_report.py    wall time of each sign-off check
# ==============================================================================

import json

import pytest

from lewtau import LewtauError, report


def write(tmp_path, body):
    path = tmp_path / "report.json"
    path.write_text(body if isinstance(body, str) else json.dumps(body))
    return path


def test_times_in_report_order(tmp_path):
    path = write(tmp_path, {"checks": {"lvs": {"status": "pass", "seconds": 1.9},
                                       "spec": {"status": "fail", "seconds": 312}}})
    assert report.check_times(path) == [("lvs", "pass", 1.9), ("spec", "fail", 312.0)]


def test_command_prints_each_check_and_the_sum(tmp_path, capsys):
    path = write(tmp_path, {"checks": {"drc": {"status": "pass", "seconds": 4.9},
                                       "pex": {"status": "pass", "seconds": 6.1}}})
    assert report.main([str(path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].split() == ["signoff", "check", "drc", "pass", "wall", "4.9", "s"]
    assert printed[-1] == "signoff checks together: wall 11.0 s"


def test_missing_report_fails(tmp_path):
    with pytest.raises(LewtauError, match="does not exist"):
        report.check_times(tmp_path / "report.json")


def test_garbled_report_fails(tmp_path):
    with pytest.raises(LewtauError, match="not valid JSON"):
        report.check_times(write(tmp_path, '{"checks": {"drc": '))


@pytest.mark.parametrize("body", [{}, {"checks": {}}, {"checks": []}, []])
def test_report_without_checks_fails(tmp_path, body):
    with pytest.raises(LewtauError, match="holds no checks"):
        report.check_times(write(tmp_path, body))


@pytest.mark.parametrize("check", [{"status": "pass"}, {"seconds": 2.0}, {"status": "pass", "seconds": "2"},
                                   {"status": "pass", "seconds": True}])
def test_check_without_status_or_time_fails(tmp_path, check):
    with pytest.raises(LewtauError, match="no status or no time"):
        report.check_times(write(tmp_path, {"checks": {"drc": check}}))
