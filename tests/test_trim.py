import pytest

from ragsum import trim
from ragsum.trim import TrimError, code_bits, search


def segmented_part(offset_mv, step_mv, bit_errors):
    """Estimate at code c of a part whose bits carry relative errors, half a step at codes 0 and -1."""
    weights = [(1 << bit) * (1 + error) for bit, error in enumerate(bit_errors)]

    def level(code):
        word = code + 16
        return sum(weight for bit, weight in enumerate(weights) if word >> bit & 1)

    middle = (level(0) + level(-1)) / 2
    calls = []

    def measure(code):
        calls.append(code)
        return offset_mv + step_mv * (level(code) - middle)
    return measure, calls


def linear_part(offset_mv, step_mv):
    """Estimate at code c of a part whose trim adds (2c + 1) half steps."""
    return segmented_part(offset_mv, step_mv, (0.0,) * 5)


def test_code_bits_twos_complement():
    assert code_bits(0) == [0, 0, 0, 0, 0]
    assert code_bits(-1) == [1, 1, 1, 1, 1]
    assert code_bits(5) == [1, 0, 1, 0, 0]
    assert code_bits(-16) == [0, 0, 0, 0, 1]
    with pytest.raises(TrimError):
        code_bits(16)


@pytest.mark.parametrize("offset", [-9.3, -2.2, -0.1, 0.0, 0.4, 3.7, 11.0])
@pytest.mark.parametrize("step", [0.74, -0.74])
def test_search_reaches_half_step(offset, step):
    measure, calls = linear_part(offset, step)
    result = search(measure)
    assert abs(result.residual) <= abs(step) / 2 + 1e-9
    assert result.untrimmed == pytest.approx(offset)
    assert len(calls) == len(set(calls)) <= 4


@pytest.mark.parametrize("errors", [
    (0.0, 0.0, 0.0, 0.0, 0.0),
    (0.05, -0.03, 0.02, -0.04, 0.03),
    (-0.05, 0.03, -0.02, 0.04, -0.03),
    (0.0, 0.0, 0.0, 0.0, 0.04),
    (0.0, 0.0, 0.0, 0.0, -0.04),
])
@pytest.mark.parametrize("offset", [-10.9, -4.05, -0.3, 0.35, 2.6, 7.77, 10.2])
@pytest.mark.parametrize("unit", [0.34, -0.34])
def test_search_finds_the_best_code_of_a_monotonic_dac(errors, offset, unit):
    measure, calls = segmented_part(offset, unit, errors)
    everything = {code: abs(measure(code)) for code in range(-16, 16)}
    calls.clear()
    result = search(measure)
    assert result.code == min(everything, key=lambda code: (everything[code], code))
    assert len(calls) == len(set(calls))
    # a wrong prediction costs runs, never the code
    assert len(calls) <= 5


def test_prediction_in_the_wrong_place_is_walked_back():
    table = {0: 3.0, -1: 2.0}
    for code in range(-16, 16):
        table.setdefault(code, 3.0 + 0.1 * code)
    result = search(table.get)
    assert result.code == -16
    assert result.residual == pytest.approx(1.4)


def test_search_keeps_best_code_in_either_order():
    table_a = {0: 0.3, -1: -0.2}
    table_b = {0: -0.2, -1: 0.3}
    for table, best in ((table_a, -1), (table_b, 0)):
        def measure(code, table=table):
            return table.get(code, 5.0 if code > 0 else -5.0)
        assert search(measure).code == best


def test_out_of_range_offset_ends_at_the_rail():
    measure, _ = linear_part(40.0, 0.74)
    assert search(measure).code == -16
    measure, _ = linear_part(-40.0, 0.74)
    assert search(measure).code == 15


def test_dead_trim_fails():
    with pytest.raises(TrimError):
        search(lambda code: 1.0)


def test_nan_estimate_fails():
    with pytest.raises(TrimError):
        search(lambda code: float("nan"))


def test_chopped_offset_takes_the_larger_start_only_past_the_spread():
    assert trim.chopped_offset(0.10e-3, -0.20e-3) == -0.20e-3
    assert trim.chopped_offset(-0.20e-3, 0.10e-3) == -0.20e-3
    assert trim.chopped_offset(0.10e-3, 0.14e-3) == 0.10e-3
    assert trim.chopped_offset(0.14e-3, 0.10e-3) == 0.14e-3
