import re
from pathlib import Path

KEY = re.compile(r"[A-Za-z0-9_*][A-Za-z0-9_.*-]*:[A-Za-z0-9_.*:\[\]/-]+")
MISS_KEY = re.compile(r"miss:[^:]+\.py::.+")
MISS_PREFIX = "miss:"
MISS_CATCH_ALL = "miss:*"


def read_pending(path):
    """Rows (key, reason) of a pending list, in file order."""
    rows = []
    first_line = {}
    text = Path(path).read_text(encoding="utf-8")
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue

        parts = stripped.split(None, 1)
        key = parts[0]
        if not KEY.fullmatch(key):
            raise ValueError(f"{path}, line {number}: key {key!r} is not of the form word:rest")
        if key.startswith(MISS_PREFIX) and key != MISS_CATCH_ALL and not MISS_KEY.fullmatch(key):
            raise ValueError(f"{path}, line {number}: miss key {key!r} does not name a test as miss:FILE::TEST")
        if len(parts) < 2:
            raise ValueError(f"{path}, line {number}: key {key!r} has no reason")
        if key in first_line:
            raise ValueError(f"{path}, line {number}: key {key!r} repeats line {first_line[key]}")

        first_line[key] = number
        rows.append((key, parts[1].strip()))
    return rows


def miss_rows(path):
    """Miss rows of a pending list, key to reason, without the locked catch-all."""
    return {key: reason for key, reason in read_pending(path)
            if key.startswith(MISS_PREFIX) and key != MISS_CATCH_ALL}
