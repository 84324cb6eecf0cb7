#!/usr/bin/env python3
# Static noise margin extractor

import os
import sys

import numpy as np

# I2 runs from Q to QB, I1 (with its gate and rails) from QB to Q
FORWARD_FILE = "snm_i2.dat"
ACCESS_FILE = "snm_i1.dat"

MIN_POINTS = 10
ZERO_VOLTS = 1e-9
ROOT2 = np.sqrt(2.0)


class CurveError(Exception):
    pass


def read_curve(path):
    """Return the input and output columns of a wrdata file, by rising input."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror}")

    # parse, allowing one header line of vector names
    rows = []
    header_allowed = True
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if header_allowed:
                header_allowed = False
                continue
            raise CurveError(f"{path}, line {number}: not a number: {line.strip()!r}")
        header_allowed = False
        if len(values) != 2:
            raise CurveError(f"{path}, line {number}: expected 2 columns, found {len(values)}")
        rows.append(values)

    # check the sweep
    if len(rows) < MIN_POINTS:
        raise CurveError(f"{path}: {len(rows)} points, at least {MIN_POINTS} are needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: a value is not finite")
    data = data[np.argsort(data[:, 0], kind="stable")]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise CurveError(f"{path}: the input column repeats a value")
    return data[:, 0], data[:, 1]


def rotate(x, y):
    """Turn the (Q, QB) plane by 45 degrees, so that the square's diagonal is vertical."""
    return (x - y) / ROOT2, (x + y) / ROOT2


def separation(forward, access):
    """Return the rotated abscissa and the signed diagonal gap between the curves.

    The gap is positive in the lobe where Q holds 0. Both curves are piecewise
    linear, so the gap is too, and evaluating it at every vertex is exact.
    """
    q_in, qb_out = forward
    qb_in, q_out = access

    # rotate both curves into (u, v)
    u_forward, v_forward = rotate(q_in, qb_out)
    u_access, v_access = rotate(q_out, qb_in)
    u_access, v_access = u_access[::-1], v_access[::-1]
    if np.any(np.diff(u_forward) <= 0):
        raise CurveError("the I2 curve rises somewhere with a slope of 1 or more, so it is no inverter transfer")
    if np.any(np.diff(u_access) <= 0):
        raise CurveError("the I1 curve rises somewhere with a slope of 1 or more, so it is no inverter transfer")

    # evaluate on the shared span
    low = max(u_forward[0], u_access[0])
    high = min(u_forward[-1], u_access[-1])
    if low >= high:
        raise CurveError("the two curves share no span after rotation")
    grid = np.unique(np.concatenate([u_forward, u_access, [low, high]]))
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, u_forward, v_forward) - np.interp(grid, u_access, v_access)
    return grid, gap


def crossings(grid, gap):
    """Return the abscissae where the gap changes sign, a zero at either end included."""
    sign = np.where(np.abs(gap) <= ZERO_VOLTS, 0.0, np.sign(gap))
    nonzero = np.flatnonzero(sign)
    if nonzero.size == 0:
        raise CurveError("the two curves coincide")

    points = []
    if nonzero[0] > 0:
        points.append(grid[nonzero[0] - 1])
    for left, right in zip(nonzero[:-1], nonzero[1:]):
        if sign[left] == sign[right]:
            continue
        if right == left + 1:
            fraction = gap[left] / (gap[left] - gap[right])
            points.append(grid[left] + fraction * (grid[right] - grid[left]))
        else:
            points.append(0.5 * (grid[left + 1] + grid[right - 1]))
    if nonzero[-1] < grid.size - 1:
        points.append(grid[nonzero[-1] + 1])
    return points


def lobes(grid, gap, points):
    """Return the side of the largest square in each lobe, in volts, and whether the cell is bistable."""
    sides = {"q0": 0.0, "q1": 0.0}

    # take each closed piece between two crossings
    for start, stop in zip(points[:-1], points[1:]):
        inside = (grid > start) & (grid < stop)
        if not inside.any():
            continue
        piece = gap[inside]
        peak = piece[np.argmax(np.abs(piece))]
        name = "q0" if peak > 0 else "q1"
        sides[name] = max(sides[name], abs(peak) / ROOT2)

    # measure the one open eye of a monostable cell
    # Its eye runs from the single crossing to where the vanished lobe was, and
    # the far side of the crossing is only the corner outside the butterfly.
    if len(points) == 1:
        if points[0] >= 0:
            eye = -gap[grid < points[0]]
            sides["q1"] = max(0.0, eye.max(initial=0.0)) / ROOT2
        else:
            eye = gap[grid > points[0]]
            sides["q0"] = max(0.0, eye.max(initial=0.0)) / ROOT2

    bistable = len(points) >= 3 and sides["q0"] > 0 and sides["q1"] > 0
    return sides, bistable


def main(arguments):
    if len(arguments) > 1:
        print("usage: snm.py [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm: error: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    # read and check both curves before printing any figure
    try:
        forward = read_curve(os.path.join(folder, FORWARD_FILE))
        print(f"snm: I2 curve, {forward[0].size} points, Q from {forward[0][0]:.3f} V to {forward[0][-1]:.3f} V")
        access = read_curve(os.path.join(folder, ACCESS_FILE))
        print(f"snm: I1 curve, {access[0].size} points, QB from {access[0][0]:.3f} V to {access[0][-1]:.3f} V")
        grid, gap = separation(forward, access)
        points = crossings(grid, gap)
    except CurveError as error:
        print(f"snm: error: {error}", file=sys.stderr)
        return 1
    if not points:
        print("snm: error: the curves never cross, so a sweep misses a rail", file=sys.stderr)
        return 1

    # report the smaller lobe and both lobes
    sides, bistable = lobes(grid, gap, points)
    print(f"snm: crossings found: {len(points)}")
    if not bistable:
        print("snm: the curves close fewer than two lobes, so the cell is monostable and its margin is 0")
    margin = min(sides.values()) if bistable else 0.0
    print(f"snm_mv = {margin * 1e3:.3f}")
    print(f"lobe_q0_mv = {sides['q0'] * 1e3:.3f}")
    print(f"lobe_q1_mv = {sides['q1'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
