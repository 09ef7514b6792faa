# ==============================================================================
# plot_data.py  readers and statistics for the datasheet curves
# ==============================================================================

import bisect
import math
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class PlotError(RuntimeError):
    pass


def figures(text):
    """Every 'name = number' line of a log, in order."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def read_columns(path, vectors):
    """Reads wrdata output: a scale and a value column for each vector."""
    if not path.is_file():
        raise PlotError(f"{path} was not written")
    scale, values = [], [[] for _ in range(vectors)]
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * vectors:
            raise PlotError(f"{path}: expected {2 * vectors} columns, got '{line.strip()}'")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}: cannot read '{line.strip()}'") from None
        scale.append(numbers[0])
        for index in range(vectors):
            values[index].append(numbers[2 * index + 1])
    if not scale:
        raise PlotError(f"{path} is empty")
    return scale, values


def read_sweep(path):
    """Gain error against output for each corner, from the model's sweep record."""
    if not path.is_file():
        raise PlotError(f"{path} is missing (make model-sweep writes it)")
    curves = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        if fields[0] == "corner":
            continue
        if len(fields) != 4:
            raise PlotError(f"{path}: cannot read '{line}'")
        # no gain error at 0 mV input, where the output is the offset alone
        if fields[3] == "":
            continue
        try:
            output_mv, error_pct = float(fields[2]), float(fields[3])
        except ValueError:
            raise PlotError(f"{path}: cannot read '{line}'") from None
        curves.setdefault(fields[0], ([], []))
        curves[fields[0]][0].append(output_mv)
        curves[fields[0]][1].append(error_pct)
    if not curves:
        raise PlotError(f"{path} holds no rows")
    return curves


def window_mean(time, values, start, stop):
    """Time average from start to stop, the trace taken as straight between points."""
    # ends a rounding error past the trace are moved onto it
    slack = 1e-6 * (stop - start)
    if not time or stop <= start or start < time[0] - slack or stop > time[-1] + slack:
        raise PlotError(f"no trace over {start:g} to {stop:g} s")
    start, stop = max(start, time[0]), min(stop, time[-1])

    # A jump written as two points at one time counts from its inner side at each end
    def at(moment, after):
        if after:
            index = bisect.bisect_right(time, moment) - 1
        else:
            index = bisect.bisect_left(time, moment)
        if time[index] == moment:
            return values[index]
        index = bisect.bisect_right(time, moment)
        t0, t1 = time[index - 1], time[index]
        return values[index - 1] + (values[index] - values[index - 1]) * (moment - t0) / (t1 - t0)

    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    points = [(start, at(start, True))] + list(zip(time[first:last], values[first:last]))
    points.append((stop, at(stop, False)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def phase_ripple(time, values, periods, period=50e-6, duty=0.52):
    """Phase A mean less phase B mean of each chop period listed, phase B (CLK high) first."""
    ripple = []
    for index in periods:
        begin = index * period
        edge = begin + duty * period
        ripple.append(window_mean(time, values, edge, begin + period)
                      - window_mean(time, values, begin, edge))
    return ripple


def spread(values):
    """Mean less and plus three sample standard deviations."""
    if len(values) < 2:
        raise PlotError("a spread needs two samples or more")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean - 3 * sigma, mean + 3 * sigma
