import pytest

from benches import agreement, measure

CIRCUIT = """Title
.param level0=3.5 level1=259.5 level2=511.25
.param level3=512.75 level4=991.5
.csparam max_step={max_step}
vtrim0 trim0_source 0 0
vtrim1 trim1_source 0 0
vtrim2 trim2_source 0 0
vtrim3 trim3_source 0 0
vtrim4 trim4_source 0 0
vtrim5 trim5_source 0 0
vtrim6 trim6_source 0 0
vtrim7 trim7_source 0 {vdd}
.model control d_cosim sim_args=["$ROOT/build/rtl/mrss_cosim.vvp"]
.include ../spice/ramp_generator.sp
xcolumn0 vdd 0 pix0 column
xcolumn1 vdd 0 pix1 column
xcolumn2 vdd 0 pix2 column
xcolumn3 vdd 0 pix3 column
xcolumn4 vdd 0 pix4 column
.control
tran 1n 1u
.endc
"""


def log_of(codes, high=1.0):
    lines = []
    for column, code in enumerate(codes):
        for bit in range(agreement.BITS):
            lines.append(f"code{column}_{bit}_volts = {high * ((code >> bit) & 1):g}")
    return "\n".join(lines) + "\n"


def test_levels_and_circuit_come_from_the_channel_deck():
    circuit, levels = agreement.channel_parts(CIRCUIT)
    assert levels == [3.5, 259.5, 511.25, 512.75, 991.5]
    assert circuit[0].startswith(".param") and circuit[-1].startswith("xcolumn4")


def test_the_real_channel_deck_gives_a_level_for_each_column_above_and_below_the_512_boundary():
    _, levels = agreement.channel_parts(agreement.CHANNEL.read_text())
    assert len(levels) == 7 and min(levels) < 10 and max(levels) > 1010
    assert any(511 < level < 512 for level in levels) and len([level for level in levels if 512 < level < 515]) == 4


def test_a_missing_level_fails():
    with pytest.raises(agreement.BenchError):
        agreement.channel_parts(CIRCUIT.replace(" level4=991.5", ""))


def test_a_deck_without_its_largest_step_fails():
    with pytest.raises(agreement.BenchError, match="max_step"):
        agreement.channel_parts(CIRCUIT.replace(".csparam max_step={max_step}\n", ""))


def test_a_deck_without_control_block_fails():
    with pytest.raises(agreement.BenchError):
        agreement.channel_parts(CIRCUIT.replace(".control", "* control"))


def test_trim_code_sets_each_pin_by_its_weight():
    circuit, _ = agreement.channel_parts(CIRCUIT)
    lines = agreement.set_trim(circuit, 0b10000110)
    pins = {line.split()[0]: line.split()[3] for line in lines if line.startswith("vtrim")}
    assert pins == {"vtrim0": "{vdd*0}", "vtrim1": "{vdd*1}", "vtrim2": "{vdd*1}", "vtrim3": "{vdd*0}",
                    "vtrim4": "{vdd*0}", "vtrim5": "{vdd*0}", "vtrim6": "{vdd*0}", "vtrim7": "{vdd*1}"}


def test_a_code_outside_the_dac_fails():
    circuit, _ = agreement.channel_parts(CIRCUIT)
    with pytest.raises(agreement.BenchError):
        agreement.set_trim(circuit, 256)


def test_the_line_deck_names_the_project_and_reads_after_the_line():
    circuit, _ = agreement.channel_parts(CIRCUIT)
    deck = agreement.line_deck("header.spice", "cells.spice", circuit, 122, 5)
    assert "$ROOT" not in deck and "../spice/" not in deck
    assert f"{agreement.ROOT}/build/rtl/mrss_cosim.vvp" in deck
    assert "find v(code4_9) at=2.94e-05" in deck and "tran 20n 2.95e-05 0 $&max_step" in deck


def test_codes_are_read_from_their_bits():
    assert agreement.read_codes(log_of([4, 260, 510, 511, 990]), 5) == [4, 260, 510, 511, 990]


def test_a_missing_bit_fails():
    log = log_of([4, 260, 510, 511, 990]).replace("code3_7_volts", "code3_77_volts")
    with pytest.raises(agreement.BenchError):
        agreement.read_codes(log, 5)


def test_a_bit_between_the_rails_fails():
    log = log_of([4, 260, 510, 511, 990]).replace("code2_0_volts = 0\n", "code2_0_volts = 0.5\n")
    with pytest.raises(measure.MeasureError):
        agreement.read_codes(log, 5)


def test_largest_difference_in_both_orders():
    assert agreement.largest_difference([4, 260, 510], [4, 262, 511]) == 2
    assert agreement.largest_difference([4, 262, 511], [4, 260, 510]) == 2
    assert agreement.largest_difference([10, 20, 30], [7, 20, 30]) == 3


def test_lines_of_unequal_length_fail():
    with pytest.raises(agreement.BenchError):
        agreement.largest_difference([4, 260], [4])
