# ---------------------------------------------------------------------------------------------
# test_deep_replay.py    the plain decks of scripts/deep_replay.py
# ---------------------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "deep_replay.py"
spec = importlib.util.spec_from_file_location("deep_replay", SCRIPT)
replay = importlib.util.module_from_spec(spec)
spec.loader.exec_module(replay)

VDD, WINDOW, RAMP = 1.2, 10e-9, 0.2e-9


def _verdict(tmp_path):
    netlist = tmp_path / "fa.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM\n"
                       ".ends\n")
    return dict(cell="sky130_fd_sc_hd__fa_1", corner="ss_n40C_1v14", inputs=["A", "B", "CIN"],
                outputs=["COUT", "SUM"], process="ss", vdd=VDD, temp=-40, netlist=str(netlist),
                reference_load_pf=0.007, ramp_s=RAMP, window_s=WINDOW)


def _numbers(text):
    return [float(x) for x in text.split()]


def test_sources_ramp_at_each_window_start_from_the_first_state():
    """States A + 2 B + 4 CIN: 1, 3, 7, 6. A is high from the DC point and falls at 20 ns; B
    rises at 0 s and CIN at 10 ns; every source ends at 30 ns."""
    states = [1, 3, 7, 6]
    a, b, cin = (_numbers(replay.pwl(states, i, 3, VDD, WINDOW, RAMP)) for i in range(3))
    assert a == pytest.approx([0, VDD, 20e-9, VDD, 20.2e-9, 0, 30e-9, 0])
    assert b == pytest.approx([0, 0, 0.2e-9, VDD, 30e-9, VDD])
    assert cin == pytest.approx([0, 0, 10e-9, 0, 10.2e-9, VDD, 30e-9, VDD])


def test_the_deck_times_the_last_step_from_its_input_to_the_last_output_crossing(tmp_path):
    verdict = _verdict(tmp_path)
    deck = replay.replay_deck(verdict, [1, 3, 7, 6], 0, "SUM", False, Path("/opt/pdk/sky130A"))
    assert "X1 in_A in_B in_CIN 0 0 vdd vdd out_COUT out_SUM sky130_fd_sc_hd__fa_1" in deck
    assert ".tran 1.000000e-10 3.000000000000e-08 0 1.000000e-10" in deck
    assert (".meas tran replay_delay TRIG v(in_A) VAL=0.6 TD=2.000000000000e-08 FALL=1 "
            "TARG v(out_SUM) VAL=0.6 CROSS=LAST") in deck
    assert "CCOUT out_COUT 0 7.000000000e-15" in deck and ".temp -40" in deck
    assert 'sky130.lib.spice" ss' in deck


def test_a_port_that_is_neither_pin_nor_supply_fails(tmp_path):
    verdict = _verdict(tmp_path)
    Path(verdict["netlist"]).write_text(".subckt sky130_fd_sc_hd__fa_1 A B CIN X VPWR COUT "
                                        "SUM\n")
    with pytest.raises(replay.ReplayError, match="port X"):
        replay.replay_deck(verdict, [1, 3], 0, "SUM", False, Path("/opt/pdk/sky130A"))


@pytest.mark.parametrize("orsac_ps, replay_ps, agrees", [
    (8000.0, 8039.9, True), (8000.0, 8040.1, False), (8000.0, 7960.1, True),
    (500.0, 500.9, True), (500.0, 501.1, False), (8000.0, 16000.0, False)])
def test_the_bound_is_half_a_percent_from_a_nanosecond_else_one_ps(orsac_ps, replay_ps, agrees):
    c = replay.check("x", orsac_ps, replay_ps, 1.0, "deck")
    assert c["agrees"] is agrees


@pytest.mark.parametrize("shares, pick", [((0.2, 0.7), 1), ((0.7, 0.2), 0)])
def test_the_largest_excess_of_any_cell_is_replayed(shares, pick):
    verdicts = [dict(cell=f"c{k}", excess=[dict(delay_share=s), dict(delay_share=s / 2)])
                for k, s in enumerate(shares)]
    verdict, row = replay.largest_excess(verdicts)
    assert verdict["cell"] == f"c{pick}" and row["delay_share"] == 0.7


@pytest.mark.parametrize("text", [None, "{", "{}"])
def test_a_missing_or_garbled_verdict_fails(tmp_path, capsys, text):
    folder = tmp_path / "b" / "deep_ext" / "ss_n40C_1v14"
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "fa_1.json").write_text(text)
    rc = replay.main(["--build", str(tmp_path / "b"), "--corner", "ss_n40C_1v14", "--cell",
                      "fa_1", "--out", str(tmp_path / "r.json")])
    assert rc == 2 and "deep verdict" in capsys.readouterr().err
    assert not (tmp_path / "r.json").exists()


def test_a_replay_whose_states_differ_from_the_tour_fails(tmp_path):
    verdict = dict(_verdict(tmp_path), depth=4, deeper=5)
    row = dict(delay_worst_tour="deep", delay_deep_window=10, delay_deep_states=[0, 1, 3, 7, 6],
               prev=7, cur=6, output="SUM", delay_worst_ps=100.0)
    with pytest.raises(replay.ReplayError, match="window 10 of the 4-step tour ends"):
        replay.excess_check(verdict, row, Path("/opt/pdk/sky130A"), tmp_path)
