import re
import shutil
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


@pytest.mark.parametrize("text, value", [("129.1u", 129.1e-6), ("80f", 80e-15), ("1meg", 1e6),
                                         ("1M", 1e-3), ("2.5e-9", 2.5e-9), ("10", 10.0)])
def test_spice_number_is_read_with_its_scale(text, value):
    assert spice.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "12x", "u", "{tkick}", "1.2.3n"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(spice.SimulationError):
        spice.number(text)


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


# sizes and timing from the macro's benches

BENCH_FILES = ("macro_pins.inc", "kick_train.inc", "kick.sp", "buffer_loop.sp")


@pytest.fixture
def benches(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "ip").mkdir()
    for name in BENCH_FILES:
        shutil.copyfile(bench.ROOT / "benches" / name, tmp_path / "benches" / name)
    shutil.copyfile(bench.ROOT / "ip" / "ref_buffer.spice", tmp_path / "ip" / "ref_buffer.spice")
    return tmp_path


def edit(root, name, old, new):
    path = root / ("ip" if name.endswith(".spice") else "benches") / name
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


def test_sizes_are_read_from_the_benches(benches):
    sizes = bench.bench_sizes(benches)
    assert sizes.decoupling == "w=129.1u l=129.1u"
    assert sizes.load == "w=134.2u l=134.2u"
    assert sizes.dac == "w=36.5u l=36.5u"
    assert sizes.wire == "80f"
    assert (sizes.ramp, sizes.tkick, sizes.kick_start) == ("10u", "70u", pytest.approx(70e-6))
    assert sizes.kicks == 10
    assert sizes.period == pytest.approx(1e-6)
    assert sizes.connected == pytest.approx(600e-9)
    assert sizes.bias_diode == "w=4u l=4u"


def test_sizes_follow_the_benches(benches):
    edit(benches, "macro_pins.inc", "cap_cmim w=129.1u l=129.1u", "cap_cmim w=140u l=140u")
    edit(benches, "kick_train.inc", "2n 2n 600n 1u 10)", "2n 2n 500n 2u 8)")
    edit(benches, "kick.sp", "while k < 10", "while k < 8")
    edit(benches, "buffer_loop.sp", "foreach cw 129.1u 134.2u", "foreach cw 129.1u 150u")
    edit(benches, "buffer_loop.sp", "cparasitic c=80f", "cparasitic c=120f")
    edit(benches, "ref_buffer.spice", "XMNB ibias ibias avss avss sg13_hv_nmos w=4u l=4u",
         "XMNB ibias ibias avss avss sg13_hv_nmos w=8u l=2u")
    sizes = bench.bench_sizes(benches)
    assert sizes.bias_diode == "w=8u l=2u"
    assert (sizes.decoupling, sizes.load, sizes.wire) == ("w=140u l=140u", "w=150u l=150u", "120f")
    assert (sizes.kicks, sizes.period, sizes.connected) == (8, pytest.approx(2e-6),
                                                            pytest.approx(500e-9))


@pytest.mark.parametrize("name, old, new", [
    ("macro_pins.inc", "XCDEC vout 0 cap_cmim", "XCDEC vout 0 cap_mim"),
    ("kick_train.inc", "XCDAC dac 0 cap_cmim", "* XCDAC dac 0 cap_cmim"),
    ("kick_train.inc", "VCONN conn_in 0 PULSE", "VCONN conn_in 0 PWL"),
    ("kick.sp", ".param ramp=10u tkick=70u", ".param ramp=10u"),
    ("kick.sp", "while k < 10", "while k < kicks"),
    ("buffer_loop.sp", "foreach cw 129.1u 134.2u", "foreach cw 129.1u"),
    ("buffer_loop.sp", "cap_cmim w={cw} l={cw}", "cap_cmim w=129.1u l=129.1u"),
    ("buffer_loop.sp", "XWVOUT out 0 cparasitic c=80f", "XWVOUT out 0 cparasitic c=80f\nXW2 a 0 c\n"
                                                         "XWVOUT out 0 cparasitic c=80f"),
    ("ref_buffer.spice", "XMNB ibias ibias avss avss", "XMNB ibias ibias avss 0"),
])
def test_bench_without_its_line_fails(benches, name, old, new):
    edit(benches, name, old, new)
    with pytest.raises(bench.BenchError, match=name):
        bench.bench_sizes(benches)


def test_garbled_size_fails(benches):
    edit(benches, "kick_train.inc", "w=36.5u l=36.5u", "w=36.5q l=36.5u")
    with pytest.raises(bench.BenchError, match="kick_train.inc, the DAC capacitor: '36.5q'"):
        bench.bench_sizes(benches)


def test_missing_bench_file_fails(benches):
    (benches / "benches" / "kick.sp").unlink()
    with pytest.raises(bench.BenchError, match="kick.sp is missing"):
        bench.bench_sizes(benches)


def test_kick_counts_that_disagree_fail(benches):
    edit(benches, "kick.sp", "while k < 10", "while k < 9")
    with pytest.raises(bench.BenchError, match="fires 10"):
        bench.bench_sizes(benches)


# the buffer's runs take the core's bias and bufin

CORE_LOG = "bufin_v = 1.0415631028e+00\nib_buf_a = 1.7321000000e-05\n"


def test_core_levels_are_read():
    assert bench.core_levels(CORE_LOG) == (pytest.approx(1.0415631028), pytest.approx(17.321e-6))


@pytest.mark.parametrize("log, error", [
    ("bufin_v = 1.0415631028e+00\n", spice.SimulationError),
    ("bufin_v = 1.0415631028e+00\nib_buf_a = -4.1e-06\n", bench.BenchError),
    ("bufin_v = 0.2\nib_buf_a = 4.1e-06\n", bench.BenchError),
])
def test_core_run_without_a_bias_or_in_a_wrong_state_fails(log, error):
    with pytest.raises(error):
        bench.core_levels(log)


def test_buffer_runs_take_the_core_run(tmp_path, monkeypatch):
    order = []

    def run(deck, folder):
        order.append(deck.name)
        return CORE_LOG if deck.name == "noise_core.sp" else "vout_v = 1.197\n"

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "start", lambda deck, folder: (None, None))
    monkeypatch.setattr(spice, "finish", lambda process, log, deck: "kick log")
    monkeypatch.setattr(bench, "local_include", lambda source, folder: folder / "tac.inc")
    logs = bench.simulate(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice",
                          bench.bench_sizes())

    assert order == ["noise_core.sp", "dc.sp", "loop.sp", "noise_buffer.sp"]
    assert logs["kick"] == "kick log"
    for name in order[1:]:
        deck = (tmp_path / name).read_text()
        assert "IBIAS 0 ibias 1.7321e-05\n" in deck
        assert re.search(r"^VINP inp 0 (DC )?1.0415631", deck, re.MULTILINE)
    kick = (tmp_path / "kick.sp").read_text()
    assert ".param ramp=10u tkick=70u\n" in kick
    assert ".csparam tstop=8e-05\n" in kick
