from pathlib import Path

import pytest

from lualoopcells.pending import miss_rows, read_pending

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text, encoding="utf-8")
    return path


def test_good_file(tmp_path):
    path = write(tmp_path, """# open items

miss:*                             a failing test case, kept and listed
integrator:spec:dc_gain            not met yet
  miss:test_records.py::test_bad_record[w_low]   fails at the low width
""")
    assert read_pending(path) == [
        ("miss:*", "a failing test case, kept and listed"),
        ("integrator:spec:dc_gain", "not met yet"),
        ("miss:test_records.py::test_bad_record[w_low]", "fails at the low width"),
    ]
    assert miss_rows(path) == {"miss:test_records.py::test_bad_record[w_low]": "fails at the low width"}


def test_key_without_reason(tmp_path):
    path = write(tmp_path, "# open items\ncell:input_pair   not built yet\ncell:ota   \n")
    with pytest.raises(ValueError, match="line 3"):
        read_pending(path)


@pytest.mark.parametrize("key", ["cell", "cell input_pair", ":ota", "cell:", "cell:ota,pair", "miss:test_x"])
def test_garbled_key(tmp_path, key):
    path = write(tmp_path, f"stretch:area   not measured yet\n{key}   a reason\n")
    with pytest.raises(ValueError, match="line 2"):
        read_pending(path)


def test_duplicate_key(tmp_path):
    path = write(tmp_path, "cell:ota   first\ncell:input_pair   other\ncell:ota   second\n")
    with pytest.raises(ValueError, match="line 3.*line 1"):
        read_pending(path)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_pending(tmp_path / "pending")


def test_catch_all_is_no_miss_row(tmp_path):
    path = write(tmp_path, "miss:*   any failing case\nmodel:filter_check   not built yet\n")
    assert miss_rows(path) == {}


def test_order_does_not_matter(tmp_path):
    rows = ["miss:test_model.py::test_sqnr[25]   short by 2 dB",
            "miss:cells/test_pair.py::test_lvs   drains not separate",
            "cell:ota   not built yet"]
    forward = write(tmp_path, "\n".join(rows) + "\n")
    backward = tmp_path / "reversed"
    backward.write_text("\n".join(reversed(rows)) + "\n", encoding="utf-8")
    assert miss_rows(forward) == miss_rows(backward)
    assert len(miss_rows(forward)) == 2


def test_project_pending_list():
    keys = dict(read_pending(PENDING))
    assert "miss:*" in keys
    assert set(miss_rows(PENDING)) <= set(keys)
