# ---------------------------------------------------------------------------------------------
# test_kit.py    shipped headers, corner choice, driver ramp, cell groups
# ---------------------------------------------------------------------------------------------
# The real kit is read where it lies. Faults use a made-up library (tests/cases/kit_fake.lib)
# placed in a temporary PDK tree.
import math
import os
import time
from pathlib import Path

import pytest

from orsac import OrsacError
from orsac.kit import Kit, ShippedPoint, choose_nearest, parse_liberty_group
from orsac.model import LibraryHeader

CASES = Path(__file__).parent / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIB_DIR = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"



@pytest.fixture(scope="module")
def kit():
    return Kit()


def fake_kit(tmp_path: Path, files: dict[str, str]) -> Kit:
    """A PDK tree under tmp_path holding the given Liberty texts."""
    lib = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    lib.mkdir(parents=True)
    for name, text in files.items():
        (lib / name).write_text(text)
    return Kit(pdk_root=tmp_path)


FAKE = (CASES / "kit_fake.lib").read_text()
FAKE_NAME = "sky130_fd_sc_hd__tt_050C_1v50.lib"


# construction

def test_unknown_library_names_it():
    with pytest.raises(OrsacError, match="nokit"):
        Kit(library="nokit")


def test_missing_root_names_it(tmp_path):
    with pytest.raises(OrsacError, match=str(tmp_path / "absent")):
        Kit(pdk_root=tmp_path / "absent")


def test_missing_pdk_names_it(tmp_path):
    with pytest.raises(OrsacError, match="sky130A"):
        Kit(pdk_root=tmp_path)


def test_paths_exist(kit):
    assert kit.spice_path.name == "sky130_fd_sc_hd.spice" and kit.spice_path.is_file()
    assert kit.models_lib.name == "sky130.lib.spice" and kit.models_lib.is_file()


def test_missing_spice_and_models_fail(tmp_path):
    k = fake_kit(tmp_path, {FAKE_NAME: FAKE})
    with pytest.raises(OrsacError, match="sky130_fd_sc_hd.spice"):
        k.spice_path
    with pytest.raises(OrsacError, match="sky130.lib.spice"):
        k.models_lib


# corners and headers

def test_corners_are_the_library_names(kit):
    corners = kit.corners()
    assert len(corners) == len(list(LIB_DIR.glob("*.lib")))
    for c in ("tt_025C_1v80", "ss_n40C_1v28", "ff_100C_1v65", "ff_n40C_1v95_ccsnoise"):
        assert c in corners
    for c in corners:
        h = kit.header(c)
        assert h["library_name"] == "sky130_fd_sc_hd__" + c[:len(c) - len(h["variant"])]
    # the ccsnoise file names the same library as the plain one
    assert kit.header("ff_n40C_1v95_ccsnoise")["library_name"] == "sky130_fd_sc_hd__ff_n40C_1v95"


def test_file_and_library_name_disagree(tmp_path):
    k = fake_kit(tmp_path, {"sky130_fd_sc_hd__tt_060C_1v50.lib": FAKE})
    with pytest.raises(OrsacError, match="tt_060C_1v50.lib.*disagree"):
        k.corners()


def test_header_tt(kit):
    h = kit.header("tt_025C_1v80")
    assert (h["voltage"], h["temperature"], h["process"]) == (1.8, 25.0, 1.0)
    assert (h["nom_voltage"], h["nom_temperature"], h["nom_process"]) == (1.8, 25.0, 1.0)
    assert h["time_unit"] == (1.0, "ns") and h["capacitive_load_unit"] == (1.0, "pf")
    assert h["leakage_power_unit"] == (1.0, "nW") and h["pulling_resistance_unit"] == (1.0, "kohm")
    assert h["voltage_unit"] == (1.0, "V") and h["current_unit"] == (1.0, "mA")
    for edge in ("rise", "fall"):
        assert h[f"input_threshold_pct_{edge}"] == 50.0 == h[f"output_threshold_pct_{edge}"]
        assert h[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert h[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert h["slew_derate_from_library"] == 1.0 and h["default_max_transition"] == 1.5
    assert ("VGND", 0.0) in h["voltage_map"] and ("VPWR", 1.8) in h["voltage_map"]
    wf = h["normalized_driver_waveform"]
    assert wf["name"] == "ramp" and wf["index_2"] == [0.0, 0.5, 1.0]
    assert len(wf["values"]) == len(wf["index_1"]) > 1


def test_header_unknown_corner(kit):
    with pytest.raises(OrsacError, match="tt_025C_1v20.*not shipped"):
        kit.header("tt_025C_1v20")


def test_header_garbled_names_file(tmp_path):
    k = fake_kit(tmp_path, {FAKE_NAME: (CASES / "kit_garbled.lib").read_text()})
    with pytest.raises(OrsacError, match=r"tt_050C_1v50\.lib.*garbled Liberty near line 6"):
        k.corners()


def test_header_missing_attribute_names_it(tmp_path):
    text = "\n".join(l for l in FAKE.splitlines() if "nom_voltage" not in l)
    k = fake_kit(tmp_path, {FAKE_NAME: text})
    with pytest.raises(OrsacError, match="tt_050C_1v50.*lacks nom_voltage"):
        k.header("tt_050C_1v50")


def test_header_without_cell_line(tmp_path):
    k = fake_kit(tmp_path, {FAKE_NAME: FAKE.split("    cell (")[0]})
    with pytest.raises(OrsacError, match="no 'cell \\(' line"):
        k.corners()


def test_lowest_supply(kit):
    # read from the headers; 1.28 V (ss_n40C_1v28) is the value shipped today
    assert kit.lowest_supply() == 1.28
    assert kit.lowest_supply() == min(kit.header(c)["voltage"] for c in kit.corners())


# nearest corner

@pytest.mark.parametrize("process,temp,expect", [
    ("tt", 25, "tt_025C_1v80"), ("tt", 100, "tt_100C_1v80"),
    ("ss", -40, "ss_n40C_1v28"), ("ss", 125, "ss_100C_1v40"),
    ("ff", -40, "ff_n40C_1v56"), ("ff", 125, "ff_100C_1v65"),
])
def test_nearest_corner(kit, process, temp, expect):
    assert kit.nearest_corner(process, temp) == expect


def test_nearest_corner_unknown_process(kit):
    with pytest.raises(OrsacError, match="'fs'"):
        kit.nearest_corner("fs", 25)


def test_nearest_corner_unshipped_process(tmp_path):
    k = fake_kit(tmp_path, {FAKE_NAME: FAKE})
    with pytest.raises(OrsacError, match="no corner of process 'ss'"):
        k.nearest_corner("ss", 25)


def P(name, t, v, plain=True):
    return ShippedPoint(name, "tt", v, t, plain)


@pytest.mark.parametrize("points,temp,expect", [
    # nearest temperature wins over lower voltage
    ([P("near", 20, 1.8), P("far", 0, 1.0)], 25, "near"),
    # equal distance (0 and 50 about 25): lower voltage wins
    ([P("cold_hi", 0, 1.6), P("hot_lo", 50, 1.4)], 25, "hot_lo"),
    ([P("cold_lo", 0, 1.4), P("hot_hi", 50, 1.6)], 25, "cold_lo"),
    # same temperature: lowest voltage
    ([P("v16", 25, 1.6), P("v14", 25, 1.4)], 25, "v14"),
    # same point: the plain file over the ccsnoise one
    ([P("x_ccsnoise", 25, 1.6, False), P("x", 25, 1.6)], 25, "x"),
    # equal distance, equal voltage, both plain: the colder point
    ([P("hot", 50, 1.6), P("cold", 0, 1.6)], 25, "cold"),
    # just past a tie: 0.1 C nearer wins although its voltage is higher
    ([P("lo", 0, 1.4), P("hi", 49.9, 1.6)], 25, "hi"),
])
def test_choose_nearest_both_orders(points, temp, expect):
    assert choose_nearest(points, "tt", temp) == expect
    assert choose_nearest(list(reversed(points)), "tt", temp) == expect


def test_choose_nearest_other_process_ignored():
    pts = [ShippedPoint("ss_x", "ss", 1.0, 25, True), P("tt_y", 100, 1.8)]
    assert choose_nearest(pts, "tt", 25) == "tt_y"
    with pytest.raises(OrsacError, match="'ff'"):
        choose_nearest(pts, "ff", 25)


# driver ramp

def test_ramp_check_every_shipped_corner(kit):
    for c in kit.corners():
        assert math.isclose(kit.ramp_check(c), 1 / 0.6)


def _ramp_case(tmp_path, old, new):
    assert old in FAKE
    return fake_kit(tmp_path, {FAKE_NAME: FAKE.replace(old, new)})


def test_ramp_check_just_inside_tolerance(tmp_path):
    # 1.6666666667 ns at slew 1.0, fraction 1: off by 0.9e-3 relative
    k = _ramp_case(tmp_path, "0.8333333333, 1.6666666667", "0.8333333333, 1.6681666667")
    assert math.isclose(k.ramp_check("tt_050C_1v50"), 1 / 0.6)


def test_ramp_check_just_past_tolerance(tmp_path):
    k = _ramp_case(tmp_path, "0.8333333333, 1.6666666667", "0.8333333333, 1.6685666667")
    with pytest.raises(OrsacError, match="tt_050C_1v50.*not a straight ramp.*slew 1.0"):
        k.ramp_check("tt_050C_1v50")


def test_ramp_check_bent_waveform(tmp_path):
    k = _ramp_case(tmp_path, "0.0000000000, 0.0833333333", "0.0000000000, 0.1000000000")
    with pytest.raises(OrsacError, match="not a straight ramp.*fraction 0.5"):
        k.ramp_check("tt_050C_1v50")


def test_ramp_check_other_thresholds(tmp_path):
    # 10-90 thresholds with the same waveform: the ramp no longer fits
    text = FAKE.replace("20.000000000;", "10.000000000;").replace("80.00000000;", "90.00000000;")
    k = fake_kit(tmp_path, {FAKE_NAME: text})
    with pytest.raises(OrsacError, match="not a straight ramp"):
        k.ramp_check("tt_050C_1v50")


def test_ramp_check_asymmetric_thresholds(tmp_path):
    k = _ramp_case(tmp_path, "slew_lower_threshold_pct_fall : 20.", "slew_lower_threshold_pct_fall : 30.")
    with pytest.raises(OrsacError, match="rise and fall slew thresholds differ"):
        k.ramp_check("tt_050C_1v50")


# library header for a new corner

def test_library_header(kit):
    src = kit.header("ss_n40C_1v28")
    lh = kit.library_header("ss_n40C_1v14", "ss", 1.14, -40, "ss_n40C_1v28")
    assert isinstance(lh, LibraryHeader)
    assert lh.library_name == "orsac_hd__ss_n40C_1v14" and lh.corner == "ss_n40C_1v14"
    assert (lh.process, lh.voltage, lh.temperature) == ("ss", 1.14, -40.0)
    assert lh.source_corner == "ss_n40C_1v28"
    assert lh.time_unit == "1ns" and lh.capacitive_load_unit == (1.0, "pf")
    assert lh.leakage_power_unit == "1nW" and lh.pulling_resistance_unit == "1kohm"
    assert lh.default_max_transition == src["default_max_transition"]
    assert lh.nom_process == src["nom_process"]
    assert lh.slew_upper_threshold_pct_rise == src["slew_upper_threshold_pct_rise"]
    assert [n for n, _ in lh.voltage_map] == [n for n, _ in src["voltage_map"]]
    for (name, v), (_, v_src) in zip(lh.voltage_map, src["voltage_map"]):
        assert v == (0.0 if v_src == 0.0 else 1.14), name
    assert dict(lh.voltage_map)["VGND"] == 0.0 and dict(lh.voltage_map)["VPWR"] == 1.14


def test_library_header_process_mismatch(kit):
    with pytest.raises(OrsacError, match="ss_n40C_1v14.*tt_025C_1v80"):
        kit.library_header("ss_n40C_1v14", "ss", 1.14, -40, "tt_025C_1v80")


def test_library_header_unknown_source(kit):
    with pytest.raises(OrsacError, match="tt_025C_1v20"):
        kit.library_header("tt_025C_1v00", "tt", 1.0, 25, "tt_025C_1v20")


# cells

def test_cell_fa_1(kit):
    kc = kit.cell("tt_025C_1v80", "fa_1")
    assert kc.name == "sky130_fd_sc_hd__fa_1" and kc.area > 0
    assert kc.cell_footprint == "sky130_fd_sc_hd__fa"
    assert [p.name for p in kc.pg_pins] == ["VGND", "VNB", "VPB", "VPWR"]
    assert {p.name: p.pg_type for p in kc.pg_pins}["VPWR"] == "primary_power"
    assert kc.input_names == ["A", "B", "CIN"]
    assert all(p.max_transition > 0 for p in kc.inputs)
    assert kc.output_names == ["COUT", "SUM"]
    sum_ = kc.output("SUM")
    assert sum_.function == "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"
    assert len(sum_.index_1) == 7 and len(sum_.index_2) == 7
    assert list(sum_.index_1) == sorted(sum_.index_1) and list(sum_.index_2) == sorted(sum_.index_2)
    assert [(t.related_pin, t.timing_sense) for t in sum_.timing] == [
        ("A", "positive_unate"), ("A", "negative_unate"), ("B", "positive_unate"),
        ("B", "negative_unate"), ("CIN", "positive_unate"), ("CIN", "negative_unate")]
    assert all(set(t.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
               for t in sum_.timing)
    assert sum_.max_capacitance > 0 and sum_.max_transition > 0


@pytest.mark.parametrize("cell", ["fa_1", "fa_4", "ha_2", "maj3_2", "xor3_1", "o2bb2ai_1"])
def test_cell_every_adder_cell_at_every_corner(kit, cell):
    for corner in kit.corners():
        kc = kit.cell(corner, cell)
        assert kc.outputs and kc.inputs and kc.corner == corner


def test_cell_full_name_accepted(kit):
    assert kit.cell("tt_025C_1v80", "sky130_fd_sc_hd__ha_2").name == "sky130_fd_sc_hd__ha_2"


def test_cell_speed(kit):
    kit.cell("tt_100C_1v80", "maj3_2")            # the file's index is built here
    t = time.perf_counter()
    kit.cell("tt_100C_1v80", "fa_1")
    assert time.perf_counter() - t < 0.5


def test_cell_unknown_names_cell_and_corner(kit):
    with pytest.raises(OrsacError, match="sky130_fd_sc_hd__nocell_1.*tt_025C_1v80"):
        kit.cell("tt_025C_1v80", "nocell_1")


def test_cell_fake_when_and_sdf_cond(tmp_path):
    kc = fake_kit(tmp_path, {FAKE_NAME: FAKE}).cell("tt_050C_1v50", "fake_1")
    t = kc.output("Y").timing[0]
    assert (t.related_pin, t.timing_sense, t.when, t.sdf_cond) == (
        "A", "negative_unate", "A", "A == 1'b1")
    assert kc.output("Y").index_1 == (0.1, 1.0) and kc.output("Y").index_2 == (0.001, 0.02)


def test_cell_grids_disagree(tmp_path):
    k = fake_kit(tmp_path, {FAKE_NAME: FAKE})
    with pytest.raises(OrsacError, match="split_1, corner tt_050C_1v50.*timing groups of output Y disagree"):
        k.cell("tt_050C_1v50", "split_1")


def test_cell_truncated_block(tmp_path):
    k = fake_kit(tmp_path, {FAKE_NAME: FAKE})
    with pytest.raises(OrsacError, match="cut_1, corner tt_050C_1v50.*garbled Liberty"):
        k.cell("tt_050C_1v50", "cut_1")


def test_cell_missing_attribute(tmp_path):
    k = fake_kit(tmp_path, {FAKE_NAME: FAKE})
    with pytest.raises(OrsacError, match="noarea_1, corner tt_050C_1v50.*lacks area"):
        k.cell("tt_050C_1v50", "noarea_1")


# the Liberty reader itself

def test_parser_group_attributes():
    g = parse_liberty_group('cell ("X") { area : 1.5; pin (A) { direction : input; } '
                            'index_1("1, 2"); /* note { */ }', "text")
    assert g.kind == "cell" and g.args == ["X"] and g.attrs["area"] == "1.5"
    assert g.subgroups("pin")[0].attrs["direction"] == "input"
    assert g.complex_one("index_1") == ["1, 2"]


@pytest.mark.parametrize("text,msg", [
    ('cell (X) { area : 1.5 }', "before ';'"),
    ('cell (X) { area : 1.5;', "unexpected end"),
    ('cell (X { area : 1.5; }', "unexpected '\\{'"),
    ('cell (X) { area 1.5; }', "neither ':' nor '\\('"),
    ('cell (X) { area : ; }', "has no value"),
    ('cell (X) { values("1, 2", ); }', "empty argument"),
])
def test_parser_garbled(text, msg):
    with pytest.raises(OrsacError, match=msg):
        parse_liberty_group(text, "text")


# device models

def test_model_lines_keep_parameters_and_continuous_models(kit):
    lines = kit.model_lines("tt")
    includes = [ln.split('"')[1] for ln in lines if ln.startswith(".include")]
    assert ".param mc_mm_switch=0" in [ln.lower() for ln in lines]
    assert all(Path(p).is_absolute() and Path(p).is_file() for p in includes)
    names = [Path(p).name for p in includes]
    assert "parameters_fet_tt.spice" in names and "models_fet.spice" in names
    assert all(Path(p).parent.name == "continuous" for p in includes)
    assert "parameters_fet_ss.spice" in [Path(p.split('"')[1]).name for p in
                                         kit.model_lines("ss") if p.startswith(".include")]


def _models_kit(tmp_path, text):
    k = fake_kit(tmp_path, {FAKE_NAME: FAKE})
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(text)
    return k


def test_model_lines_leave_out_the_legacy_models(tmp_path):
    k = _models_kit(tmp_path, ".lib tt\n.param a=1\n.include continuous/models_fet.spice\n"
                              ".include corners/tt.spice\n.endl tt\n"
                              ".lib ss\n.include continuous/other.spice\n.endl ss\n")
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    assert k.model_lines("tt") == [".param a=1",
                                   f'.include "{combined / "continuous/models_fet.spice"}"']


def test_model_lines_fail_without_section_or_fet_models(tmp_path):
    k = _models_kit(tmp_path, ".lib tt\n.include corners/tt.spice\n.endl tt\n")
    with pytest.raises(OrsacError, match="no section 'ff'"):
        k.model_lines("ff")
    with pytest.raises(OrsacError, match="no continuous FET models"):
        k.model_lines("tt")
