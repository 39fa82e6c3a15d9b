# ---------------------------------------------------------------------------------------------
# test_library.py    misses of the whole library against the pending list
# ---------------------------------------------------------------------------------------------

import pytest

from orsac import OrsacError
from orsac.library import cell_key, corner_key, pending_rows, unlisted

FA = "sky130_fd_sc_hd__fa_4"
MISS = {"cell": FA, "passes": False,
        "tables": [{"table": "cell_rise", "ratio": 0.4, "worst_error_pct": 2.0,
                     "worst_error_ps": 3.0},
                    {"table": "fall_transition", "ratio": 1.3, "worst_error_pct": 6.5,
                     "worst_error_ps": 9.1}]}


def test_pending_rows(tmp_path):
    p = tmp_path / "pending"
    p.write_text("# comment\n\nhd_adders:liberty:x/present  not built yet: x\n"
                 "part:y  two  spaces inside\n")
    assert pending_rows(p) == {"hd_adders:liberty:x/present": "not built yet: x",
                               "part:y": "two  spaces inside"}


@pytest.mark.parametrize("text", ["key-without-reason\n", "key one-space reason\n",
                                  "  indented  row\n"])
def test_garbled_pending_line_fails(tmp_path, text):
    p = tmp_path / "pending"
    p.write_text(text)
    with pytest.raises(OrsacError, match="not a row"):
        pending_rows(p)


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(OrsacError, match="pending list does not exist"):
        pending_rows(tmp_path / "absent")


def test_missed_cell_must_stand_by_its_own_key():
    key = cell_key("hd_adders", FA, "ss_n40C_1v14")
    assert key == "hd_adders:liberty:sky130_fd_sc_hd__fa_4/ss_n40C_1v14/present"
    problems = unlisted("hd_adders", "ss_n40C_1v14", [(FA, MISS)], True, {})
    assert len(problems) == 1
    # the worst class is named with its figure, whatever the order of the classes
    assert "6.5 % (9.1 ps) in fall_transition" in problems[0]
    flipped = dict(MISS, tables=MISS["tables"][::-1])
    assert unlisted("hd_adders", "ss_n40C_1v14", [(FA, flipped)], True, {}) == problems
    assert unlisted("hd_adders", "ss_n40C_1v14", [(FA, MISS)], True, {key: "6.5 %"}) == []


def test_wildcard_or_other_corner_row_does_not_list_a_miss():
    rows = {f"hd_adders:liberty:{FA}/*/present": "not built yet",
            cell_key("hd_adders", FA, "ss_125C_1v14"): "elsewhere",
            cell_key("ci_sample", FA, "ss_n40C_1v14"): "other configuration"}
    assert len(unlisted("hd_adders", "ss_n40C_1v14", [(FA, MISS)], True, rows)) == 1


def test_corner_without_library_must_be_listed():
    key = cell_key("hd_adders", FA, "ff_125C_1v26")
    rows = {key: "6.5 %"}
    problems = unlisted("hd_adders", "ff_125C_1v26", [(FA, MISS)], False, rows)
    assert len(problems) == 1 and corner_key("hd_adders", "ff_125C_1v26") in problems[0]
    rows[corner_key("hd_adders", "ff_125C_1v26")] = "no cell passed"
    assert unlisted("hd_adders", "ff_125C_1v26", [(FA, MISS)], False, rows) == []


def test_gate_verdict_must_be_fresh(tmp_path):
    import os
    from orsac.gate import fresh_files
    lib = tmp_path / "lib" / "c1" / "fa_4.lib"
    summary = tmp_path / "char" / "c1" / "fa_4.json"
    gate = tmp_path / "gate" / "c1" / "fa_4.json"
    with pytest.raises(OrsacError, match="no written library"):
        fresh_files(tmp_path, "c1", FA)
    for p in (lib, summary, gate):
        p.parent.mkdir(parents=True)
        p.write_text("x")
    os.utime(lib, (2000, 2000))
    os.utime(summary, (2000, 2000))
    os.utime(gate, (2000, 2000))
    fresh_files(tmp_path, "c1", FA)
    os.utime(gate, (1999, 1999))            # one second older than its Liberty
    with pytest.raises(OrsacError, match="older"):
        fresh_files(tmp_path, "c1", FA)
    gate.unlink()
    with pytest.raises(OrsacError, match="no gate verdict"):
        fresh_files(tmp_path, "c1", FA)


# the file the verdict is set against, its mtime less the verdict's, refused
@pytest.mark.parametrize("judged,offset_s,refused", [
    ("summary", 0, False),
    ("summary", 1, True),           # the verdict one second older
    ("summary", -1, False),         # the verdict one second newer
    ("liberty", 0, False),
    ("liberty", 1, True),
    ("liberty", -1, False),
])
def test_a_verdict_older_than_its_summary_or_liberty_is_refused(tmp_path, judged, offset_s,
                                                                refused):
    import os
    from orsac.build import RunFiles
    from orsac.gate import fresh_files
    files = RunFiles.of(tmp_path, "c1", FA)
    for name in ("liberty", "summary", "verdict"):
        path = getattr(files, name)
        path.parent.mkdir(parents=True)
        path.write_text("x")
        os.utime(path, (1990, 1990))
    os.utime(files.verdict, (2000, 2000))
    judged_path = getattr(files, judged)
    os.utime(judged_path, (2000 + offset_s, 2000 + offset_s))
    if refused:
        with pytest.raises(OrsacError, match=f"the gate verdict {files.verdict} is older than "
                                             f"{judged_path}; run orsac gate --netlist plain again"):
            fresh_files(tmp_path, "c1", FA)
    else:
        assert fresh_files(tmp_path, "c1", FA) == files


def test_a_verdict_without_its_run_summary_is_refused(tmp_path):
    from orsac.build import RunFiles
    from orsac.gate import fresh_files
    files = RunFiles.of(tmp_path, "c1", FA)
    for path in (files.liberty, files.verdict):
        path.parent.mkdir(parents=True)
        path.write_text("x")
    with pytest.raises(OrsacError, match="no run summary .*; run orsac char"):
        fresh_files(tmp_path, "c1", FA)
