# ---------------------------------------------------------------------------------------------
# test_measure.py    measurement on synthetic waveforms worked by hand
# ---------------------------------------------------------------------------------------------

import numpy as np
import pytest

from orsac import OrsacError
from orsac.measure import (MeasureError, Thresholds, Wave, crossings, first_input_time,
                           integrate, output_edge)
from orsac.ngspice import NgspiceError, read_raw

TH = Thresholds(vdd=1.0)


def pwl(points, step=1e-12):
    """Sampled piecewise-linear waveform."""
    ts = np.array([p[0] for p in points])
    vs = np.array([p[1] for p in points])
    t = np.arange(ts[0], ts[-1] + step / 2, step)
    return t, np.interp(t, ts, vs)


# == Crossings, delays and slews ==============================================================

def test_crossing_interpolates_between_samples():
    # samples at 0 and 1 ns, 0.2 V -> 0.7 V: 0.5 V is reached at 0.6 ns
    times, senses = crossings(np.array([0.0, 1e-9]), np.array([0.2, 0.7]), 0.5)
    assert times == pytest.approx([0.6e-9])
    assert list(senses) == [1]


def test_rising_output_delay_and_slew_by_hand():
    # input rises 0->1 V over 100..200 ps: 50 % at 150 ps
    t, vin = pwl([(0, 0), (100e-12, 0), (200e-12, 1), (1e-9, 1)])
    # output rises 0->1 V over 300..400 ps: 50 % at 350 ps; 20 % at 320, 80 % at 380 ps
    _, vout = pwl([(0, 0), (300e-12, 0), (400e-12, 1), (1e-9, 1)])
    tin, tlast = first_input_time({"A": (Wave(t, vin), True)}, TH, "case")
    assert tin == pytest.approx(150e-12, abs=1e-15)
    r = output_edge(Wave(t, vout), 0, 1, TH, 1.0, "case")
    assert r.last_cross - tin == pytest.approx(200e-12, abs=1e-15)
    assert r.slew == pytest.approx(60e-12, abs=1e-15)
    assert (r.hazard, r.glitch, r.n_cross) == (False, False, 1)


def test_slew_divided_by_derate():
    # same 60 ps edge, derate 0.5: the table value is 120 ps
    t, vout = pwl([(0, 1), (300e-12, 1), (400e-12, 0), (1e-9, 0)])
    derated = Thresholds(vdd=1.0, slew_derate_from_library=0.5)
    r = output_edge(Wave(t, vout), 1, 0, derated, 0.0, "case")
    assert r.slew == pytest.approx(120e-12, abs=1e-15)
    assert r.rising is False


def test_falling_edge_is_not_taken_for_a_rising_one():
    # a falling output judged as rising must fail (swapped sense)
    t, vout = pwl([(0, 1), (300e-12, 1), (400e-12, 0), (1e-9, 0)])
    with pytest.raises(MeasureError):
        output_edge(Wave(t, vout), 0, 1, TH, 1.0, "case")


# == Glitches, hazards and settling ===========================================================

def test_glitch_on_a_steady_output_is_reported():
    # the output should stay at 0 but pulses to 0.8 V: two crossings of 0.5 V
    t, v = pwl([(0, 0), (300e-12, 0), (350e-12, 0.8), (400e-12, 0), (1e-9, 0)])
    r = output_edge(Wave(t, v), 0, 0, TH, 0.0, "case")
    assert r.glitch and not r.changes and r.n_cross == 2


def test_small_bump_is_no_glitch():
    t, v = pwl([(0, 0), (300e-12, 0), (350e-12, 0.3), (400e-12, 0), (1e-9, 0)])
    assert not output_edge(Wave(t, v), 0, 0, TH, 0.0, "case").glitch


def test_hazard_with_odd_count_is_timed_at_the_last_crossing():
    # 0 -> 1 -> 0 -> 1: crossings at 325, 425 and 625 ps (each 50 % point of a 50 ps ramp)
    t, v = pwl([(0, 0), (300e-12, 0), (350e-12, 1), (400e-12, 1), (450e-12, 0),
                (600e-12, 0), (650e-12, 1), (2e-9, 1)])
    r = output_edge(Wave(t, v), 0, 1, TH, 1.0, "case")
    assert r.hazard and r.n_cross == 3
    assert r.last_cross == pytest.approx(625e-12, abs=1e-15)
    # the slew is the final edge's: 20 % at 610, 80 % at 640 ps
    assert r.slew == pytest.approx(30e-12, abs=1e-15)


def test_hazard_with_even_count_fails():
    # the output should rise but goes up and back down: two crossings, ends low
    t, v = pwl([(0, 0), (300e-12, 0), (350e-12, 1), (400e-12, 1), (450e-12, 0), (2e-9, 0)])
    with pytest.raises(MeasureError, match="even count|unsettled"):
        output_edge(Wave(t, v), 0, 1, TH, 0.0, "case")


def test_negative_delay_is_kept():
    # slow input: 50 % at 500 ps; the output already crossed at 350 ps
    t, vin = pwl([(0, 0), (0, 0), (1e-9, 1), (2e-9, 1)])
    _, vout = pwl([(0, 1), (300e-12, 1), (400e-12, 0), (2e-9, 0)])
    tin, _ = first_input_time({"A": (Wave(t, vin), True)}, TH, "case")
    r = output_edge(Wave(t, vout), 1, 0, TH, 0.0, "case")
    assert r.last_cross - tin == pytest.approx(-150e-12, abs=1e-15)


def test_missing_crossing_fails():
    t, v = pwl([(0, 0), (2e-9, 0)])
    with pytest.raises(MeasureError, match="never crosses"):
        output_edge(Wave(t, v), 0, 1, TH, 0.0, "case")


def test_unsettled_output_fails():
    # the output is still at 0.95 V at the end but the state's DC level is 1.0 V (1 % = 10 mV)
    t, v = pwl([(0, 0), (300e-12, 0), (2e-9, 0.95)])
    with pytest.raises(MeasureError, match="unsettled"):
        output_edge(Wave(t, v), 0, 1, TH, 1.0, "case")
    # just inside: 0.991 V settles against 1.0 V
    t, v = pwl([(0, 0), (300e-12, 0), (1e-9, 0.991), (2e-9, 0.991)])
    output_edge(Wave(t, v), 0, 1, TH, 1.0, "case")


def test_settling_is_judged_against_the_state_dc_level_not_the_rail():
    # the state's DC level is 0.97 V (a weak 1); 0.965 V is settled against it, not against 1 V
    t, v = pwl([(0, 0), (300e-12, 0), (400e-12, 0.965), (2e-9, 0.965)])
    output_edge(Wave(t, v), 0, 1, TH, 0.97, "case")
    with pytest.raises(MeasureError, match="unsettled"):
        output_edge(Wave(t, v), 0, 1, TH, 1.0, "case")


# == Inputs and integrals =====================================================================

def test_skewed_inputs_first_input_counts():
    # A at 150 ps, B 400 ps later at 550 ps (far past any tolerance): the transition starts at A
    t, va = pwl([(0, 0), (100e-12, 0), (200e-12, 1), (2e-9, 1)])
    _, vb = pwl([(0, 0), (500e-12, 0), (600e-12, 1), (2e-9, 1)])
    _, vout = pwl([(0, 0), (700e-12, 0), (800e-12, 1), (2e-9, 1)])
    first, last = first_input_time({"B": (Wave(t, vb), True), "A": (Wave(t, va), True)}, TH,
                                   "case")
    assert first == pytest.approx(150e-12, abs=1e-15)
    assert last == pytest.approx(550e-12, abs=1e-15)
    r = output_edge(Wave(t, vout), 0, 1, TH, 1.0, "case")
    assert r.last_cross - first == pytest.approx(600e-12, abs=1e-15)
    # the same inputs given in the other order give the same answer
    first2, _ = first_input_time({"A": (Wave(t, va), True), "B": (Wave(t, vb), True)}, TH,
                                 "case")
    assert first2 == first


def test_input_that_never_switches_fails():
    t, va = pwl([(0, 0), (2e-9, 0)])
    with pytest.raises(MeasureError, match="never crosses"):
        first_input_time({"A": (Wave(t, va), True)}, TH, "case")


def test_integrate_by_hand():
    # 2 mA for 1 ns, sampled unevenly, integrated over 0.25..0.75 ns: 1 pC
    t = np.array([0.0, 0.1e-9, 0.5e-9, 1e-9])
    y = np.full(4, 2e-3)
    assert integrate(t, y, 0.25e-9, 0.75e-9) == pytest.approx(1e-12)
    # a ramp 0..1 A over 1 ns integrated over the whole: 0.5 nC
    assert integrate(np.array([0, 1e-9]), np.array([0.0, 1.0]), 0, 1e-9) == pytest.approx(0.5e-9)


# == Raw reader ===============================================================================

def _write_raw(path, names, data, npoints=None):
    npoints = data.shape[0] if npoints is None else npoints
    head = ["Title: test", "Date: x", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {npoints}", "Variables:"]
    head += [f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
    head += ["Binary:"]
    with open(path, "wb") as fh:
        fh.write(("\n".join(head) + "\n").encode())
        fh.write(data.astype("<f8").tobytes())


def test_raw_reader_reads_a_written_file(tmp_path):
    data = np.array([[0.0, 0.1], [1e-9, 0.2], [2e-9, 0.3]])
    _write_raw(tmp_path / "a.raw", ["time", "v(a)"], data)
    (plot,) = read_raw(tmp_path / "a.raw")
    assert list(plot["v(a)"]) == [0.1, 0.2, 0.3]


def test_raw_reader_fails_on_a_cut_file(tmp_path):
    data = np.array([[0.0, 0.1], [1e-9, 0.2]])
    _write_raw(tmp_path / "a.raw", ["time", "v(a)"], data, npoints=5)
    with pytest.raises(NgspiceError, match="cut short"):
        read_raw(tmp_path / "a.raw")


def test_raw_reader_fails_on_garbage(tmp_path):
    (tmp_path / "g.raw").write_bytes(b"\x00\xff garbage without a header")
    with pytest.raises(NgspiceError):
        read_raw(tmp_path / "g.raw")
    with pytest.raises(NgspiceError, match="missing"):
        read_raw(tmp_path / "none.raw")


# == Crossings of a whole analysis ============================================================

@pytest.mark.parametrize("smooth", [False, True])
def test_trace_hands_out_each_windows_crossings_as_if_measured_alone(smooth):
    """A sine of period 0.8 ns sampled every 37 ps over 0..2 ns, two windows with a gap of
    samples between them: each window gets exactly the crossings of its own samples, and the
    crossing at 1.2 ns, whose samples lie in the gap, goes to neither."""
    from orsac.measure import Trace
    t = np.arange(0.0, 2.0e-9, 37e-12)
    v = 0.5 + 0.4 * np.sin(2 * np.pi * t / 0.8e-9)
    bounds = [(0.0, 1.15e-9), (1.25e-9, 2.0e-9)]
    trace = Trace(t, {"v(x)": v}, bounds)
    for w, (t0, t1) in enumerate(bounds):
        part = (t >= t0) & (t <= t1)
        want_t, want_s = crossings(t[part], v[part], 0.5, smooth)
        got_t, got_s = trace.crossings(w, "v(x)", 0.5, smooth)
        assert np.array_equal(got_t, want_t) and np.array_equal(got_s, want_s)
    every, _ = crossings(t, v, 0.5)
    handed = sum(trace.crossings(w, "v(x)", 0.5, smooth)[0].size for w in range(2))
    assert every.size == handed + 1
    assert np.any(np.abs(every - 1.2e-9) < 37e-12)


# == Trip points from the library header ======================================================

HEADER = {"input_threshold_pct_rise": 51.0, "input_threshold_pct_fall": 49.0,
          "output_threshold_pct_rise": 52.0, "output_threshold_pct_fall": 48.0,
          "slew_lower_threshold_pct_rise": 21.0, "slew_upper_threshold_pct_rise": 79.0,
          "slew_lower_threshold_pct_fall": 19.0, "slew_upper_threshold_pct_fall": 81.0,
          "slew_derate_from_library": 0.9, "time_unit": (1.0, "ns")}


def test_trip_points_are_read_under_liberty_names():
    th = Thresholds.from_header(HEADER, 1.8)
    assert th.vdd == 1.8
    for name, value in HEADER.items():
        if name != "time_unit":
            assert getattr(th, name) == value
    assert th.level(th.input_threshold_pct_rise) == pytest.approx(0.918)       # 51 % of 1.8 V


@pytest.mark.parametrize("name", ["input_threshold_pct_fall", "slew_derate_from_library"])
def test_a_header_without_a_trip_point_fails(name):
    header = {k: v for k, v in HEADER.items() if k != name}
    with pytest.raises(OrsacError, match=f"the library header gives no {name}"):
        Thresholds.from_header(header, 1.8)
