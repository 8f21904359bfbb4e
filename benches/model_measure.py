# Model bench measurements

import bisect
import cmath
import math


class MeasureError(Exception):
    """A waveform or a response that can't be measured."""


def read_table(path, columns, min_rows=3):
    """Read a whitespace table of floats with a header line naming its columns.

    Returns a dict of lists, one for each name in columns."""
    try:
        with open(path) as table:
            lines = table.read().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in '{lines[0]}'")
    index = {name: header.index(name) for name in columns}
    data = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a finite number")
        for name in columns:
            data[name].append(values[index[name]])
    if len(data[columns[0]]) < min_rows:
        raise MeasureError(f"{path}: fewer than {min_rows} rows")
    return data


def crossing(time, values, level, start, stop, rising):
    """First time in [start, stop] at which values cross level in the given direction."""
    for i in range(1, len(time)):
        if time[i] < start or time[i - 1] > stop:
            continue
        before, after = values[i - 1] - level, values[i] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            return time[i - 1] + (time[i] - time[i - 1]) * before / (before - after)
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level} "
                       f"between {start:.4g} and {stop:.4g} s")


def window_mean(time, values, start, stop):
    """Time-weighted mean over [start, stop], as ngspice's meas avg takes it: ngspice's time
    steps are uneven, so a plain mean of the samples would weigh its busy stretches more."""
    if not (stop > start and time and time[0] <= start and stop <= time[-1]):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")

    def at(x):
        i = max(1, bisect.bisect_left(time, x))
        if time[i] == time[i - 1]:
            return values[i]
        return values[i - 1] + (values[i] - values[i - 1]) * (x - time[i - 1]) / (time[i] - time[i - 1])

    first, last = bisect.bisect_right(time, start), bisect.bisect_left(time, stop)
    points = [(start, at(start))] + list(zip(time[first:last], values[first:last]))
    points.append((stop, at(stop)))
    area = sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(points, points[1:]))
    return area / (stop - start)


def edge_figures(time, source, output, start, stop, rising, tolerance=1e-3):
    """Settling of one edge of a unity-gain step.

    The edge is searched in [start, stop]. The final value is the output's mean over the
    window's last 10% (ending 2% before stop). The settling time runs from the source's 50%
    point to the last time the output is tolerance away from its final value, as the settling
    benches measure it. Returns a dict: settle_s, final, overshoot (beyond final, in the
    edge's direction, never negative), slew (mean |slope| between 25% and 75% of the swing)."""
    if not time or time[-1] < stop * 0.999:
        raise MeasureError(f"waveform ends at {time[-1] if time else 0:.4g} s, before {stop:.4g} s")
    low = min(v for t, v in zip(time, source) if start <= t <= stop)
    high = max(v for t, v in zip(time, source) if start <= t <= stop)
    if high - low < 10 * tolerance:
        raise MeasureError(f"no step in the source between {start:.4g} and {stop:.4g} s")
    middle = (low + high) / 2
    t_in = crossing(time, source, middle, start, stop, rising)
    span = stop - start
    final = window_mean(time, output, stop - 0.12 * span, stop - 0.02 * span)

    # Last excursion beyond the tolerance
    last = None
    for t, v in zip(time, output):
        if t_in <= t <= stop - 0.02 * span and abs(v - final) > tolerance:
            last = t
    if last is None:
        raise MeasureError("output never left the tolerance band: no step seen")
    if last > stop - 0.15 * span:
        raise MeasureError(f"output still {tolerance * 1e3:g} mV away at {last:.4g} s: not settled")

    # Overshoot and slew
    after = [v for t, v in zip(time, output) if t_in <= t <= stop]
    overshoot = (max(after) - final) if rising else (final - min(after))
    start_level = window_mean(time, output, start, start + 0.02 * span)
    swing = final - start_level
    t25 = crossing(time, output, start_level + 0.25 * swing, t_in - 0.02 * span, stop, rising)
    t75 = crossing(time, output, start_level + 0.75 * swing, t25, stop, rising)
    if t75 <= t25:
        raise MeasureError("output's 25% and 75% points out of order")
    return {
        "settle_s": last - t_in,
        "final": final,
        "overshoot": max(overshoot, 0.0),
        "slew": abs(0.5 * swing) / (t75 - t25),
    }


def error_pct(model, transistor):
    """Relative error of a model figure, in % of the transistors' figure."""
    if transistor <= 0:
        raise MeasureError(f"transistor figure {transistor} is not positive")
    return 100.0 * abs(model - transistor) / transistor


def worst_edge_error(model_rise, transistor_rise, model_fall, transistor_fall):
    """Worst of the two edges' relative settling-time errors, in %."""
    return max(error_pct(model_rise, transistor_rise), error_pct(model_fall, transistor_fall))


def open_loop(freq, a0, gbw, p2, z_inverse):
    """A(jw) = A0 (1 + jw/wz) / ((1 + jw A0/(2 pi GBW)) (1 + jw/w2)), z_inverse = 1/fz in s."""
    s = 2j * math.pi * freq
    w1 = 2 * math.pi * gbw / a0
    return a0 * (1 + s * z_inverse / (2 * math.pi)) / ((1 + s / w1) * (1 + s / (2 * math.pi * p2)))


def unity_crossing(freq, response):
    """Unity-gain frequency and phase margin of a sampled open-loop response (first fall
    through |A| = 1, log-interpolated)."""
    for i in range(1, len(freq)):
        m0, m1 = abs(response[i - 1]), abs(response[i])
        if m0 >= 1 > m1:
            x = math.log(m0) / (math.log(m0) - math.log(m1))
            f_u = math.exp(math.log(freq[i - 1]) + x * (math.log(freq[i]) - math.log(freq[i - 1])))
            p0 = math.degrees(cmath.phase(response[i - 1]))
            p1 = math.degrees(cmath.phase(response[i]))
            if p1 - p0 > 180:
                p1 -= 360
            elif p0 - p1 > 180:
                p1 += 360
            phase = p0 + x * (p1 - p0)
            margin = 180 + phase
            if margin > 180:
                margin -= 360
            return f_u, margin
    raise MeasureError("the response never falls through unity gain")


def model_margin(a0, gbw, p2, z_inverse):
    """Unity-gain frequency and phase margin of the model's open loop, solved on its equation."""
    low, high = gbw * 1e-4, gbw * 1e3
    if abs(open_loop(low, a0, gbw, p2, z_inverse)) < 1 or abs(open_loop(high, a0, gbw, p2, z_inverse)) > 1:
        raise MeasureError("the model's gain does not cross unity between GBW/1e4 and 1000 GBW")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(open_loop(middle, a0, gbw, p2, z_inverse)) >= 1:
            low = middle
        else:
            high = middle
    f_u = math.sqrt(low * high)
    # Unwrapped phase of each factor
    phase = (math.atan(f_u * z_inverse) - math.atan(f_u * a0 / gbw) - math.atan(f_u / p2))
    return f_u, 180 + math.degrees(phase)


def _nelder_mead(cost, start, scale, iterations=400):
    points = [list(start)]
    for i in range(len(start)):
        point = list(start)
        point[i] += scale[i]
        points.append(point)
    values = [cost(p) for p in points]
    for _ in range(iterations):
        order = sorted(range(len(points)), key=lambda k: values[k])
        points = [points[k] for k in order]
        values = [values[k] for k in order]
        centre = [sum(p[i] for p in points[:-1]) / (len(points) - 1) for i in range(len(start))]
        worst = points[-1]
        reflected = [c + (c - w) for c, w in zip(centre, worst)]
        r_value = cost(reflected)
        if r_value < values[0]:
            expanded = [c + 2 * (c - w) for c, w in zip(centre, worst)]
            e_value = cost(expanded)
            points[-1], values[-1] = (expanded, e_value) if e_value < r_value else (reflected, r_value)
        elif r_value < values[-2]:
            points[-1], values[-1] = reflected, r_value
        else:
            contracted = [c + 0.5 * (w - c) for c, w in zip(centre, worst)]
            c_value = cost(contracted)
            if c_value < values[-1]:
                points[-1], values[-1] = contracted, c_value
            else:
                best = points[0]
                points = [best] + [[b + 0.5 * (p - b) for b, p in zip(best, q)] for q in points[1:]]
                values = [values[0]] + [cost(p) for p in points[1:]]
    k = min(range(len(points)), key=lambda j: values[j])
    return points[k], values[k]


def fit_open_loop(freq, response):
    """Fit A0, GBW, p2 and the zero to a sampled open-loop response.

    A0 is the gain at the lowest frequency. GBW, p2 and 1/fz are fitted by least squares on
    the complex log of the response, from a tenth of the unity-gain frequency to three times
    it, where the loop's stability is decided. Returns a dict with a0, gbw_hz, p2_hz,
    z_inverse_s and rms_log, the fit's rms error of
    the complex log (0.01 is about 0.09 dB or 0.6 degrees)."""
    if len(freq) != len(response) or len(freq) < 10:
        raise MeasureError("too few points in the open-loop response")
    a0 = abs(response[0])
    if a0 < 10:
        raise MeasureError(f"low-frequency gain {a0:.3g} is below 10")
    f_u, _ = unity_crossing(freq, response)
    band = [(f, h) for f, h in zip(freq, response) if f_u / 10 <= f <= 3 * f_u]
    if len(band) < 5:
        raise MeasureError("too few points around the unity-gain frequency")

    def cost(point):
        gbw, p2 = math.exp(point[0]), math.exp(point[1])
        z_inverse = point[2] / f_u
        total = 0.0
        for f, h in band:
            ratio = open_loop(f, a0, gbw, p2, z_inverse) / h
            total += abs(cmath.log(ratio)) ** 2
        return total

    best = None
    for z_start in (-0.05, 0.0, 0.05):
        point, value = _nelder_mead(cost, [math.log(f_u * 1.1), math.log(f_u * 2), z_start],
                                    [0.2, 0.3, 0.05])
        if best is None or value < best[1]:
            best = (point, value)
    point, value = best
    rms = math.sqrt(value / len(band))
    return {
        "a0": a0,
        "gbw_hz": math.exp(point[0]),
        "p2_hz": math.exp(point[1]),
        "z_inverse_s": point[2] / f_u,
        "rms_log": rms,
    }
