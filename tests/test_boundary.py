from pathlib import Path

from benches import boundary

CASES = Path(__file__).with_name("cases")


def devices(name):
    return boundary.gate_devices(boundary.subcircuits((CASES / name).read_text()), "column", "x")


def test_schematic_device_is_found_through_the_comparator():
    assert devices("column_hierarchical.spice") == ["x2.xmi1"]


def test_extracted_halves_are_found_by_their_gate():
    assert devices("column_flat.spice") == ["x0", "x3"]


def test_every_column_gets_its_own_sign():
    lines = boundary.offset_lines(["x0"])
    assert len(lines) == 2 * len(boundary.COLUMNS)
    assert lines[0] == "let threshold = @m.xlow1_plus.x0.msky130_fd_pr__pfet_01v8_lvt[delvto] + offset"
    assert "@m.xlow1_minus.x0.msky130_fd_pr__pfet_01v8_lvt[delvto] - offset" in "\n".join(lines)
