import pytest

import census

PERIOD = census.PERIOD
CYCLES = 299
TSTOP = CYCLES * PERIOD + 2e-9
HEAD = "Circuit: * run at tt, 1.2 v, 27 c\n"
STALL = 'doAnalyses: TRAN:  Timestep too small; time = 2.44412e-06, timestep = 2.5e-21: trouble with node "clk"\n'
USAGE = "Transient iterations = 436000\nTransient analysis time = 1200.5\n"


def write_run(out, deck, level, log, end=None, corner="tt", sample=0):
    """A run folder laid out as census.simulate leaves it."""
    folder = census.run_folder(str(out), deck, corner, level)
    condition = f"{corner}_ncycles_{CYCLES}.0" + (f"_sample_{sample}" if sample else "")
    run = out / folder[len(str(out)) + 1:] / "spec" / deck / condition
    run.mkdir(parents=True)
    (run / "run.log").write_text(log)
    if end is not None:
        (run / f"{deck}.txt").write_text(f"time v(clk)\n0 0\n{end:.9e} 1.2\n")
    return run


def test_stop_time_is_read():
    kind, time, _ = census.outcome(HEAD + STALL + "transient stopped early at 2.44e-06 s, no figures\n", None, TSTOP)
    assert (kind, time) == ("stopped", 2.44412e-06)


def test_stop_is_placed_in_its_cycle():
    cycle, edge, after = census.place(2.44412e-06)
    assert (cycle, edge) == (12, "fall")
    assert after == pytest.approx(2444.12 - 12.5 * 195.3125, abs=1e-3)


def test_place_after_rise_and_fall():
    cycle, edge, after = census.place(10 * PERIOD + 0.4e-9)
    assert (cycle, edge) == (10, "rise")
    assert after == pytest.approx(0.4, abs=1e-6)
    cycle, edge, after = census.place(12 * PERIOD + PERIOD / 2 + 2.5e-9)
    assert (cycle, edge) == (12, "fall")
    assert after == pytest.approx(2.5, abs=1e-6)


def test_full_record_is_through():
    assert census.outcome(HEAD + USAGE, TSTOP, TSTOP)[:2] == ("through", TSTOP)


def test_error_before_the_transient_is_a_failed_start():
    log = HEAD + "Error: no such vector time\n"
    kind, _, note = census.outcome(log, None, TSTOP)
    assert kind == "failed start"
    assert "no such vector" in note


def test_no_record_and_no_message_is_a_failed_start():
    assert census.outcome(HEAD, None, TSTOP)[0] == "failed start"


def test_stop_at_the_start_is_a_failed_start():
    log = HEAD + "doAnalyses: TRAN:  Timestep too small; time = 0, timestep = 1e-21\n"
    assert census.outcome(log, None, TSTOP)[0] == "failed start"
    log = HEAD + "transient stopped early at 0 s, no figures\n"
    assert census.outcome(log, None, TSTOP)[0] == "failed start"


def test_early_stop_without_time_step_message_is_placed():
    log = HEAD + "Error: singular matrix\ntransient stopped early at 1.5e-05 s, no figures\n"
    kind, time, note = census.outcome(log, None, TSTOP)
    assert (kind, time) == ("stopped", 1.5e-05)
    assert "singular" in note


def test_short_record_without_message_fails():
    with pytest.raises(census.CensusError):
        census.outcome(HEAD, TSTOP / 2, TSTOP)


def test_full_record_beside_stop_message_fails():
    with pytest.raises(census.CensusError):
        census.outcome(HEAD + STALL, TSTOP, TSTOP)


def test_garbled_log_fails():
    with pytest.raises(census.CensusError):
        census.outcome("\x00\x17 binary noise", TSTOP, TSTOP)


def test_usage_is_read_and_absent_usage_is_none():
    assert census.usage(USAGE) == {"iterations": 436000, "seconds": 1200.5}
    assert census.usage(HEAD) == {"iterations": None, "seconds": None}


def test_summary_counts_each_deck_and_corner(tmp_path, capsys):
    write_run(tmp_path, "mod_dc", 0.1251, HEAD + STALL + USAGE)
    write_run(tmp_path, "mod_dc", 0.1250, HEAD + USAGE, end=TSTOP)
    write_run(tmp_path, "mod_sine", 0.2500, HEAD + "Error: singular matrix\n")
    write_run(tmp_path, "mod_dc", 0.1250, HEAD + USAGE, end=TSTOP, corner="ss")
    table = census.summary(str(tmp_path), ["mod_dc", "mod_sine"], ["tt", "ss"], CYCLES)
    assert [run["kind"] for _, _, run in table[("mod_dc", "tt")]] == ["through", "stopped"]
    assert table[("mod_dc", "tt")][0][0] == pytest.approx(0.125)
    assert [run["kind"] for _, _, run in table[("mod_sine", "tt")]] == ["failed start"]
    assert [run["kind"] for _, _, run in table[("mod_dc", "ss")]] == ["through"]
    assert census.report(table, CYCLES) == 2
    text = capsys.readouterr().out
    assert "mod_dc at tt: 2 runs, 1 through, 1 stopped, 0 failed starts" in text
    assert "cycle 12" in text
    assert "mod_sine at tt: 1 runs, 0 through, 0 stopped, 1 failed starts" in text
    assert f"{436000 / (TSTOP / PERIOD):.0f} Newton iterations per clock" in text


def test_summary_of_garbled_record_fails(tmp_path):
    run = write_run(tmp_path, "mod_dc", 0.1250, HEAD)
    (run / "mod_dc.txt").write_text("time v(clk)\n0 0\nnot a number\n")
    with pytest.raises(census.CensusError):
        census.summary(str(tmp_path), ["mod_dc"], ["tt"], CYCLES)


def test_summary_of_missing_log_fails(tmp_path):
    run = write_run(tmp_path, "mod_dc", 0.1250, HEAD + STALL)
    (run / "run.log").unlink()
    with pytest.raises(census.CensusError):
        census.summary(str(tmp_path), ["mod_dc"], ["tt"], CYCLES)


def test_summary_of_garbled_log_fails(tmp_path):
    write_run(tmp_path, "mod_sine", 0.2500, "\x00\x00\x00", end=TSTOP)
    with pytest.raises(census.CensusError):
        census.summary(str(tmp_path), ["mod_sine"], ["tt"], CYCLES)


def test_empty_census_fails(tmp_path):
    with pytest.raises(census.CensusError):
        census.summary(str(tmp_path), ["mod_dc"], ["tt"], CYCLES)


def test_mismatch_samples_count_as_runs(tmp_path, capsys):
    write_run(tmp_path, "mod_dc", 0.1250, HEAD + USAGE, end=TSTOP)
    write_run(tmp_path, "mod_dc", 0.1250, HEAD + USAGE, end=TSTOP, sample=1)
    write_run(tmp_path, "mod_dc", 0.1250, HEAD + STALL + USAGE, sample=2)
    table = census.summary(str(tmp_path), ["mod_dc"], ["tt"], CYCLES, {"mod_dc": 2})
    runs = table[("mod_dc", "tt")]
    assert [(label, run["kind"]) for _, label, run in runs] == [
        ("nominal", "through"), ("sample 1", "through"), ("sample 2", "stopped")]
    assert census.report(table, CYCLES) == 1
    text = capsys.readouterr().out
    assert "vin 0.1250 V, sample 2: stopped at 2.4441 us, cycle 12" in text
    assert "mod_dc at tt: 3 runs, 2 through, 1 stopped" in text


def test_missing_mismatch_sample_fails(tmp_path):
    write_run(tmp_path, "mod_dc", 0.1250, HEAD + USAGE, end=TSTOP)
    write_run(tmp_path, "mod_dc", 0.1250, HEAD + USAGE, end=TSTOP, sample=2)
    with pytest.raises(census.CensusError, match="expected"):
        census.summary(str(tmp_path), ["mod_dc"], ["tt"], CYCLES, {"mod_dc": 2})


def test_unasked_mismatch_sample_fails(tmp_path):
    write_run(tmp_path, "mod_dc", 0.1250, HEAD + USAGE, end=TSTOP)
    write_run(tmp_path, "mod_dc", 0.1250, HEAD + USAGE, end=TSTOP, sample=1)
    with pytest.raises(census.CensusError):
        census.summary(str(tmp_path), ["mod_dc"], ["tt"], CYCLES)


def test_finished_counts_every_run_of_a_folder(tmp_path):
    write_run(tmp_path, "mod_dc", 0.1250, HEAD + USAGE, end=TSTOP)
    write_run(tmp_path, "mod_dc", 0.1250, HEAD + STALL, sample=1)
    folder = census.run_folder(str(tmp_path), "mod_dc", "tt", 0.1250)
    assert not census.finished(folder, "mod_dc", 2)
    write_run(tmp_path, "mod_dc", 0.1250, HEAD + USAGE, end=TSTOP, sample=2)
    assert not census.finished(folder, "mod_dc", 3)
    (tmp_path / folder[len(str(tmp_path)) + 1:] / "spec" / "mod_dc" / f"tt_ncycles_{CYCLES}.0_sample_1"
     / "run.log").write_text(HEAD + USAGE)
    assert census.finished(folder, "mod_dc", 3)


def test_samples_need_a_job_each_beside_the_nominal_run(tmp_path):
    with pytest.raises(census.CensusError, match="need 5 jobs"):
        census.main(["--decks", "mod_dc", "--samples", "4", "--jobs", "4", "--out", str(tmp_path)])
