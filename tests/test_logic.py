# ----------------------------------------------------------------------------
# test_logic.py  chop_clock bench figures from Icarus output
# ----------------------------------------------------------------------------
import pytest

from aros import logic
from aros.logvalues import BenchError

FINISH = "tb/chop_clock_tb.sv:265: $finish called at 375938500 (1ps)\n"


def test_count_reads_the_final_figure():
    text = "FAIL 10.0 ns: chop is 1, expected 0\nchecks = 244\nfailures = 3\n" + FINISH
    assert logic.count(text, "failures") == 3
    assert logic.count("reset_unknowns = 12\n" + FINISH, "reset_unknowns") == 12


def test_count_refuses_missing_repeated_and_garbled():
    for text in ("checks = 244\n" + FINISH,
                 "failures = 0\nfailures = 0\n" + FINISH,
                 "failures = x\n" + FINISH,
                 "failures = -1\n" + FINISH,
                 "failures = 0.5\n" + FINISH,
                 "failures =\n" + FINISH):
        with pytest.raises(BenchError):
            logic.count(text, "failures")


def test_count_refuses_a_bench_that_stopped_early():
    with pytest.raises(BenchError):
        logic.count("failures = 0\n", "failures")
    with pytest.raises(BenchError):
        logic.count(FINISH + "failures = 0\n", "failures")


def test_design_passes_both_benches(tmp_path):
    assert logic.run(tmp_path) == [("failures", 0), ("reset_unknowns", 0)]


def test_design_that_does_not_compile_fails(tmp_path, monkeypatch):
    broken = tmp_path / "chop_clock.sv"
    broken.write_text(logic.DESIGN.read_text().replace("endmodule", ""))
    monkeypatch.setattr(logic, "DESIGN", broken)
    with pytest.raises(BenchError):
        logic.run(tmp_path)
