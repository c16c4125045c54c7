#!/usr/bin/env python3
"""Margin test tables"""
import os

FOLDER = os.path.dirname(os.path.abspath(__file__))

# left and right trip points of step inverters, per cell
SNM_CELLS = {
    "q1": [(0.40, 0.40), (0.35, 0.50), (0.30, 0.50)],
    "q0": [(0.25, 0.50), (0.50, 0.25), (0.60, 0.60)],
}

# bitline voltage at which each cell flips
WM_CELLS = {"xa": [0.50, 0.30], "xb": [0.40, 0.38]}

# placement floor, and each cell's window about its trip
WRITE_FLOOR = -0.2
WINDOW_CENTRE = 0.01
WINDOW_OFFSETS = [k * 0.03 for k in range(-3, 4)]


def step(x, trip):
    if abs(x - trip) < 1e-9:
        return 0.5
    return 1.0 if x < trip else 0.0


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{n:<14}" for n in names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{v: .7e}" for v in row) + "\n")
    print(f"margins_cases: wrote {path}")


def main():
    # write the butterfly tables
    sweep = [i * 0.005 for i in range(201)]
    for state, cells in SNM_CELLS.items():
        names = ["v-sweep", "v-sweep"]
        for n in range(1, len(cells) + 1):
            names += [f"xc{n}.outl", f"xc{n}.outr"]
        rows = []
        for x in sweep:
            row = [x, x]
            for left, right in cells:
                row += [step(x, left), step(x, right)]
            rows.append(row)
        write_table(os.path.join(FOLDER, f"margins_snm_{state}.txt"), names, rows)

    # write the broken-loop write table
    levels = [-0.2 + i * 0.03 for i in range(41)]
    inputs = [i * 0.05 for i in range(21)]
    names = ["v-sweep", "bw", "v-sweep"]
    for prefix, trips in WM_CELLS.items():
        stored = "q" if prefix == "xa" else "qb"
        names += [f"{prefix}{n}.{stored}" for n in range(1, len(trips) + 1)]
    rows = []
    for level in levels:
        for x in inputs:
            row = [x, level, x]
            for trips in WM_CELLS.values():
                row += [loop_output(x, level, trip) for trip in trips]
            rows.append(row)
    write_table(os.path.join(FOLDER, "margins_wm.txt"), names, rows)

    # write the placement sweep and the windowed write table
    place = [WRITE_FLOOR + i * 0.06 for i in range(22)]
    write_table(os.path.join(FOLDER, "margins_wm_place.txt"), ["v-sweep", "shift"],
                [[level, level] for level in place])
    names = ["v-sweep", "x", "shift"]
    for prefix, trips in WM_CELLS.items():
        stored = "q" if prefix == "xa" else "qb"
        for n in range(1, len(trips) + 1):
            names += [f"bw_{prefix}{n}", f"{prefix}{n}.{stored}"]
    rows = []
    for x in inputs:
        for offset in WINDOW_OFFSETS:
            row = [offset, x, offset]
            for trips in WM_CELLS.values():
                for trip in trips:
                    level = trip + WINDOW_CENTRE + offset
                    row += [level, loop_output(x, level, trip)]
            rows.append(row)
    write_table(os.path.join(FOLDER, "margins_wm_window.txt"), names, rows)


def loop_output(x, level, trip):
    """Stored node of a cell whose S-curve folds at the bitline level trip."""
    if x < 0.25:
        return x + 0.05
    return x + (level - trip) - 20 * (x - 0.75) ** 2


if __name__ == "__main__":
    main()
