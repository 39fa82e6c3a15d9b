"""orsac.corners: corners.toml and the rules a corner must meet."""
import os
from pathlib import Path

import pytest

from orsac import OrsacError
from orsac.corners import Corner, corner_name, get_corner, load_corners
from orsac.kit import Kit

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))



@pytest.fixture(scope="module")
def kit():
    return Kit()


def case(name):
    return CASES / f"corners_{name}.toml"


def test_project_file(kit):
    corners = load_corners(ROOT / "corners.toml", kit)
    assert [c.name for c in corners] == [
        "tt_025C_1v80", "tt_025C_1v20", "tt_025C_1v00", "ss_n40C_1v14",
        "ss_125C_1v14", "ff_n40C_1v26", "ff_125C_1v26"]
    by = {c.name: c for c in corners}
    assert by["tt_025C_1v80"].validation and by["tt_025C_1v80"].source_corner == "tt_025C_1v80"
    assert not any(c.validation for c in corners if c.name != "tt_025C_1v80")
    assert by["ss_n40C_1v14"] == Corner("ss_n40C_1v14", "ss", 1.14, -40, False, False, "ss_n40C_1v28")
    assert by["ss_125C_1v14"].source_corner == "ss_100C_1v40"
    assert by["ff_n40C_1v26"].source_corner == "ff_n40C_1v56"
    assert by["ff_125C_1v26"].source_corner == "ff_100C_1v65"
    assert by["tt_025C_1v00"].source_corner == "tt_025C_1v80"
    assert not any(c.extrapolated for c in corners)
    assert all(c.comment_lines() == [] for c in corners)


@pytest.mark.parametrize("args,name", [
    (("tt", 1.2, 25), "tt_025C_1v20"), (("ss", 1.14, -40), "ss_n40C_1v14"),
    (("ff", 1.65, 100), "ff_100C_1v65"), (("tt", 1.0, 150), "tt_150C_1v00"),
    (("ss", 1.05, -5), "ss_n05C_1v05"), (("tt", 0.99, 0), "tt_000C_0v99"),
])
def test_corner_name(args, name):
    assert corner_name(*args) == name


def test_names_match_the_kit_spelling(kit):
    for c in kit.corners():
        h = kit.header(c)
        if h["variant"] == "":
            assert corner_name(c[:2], h["voltage"], int(h["temperature"])) == c


def test_vdd_at_lowest_supply_refused(kit):
    assert kit.lowest_supply() == 1.28          # the value the case files are written for
    with pytest.raises(OrsacError, match=r"corners_at_lowest\.toml: corner ss_n40C_1v28: vdd 1.28 V "
                                         r"is at or above the kit's lowest shipped supply 1.28 V"):
        load_corners(case("at_lowest"), kit)


def test_vdd_just_below_lowest_supply_accepted(kit):
    (c,) = load_corners(case("below_lowest"), kit)
    assert (c.name, c.vdd, c.source_corner, c.validation) == ("ss_n40C_1v27", 1.27, "ss_n40C_1v28", False)


def test_temperature_edges(kit):
    by = {c.name: c for c in load_corners(case("temp_edges"), kit)}
    assert not by["tt_125C_1v20"].extrapolated and not by["tt_n40C_1v20"].extrapolated
    assert by["tt_126C_1v20"].extrapolated and by["tt_n41C_1v20"].extrapolated
    assert by["tt_126C_1v20"].comment_lines() == [
        "temperature 126 C lies outside -40..125 C: an extrapolation of the device models"]
    assert by["tt_n41C_1v20"].comment_lines() == [
        "temperature -41 C lies outside -40..125 C: an extrapolation of the device models"]
    assert by["tt_125C_1v20"].comment_lines() == []
    assert by["tt_126C_1v20"].source_corner == "tt_100C_1v80"
    assert by["tt_n41C_1v20"].source_corner == "tt_025C_1v80"


@pytest.mark.parametrize("name,msg", [
    ("missing_field", r"corners_missing_field\.toml: corner tt_025C_1v20: missing field\(s\) temp"),
    ("garbled", r"corners_garbled\.toml: garbled TOML"),
    ("validation_unshipped", r"corners_validation_unshipped\.toml: corner tt_025C_1v20: validation = true, "
                             r"but the kit ships no tt corner at 1.2 V, 25 C"),
    ("shipped_no_validation", r"corners_shipped_no_validation\.toml: corner tt_025C_1v80: vdd 1.8 V is at "
                              r"or above"),
    ("wrong_name", r"corners_wrong_name\.toml: corner tt_025C_1v20: the name does not match its values "
                   r".*give tt_025C_1v25"),
    ("duplicate", r"corners_duplicate\.toml: corner tt_025C_1v20: defined twice"),
    ("wrong_type", r"corners_wrong_type\.toml: corner tt_025C_1v20: temp = '25' is not an integer"),
    ("unknown_field", r"corners_unknown_field\.toml: corner tt_025C_1v20: unknown field\(s\) vdd_io"),
    ("unknown_process", r"corners_unknown_process\.toml: corner fs_025C_1v20: unknown process 'fs'"),
    ("absent", r"corners_absent\.toml: corner file does not exist"),
])
def test_refused(kit, name, msg):
    with pytest.raises(OrsacError, match=msg):
        load_corners(case(name), kit)


@pytest.mark.parametrize("body,msg", [
    ('name = "tt_025C_1v20"\nprocess = "tt"\nvdd = "1.2"\ntemp = 25', "vdd = '1.2' is not a number"),
    ('name = "tt_025C_1v20"\nprocess = "tt"\nvdd = true\ntemp = 25', "vdd = True is not a number"),
    ('name = "tt_025C_1v20"\nprocess = "tt"\nvdd = 1.2\ntemp = 25.0', "temp = 25.0 is not an integer"),
    ('name = "tt_025C_1v20"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\nvalidation = 1',
     "validation = 1 is not true or false"),
    ('name = "tt_025C_1v25"\nprocess = "tt"\nvdd = 1.245\ntemp = 25', "more than two decimals"),
    ('name = "tt_025C_0v00"\nprocess = "tt"\nvdd = 0.0\ntemp = 25', "not a positive voltage"),
])
def test_refused_values(kit, tmp_path, body, msg):
    p = tmp_path / "c.toml"
    p.write_text("[[corner]]\n" + body + "\n")
    with pytest.raises(OrsacError, match=msg):
        load_corners(p, kit)


def test_no_corner_table(kit, tmp_path):
    p = tmp_path / "c.toml"
    p.write_text("# nothing\n")
    with pytest.raises(OrsacError, match="no \\[\\[corner\\]\\] table"):
        load_corners(p, kit)


def test_get_corner(kit):
    corners = load_corners(ROOT / "corners.toml", kit)
    assert get_corner(corners, "ss_n40C_1v14").vdd == 1.14
    with pytest.raises(OrsacError, match="unknown corner 'ss_n40C_1v13'"):
        get_corner(corners, "ss_n40C_1v13")


def test_a_byte_that_is_not_utf8_names_file_and_line(kit, tmp_path):
    p = tmp_path / "c.toml"
    p.write_bytes(b'[[corner]]\nname = "tt_025C_1v20"\n# 25 \xff C\nprocess = "tt"\n'
                  b'vdd = 1.2\ntemp = 25\n')
    with pytest.raises(OrsacError) as e:
        load_corners(p, kit)
    msg = str(e.value)
    assert str(p) in msg and "line 3:" in msg and "0xff" in msg
