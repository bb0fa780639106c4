# ==============================================================================
# report.py    wall time of each sign-off check
# ==============================================================================

import argparse
import json
from pathlib import Path

from lewtau import LewtauError


def check_times(path):
    """(check, status, seconds) of every check in a signoff report.json, in its order."""
    path = Path(path)
    if not path.is_file():
        raise LewtauError(f"sign-off report {path} does not exist")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LewtauError(f"sign-off report {path} is not valid JSON: {error}") from error
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or not checks:
        raise LewtauError(f"sign-off report {path} holds no checks")
    rows = []
    for name, check in checks.items():
        seconds = check.get("seconds") if isinstance(check, dict) else None
        status = check.get("status") if isinstance(check, dict) else None
        if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not isinstance(status, str):
            raise LewtauError(f"check {name} of sign-off report {path} has no status or no time")
        rows.append((name, status, float(seconds)))
    return rows


def main(argv):
    parser = argparse.ArgumentParser(prog="lewtau times",
                                     description="Print the wall time of each check of a sign-off run from its "
                                                 "report.json; signoff records no core time by check.")
    parser.add_argument("report", help="report.json of a signoff run, such as build/signoff/ring/report.json")
    arguments = parser.parse_args(argv)
    rows = check_times(arguments.report)
    for name, status, seconds in rows:
        print(f"signoff check {name:10s} {status:8s} wall {seconds:8.1f} s")
    print(f"signoff checks together: wall {sum(row[2] for row in rows):.1f} s")
    return 0
