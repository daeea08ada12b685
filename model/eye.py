"""Eye openings and delays of long records."""

import numpy as np


def prbs15(count, seed=0x7FFF):
    """x^15 + x^14 + 1; the first bit out is bit 14 of the register."""
    if not 0 < seed < 1 << 15:
        raise ValueError("the seed must be a non-zero 15-bit value")
    state, bits = seed, np.empty(count, dtype=np.int8)
    for n in range(count):
        bits[n] = (state >> 14) & 1
        state = ((state << 1) | (((state >> 14) ^ (state >> 13)) & 1)) & 0x7FFF
    return bits


def height(t, v, bits, start, ui, bins=64):
    """Vertical opening of v: at each phase of the bit, the least of the 1s less the greatest of
    the 0s; the best phase's. Bit n spans start + n ui to start + (n + 1) ui. Returns (height, phase)."""
    position = (np.asarray(t) - start) / ui
    index = np.floor(position).astype(np.int64)
    inside = (index >= 0) & (index < len(bits))
    index, v = index[inside], np.asarray(v)[inside]
    phase = np.minimum(((position[inside] - index) * bins).astype(np.int64), bins - 1)
    ones = np.asarray(bits)[index] == 1
    low_of_ones = np.full(bins, np.inf)
    high_of_zeros = np.full(bins, -np.inf)
    np.minimum.at(low_of_ones, phase[ones], v[ones])
    np.maximum.at(high_of_zeros, phase[~ones], v[~ones])
    opening = low_of_ones - high_of_zeros
    if not np.all(np.isfinite(opening)):
        raise ValueError("a phase of the eye holds no 1 or no 0")
    best = int(np.argmax(opening))
    return float(opening[best]), (best + 0.5) / bins


def width(edges, bits, start, ui, idle=1):
    """Horizontal opening of RO in unit intervals: the widest gap between edge phases, taken round
    the bit. Every change of the bits must give one RO edge of its sense, else the eye is shut (0)."""
    changes = np.flatnonzero(np.diff(np.concatenate([[idle], bits])))
    senses = np.where(np.asarray(bits)[changes] == 1, 1, -1)
    if len(edges) != len(changes) or any(s != e[1] for s, e in zip(senses, edges)):
        return 0.0
    phase = np.sort(np.mod((np.array([e[0] for e in edges]) - start) / ui, 1.0))
    gaps = np.diff(np.concatenate([phase, [phase[0] + 1.0]]))
    return float(gaps.max())


def zero_crossings(t, v):
    """Instants where v crosses 0 V, each with its sense."""
    v = np.asarray(v)
    n = np.flatnonzero(np.signbit(v[:-1]) != np.signbit(v[1:]))
    instants = t[n] - v[n] * (t[n + 1] - t[n]) / (v[n + 1] - v[n])
    return list(zip(instants, np.where(v[n + 1] > v[n], 1, -1)))


def delays(inputs, edges):
    """(rising, falling) lists of (input instant, delay), as benches/measure.edge_delays gives them:
    from each input crossing to the first RO edge after it, which must be of the same sense and
    come before the next input crossing."""
    rising, falling = [], []
    times = np.array([e[0] for e in edges])
    for number, (instant, sense) in enumerate(inputs):
        after = inputs[number + 1][0] if number + 1 < len(inputs) else np.inf
        n = np.searchsorted(times, instant)
        if n == len(times) or times[n] > after or edges[n][1] != sense:
            raise ValueError(f"no RO edge of the input's sense after {instant:g} s")
        (rising if sense > 0 else falling).append((instant, times[n] - instant))
    return rising, falling
