# Model parameters from block runs
import math
import re

import numpy


class FitError(Exception):
    pass


VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def values(text, names):
    """Return {name: float} of the printed lines `name = number`; every name must be there once."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise FitError(f"{match[1]} is printed twice")
        try:
            number = float(match[2])
        except ValueError:
            raise FitError(f"{match[1]} is not a number: {match[2]}") from None
        if not math.isfinite(number):
            raise FitError(f"{match[1]} is {match[2]}")
        found[match[1]] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"not printed: {', '.join(missing)}")
    return found


def table(path, columns):
    """Rows of a wrdata file as an array; every row must hold `columns` numbers."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    if not rows:
        raise FitError(f"{path} is empty")
    try:
        data = numpy.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise FitError(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != columns:
        raise FitError(f"{path} does not have {columns} columns on every row")
    if not numpy.all(numpy.isfinite(data)):
        raise FitError(f"{path} holds a value that is not finite")
    return data


def sweep(frequency, magnitude, what):
    """A frequency sweep as arrays: rising frequencies, positive magnitudes, three points or more."""
    frequency = numpy.asarray(frequency, float)
    magnitude = numpy.asarray(magnitude, float)
    if len(frequency) < 3 or len(frequency) != len(magnitude):
        raise FitError(f"{what} too short")
    if numpy.any(numpy.diff(frequency) <= 0) or numpy.any(magnitude <= 0):
        raise FitError(f"{what} is not a rising frequency with positive gains")
    return frequency, magnitude


def amplifier(frequency, magnitude):
    """DC gain and unity-gain frequency of an open-loop sweep (gain falling through 1)."""
    frequency, magnitude = sweep(frequency, magnitude, "open-loop sweep")
    if magnitude[0] <= 1:
        raise FitError("open-loop gain is below 1 at the first frequency")
    below = numpy.nonzero(magnitude < 1)[0]
    if not len(below):
        raise FitError("open-loop gain never falls through 1")
    last = below[0]
    x = numpy.log(frequency[last - 1:last + 1])
    y = numpy.log(magnitude[last - 1:last + 1])
    unity = math.exp(x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0]))
    return magnitude[0], unity


def class_ab_law(currents, gates):
    """Fit I = iq (exp((v - v0) / s_source) - exp(-(v - v0) / s_sink)) through the reset devices' gate levels.

    currents: net current that the reset devices drive into IN, gates: gate level at each. The slopes
    s = n U_T of the source (NMOS) and the sink (PMOS, behind the level shift) may differ; with equal
    slopes this is the sinh law 2 iq sinh((v - v0) / (n U_T)). v0 is the level at zero current.
    Returns (iq, s_source, s_sink, v0)."""
    currents = numpy.asarray(currents, float)
    gates = numpy.asarray(gates, float)
    if len(currents) < 4 or len(currents) != len(gates):
        raise FitError("the class-AB fit needs four or more points")
    order = numpy.argsort(currents)
    currents, gates = currents[order], gates[order]
    if currents[0] >= 0 or currents[-1] <= 0:
        raise FitError("the class-AB fit needs currents of both signs")
    if numpy.any(numpy.diff(gates) <= 0):
        raise FitError("the gate level does not rise with the current")
    v0 = float(numpy.interp(0.0, currents, gates))
    offsets = gates - v0
    used = numpy.abs(currents) > 1e-3 * numpy.max(numpy.abs(currents))

    def residual(source, sink):
        shape = numpy.exp(offsets[used] / source) - numpy.exp(-offsets[used] / sink)
        iq = float(numpy.dot(shape, currents[used]) / numpy.dot(shape, shape))
        return float(numpy.sum((iq * shape - currents[used]) ** 2)), iq

    # search the two slopes on a log grid, then refine twice around the best
    low, high = math.log(5e-3), math.log(0.3)
    centre = None
    for _ in range(3):
        grid = numpy.exp(numpy.linspace(low, high, 41))
        errors = [(residual(source, sink)[0], source, sink) for source in grid for sink in grid]
        best, source, sink = min(errors)
        span = (high - low) / 8
        centre = (source, sink)
        low, high = math.log(min(centre)) - span, math.log(max(centre)) + span
    source, sink = centre
    for slope in (source, sink):
        if slope < 6e-3 or slope > 0.25:
            raise FitError(f"slope n U_T = {slope * 1e3:.1f} mV is outside 6 to 250 mV")
    iq = residual(source, sink)[1]
    if iq <= 0:
        raise FitError("quiescent current is not positive")
    return iq, source, sink, v0


def capacitance(frequency, current_imag, volts=1.0):
    """Capacitance from the imaginary current of an AC drive."""
    if frequency <= 0:
        raise FitError("frequency must be positive")
    value = abs(current_imag) / (2 * math.pi * frequency * volts)
    if value == 0:
        raise FitError("no capacitive current")
    return value


def resistance(current_real, volts=1.0):
    """Resistance from the in-phase current of a low-frequency AC drive."""
    if current_real == 0:
        raise FitError("no resistive current")
    return abs(volts / current_real)


def trim_law(codes, resistances):
    """R_FD = r0 + step x code by least squares; the fit must hold every code within 1 %."""
    codes = numpy.asarray(codes, float)
    resistances = numpy.asarray(resistances, float)
    if len(codes) < 2 or len(codes) != len(resistances):
        raise FitError("the trim law needs two or more codes")
    step, r0 = numpy.polyfit(codes, resistances, 1)
    worst = numpy.max(numpy.abs(r0 + step * codes - resistances) / resistances)
    if worst > 0.01:
        raise FitError(f"R_FD departs {100 * worst:.1f} % from a straight trim law")
    return float(r0), float(step)


def settle_time(time, error, start, limit=0.25):
    """Time after `start` until |error| stays below `limit`; 0 if it never leaves."""
    time = numpy.asarray(time, float)
    error = numpy.abs(numpy.asarray(error, float))
    if len(time) < 2 or len(time) != len(error):
        raise FitError("waveform too short")
    if start < time[0] or start > time[-1]:
        raise FitError("the step lies outside the waveform")
    if error[-1] >= limit:
        raise FitError("the waveform has not settled by its end")
    outside = numpy.nonzero((error >= limit) & (time >= start))[0]
    if not len(outside):
        return 0.0
    return float(time[outside[-1] + 1] - start)


def gain_error_db(model, transistors):
    """Absolute difference of two transimpedances in dB."""
    if model <= 0 or transistors <= 0:
        raise FitError("gains must be positive")
    return abs(20 * math.log10(model / transistors))


def band_edges(frequency, magnitude, centre=1e5):
    """Gain at `centre` and the -3 dB frequencies either side of it, interpolated on log scales."""
    frequency, magnitude = sweep(frequency, magnitude, "response")
    if not frequency[0] < centre < frequency[-1]:
        raise FitError("the centre frequency lies outside the response")
    logs = numpy.log(frequency)
    middle = float(numpy.exp(numpy.interp(math.log(centre), logs, numpy.log(magnitude))))
    edge = middle / math.sqrt(2)
    below = numpy.nonzero((frequency < centre) & (magnitude < edge))[0]
    above = numpy.nonzero((frequency > centre) & (magnitude < edge))[0]
    if not len(below) or not len(above):
        raise FitError("the response does not fall 3 dB on both sides of the centre")

    def crossing(first, second):
        y = numpy.log(magnitude[[first, second]])
        x = logs[[first, second]]
        return float(math.exp(x[0] + (math.log(edge) - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))

    low, high = below[-1], above[0]
    return middle, crossing(low, low + 1), crossing(high - 1, high)


def ramp_points(time, vint, gate, cf, ramp, count=21):
    """Reset current and gate level along a slow ramp of the electrode current.

    ramp = (t0, i0, t1, i1): the sensor current into IN changes linearly between the two points. The
    currents into IN add to zero, so the reset devices drive -(sensor + C_F dVINT/dt) into IN. Points
    are taken inside the ramp, clear of its ends."""
    time = numpy.asarray(time, float)
    vint = numpy.asarray(vint, float)
    gate = numpy.asarray(gate, float)
    start, current_start, stop, current_stop = ramp
    if len(time) < 10 or not len(time) == len(vint) == len(gate):
        raise FitError("ramp waveform too short")
    if time[0] > start or time[-1] < stop:
        raise FitError("the waveform does not cover the ramp")
    margin = 0.05 * (stop - start)
    points = numpy.linspace(start + margin, stop - margin, count)
    slope = numpy.gradient(vint, time)
    sensor = current_start + (points - start) * (current_stop - current_start) / (stop - start)
    feedback = cf * numpy.interp(points, time, slope)
    return -(sensor + feedback), numpy.interp(points, time, gate)


def joined(falling, rising):
    """One rising sweep from two that start at the same point, one run down and one run up."""
    falling = numpy.asarray(falling, float)
    rising = numpy.asarray(rising, float)
    if falling.ndim != 2 or rising.ndim != 2 or falling.shape[1] != rising.shape[1]:
        raise FitError("the two half sweeps do not have the same columns")
    if abs(falling[0, 0] - rising[0, 0]) > 1e-9 * max(1.0, abs(rising[0, 0])):
        raise FitError("the two half sweeps do not start at the same point")
    return numpy.vstack([falling[::-1], rising[1:]])


def plateau(volts, currents, supply, low, high):
    """Median current between two fractions of the supply."""
    inside = (volts >= low * supply) & (volts <= high * supply)
    if numpy.count_nonzero(inside) < 3:
        raise FitError(f"the sweep holds too few points between {low} and {high} of the supply")
    return float(numpy.median(currents[inside]))


def boost_side(volts, pull, supply):
    """Current, threshold (fraction of the supply) and transition width of one boost.

    pull: the boost's own current, rising from zero inside the window to its full value at the rail
    that `volts` approaches last. The width is that of the logistic step of the model, whose slope at
    the threshold is current / (4 width)."""
    full = float(numpy.median(pull[-max(3, len(pull) // 20):]))
    if full <= 0:
        raise FitError("the boost drives no current at the rail")
    if numpy.max(numpy.abs(pull[:3])) > 0.1 * full:
        raise FitError("the boost is not off inside the window")
    half = numpy.nonzero(pull >= full / 2)[0]
    if not len(half) or half[0] == 0:
        raise FitError("the boost does not cross half its current")
    upper = half[0]
    lower = upper - 1
    fraction = (full / 2 - pull[lower]) / (pull[upper] - pull[lower])
    threshold = volts[lower] + fraction * (volts[upper] - volts[lower])
    slope = abs((pull[upper] - pull[lower]) / (volts[upper] - volts[lower]))
    width = full / (4 * slope)
    if not 1e-3 < width < 0.3:
        raise FitError(f"boost width of {width * 1e3:.1f} mV is outside 1 to 300 mV")
    return full, float(threshold / supply), float(width)


def boost(volts, currents, supply):
    """Both boosts from a sweep of VINT against the current they drive into the gate node.

    currents: into the gate node, with the loop filter's saturated output on either side of VCM
    taken out as two plateaus. Returns ((current, fraction, width) of the low boost, the same of the
    high boost); the low boost pulls the gate down, the high boost pushes it up."""
    volts = numpy.asarray(volts, float)
    currents = numpy.asarray(currents, float)
    if len(volts) < 20 or len(volts) != len(currents):
        raise FitError("the boost sweep is too short")
    if numpy.any(numpy.diff(volts) <= 0):
        raise FitError("the boost sweep does not rise")
    below = plateau(volts, currents, supply, 0.3, 0.45)
    above = plateau(volts, currents, supply, 0.55, 0.7)
    low_side = volts < 0.45 * supply
    high_side = volts > 0.55 * supply
    low = boost_side(-volts[low_side][::-1], -(currents[low_side][::-1] - below), supply)
    high = boost_side(volts[high_side], currents[high_side] - above, supply)
    low = (low[0], -low[1], low[2])
    if not 0.05 < low[1] < 0.45 or not 0.55 < high[1] < 0.95:
        raise FitError("a boost threshold lies outside its side of the supply")
    return low, high


def precharge(volts, centred, beside, supply, upward):
    """Precharge current: the gate held outside its window against the gate held at its centre.

    It must flow only where the boost of the same direction is on (VINT at the rail that boost
    watches), and be nil inside VINT's window."""
    volts = numpy.asarray(volts, float)
    extra = numpy.asarray(beside, float) - numpy.asarray(centred, float)
    if not len(volts) == len(extra) >= 20:
        raise FitError("the precharge sweeps are too short or unequal")
    sign = 1.0 if upward else -1.0
    rail = volts >= 0.95 * supply if upward else volts <= 0.05 * supply
    middle = (volts >= 0.3 * supply) & (volts <= 0.7 * supply)
    if not numpy.any(rail) or not numpy.any(middle):
        raise FitError("the precharge sweep does not reach the rail")
    current = sign * float(numpy.median(extra[rail]))
    if current <= 0:
        raise FitError("the precharge drives no current towards the window")
    if numpy.max(numpy.abs(extra[middle])) > 0.1 * current:
        raise FitError("the precharge flows while VINT is inside its window")
    return current
