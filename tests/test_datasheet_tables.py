import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("datasheet_tables", ROOT / "doc" / "datasheet_tables.py")
datasheet_tables = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet_tables)


def rows_of(lines, heading):
    """Cells of every row of the Markdown table whose header starts with heading, by the row's first cell."""
    start = next(index for index, line in enumerate(lines) if line.startswith(heading))
    found = {}
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        found.setdefault(cells[0], []).append(cells[1:])
    return found


def corner_table(*names):
    lines, _, _, _ = datasheet_tables.tables([str(CASES / name) for name in names])
    return rows_of(lines, "| Row | Parameter |")


def sample_table(*names):
    lines, _, _, _ = datasheet_tables.tables([str(CASES / name) for name in names])
    return rows_of(lines, "| Row | Corner |")


# KNOWN ANSWERS

def test_each_corner_lands_in_its_own_column():
    codes = corner_table("datasheet_corners.csv")["`codes`"][0]
    assert codes[1:] == ["at most 2 LSB", "extracted column, other blocks schematic", "1.73", "1.32", "1.74", "0.93"]


def test_a_row_judged_at_typical_alone_says_so_at_the_other_corners():
    current = corner_table("datasheet_corners.csv")["`column_current`"][0]
    assert current[3:] == ["3.57", "n/a", "n/a", "n/a"]


def test_sources_follow_the_bench_and_the_netlist():
    table = corner_table("datasheet_corners.csv")
    assert table["`trim`"][0][2] == "schematic"
    assert table["`boundary_dnl`"][0][2] == "model"
    assert corner_table("datasheet_rising.csv")["`offset`"][0][2] == "extracted column"


def test_samples_give_worst_mean_and_sigma():
    boundary = sample_table("datasheet_corners.csv")["`boundary_dnl`"]
    assert boundary[0] == ["tt", "4 of 20", "3.4", "1.875", "1.193", "3 of 4"]
    assert boundary[1] == ["ss_hot", "2 of 20", "0.8", "0.6", "0.2828", "2 of 2"]
    assert corner_table("datasheet_corners.csv")["`boundary_dnl`"][0][3:] == [
        "3.4 (worst of 4)", "no figure", "0.8 (worst of 2)", "no figure"]


def test_a_sigma_row_shows_its_sigma_and_the_largest_offset_of_either_sign():
    offset = sample_table("datasheet_rising.csv")["`offset`"][0]
    assert offset == ["tt", "3 of 30", "-0.9", "-0.03333", "0.7572", "judged on the sigma"]
    assert corner_table("datasheet_rising.csv")["`offset`"][0][3] == "0.7572 (sigma of 3)"


@pytest.mark.parametrize("name", ["datasheet_rising.csv", "datasheet_falling.csv"])
def test_worst_sample_in_either_order(name):
    table = sample_table(name)
    assert table["`boundary_dnl`"][0][2] == "3.4"
    assert table["`monotonic`"][0][2] == "0"
    assert table["`monotonic`"][0][5] == "2 of 3"
    assert table["`offset`"][0][2] == "-0.9"


def test_stretch_rows_are_marked():
    table = corner_table("datasheet_corners.csv")
    assert "`inl_stretch` (stretch)" in table and "`codes`" in table


def test_rows_without_a_figure_are_listed_or_fail_when_every_row_is_asked_for():
    _, missing, _, _ = datasheet_tables.tables([str(CASES / "datasheet_corners.csv")])
    assert ("oloramp", "noise") in missing and ("oloramp", "codes") not in missing
    with pytest.raises(datasheet_tables.TableError, match="no figure for"):
        datasheet_tables.main(["--every-row", str(CASES / "datasheet_corners.csv")])


# BAD INPUTS

@pytest.mark.parametrize("name, message", [
    ("datasheet_no_value.csv", "has no value"),
    ("datasheet_garbled.csv", "is not a number"),
    ("datasheet_short_line.csv", "has 4 fields"),
    ("datasheet_unknown_corner.csv", "no corner"),
    ("datasheet_header_only.csv", "no figures"),
    ("datasheet_wrong_unit.csv", "its limit in 'uA'"),
    ("datasheet_absent.csv", "No such file"),
])
def test_bad_input_fails(name, message):
    with pytest.raises(datasheet_tables.TableError, match=message):
        datasheet_tables.main([str(CASES / name)])


def test_the_same_figure_in_two_files_fails():
    with pytest.raises(datasheet_tables.TableError, match="in an earlier file too"):
        datasheet_tables.main([str(CASES / "datasheet_rising.csv"), str(CASES / "datasheet_falling.csv")])


def test_a_row_of_another_configuration_fails():
    with pytest.raises(datasheet_tables.TableError, match="column has no row 'codes'"):
        datasheet_tables.main([f"column={CASES / 'datasheet_corners.csv'}"])


def test_a_statistic_of_the_samples_is_read_as_one_figure():
    corners = {"tt", "ss_hot"}
    assert datasheet_tables.parse_where("tt, sigma of 30 samples", corners, "x", 2) == ("tt", None, "sigma of 30 samples")
    assert datasheet_tables.parse_where("ss_hot temp=85", corners, "x", 2) == ("ss_hot", None, "temp=85")
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.parse_where("tt, sigma of many samples", corners, "x", 2)


def test_a_drawn_cell_simulated_from_its_layout_is_extracted():
    row = {"name": "offset", "figure": "offset.residual_offset_mv", "cell": "column"}
    configuration = {"benches": {"offset": {"deck": "benches/offset.sp"}}, "rows": {"offset": row}}
    assert datasheet_tables.source(row, {"layout"}, configuration, {"column"}) == "extracted column"
    assert datasheet_tables.source(row, {"schematic"}, configuration, {"column"}) == "extracted column, other blocks schematic"
