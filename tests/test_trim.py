import pytest

from elbtherm.trim import TrimError, falling_steps, resolution, trimmed_errors, two_point_trim, worst


def test_trim_reads_a_line_exactly():
    reading = two_point_trim((0, 900), (70, 200))
    assert reading(900) == pytest.approx(0)
    assert reading(200) == pytest.approx(70)
    assert reading(550) == pytest.approx(35)


def test_trim_in_either_endpoint_order():
    forward = two_point_trim((0, 900), (70, 200))
    backward = two_point_trim((70, 200), (0, 900))
    for code in (900, 700, 411, 200):
        assert forward(code) == pytest.approx(backward(code))


def test_errors_keep_their_sign():
    errors = trimmed_errors([(0, 900), (70, 200)], [(20, 700), (35, 545), (50, 400)])
    assert errors == pytest.approx([0.0, 0.5, 0.0])
    hotter = trimmed_errors([(0, 900), (70, 200)], [(35, 555)])
    assert hotter == pytest.approx([-0.5])


@pytest.mark.parametrize("errors", [[0.3, -1.2, 0.9], [0.9, -1.2, 0.3], [-1.2, 0.9, 0.3]])
def test_worst_is_the_largest_size_in_any_order(errors):
    assert worst(errors) == pytest.approx(-1.2)


def test_worst_of_unequal_positive_values_in_both_orders():
    assert worst([0.2, 2.5]) == pytest.approx(2.5)
    assert worst([2.5, 0.2]) == pytest.approx(2.5)


def test_resolution_is_degrees_per_code_not_codes_per_degree():
    assert resolution((0, 900), (70, 200)) == pytest.approx(0.1)
    assert resolution((70, 200), (0, 900)) == pytest.approx(0.1)


def test_falling_steps_counts_each_fall_and_ignores_order():
    points = [(50, 400), (0, 900), (35, 545), (20, 700), (70, 200)]
    assert falling_steps(points) == 4
    assert falling_steps([(0, 200), (20, 300), (35, 250), (50, 260), (70, 100)]) == 2


def test_flat_trim_fails():
    with pytest.raises(TrimError):
        two_point_trim((0, 500), (70, 500))
