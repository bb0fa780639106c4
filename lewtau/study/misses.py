# ==============================================================================
# misses.py    listed misses of the pending list
# ==============================================================================

from pathlib import Path

from lewtau import LewtauError

PENDING = Path("signoff/pending")
MISS_PREFIX = "lewtau:miss:"


def listed_misses(path=PENDING):
    """Case names of the lewtau:miss rows of the pending list."""
    path = Path(path)
    if not path.is_file():
        raise LewtauError(f"pending list {path} does not exist")
    names = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(MISS_PREFIX) and words[0] != f"{MISS_PREFIX}*":
            names.add(words[0][len(MISS_PREFIX):])
    return names


def sort_failures(failures, misses, cases_run, case_name):
    """Split failures into new ones and listed misses; case_name maps a failure to its case or None.

    A listed case that was run and no longer fails is itself a failure, so the
    row is dropped once the case is met.
    """
    new, listed = [], []
    for failure in failures:
        (listed if case_name(failure) in misses else new).append(failure)
    failing = {case_name(failure) for failure in listed}
    for case in sorted((misses & cases_run) - failing):
        new.append(f"listed miss {case} now passes: drop its lewtau:miss row")
    return new, listed


def verdict(study, failures, listed, pending=PENDING):
    """Print the listed misses and the failures of a study, and return its exit status."""
    for failure in listed:
        print(f"MISS listed in {pending}: {failure}")
    if failures:
        for failure in failures:
            print(f"FAIL {failure}")
        print(f"lewtau study {study}: {len(failures)} failures")
        return 1
    print(f"lewtau study {study}: every bound met but {len(listed)} listed misses")
    return 0
