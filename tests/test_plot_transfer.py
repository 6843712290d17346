import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

specification = importlib.util.spec_from_file_location("plot_transfer", ROOT / "doc" / "plot_transfer.py")
plot_transfer = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plot_transfer)


def sweep_of(edges, step=0.25, low=-2.0, high=None):
    """Levels every step and the codes of a converter whose code k starts at edges[k - 1]."""
    high = edges[-1] + 2 if high is None else high
    count = int(round((high - low) / step))
    levels = [low + step * index for index in range(count + 1)]
    return levels, [sum(level >= edge for edge in edges) for level in levels]


def write(tmp_path, text):
    path = tmp_path / "model_sweep.txt"
    path.write_text(text)
    return path


# KNOWN ANSWERS

def test_ideal_converter_has_no_dnl():
    levels, codes = sweep_of([float(code) for code in range(1, 1024)], low=-16, high=1040)
    errors = plot_transfer.dnl(plot_transfer.transitions(levels, codes))
    assert len(errors) == 1022
    assert max(abs(error) for error in errors.values()) < 1e-9


def test_transitions_lie_midway_between_the_levels_around_them():
    levels, codes = sweep_of([1.0, 2.0, 3.5, 4.0, 5.0])
    found = plot_transfer.transitions(levels, codes)
    assert found == {1: 0.875, 2: 1.875, 3: 3.375, 4: 3.875, 5: 4.875}


def test_a_wide_code_and_a_narrow_one():
    levels, codes = sweep_of([1.0, 2.0, 3.5, 4.0, 5.0])
    errors = plot_transfer.dnl(plot_transfer.transitions(levels, codes), first=1, last=5)
    assert errors == pytest.approx({1: 0.0, 2: 0.5, 3: -0.5, 4: 0.0})


def test_a_missing_code_reads_minus_one():
    levels, codes = sweep_of([1.0, 2.0, 3.0, 3.0, 5.0])
    errors = plot_transfer.dnl(plot_transfer.transitions(levels, codes), first=1, last=5)
    assert errors[3] == pytest.approx(-1.0)
    assert errors[2] == pytest.approx(0.0) and errors[4] == pytest.approx(1.0)


def test_dnl_is_against_the_mean_width_of_the_end_transitions():
    levels, codes = sweep_of([2.0, 4.0, 7.0, 8.0], step=0.5)
    errors = plot_transfer.dnl(plot_transfer.transitions(levels, codes), first=1, last=4)
    assert errors == pytest.approx({1: 0.0, 2: 0.5, 3: -0.5})


@pytest.mark.parametrize("errors, worst", [({255: 0.6, 256: -0.9}, 256), ({255: -0.9, 256: 0.6}, 255)])
def test_largest_dnl_in_either_order(errors, worst):
    assert plot_transfer.largest(errors) == worst


# BAD INPUTS

def test_a_sweep_file_is_read(tmp_path):
    levels, codes = plot_transfer.read_sweep(write(tmp_path, "-1 0\n-0.5 0\n0.5 1\n"))
    assert levels == [-1.0, -0.5, 0.5] and codes == [0, 0, 1]


@pytest.mark.parametrize("text, message", [
    ("", "two levels or more"),
    ("0 0\n1\n", "has 1 fields"),
    ("0 0\n1 one\n", "is not a level and a code"),
    ("0 0\n1 0\n0.5 1\n", "do not rise"),
    ("0 0\nnan 1\n", "out of range"),
    ("0 0\n1 1024\n", "out of range"),
])
def test_garbled_sweep_fails(tmp_path, text, message):
    with pytest.raises(plot_transfer.SweepError, match=message):
        plot_transfer.read_sweep(write(tmp_path, text))


def test_a_missing_sweep_file_fails(tmp_path):
    with pytest.raises(plot_transfer.SweepError, match="No such file"):
        plot_transfer.read_sweep(tmp_path / "absent.txt")


def test_a_sweep_that_stops_short_of_the_last_code_fails():
    levels, codes = sweep_of([1.0, 2.0, 3.0])
    with pytest.raises(plot_transfer.SweepError, match="never reaches code 4"):
        plot_transfer.dnl(plot_transfer.transitions(levels, codes), first=1, last=4)

