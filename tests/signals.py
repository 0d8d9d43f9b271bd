"""Waveforms with known answers for the measurement tests."""

import numpy as np

F0 = 2.6e9
T_REF = 1 / 1.3e9


def times(stop, step, uneven=False, seed=3):
    """Time points every step up to stop, or with steps spread between 0.5 and 1.5 of step."""
    if not uneven:
        return np.arange(0.0, stop + step / 2, step)
    steps = step * np.random.default_rng(seed).uniform(0.5, 1.5, int(stop / step * 1.2) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def differential(phase, amplitude=0.4, common=0.6, offset=0.0):
    """out_p and out_n for a phase in cycles, with a differential offset."""
    half = amplitude / 2 * np.sin(2 * np.pi * phase)
    return common + half + offset / 2, common - half - offset / 2


def settling_phase(t, start, tau, error, f0=F0):
    """Phase of a tone whose frequency is f0 (1 - error exp(-(t - start) / tau)) after start and f0 (1 - error) before."""
    after = np.maximum(t - start, 0.0)
    return f0 * (t - error * np.minimum(t, start) - error * tau * (1 - np.exp(-after / tau)))


def stepped_phase(t, edges, frequencies):
    """Phase of a tone whose frequency is frequencies[k] from edges[k] (edges[0] = 0) to the next edge."""
    edges = np.asarray(edges, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    start_phase = np.concatenate([[0.0], np.cumsum(np.diff(edges) * frequencies[:-1])])
    k = np.searchsorted(edges, t, side="right") - 1
    return start_phase[k] + (t - edges[k]) * frequencies[k]
