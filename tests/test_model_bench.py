from pathlib import Path

import pytest

from model import bench, spice

CASES = Path(__file__).resolve().parent / "cases" / "model"


def test_table_is_read_by_column_name():
    table = spice.read_table(CASES / "table_good.txt", ("frequency", "loop_im"))
    assert list(table["frequency"]) == pytest.approx([10.0, 11.220184543, 12.589254118])
    assert table["loop_im"][2] == pytest.approx(-0.28389403291)


@pytest.mark.parametrize("case", ["table_ragged.txt", "table_text.txt", "table_nan.txt",
                                  "no_such_table.txt"])
def test_garbled_or_missing_table_fails(case):
    with pytest.raises(spice.SimulationError):
        spice.read_table(CASES / case, ("frequency", "loop_re"))


def test_table_without_the_column_fails():
    with pytest.raises(spice.SimulationError, match="no column beta_re"):
        spice.read_table(CASES / "table_good.txt", ("frequency", "beta_re"))


def test_printed_value_is_read():
    log = (CASES / "run_passed.log").read_text()
    assert spice.check_log(log, "loop") == log
    assert spice.printed(log, "vout_v") == pytest.approx(1.1948522699)


def test_missing_printed_value_fails():
    log = (CASES / "run_passed.log").read_text()
    with pytest.raises(spice.SimulationError):
        spice.printed(log, "bufin_v")


@pytest.mark.parametrize("case, words", [("run_aborted.log", "no such vector"),
                                         ("run_missing_vector.log", "not available")])
def test_failed_run_is_caught_despite_a_printed_level(case, words):
    log = (CASES / case).read_text()
    with pytest.raises(spice.SimulationError, match=words):
        spice.check_log(log, case)


def test_timestep_failure_is_caught():
    log = "Initial Transient Solution\ndoAnalyses: TRAN:  Timestep too small; time = 7e-05\n"
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.check_log(log, "kick")


@pytest.mark.parametrize("value", [1.10, 1.30])
def test_level_in_a_wrong_state_fails(value):
    with pytest.raises(bench.BenchError, match="wrong state"):
        bench.check_level("transistor_vout_v", value, 1.164, 1.236)
    assert bench.check_level("transistor_vout_v", 1.197, 1.164, 1.236) == 1.197


def test_include_is_made_local(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "build" / "logic").mkdir(parents=True)
    (root / "build" / "logic" / "Tac.vvp").write_text("code")
    source = root / "benches" / "tac.inc"
    source.write_text('.model rtl d_cosim sim_args=["$ROOT/build/logic/Tac.vvp"]\n'
                      ".include tac_buffer.inc\n.include /abs/other.inc\n")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setattr(bench, "ROOT", root)
    text = bench.local_include(source, run).read_text()
    assert 'sim_args=["./root_tac.vvp"]' in text
    assert (run / "root_tac.vvp").read_text() == "code"
    assert f".include {root / 'benches' / 'tac_buffer.inc'}" in text
    assert ".include /abs/other.inc" in text


def test_include_needing_an_unbuilt_file_fails(tmp_path, monkeypatch):
    source = tmp_path / "tac.inc"
    source.write_text('sim_args=["$ROOT/build/logic/missing.vvp"]\n')
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.BenchError, match="make logic"):
        bench.local_include(source, tmp_path)


def test_bench_outside_signoff_prints_no_figure(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


def test_bench_with_a_failed_run_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))

    def failed(*arguments):
        raise spice.SimulationError("kick.sp: ngspice exited with 1")

    monkeypatch.setattr(bench, "simulate", failed)
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "exited with 1" in captured.err
