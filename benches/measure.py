"""Measurements on ngspice wrdata records: threshold crossings, edge delays, sampled bits."""

import math
import sys


class RecordError(Exception):
    pass


def run_step(main, name):
    """Runs a bench step; a bad or missing record or setting ends it with a message and a non-zero exit."""
    try:
        main()
    except (RecordError, KeyError, OSError) as error:
        sys.exit(f"{name}: {error}")


def read_wrdata(path, columns):
    """Columns of a wrdata file as (time, [signal, ...]); every vector comes with its own time column."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise RecordError(f"no record {path}: {error}")
    time, signals = [], [[] for _ in range(columns)]
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise RecordError(f"{path}:{number}: {len(fields)} fields, {2 * columns} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {line.strip()}")
        if any(not math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: not finite")
        if time and values[0] < time[-1]:
            raise RecordError(f"{path}:{number}: time runs backwards")
        time.append(values[0])
        for index in range(columns):
            signals[index].append(values[2 * index + 1])
    if len(time) < 2:
        raise RecordError(f"{path}: fewer than two samples")
    return time, signals


def crossings(time, values, level):
    """Instants where values cross level, each with its sense (+1 rising, -1 falling)."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            instant = time[index - 1] + share * (time[index] - time[index - 1])
            found.append((instant, 1 if after > before else -1))
    return found


def edges_while_moving(time, output, threshold, stimulus):
    """Output crossings of threshold from the first instant the stimulus leaves its starting value."""
    start = next((t for t, value in zip(time, stimulus) if value != stimulus[0]), None)
    if start is None:
        raise RecordError("the stimulus never moves")
    return [edge for edge in crossings(time, output, threshold) if edge[0] >= start]


def peak(abscissa, values):
    """The largest value and where it lies."""
    if not values:
        raise RecordError("no values")
    index = max(range(len(values)), key=values.__getitem__)
    return values[index], abscissa[index]


def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise RecordError(f"instant {instant:g} s lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (instant - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def edge_delays(time, differential, output, threshold):
    """Delays from each crossing of the differential input through 0 V to the output crossing
    threshold in the same sense, before the input crosses again. Returns (rising, falling) lists of
    (input instant, delay); a missed or wrong-sense output edge raises."""
    inputs = crossings(time, differential, 0.0)
    outputs = crossings(time, output, threshold)
    if not inputs:
        raise RecordError("the input never crosses 0 V")
    rising, falling = [], []
    for number, (instant, sense) in enumerate(inputs):
        window_end = inputs[number + 1][0] if number + 1 < len(inputs) else time[-1]
        answers = [(t, s) for t, s in outputs if instant <= t <= window_end]
        if not answers or answers[0][1] != sense or len(answers) > 1:
            raise RecordError(f"no single clean output edge for the input edge at {instant:g} s")
        delay = answers[0][0] - instant
        (rising if sense > 0 else falling).append((instant, delay))
    return rising, falling


def pulse_skews(rising, falling):
    """|tPLH - tPHL| of each high pulse: a rising edge and the falling edge that follows it."""
    skews = []
    for instant, delay in rising:
        later = [entry for entry in falling if entry[0] > instant]
        if later:
            skews.append(abs(delay - min(later)[1]))
    if not skews:
        raise RecordError("no whole pulse in the record")
    return skews


def pulse_width_distortions(rising, falling):
    """|tPHL - tPLH| of each whole pulse, high and low: an edge and the opposite edge that follows it."""
    edges = sorted([(instant, delay, 1) for instant, delay in rising] + [(instant, delay, -1) for instant, delay in falling])
    found = [abs(later[1] - first[1]) for first, later in zip(edges, edges[1:]) if first[2] != later[2]]
    if not found:
        raise RecordError("no whole pulse in the record")
    return found


def bit_errors(time, output, supply, instants, expected):
    """Samples output at each instant against half the supply there; counts those unlike expected."""
    if len(instants) != len(expected):
        raise RecordError("sample instants and expected bits differ in number")
    errors = 0
    for instant, bit in zip(instants, expected):
        level = value_at(time, output, instant) > 0.5 * value_at(time, supply, instant)
        errors += int(level) != bit
    return errors


def level_errors(time, output, supply, start, ending_high, load_to_supply, floor=1.0):
    """Departures of output from one clean move to its final level, read against half the supply
    from start on, while the supply is above floor. A high-impedance output rests where its load
    pulls it (load_to_supply); it must then reach the level that ending_high names with one edge,
    or none where it rests there already. Each extra edge counts, and so does a wrong final level."""
    kept = [index for index, (instant, level) in enumerate(zip(time, supply)) if instant >= start and level >= floor]
    if len(kept) < 2:
        raise RecordError("no samples after the start with the supply up")
    span = range(kept[0], kept[-1] + 1)
    above = [output[index] - 0.5 * supply[index] for index in span]
    edges = crossings([time[index] for index in span], above, 0.0)
    begins_high = above[0] >= 0
    ends_high = above[-1] >= 0
    moves = len(edges) + (begins_high != load_to_supply)
    expected = int(load_to_supply != ending_high)
    return abs(moves - expected) + (ends_high != ending_high)


def held_level_errors(time, output, supply, high):
    """Departures of output from a level it must hold throughout, read against half the supply:
    each edge counts, and so does starting at the other level."""
    above = [level - 0.5 * rail for level, rail in zip(output, supply)]
    return len(crossings(time, above, 0.0)) + ((above[0] >= 0) != high)


def hold_margin(values, high):
    """Least distance of values from zero on the side that holds the state that high names,
    negative once they reach the other side."""
    if not values:
        raise RecordError("no samples")
    return min(values) if high else -max(values)
