import pytest

import census

PERIOD = census.PERIOD
TSTOP = 64 * PERIOD + 2e-9
STALL = 'doAnalyses: TRAN:  Timestep too small; time = 2.44412e-06, timestep = 2.5e-21: trouble with node "clk"\n'


def write_run(folder, level, log, end=None):
    run = folder / "spec" / "mod_dc" / f"tt_ncycles_64.0_vin_{level}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(log)
    if end is not None:
        (run / "mod_dc.txt").write_text(f"time v(clk)\n0 0\n{end:.9e} 1.2\n")
    return run


def test_stop_time_is_read():
    assert census.outcome(STALL + "transient stopped early, no figures\n", None, TSTOP) == ("stopped", 2.44412e-06)


def test_full_record_is_through():
    assert census.outcome("No. of Data Rows : 9000\n", TSTOP, TSTOP) == ("through", TSTOP)


def test_short_record_without_message_fails():
    with pytest.raises(census.CensusError):
        census.outcome("", TSTOP / 2, TSTOP)


def test_no_record_and_no_message_fails():
    with pytest.raises(census.CensusError):
        census.outcome("Error: something else\n", None, TSTOP)


def test_early_stop_without_time_fails():
    with pytest.raises(census.CensusError):
        census.outcome("transient stopped early, no figures\n", None, TSTOP)


def test_place_after_rise_and_fall():
    cycle, edge, after = census.place(10 * PERIOD + 0.4e-9)
    assert (cycle, edge) == (10, "rise")
    assert after == pytest.approx(0.4, abs=1e-6)
    cycle, edge, after = census.place(12 * PERIOD + PERIOD / 2 + 2.5e-9)
    assert (cycle, edge) == (12, "fall")
    assert after == pytest.approx(2.5, abs=1e-6)


def test_summary_counts_and_sorts(tmp_path):
    write_run(tmp_path, "0.1252", STALL)
    write_run(tmp_path, "0.125", "done\n", end=TSTOP)
    runs = census.summary(str(tmp_path), 64)
    assert [kind for _, kind, _ in runs] == ["through", "stopped"]
    assert runs[0][0] == pytest.approx(0.125)


def test_summary_of_garbled_record_fails(tmp_path):
    run = write_run(tmp_path, "0.125", "done\n")
    (run / "mod_dc.txt").write_text("time v(clk)\n0 0\nnot a number\n")
    with pytest.raises(census.CensusError):
        census.summary(str(tmp_path), 64)


def test_summary_of_missing_log_fails(tmp_path):
    run = write_run(tmp_path, "0.125", STALL)
    (run / "run.log").unlink()
    with pytest.raises(census.CensusError):
        census.summary(str(tmp_path), 64)


def test_empty_census_fails(tmp_path):
    with pytest.raises(census.CensusError):
        census.summary(str(tmp_path), 64)
