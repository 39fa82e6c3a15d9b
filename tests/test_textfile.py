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


# bytes, the bad byte's line, the byte
BAD = [
    (b"ab\xffc\nnext\n", 1, "0xff"),
    (b"# one\n# two\n# \xc2\xb0 \xfe three\n# four\n", 3, "0xfe"),     # after a good two-byte one
    (b"one\n\xff\n", 2, "0xff"),                                       # just after a newline
]


@pytest.mark.parametrize("data,line,byte", BAD)
def test_a_bad_byte_is_named_with_its_file_and_line(tmp_path, data, line, byte):
    p = tmp_path / "bad.txt"
    p.write_bytes(data)
    with pytest.raises(OrsacError) as e:
        read_text(p, "pending list")
    msg = str(e.value)
    assert str(p) in msg and f"line {line}:" in msg and byte in msg


def test_a_missing_file_is_named(tmp_path):
    p = tmp_path / "absent.txt"
    with pytest.raises(OrsacError) as e:
        read_text(p, "pending list")
    msg = str(e.value)
    assert str(p) in msg and "pending list" in msg and "does not exist" in msg


def test_a_folder_is_not_read(tmp_path):
    with pytest.raises(OrsacError, match="pending list.*cannot be read"):
        read_text(tmp_path, "pending list")
