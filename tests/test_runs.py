# ---------------------------------------------------------------------------------------------
# test_runs.py    one deck's run and the queue of cores
# ---------------------------------------------------------------------------------------------
import threading
from pathlib import Path

import pytest

from orsac import OrsacError, runs
from orsac.ngspice import Cache, RunLabel, RunStats
from orsac.runs import Cores, Job, Stopped, Tally, run

LABEL = RunLabel("sky130_fd_sc_hd__fa_1", "tt_025C_1v20", "row0")


@pytest.fixture
def ngspice(monkeypatch):
    """A stand-in ngspice run: writes run.raw into the run folder, takes 2.5 s of CPU."""
    calls = []

    def fake(text, folder, label, raw_names=("run.raw",), timeout_s=0):
        calls.append(text)
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "run.raw").write_text("raw\n")
        return RunStats(str(label), 2.5, 3.0)
    monkeypatch.setattr(runs, "cache_key", lambda text, context, label="": f"{len(text):064d}")
    monkeypatch.setattr(runs, "run_deck", fake)
    return calls


def job(folder: Path, measure=lambda folder: {"delay": 0.1}, text="deck\n") -> Job:
    return Job(text, {"kind": "arc"}, LABEL, folder, measure)


# == Cache look-up, run, measurement, store ===================================================

def test_a_miss_runs_measures_stores_and_drops_the_raw(tmp_path, ngspice):
    cache, spent, said = Cache(tmp_path / "cache"), Tally(), []
    result = run(job(tmp_path / "row0"), cache, Cores(1).queue(1), spent,
                 lambda: said.append("started"))
    assert result == {"delay": 0.1} and ngspice == ["deck\n"] and said == ["started"]
    assert spent.runs == 1 and spent.cached == 0 and spent.cpu_s == 2.5
    assert not list((tmp_path / "row0").glob("*.raw"))

    # the same deck again comes from the cache, no run, nothing said
    again = Tally()
    assert run(job(tmp_path / "row0"), cache, Cores(1).queue(1), again, pytest.fail) == result
    assert again == Tally(runs=0, cached=1) and len(ngspice) == 1


def test_a_failed_measurement_counts_its_run_and_stores_nothing(tmp_path, ngspice):
    def broken(folder):
        raise OrsacError("row0: the output never settles")
    cache, spent = Cache(tmp_path / "cache"), Tally()
    with pytest.raises(OrsacError, match="never settles"):
        run(job(tmp_path / "row0", broken), cache, Cores(1).queue(1), spent)
    assert spent.runs == 1 and spent.cpu_s == 2.5
    assert not list((tmp_path / "row0").glob("*.raw"))
    assert not (tmp_path / "cache").exists() or not list((tmp_path / "cache").iterdir())


# == Places on the queue ======================================================================

@pytest.mark.parametrize("fail", [False, True])
def test_a_deck_that_takes_no_core_gives_its_place_back(tmp_path, ngspice, monkeypatch, fail):
    """One core, two places queued, the larger first: its deck comes from the cache (or its
    key fails), and the smaller deck then takes the core instead of waiting for ever."""
    cache = Cache(tmp_path / "cache")
    run(job(tmp_path / "warm", text="large\n"), cache, Cores(1).queue(1), Tally())
    if fail:
        monkeypatch.setattr(runs, "cache_key", lambda text, context, label="": (
            (_ for _ in ()).throw(OrsacError("no ngspice")) if text == "large\n"
            else f"{len(text):064d}"))
    cores = Cores(1)
    large, small = cores.queue(10), cores.queue(1)
    done = []

    def second():
        done.append(run(job(tmp_path / "small", text="small deck\n"), cache, small, Tally()))
    worker = threading.Thread(target=second, daemon=True)
    worker.start()
    if fail:
        with pytest.raises(OrsacError, match="no ngspice"):
            run(job(tmp_path / "large", text="large\n"), cache, large, Tally())
    else:
        run(job(tmp_path / "large", text="large\n"), cache, large, Tally())
    worker.join(timeout=10)
    assert not worker.is_alive() and done == [{"delay": 0.1}] and cores._queued == []


def test_a_stopped_pool_starts_no_queued_deck(tmp_path, ngspice):
    cores = Cores(1)
    turn = cores.queue(1)
    cores.stop("row1 failed")
    with pytest.raises(Stopped, match="not started, because row1 failed"):
        run(job(tmp_path / "row0"), Cache(tmp_path / "cache"), turn, Tally())
    assert ngspice == [] and cores._queued == []

