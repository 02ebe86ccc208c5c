# Logic bench tests

import pytest

from ibf import logicbench
from ibf.logicbench import LogicBenchError

SV_FIGURES = logicbench.BENCHES["sv"].figures

SV_OUTPUT = """case reset_state
case search_nominal
  code 16, fault 0, 5140 cycles
  die 3: production 7, T 298, gm +4.27 %, code 5 (ideal 4.81), fc -0.48 %, 5213 cycles
failures = 2
cases = 20
dies = 44
worst_code_lsb = 0.7518
worst_fc_pct = 1.6211
search_cycles = 5140
rtl/tb/ibf_trim_ctrl_tb.sv:533: $finish called at 15529846127796 (1ps)
"""


def test_known_output_gives_its_figures():
    figures = logicbench.parse_figures(SV_OUTPUT, SV_FIGURES)
    assert figures == {"failures": 2.0, "cases": 20.0, "dies": 44.0, "worst_code_lsb": 0.7518,
                       "worst_fc_pct": 1.6211, "search_cycles": 5140.0}


def test_truncated_output_fails():
    text = SV_OUTPUT.split("worst_fc_pct")[0]
    with pytest.raises(LogicBenchError, match="without worst_fc_pct, search_cycles"):
        logicbench.parse_figures(text, SV_FIGURES)


def test_garbled_figure_fails():
    with pytest.raises(LogicBenchError, match="unreadable"):
        logicbench.parse_figures(SV_OUTPUT.replace("failures = 2", "failures = 2x"), SV_FIGURES)


def test_figure_printed_twice_fails():
    with pytest.raises(LogicBenchError, match="twice"):
        logicbench.parse_figures(SV_OUTPUT + "failures = 0\n", SV_FIGURES)


def test_empty_output_fails():
    with pytest.raises(LogicBenchError, match="without failures"):
        logicbench.parse_figures("", SV_FIGURES)


def test_sv_run_that_judged_nothing_fails():
    figures = logicbench.parse_figures(SV_OUTPUT, SV_FIGURES)
    assert logicbench.check_sv_figures(figures) is figures
    with pytest.raises(LogicBenchError, match="at least 40"):
        logicbench.check_sv_figures({**figures, "dies": 12.0})
    with pytest.raises(LogicBenchError, match="no case"):
        logicbench.check_sv_figures({**figures, "cases": 0.0})


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicBenchError, match="iverilog not found"):
        logicbench.run_bench("reset", out=tmp_path)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(LogicBenchError, match="no such file"):
        logicbench.run_bench("reset", out=tmp_path)


def test_design_that_does_not_compile_fails(tmp_path):
    design = tmp_path / "broken.sv"
    design.write_text("module ibf_trim_ctrl (input logic clk);\n  assign = ;\nendmodule\n")
    with pytest.raises(LogicBenchError, match="iverilog exit"):
        logicbench.run_bench("reset", design=str(design), out=tmp_path)
    assert logicbench.main(["reset", "--design", str(design), "--out", str(tmp_path)]) == 1


def test_reset_bench_leaves_no_output_unknown(tmp_path):
    figures = logicbench.run_bench("reset", out=tmp_path)
    assert figures == {"unknown_outputs": 0.0, "wrong_levels": 0.0}


def test_reset_bench_fails_on_an_unknown_output(tmp_path):
    # A count register without reset leaves count unknown after reset
    source = (logicbench.ROOT / logicbench.DESIGN).read_text()
    design = tmp_path / "no_count_reset.sv"
    design.write_text(source.replace("            count    <= 14'd0;\n", "", 1))
    with pytest.raises(LogicBenchError, match="unknown_outputs = 14"):
        logicbench.run_bench("reset", design=str(design), out=tmp_path)
