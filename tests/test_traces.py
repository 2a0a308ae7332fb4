import numpy
import pytest

from bolanes import traces
from bolanes.traces import TraceError

PS = 1e-12
COLUMNS = ["time", "v(cell_y)", "i(vcell_vdd)"]


def table(*rows, header=" time            v(cell_y)       i(vcell_vdd)"):
    """A wrdata table as ngspice writes it with wr_vecnames and wr_singlescale."""
    return "\n".join([header, *(" " + "  ".join(words) for words in rows)]) + "\n"


GOOD = [("0.00000000e+00", "0.00000000e+00", "1.50000000e-06"),
        ("5.00000000e-12", "7.50000000e-01", "-2.00000000e-05"),
        ("1.00000000e-11", "1.50000000e+00", "3.0E-6")]


# reading a trace

def test_a_wrdata_table_is_read_by_column():
    found = traces.read(table(*GOOD), COLUMNS)
    assert list(found) == COLUMNS
    assert found["time"] == pytest.approx([0, 5 * PS, 10 * PS], abs=1e-20)
    assert found["v(cell_y)"] == pytest.approx([0, 0.75, 1.5])
    assert found["i(vcell_vdd)"] == pytest.approx([1.5e-6, -2e-5, 3e-6])


def test_column_names_are_matched_without_case():
    found = traces.read(table(*GOOD, header="TIME V(CELL_Y) I(VCELL_VDD)"), COLUMNS)
    assert found["v(cell_y)"][2] == 1.5


def test_three_rows_are_enough():
    assert len(traces.read(table(*GOOD), COLUMNS)["time"]) == 3


def replaced(row, column, word):
    rows = [list(words) for words in GOOD]
    rows[row][column] = word
    return [tuple(words) for words in rows]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (table(*GOOD, header=" time v(cell_y_n) i(vcell_vdd)"), "columns are"),
    (table(*GOOD, header=" time i(vcell_vdd) v(cell_y)"), "columns are"),
    (table(*GOOD, header=" time v(cell_y)"), "columns are"),
    (table(*GOOD, header=" time v(cell_y) i(vcell_vdd) v(cell_y_n)"), "columns are"),
    (table(*GOOD, header=" 0.0 0.0 0.0"), "columns are"),
    (table(GOOD[0], GOOD[1][:2], GOOD[2]), "line 3 of the trace has 2 values, not 3"),
    (table(GOOD[0], GOOD[1] + ("1.0",), GOOD[2]), "line 3 of the trace has 4 values"),
    (table(*replaced(1, 1, "7.5e-01x")), "line 3 of the trace is not a row of numbers"),
    (table(*replaced(2, 2, "nan")), "line 4 of the trace is not a row of numbers"),
    (table(*replaced(2, 2, "NaN")), "not a row of numbers"),
    (table(*replaced(1, 1, "inf")), "not a row of numbers"),
    (table(*replaced(1, 1, "1.0.3")), "not a row of numbers"),
    (table(*replaced(1, 1, "1e999")), "not a finite number"),
    (table(*replaced(0, 1, "-1e999")), "not a finite number"),
    (table(*replaced(2, 0, "5.00000000e-12")), "does not increase"),
    (table(*replaced(2, 0, "4.99999999e-12")), "does not increase"),
    (table(*replaced(1, 0, "0.00000000e+00")), "does not increase"),
    (table(*GOOD[:2]), "fewer than three rows"),
    (table(), "fewer than three rows"),
])
def test_a_garbled_trace_fails(text, message):
    with pytest.raises(TraceError, match=message.replace("(", r"\(")):
        traces.read(text, COLUMNS)


# windows

TIMES = numpy.arange(1001) * PS          # 0 to 1000 ps every 1 ps
RAMP = numpy.arange(1001) * 1e-3         # 1 mV per ps


def test_windows_resample_every_step_from_each_start():
    offsets, rows = traces.windows(TIMES, RAMP, [100 * PS, 402.5 * PS], 50 * PS, 5 * PS)
    assert offsets == pytest.approx(numpy.arange(10) * 5 * PS, abs=1e-20)
    assert rows.shape == (2, 10)
    assert rows[0] == pytest.approx(0.100 + numpy.arange(10) * 0.005)
    assert rows[1] == pytest.approx(0.4025 + numpy.arange(10) * 0.005)


@pytest.mark.parametrize("end_ps", [2000, 7570, 7605, 33125])
def test_a_window_that_ends_on_the_last_sample_fits(end_ps):
    # a trace whose last sample is written as ngspice writes it, and a bench-sized window
    times = numpy.array([0.0, 1 * PS, float(f"{end_ps * PS:.8e}")])
    start = (end_ps - 1995) * PS
    offsets, rows = traces.windows(times, times, [start], 2000 * PS, 5 * PS)
    assert len(offsets) == 400
    assert rows[0][-1] == pytest.approx(end_ps * PS, rel=1e-9)


@pytest.mark.parametrize("start_ps", [910, 905.5])
def test_a_window_past_the_end_fails(start_ps):
    traces.windows(TIMES, RAMP, [905 * PS], 100 * PS, 5 * PS)
    with pytest.raises(TraceError, match="runs past the trace"):
        traces.windows(TIMES, RAMP, [905 * PS, start_ps * PS], 100 * PS, 5 * PS)


def test_a_window_from_the_first_sample_fits_and_one_step_before_fails():
    traces.windows(TIMES, RAMP, [0.0], 100 * PS, 5 * PS)
    with pytest.raises(TraceError, match="runs past the trace"):
        traces.windows(TIMES, RAMP, [100 * PS, -5 * PS], 100 * PS, 5 * PS)


def test_a_window_needs_at_least_one_sample():
    offsets, rows = traces.windows(TIMES, RAMP, [0.0], 5 * PS, 5 * PS)
    assert len(offsets) == 1 and rows.shape == (1, 1)
    with pytest.raises(TraceError, match="longer than one step"):
        traces.windows(TIMES, RAMP, [0.0], 2.5 * PS, 5 * PS)


# variance

def test_peak_variance_is_the_population_variance_of_each_instant():
    rows = [[0, 10, 1], [0, 40, 1], [0, 20, 1], [0, 30, 1]]
    # mean 25, deviations 15, 15, 5, 5: (225 + 225 + 25 + 25) / 4, not / 3
    assert traces.peak_variance(rows) == (pytest.approx(125.0), 1)


@pytest.mark.parametrize("first, second, value, index", [
    (3.0, 2.0, 9.0, 1),
    (2.0, 3.0, 9.0, 3),
])
def test_peak_variance_picks_the_larger_in_either_order(first, second, value, index):
    rows = [[0, first, 0, second, 0], [0, -first, 0, -second, 0]]
    assert traces.peak_variance(rows) == (pytest.approx(value), index)


@pytest.mark.parametrize("rows", [[[1.0, 2.0, 3.0]], [1.0, 2.0, 3.0], numpy.zeros((0, 3))])
def test_variance_needs_two_windows(rows):
    with pytest.raises(TraceError, match="two or more windows"):
        traces.peak_variance(rows)


# crossings

STEPS = numpy.array([0, 100, 200, 300, 400, 500, 600]) * PS
PULSE = numpy.array([0.0, 0.0, 1.5, 1.5, 0.0, 0.0, 1.5])


@pytest.mark.parametrize("level, rising, start, stop, expected", [
    (0.75, True, 0, 600, 150),
    (0.15, True, 0, 600, 110),
    (0.75, False, 0, 600, 350),
    (0.15, False, 0, 600, 390),
    (0.75, True, 151, 600, 550),
    (0.75, True, 150, 600, 150),
    (0.75, True, 0, 150, None),
    (0.75, True, 0, 150.001, 150),
    (0.75, False, 0, 349, None),
    (0.75, False, 351, 500, None),
    (1.5, True, 0, 600, 200),
    (0.0, False, 0, 600, 400),
])
def test_crossing_finds_the_first_in_its_sense_and_window(level, rising, start, stop, expected):
    found = traces.crossing(STEPS, PULSE, level, rising, start * PS, stop * PS)
    if expected is None:
        assert found is None
    else:
        assert found == pytest.approx(expected * PS, abs=1e-18)


def test_a_level_just_above_the_top_is_never_crossed():
    assert traces.crossing(STEPS, PULSE, 1.5001, True, 0, 600 * PS) is None


# integrals

def test_integral_of_a_ramp_is_exact_and_interpolates_both_ends():
    # 1 mV per ps from 0: the integral from 100 to 300.5 ps is (0.3005^2 - 0.1^2) / 2 V ps
    found = traces.integral(TIMES, RAMP, 100 * PS, 300.5 * PS)
    assert found == pytest.approx((0.3005 ** 2 - 0.1 ** 2) / 2 * 1e3 * PS, rel=1e-12)
    assert traces.integral(TIMES, RAMP, 100.2 * PS, 100.7 * PS) == pytest.approx(0.5 * 0.10045 * PS, rel=1e-12)


def test_mean_of_a_pulse_over_a_window():
    assert traces.mean(STEPS, PULSE, 200 * PS, 300 * PS) == pytest.approx(1.5)
    assert traces.mean(STEPS, PULSE, 100 * PS, 500 * PS) == pytest.approx(0.75)


@pytest.mark.parametrize("start, stop, fits", [
    (0, 1000, True),
    (0, 1000.001, False),
    (-0.001, 1000, False),
    (500, 500, False),
    (500, 499, False),
])
def test_integral_limits(start, stop, fits):
    if fits:
        assert traces.integral(TIMES, RAMP, start * PS, stop * PS) == pytest.approx(0.5 * 1.0 * 1000 * PS)
    else:
        with pytest.raises(TraceError, match="can't integrate"):
            traces.integral(TIMES, RAMP, start * PS, stop * PS)


# NED and NSD

def test_spread_by_hand():
    ned, nsd = traces.spread([2.0, 3.0, 4.0, 3.0])
    assert ned == pytest.approx(0.5)
    # population standard deviation sqrt(0.5) over the mean 3
    assert nsd == pytest.approx(0.5 ** 0.5 / 3)


@pytest.mark.parametrize("energies", [[4.0, 1.0], [1.0, 4.0]])
def test_spread_takes_max_and_min_in_either_order(energies):
    assert traces.spread(energies) == (pytest.approx(0.75), pytest.approx(0.6))


def test_equal_energies_have_no_spread():
    assert traces.spread([5.0, 5.0, 5.0]) == (0.0, 0.0)


@pytest.mark.parametrize("energies, message", [
    ([3.0], "two or more"),
    ([], "two or more"),
    ([0.0, 0.0], "positive"),
    ([-1.0, -2.0], "positive"),
    ([-3.0, 2.0], "positive"),
])
def test_spread_needs_positive_energies(energies, message):
    with pytest.raises(TraceError, match=message):
        traces.spread(energies)
