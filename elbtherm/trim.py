"""Two-point trim of codes against temperature, and the figures taken from it."""


class TrimError(ValueError):
    pass


def two_point_trim(first, second):
    """A reading function from two (temperature, code) points given in either order."""
    (temp_a, code_a), (temp_b, code_b) = sorted([first, second])
    if temp_a == temp_b:
        raise TrimError("the trim points share one temperature")
    if code_a == code_b:
        raise TrimError(f"codes at {temp_a:g} C and {temp_b:g} C are equal, so no trim exists")
    scale = (temp_b - temp_a) / (code_b - code_a)
    return lambda code: temp_a + (code - code_a) * scale


def trimmed_errors(trim_points, readings):
    """Reading minus true temperature for each (temperature, code) in readings."""
    reading = two_point_trim(*trim_points)
    return [reading(code) - temp for temp, code in readings]


def worst(errors):
    """The error of largest size, with its sign."""
    if not errors:
        raise TrimError("no errors to judge")
    return max(errors, key=abs)


def resolution(first, second):
    """Temperature step of one code between two (temperature, code) points."""
    (temp_a, code_a), (temp_b, code_b) = first, second
    if code_a == code_b:
        raise TrimError("equal codes give no resolution")
    return abs(temp_b - temp_a) / abs(code_b - code_a)


def falling_steps(points):
    """Number of steps between neighbouring temperatures over which the code falls."""
    ordered = sorted(points)
    return sum(later[1] < earlier[1] for earlier, later in zip(ordered, ordered[1:]))
