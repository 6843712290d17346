from pathlib import Path

import pytest

from benches import logic

CASES = Path(__file__).with_name("cases")

# DUMPS
# Short hand-written dumps in the form Icarus writes, kept here rather than as files.
ACTIVITY = """$timescale
	1ps
$end
$scope module mrss_bench $end
$scope module dut $end
$var wire 1 ! clk $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
$end
#50000
1!
#100000
0!
#28800000
1!
"""

HEADER_ONLY = """$timescale
	1ps
$end
$scope module mrss_bench $end
$var wire 1 ! clk $end
$upscope $end
$enddefinitions $end
#0
"""

HIERARCHICAL = """$timescale
	1ps
$end
$scope module mrss_bench $end
$var reg 1 ! clk $end
$scope module dut $end
$var wire 1 ! clk $end
$var reg 2 " stage [1:0] $end
$var parameter 9 # LINE_END $end
$scope begin gen_column[3] $end
$var reg 1 $ sample $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
b100011111 #
$end
#0
$dumpvars
0!
b10 "
0$
$end
#50000
1!
1$
#100000
0!
b1 "
"""


def dump(folder, text):
    path = folder / "dump.vcd"
    path.write_text(text)
    return path


BENCH_LOG = """VCD info: nothing dumped
FAIL at 29.2 us: ideal levels: column 0 level 0.30 LSB reads 0, expected 1
checks = 302
failures = 3
mrss_bench.sv:262: $finish called at 591651000 (1ps)
"""


def test_counts_are_read_as_printed():
    assert logic.parse_figures(BENCH_LOG, ["checks", "failures"]) == {"checks": 302, "failures": 3}


def test_missing_figure_fails():
    with pytest.raises(logic.LogicError, match="unknown_outputs printed 0 times"):
        logic.parse_figures(BENCH_LOG, ["unknown_outputs"])


def test_figure_printed_twice_fails():
    with pytest.raises(logic.LogicError, match="printed 2 times"):
        logic.parse_figures(BENCH_LOG + "failures = 0\n", ["failures"])


@pytest.mark.parametrize("value", ["-3", "3.5", "x", ""])
def test_garbled_count_fails(value):
    with pytest.raises(logic.LogicError):
        logic.parse_figures(f"failures = {value}\n", ["failures"])


def test_columns_come_from_the_flow():
    assert logic.flow_columns(CASES / "logic_config.mk") == 32


def test_garbled_or_missing_columns_fail():
    with pytest.raises(logic.LogicError, match="no single whole COLUMNS"):
        logic.flow_columns(CASES / "logic_config_garbled.mk")
    with pytest.raises(logic.LogicError):
        logic.flow_columns(CASES / "logic_nothing_here.mk")


def test_activity_spans_one_line(tmp_path):
    assert logic.check_vcd(dump(tmp_path, ACTIVITY)) == 28_800_000


def test_empty_or_missing_activity_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="no activity dumped"):
        logic.check_vcd(dump(tmp_path, HEADER_ONLY))
    with pytest.raises(logic.LogicError):
        logic.check_vcd(CASES / "logic_nothing_here.vcd")


def test_scopes_fold_into_netlist_names():
    flat = logic.flatten_scopes(HIERARCHICAL, ("mrss_bench", "dut"))
    assert "$var reg 1 $ gen_column[3].sample $end" in flat
    assert "$scope begin gen_column[3] $end" not in flat
    bits = logic.read_dump(flat)
    assert sorted(bits) == ["clk", "gen_column[3].sample", "stage[0]", "stage[1]"]


def test_dump_bits_follow_their_bus():
    bits = logic.read_dump(logic.flatten_scopes(HIERARCHICAL, ("mrss_bench", "dut")))
    assert bits["stage[1]"] == [(0, "1"), (100000, "0")]
    assert bits["stage[0]"] == [(0, "0"), (100000, "1")]
    assert bits["clk"] == [(0, "0"), (50000, "1"), (100000, "0")]


def test_pins_take_their_net_and_polarity():
    flat = logic.flatten_scopes(HIERARCHICAL, ("mrss_bench", "dut"))
    pins = "a$_DFF_PN0_/Q gen_column[3].sample 0\n_17_/Y gen_column[3].sample 1\n"
    bits = logic.read_dump(logic.pin_dump(flat, pins))
    assert bits["a$_DFF_PN0_/Q"] == [(0, "0"), (50000, "1")]
    assert bits["_17_/Y"] == [(0, "1"), (50000, "0")]


def test_pin_of_an_unknown_net_fails():
    flat = logic.flatten_scopes(HIERARCHICAL, ("mrss_bench", "dut"))
    with pytest.raises(logic.LogicError, match="pin map line 1"):
        logic.pin_dump(flat, "a/Q gen_column[4].sample 0\n")
    with pytest.raises(logic.LogicError, match="empty"):
        logic.pin_dump(flat, "\n")
