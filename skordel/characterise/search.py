"""Bracketed search for a setup or hold constraint, and the probe short of it."""

from .spice import CharacteriseError

RESOLUTION = 0.1e-12    # s, least width of the final bracket
RELATIVE = 0.02         # share of the constraint that the final bracket may span where that is wider
FIRST_STEP = 20e-12     # s, least first move from the starting guess
MOST_STEPS = 12         # bracket moves, each twice the last, before the search gives up
PROBE = 0.3             # a constraint moved this share of its size toward failure must disturb the cell


def least_working(margin, start, step=FIRST_STEP, resolution=RESOLUTION, most=MOST_STEPS):
    """Least offset (s) at which margin(offset) >= 0, to within resolution; margin grows with the offset.

    The search starts at start (a neighbour's result) and moves by doubling steps until the bracket holds one
    working and one failing offset. It then halves the bracket and returns its working end.
    """
    first = margin(start)
    if first >= 0:
        good, bad = (start, first), None
        for count in range(most):
            trial = start - step * 2 ** count
            found = margin(trial)
            if found < 0:
                bad = (trial, found)
                break
            good = (trial, found)
    else:
        good, bad = None, (start, first)
        for count in range(most):
            trial = start + step * 2 ** count
            found = margin(trial)
            if found >= 0:
                good = (trial, found)
                break
            bad = (trial, found)
    if good is None or bad is None:
        raise CharacteriseError(f"no working and failing offsets within {most} steps of {start * 1e12:.1f} ps")
    # The margin jumps where the cell stops working, so the bracket is halved rather than interpolated. It
    # closes within a tenth of the value's size as well, so that the probe 30 % short lies past the edge.
    while good[0] - bad[0] > max(RESOLUTION, min(resolution, 0.1 * min(abs(good[0]), abs(bad[0])))):
        middle = (good[0] + bad[0]) / 2
        found = margin(middle)
        if found >= 0:
            good = (middle, found)
        else:
            bad = (middle, found)
    return good[0]


def resolution(guess):
    return max(RESOLUTION, RELATIVE * abs(guess))


def first_step(guess, moved=0.0):
    """First move: a tenth of the guess, or a quarter of how far the edges' ramps moved from the neighbour's."""
    return max(FIRST_STEP, 0.1 * abs(guess), 0.25 * abs(moved))


def neighbour_guess(values, row, column, default):
    """Starting guess at a table point from the points already found above and to the left of it."""
    left = values[row][column - 1] if column else None
    above = values[row - 1][column] if row else None
    corner = values[row - 1][column - 1] if row and column else None
    if None not in (left, above, corner):
        return left + above - corner
    if left is not None:
        return left
    if above is not None:
        return above
    return default


def toward_failure(value, share=PROBE):
    """The constraint moved share of its size toward failure; a negative value moves further negative."""
    return value - share * abs(value)


def probed(margin, value, share=PROBE):
    """The constraint, after a run at the probe point has disturbed the cell; fails where it still works."""
    probe = toward_failure(value, share)
    if margin(probe) >= 0:
        raise CharacteriseError(f"the cell still works at {probe * 1e12:.2f} ps, {share:.0%} short of the "
                                f"constraint of {value * 1e12:.2f} ps")
    return value
