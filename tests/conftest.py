from pathlib import Path

import pytest

from lualoopcells.pending import MISS_PREFIX, miss_rows

TESTS = Path(__file__).resolve().parent
PENDING = TESTS.parent / "signoff" / "pending"


# MODEL
@pytest.fixture(scope="session")
def loop():
    from lualoopcells.model.design import design
    return design()


@pytest.fixture(scope="session")
def trim():
    from lualoopcells.model.calibration import load_trim
    return load_trim()


def node_name(item):
    """FILE::TEST of a collected item, FILE relative to tests/."""
    path = Path(item.path).resolve()
    if TESTS not in path.parents or "::" not in item.nodeid:
        return None
    return path.relative_to(TESTS).as_posix() + "::" + item.nodeid.split("::", 1)[1]


def whole_folder_collected(config):
    """True when the run asked for all of tests/ and left no part of it out."""
    if config.getoption("ignore") or config.getoption("ignore_glob") or config.getoption("lf", default=False):
        return False
    root = Path(config.invocation_params.dir)
    for arg in config.args:
        if "::" in arg:
            continue
        path = (root / arg).resolve()
        if path == TESTS or path in TESTS.parents:
            return True
    return False


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(session, config, items):
    try:
        misses = miss_rows(PENDING)
    except (OSError, ValueError) as error:
        raise pytest.UsageError(f"cannot read the pending list: {error}") from error

    expected = {key[len(MISS_PREFIX):]: reason for key, reason in misses.items()}
    found = set()
    for item in items:
        name = node_name(item)
        if name in expected:
            found.add(name)
            item.add_marker(pytest.mark.xfail(strict=True, reason=f"signoff/pending: {expected[name]}"))

    # A file that failed to import has its own collection error; naming its misses too would mislead.
    unknown = sorted(set(expected) - found)
    if unknown and not session.testsfailed and whole_folder_collected(config):
        raise pytest.UsageError("signoff/pending names tests that do not exist: "
                                + ", ".join(MISS_PREFIX + name for name in unknown))
