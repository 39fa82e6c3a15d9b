# ---------------------------------------------------------------------------------------------
# test_textfile.py    text files read as UTF-8, a bad byte named
# ---------------------------------------------------------------------------------------------
import pytest

from orsac import OrsacError
from orsac.textfile import read_text


def test_a_good_file_reads_back(tmp_path):
    p = tmp_path / "good.txt"
    text = "first line\nsecond, 25 \u00b0C\n"
    p.write_bytes(text.encode("utf-8"))
    assert read_text(p, "pending list") == text


def test_a_bad_byte_on_line_1(tmp_path):
    p = tmp_path / "bad.txt"
    p.write_bytes(b"ab\xffc\nnext\n")
    with pytest.raises(OrsacError) as e:
        read_text(p, "pending list")
    msg = str(e.value)
    assert str(p) in msg and "line 1:" in msg and "0xff" in msg


def test_a_bad_byte_on_line_3(tmp_path):
    """Two whole lines, then the bad byte after a good two-byte character on the third."""
    p = tmp_path / "bad.txt"
    p.write_bytes(b"# one\n# two\n# \xc2\xb0 \xfe three\n# four\n")
    with pytest.raises(OrsacError) as e:
        read_text(p, "corner file")
    msg = str(e.value)
    assert str(p) in msg and "line 3:" in msg and "0xfe" in msg


def test_a_bad_byte_just_after_a_newline_is_on_the_next_line(tmp_path):
    p = tmp_path / "bad.txt"
    p.write_bytes(b"one\n\xff\n")
    with pytest.raises(OrsacError, match="line 2:"):
        read_text(p, "pending list")


def test_a_missing_file_is_named(tmp_path):
    p = tmp_path / "absent.txt"
    with pytest.raises(OrsacError) as e:
        read_text(p, "pending list")
    msg = str(e.value)
    assert str(p) in msg and "pending list" in msg and "does not exist" in msg


def test_a_folder_is_not_read(tmp_path):
    with pytest.raises(OrsacError, match="pending list.*cannot be read"):
        read_text(tmp_path, "pending list")
