# ---------------------------------------------------------------------------------------------
# test_readback.py    files read back from a build folder, each named
# ---------------------------------------------------------------------------------------------
import json

import pandas as pd
import pytest

from orsac import OrsacError
from orsac.build import RunFiles, writable
from orsac.readback import NUMBERS, read_csv_rows, read_json, read_pickle_rows

SUMMARY = {"cell": "sky130_fd_sc_hd__ha_2", "slews": [0.01, 0.5, 1.5], "loads": [0.0005, 0.01],
           "spread": [{"quantity": "delay", "factor": 1.02}]}


# == JSON =====================================================================================

def test_a_good_file_reads_back_and_a_missing_key_is_named(tmp_path):
    path = tmp_path / "ha_2.json"
    path.write_text(json.dumps(SUMMARY, indent=1))
    got = read_json(path, "the run summary", {"slews": NUMBERS, "spread": list})
    assert got == SUMMARY and got.get("netlist") is None
    with pytest.raises(OrsacError, match=f"the run summary {path} has no 'netlist'"):
        got["netlist"]
    with pytest.raises(OrsacError, match=f"the run summary {path} has no 'ratio'"):
        got["spread"][0]["ratio"]


# text of the file, what the error says
BAD_JSON = [
    (json.dumps(SUMMARY, indent=1)[:60],          "is cut short"),
    (json.dumps(SUMMARY)[:-1],                    "is cut short"),
    ('{"cell": "sky130_fd_sc_hd__ha',             "is cut short"),
    ('{"slews": [0.01, 0.5}',                     "is garbled at line 1, column 21"),
    ('{"cell": "ha_2"} {"cell": "ha_2"}',         "is garbled at line 1, column 18"),
    ("",                                          "is empty"),
    (" \n",                                       "is empty"),
    ("[]",                                        "is not a JSON object but an array"),
    ('"ha_2"',                                    "is not a JSON object but the str 'ha_2'"),
    ("7",                                         "is not a JSON object but the int 7"),
]


@pytest.mark.parametrize("text,says", BAD_JSON)
def test_a_bad_json_file_is_named_with_what_it_is(tmp_path, text, says):
    path = tmp_path / "ha_2.json"
    path.write_text(text)
    with pytest.raises(OrsacError) as e:
        read_json(path, "the run summary")
    assert str(e.value).startswith(f"the run summary {path} ") and says in str(e.value)


# the key's value, its kind, taken
KINDS = [
    ([0.01, 0.5],            NUMBERS, True),
    ([1, 2],                 NUMBERS, True),
    ([],                     NUMBERS, False),
    ([0.01, "0.5"],          NUMBERS, False),
    ([0.01, True],           NUMBERS, False),
    ([0.01, float("nan")],   NUMBERS, False),
    ({"a": 1},               NUMBERS, False),
    (True,                   bool,    True),
    ("true",                 bool,    False),
    (1,                      bool,    False),
    (0.5,                    float,   True),
    (5,                      float,   True),
    (False,                  float,   False),
    (5,                      int,     True),
    (5.0,                    int,     False),
    ([],                     list,    True),
    ({},                     list,    False),
]


@pytest.mark.parametrize("value,kind,taken", KINDS)
def test_a_key_of_the_wrong_kind_is_named(tmp_path, value, kind, taken):
    path = tmp_path / "x.json"
    path.write_text(json.dumps({"key": value}))
    if taken:
        assert read_json(path, "the gate verdict", {"key": kind})["key"] == value
    else:
        with pytest.raises(OrsacError, match=f"the gate verdict {path}: 'key' is not "):
            read_json(path, "the gate verdict", {"key": kind})


def test_a_missing_needed_key_is_named_before_it_is_used(tmp_path):
    path = tmp_path / "x.json"
    path.write_text('{"slews": [0.1]}')
    with pytest.raises(OrsacError, match="has no 'loads'"):
        read_json(path, "the run summary", {"slews": NUMBERS, "loads": NUMBERS})


@pytest.mark.parametrize("make,says", [
    (lambda p: None,                        "is missing"),
    (lambda p: p.mkdir(),                   "is a folder"),
    (lambda p: p.write_bytes(b'{"a": "\xff"}'), "line 1: byte 0xff is not UTF-8"),
])
def test_a_json_file_missing_or_not_text_is_named(tmp_path, make, says):
    path = tmp_path / "x.json"
    make(path)
    with pytest.raises(OrsacError, match=says) as e:
        read_json(path, "the ranked summary")
    assert str(path) in str(e.value)


def test_a_run_file_names_the_command_that_writes_it_again(tmp_path):
    files = RunFiles.of(tmp_path, "tt_025C_1v20", "ha_2", "extracted")
    with pytest.raises(OrsacError, match="no run summary .*; run orsac char --netlist "
                                         "extracted"):
        files.read_json("summary")
    files.summary.parent.mkdir(parents=True)
    files.summary.write_text("[]")
    with pytest.raises(OrsacError, match=r"char_ext/tt_025C_1v20/ha_2.json is not a JSON "
                                         r"object but an array; run orsac char --netlist "
                                         r"extracted again"):
        files.read_json("summary")


# == Pickle and CSV ===========================================================================

ROWS = pd.DataFrame({"pin": ["A", "B"], "delay": [1.2e-10, 1.5e-10]})


def test_pickled_rows_read_back(tmp_path):
    path = tmp_path / "ha_2.pkl"
    ROWS.to_pickle(path)
    pd.testing.assert_frame_equal(read_pickle_rows(path, "the measured rows", ("pin",)), ROWS)


@pytest.mark.parametrize("make,says", [
    (lambda p: p.write_bytes(p.read_bytes()[:len(p.read_bytes()) // 2]), "does not unpickle"),
    (lambda p: p.write_text("pin,delay\nA,1\n"),                         "does not unpickle"),
    (lambda p: p.write_bytes(b""),                                        "does not unpickle"),
    (lambda p: pd.to_pickle([1, 2], p),                                  "holds a list"),
    (lambda p: ROWS.drop(columns="pin").to_pickle(p),                    "has no column pin"),
    (lambda p: p.unlink(),                                               "is missing"),
])
def test_bad_pickled_rows_are_named(tmp_path, make, says):
    path = tmp_path / "ha_2.pkl"
    ROWS.to_pickle(path)
    make(path)
    with pytest.raises(OrsacError, match=says) as e:
        read_pickle_rows(path, "the measured rows", ("pin", "delay"))
    assert str(e.value).startswith(f"the measured rows {path} ")


@pytest.mark.parametrize("text,says", [
    ("",                           "is empty"),
    ("pin,delay\nA,1\nB,2,3\n",    "does not parse as CSV"),
    ('pin,delay\n"A,1\n',          "does not parse as CSV"),
    ("pin,slew\nA,1\n",            "has no column delay"),
    ("pin,delay\nA,\xff\n",        "byte 0xff is not UTF-8"),
])
def test_bad_csv_rows_are_named(tmp_path, text, says):
    path = tmp_path / "ha_2.csv"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(OrsacError, match=says) as e:
        read_csv_rows(path, "the gate rows", ("pin", "delay"))
    assert str(path) in str(e.value)


def test_csv_rows_read_back(tmp_path):
    path = tmp_path / "ha_2.csv"
    path.write_text("pin,delay\nA,1.5\n")
    assert read_csv_rows(path, "the gate rows", ("pin",))["delay"].tolist() == [1.5]


# == Folders written ==========================================================================

def test_a_missing_folder_is_made_and_probed(tmp_path):
    folder = tmp_path / "b" / "gate" / "c1"
    assert writable(folder, "the folder of the gate verdict") == folder
    assert folder.is_dir() and list(folder.iterdir()) == []


@pytest.mark.parametrize("place", ["folder", "parent"])
def test_a_folder_whose_place_a_file_takes_is_named(tmp_path, place):
    folder = tmp_path / "b" / "gate"
    (folder if place == "folder" else folder.parent).parent.mkdir(parents=True, exist_ok=True)
    (folder if place == "folder" else folder.parent).write_text("x\n")
    with pytest.raises(OrsacError, match=f"the result cache {folder} cannot be written"):
        writable(folder, "the result cache")
