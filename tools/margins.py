#!/usr/bin/env python3
"""Bitcell margin extraction"""
import math
import os
import sys

STATES = ("q1", "q0")
PERCENTILES = (0.1, 1, 5, 50, 95, 99, 99.9)
HISTOGRAM_BINS = 20


class MarginError(Exception):
    pass


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MarginError(f"{path}: missing")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) < 3:
        raise MarginError(f"{path}: fewer than two data rows")

    names = rows[0]
    columns = [[] for _ in names]
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise MarginError(f"{path}:{number}: {len(row)} fields, header has {len(names)}")
        for index, field in enumerate(row):
            try:
                value = float(field)
            except ValueError:
                raise MarginError(f"{path}:{number}: not a number: {field!r}") from None
            if not math.isfinite(value):
                raise MarginError(f"{path}:{number}: not finite: {field!r}")
            columns[index].append(value)

    # the first column is the sweep; later copies of a name are dropped
    table = {}
    for name, column in zip(names[1:], columns[1:]):
        table.setdefault(name, column)
    return columns[0], table


def column(table, name, path):
    if name not in table:
        raise MarginError(f"{path}: no column {name}")
    return table[name]


def interpolate(x, xs, ys):
    """Linear interpolation on increasing xs."""
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    span = xs[high] - xs[low]
    share = (x - xs[low]) / span if span else 0.0
    return ys[low] + share * (ys[high] - ys[low])


def diagonal_coordinates(xs, ys):
    """Rotate a curve to (y - x, x + y), sorted by y - x."""
    across = [y - x for x, y in zip(xs, ys)]
    along = [x + y for x, y in zip(xs, ys)]
    if across and across[-1] < across[0]:
        across.reverse()
        along.reverse()
    if len(across) < 2 or any(after <= before for before, after in zip(across, across[1:])):
        raise MarginError("transfer curve is not monotonic along the diagonal")
    return across, along


def lobes(first_in, first_out, second_in, second_out):
    """Sides of the largest squares in the two lobes of a butterfly.

    The first curve is plotted as (input, output), the second mirrored as
    (output, input). The first value is the lobe above the diagonal.
    """
    across_1, along_1 = diagonal_coordinates(first_in, first_out)
    across_2, along_2 = diagonal_coordinates(second_out, second_in)

    # compare the curves along every 45-degree line that crosses both
    low = max(across_1[0], across_2[0])
    high = min(across_1[-1], across_2[-1])
    if high <= low:
        raise MarginError("butterfly curves do not overlap")
    grid = sorted({a for a in across_1 + across_2 if low <= a <= high})
    gaps = [interpolate(a, across_1, along_1) - interpolate(a, across_2, along_2) for a in grid]

    # a square's side is half its diagonal's change of x + y
    upper = max(gaps) / 2
    lower = -min(gaps) / 2
    return upper, lower


def butterfly_snm(sweep, left_out, right_out):
    """Read SNM of one cell: the smaller lobe of its butterfly."""
    upper, lower = lobes(sweep, left_out, sweep, right_out)
    return min(upper, lower)


ABOVE = "above"
BELOW = "below"


def lagrange(points, x):
    """Value at x of the polynomial through points."""
    total = 0.0
    for i, (xi, yi) in enumerate(points):
        term = yi
        for j, (xj, _) in enumerate(points):
            if j != i:
                term *= (x - xj) / (xi - xj)
        total += term
    return total


def equilibrium_level(levels, outputs, target):
    """Bitline level at which the broken loop returns its own input.

    The stored node rises with the bitline level, so the answer is unique.
    A cubic through the four levels around the crossing places it well
    inside one step. Returns ABOVE or BELOW when the crossing lies outside
    the levels.
    """
    if outputs[0] >= target:
        return BELOW
    if outputs[-1] < target:
        return ABOVE
    index = next((i for i in range(1, len(levels)) if outputs[i] >= target), None)
    if index is None:
        raise MarginError("stored node does not rise with the bitline level")

    # fit the levels around the crossing
    first = min(max(index - 2, 0), max(len(levels) - 4, 0))
    points = list(zip(levels[first:first + 4], outputs[first:first + 4]))

    # bisect between the bracketing levels, where the fit meets both ends
    low, high = levels[index - 1], levels[index]
    for _ in range(40):
        middle = (low + high) / 2
        if lagrange(points, middle) >= target:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def vertex(inputs, values, index):
    """Least value of the parabola through a discrete minimum and its neighbours."""
    x0, x1, x2 = inputs[index - 1], inputs[index], inputs[index + 1]
    y0, y1, y2 = values[index - 1], values[index], values[index + 1]
    slope = (y1 - y0) / (x1 - x0)
    curvature = ((y2 - y1) / (x2 - x1) - slope) / (x2 - x0)
    if curvature <= 0:
        return y1
    at = (x0 + x1) / 2 - slope / (2 * curvature)
    return y0 + slope * (at - x0) + curvature * (at - x0) * (at - x1)


def write_trip(inputs, levels, grid, window=False):
    """Bitline level at which the stored state vanishes.

    grid[i][k] is the stored node at levels[i] and loop input inputs[k].
    The equilibria trace the cell's S-curve over the loop input, and the
    flip is the lowest level on its upper branch, found between the input
    points by a parabola through the least point and its neighbours.
    Returns None when the cell keeps its state at the lowest level.
    With window set, the levels are a window about the trip, and a least
    point without both neighbours inside it means the window missed.
    """
    if len(levels) < 4 or any(b <= a for a, b in zip(levels, levels[1:])):
        raise MarginError("bitline levels do not rise")
    if len(inputs) < 3 or any(b <= a for a, b in zip(inputs, inputs[1:])):
        raise MarginError("loop input does not rise")
    if any(grid[-1][k] < grid[0][k] for k in range(len(inputs))):
        raise MarginError("stored node falls as the bitline rises")
    branch = [equilibrium_level(levels, [row[k] for row in grid], x) for k, x in enumerate(inputs)]

    # walk down from the top input over the upper branch
    index = len(inputs) - 1
    while index >= 0 and branch[index] == ABOVE:
        index -= 1
    top = index
    while index >= 0 and branch[index] != ABOVE:
        index -= 1
    if top < 0 or index < 0:
        raise MarginError("no upper branch: the cell does not hold its state")
    upper = range(index + 1, top + 1)
    if any(branch[k] == BELOW for k in upper):
        return None

    # refine the least point unless it ends the branch
    least = min(upper, key=lambda k: branch[k])
    if least - 1 in upper and least + 1 in upper:
        return vertex(inputs, branch, least)

    # The branch rises toward the top input, so a window whose branch
    # still falls there sits too low.
    if window and least == top:
        raise MarginError(f"window {levels[0]:.4f} to {levels[-1]:.4f} V misses the fold "
                          f"at loop input {inputs[least]:.4f} V")
    return branch[least]


def split_levels(outer, *columns):
    """Cut a nested DC table into one block per outer sweep level."""
    blocks = []
    for index, level in enumerate(outer):
        if not blocks or level != blocks[-1][0]:
            blocks.append((level, []))
        blocks[-1][1].append(index)
    return [(level, [[column[i] for i in rows] for column in columns]) for level, rows in blocks]


def percentile(ordered, share):
    position = share / 100 * (len(ordered) - 1)
    low = int(math.floor(position))
    high = min(low + 1, len(ordered) - 1)
    return ordered[low] + (position - low) * (ordered[high] - ordered[low])


def statistics(values):
    """Sample mean, standard deviation (n - 1), extremes and percentiles."""
    count = len(values)
    if count < 2:
        raise MarginError("need at least two cells for a standard deviation")
    mean = sum(values) / count
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (count - 1))
    ordered = sorted(values)
    return {
        "count": count,
        "mean": mean,
        "sigma": sigma,
        "min": ordered[0],
        "max": ordered[-1],
        "percentiles": {share: percentile(ordered, share) for share in PERCENTILES},
    }


def worst_state(summaries, sigmas):
    """Smallest mean - k sigma over the states, and the state that gives it."""
    if not summaries:
        raise MarginError("no states")
    return min((s["mean"] - sigmas * s["sigma"], state) for state, s in summaries.items())


def histogram(values, bins=HISTOGRAM_BINS):
    low, high = min(values), max(values)
    width = (high - low) / bins or 1.0
    counts = [0] * bins
    for value in values:
        counts[min(int((value - low) / width), bins - 1)] += 1
    return low, high, counts


def report(prefix, values):
    """Print one state's distribution as name = number lines."""
    summary = statistics(values)
    if summary["sigma"] == 0:
        raise MarginError(f"{prefix}: every cell is equal, so mismatch is off")
    print(f"{prefix}_count = {summary['count']}")
    print(f"{prefix}_mean_mv = {summary['mean']:.2f}")
    print(f"{prefix}_sigma_mv = {summary['sigma']:.2f}")
    print(f"{prefix}_min_mv = {summary['min']:.2f}")
    print(f"{prefix}_max_mv = {summary['max']:.2f}")
    for share, value in summary["percentiles"].items():
        label = f"{share:g}".replace(".", "p")
        print(f"{prefix}_p{label}_mv = {value:.2f}")
    low, high, counts = histogram(values)
    print(f"# {prefix} histogram, {len(counts)} bins from {low:.1f} to {high:.1f} mV: "
          + " ".join(str(c) for c in counts))
    return summary


def snm_margins(folder):
    summaries = {}
    for state in STATES:
        path = os.path.join(folder, f"snm_{state}.txt")
        sweep, table = read_table(path)
        cells = sorted({name.split(".")[0] for name in table if name.endswith(".outl")})
        if not cells:
            raise MarginError(f"{path}: no cell outputs")
        values = []
        for cell in cells:
            left = column(table, f"{cell}.outl", path)
            right = column(table, f"{cell}.outr", path)
            values.append(1000 * butterfly_snm(sweep, left, right))
        summaries[state] = report(f"snm_{state}", values)

    # judge the worse state
    for sigmas in (4, 6):
        value, state = worst_state(summaries, sigmas)
        print(f"rsnm_m{sigmas}s_mv = {value:.2f}")
        print(f"# rsnm_m{sigmas}s_mv comes from state {state}")


POPULATIONS = {"q1": ("xa", "q"), "q0": ("xb", "qb")}


def population(table, prefix, stored, path, state):
    cells = sorted(name.split(".")[0] for name in table
                   if name.startswith(prefix) and name.endswith("." + stored))
    if not cells:
        raise MarginError(f"{path}: no cells of state {state}")
    return cells


def cell_grid(bitline, inputs, stored, path):
    """Bitline levels, loop inputs and stored node of one cell's nested sweep.

    The rows may come in either nesting order, but every level must meet
    every loop input exactly once.
    """
    points = {}
    for level, x, value in zip(bitline, inputs, stored):
        if (level, x) in points:
            raise MarginError(f"{path}: bitline {level:.4f} V meets loop input {x:.4f} V twice")
        points[(level, x)] = value
    levels = sorted({level for level, _ in points})
    steps = sorted({x for _, x in points})
    if len(points) != len(levels) * len(steps):
        raise MarginError(f"{path}: loop input differs between bitline levels")
    return levels, steps, [[points[(level, x)] for x in steps] for level in levels]


def placement_floor(path, supply):
    """Lowest level of the placement sweep, after checking that it reaches the supply."""
    sweep, _ = read_table(path)
    if max(sweep) < supply - 1e-4:
        raise MarginError(f"{path}: top bitline level {max(sweep):.4f} V stops below the supply")
    return min(sweep)


def wm_window_margins(path, place_path):
    """Write margins from each cell's own window of bitline levels."""
    _, table = read_table(path)
    loop = column(table, "x", path)
    floor = placement_floor(place_path, max(loop))
    summaries = {}
    for state, (prefix, stored) in POPULATIONS.items():
        cells = population(table, prefix, stored, path, state)
        values = []
        unwritten = 0
        for cell in cells:
            levels, inputs, grid = cell_grid(column(table, f"bw_{cell}", path), loop,
                                             column(table, f"{cell}.{stored}", path), path)
            trip = write_trip(inputs, levels, grid, window=True)
            # An unwritten cell counts at the lowest level, which is above
            # its true margin, so the row still fails.
            if trip is None:
                if levels[0] > floor + 1e-6:
                    raise MarginError(f"{path}: {cell} keeps its state below its window "
                                      f"at {levels[0]:.4f} V")
                unwritten += 1
                trip = levels[0]
            values.append(1000 * trip)
        print(f"wm_{state}_unwritten = {unwritten}")
        summaries[state] = report(f"wm_{state}", values)
    return summaries


def wm_grid_margins(path):
    """Write margins from the reference grid, every cell on one bitline."""
    sweep, table = read_table(path)
    bitline = column(table, "bw", path)
    summaries = {}
    for state, (prefix, stored) in POPULATIONS.items():
        cells = population(table, prefix, stored, path, state)
        values = []
        unwritten = 0
        for cell in cells:
            levels, inputs, grid = cell_grid(bitline, sweep, column(table, f"{cell}.{stored}", path), path)
            if levels[-1] < inputs[-1] - 1e-4:
                raise MarginError(f"{path}: top bitline level {levels[-1]:.4f} V stops below the supply")
            trip = write_trip(inputs, levels, grid)
            # An unwritten cell counts at the lowest level, which is above
            # its true margin, so the row still fails.
            if trip is None:
                unwritten += 1
                trip = min(levels)
            values.append(1000 * trip)
        print(f"wm_{state}_unwritten = {unwritten}")
        summaries[state] = report(f"wm_{state}", values)
    return summaries


def wm_margins(folder):
    """Write margins from the windowed bench, or from the reference grid's wm.txt."""
    window = os.path.join(folder, "wm_window.txt")
    place = os.path.join(folder, "wm_place.txt")
    grid = os.path.join(folder, "wm.txt")
    if os.path.isfile(grid) and os.path.isfile(window):
        raise MarginError(f"{folder}: holds both the reference grid and the windowed sweep")
    if os.path.isfile(grid):
        summaries = wm_grid_margins(grid)
    elif os.path.isfile(window):
        summaries = wm_window_margins(window, place)
    else:
        raise MarginError(f"{window}: missing")

    # judge the worse state
    value, state = worst_state(summaries, 4)
    print(f"wm_m4s_mv = {value:.2f}")
    print(f"# wm_m4s_mv comes from state {state}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("snm", "wm"):
        print("usage: margins.py snm|wm (reads $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("margins: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        if argv[1] == "snm":
            snm_margins(folder)
        else:
            wm_margins(folder)
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
