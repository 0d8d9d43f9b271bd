"""Artificial bee colony search for the maximum of a constrained objective.

After "Bee Colony Inspired Metamodeling Based Fast Optimization of a Nano-CMOS PLL" (Garitselov, Mohanty,
Kougianos, Patra, ISED 2011), section III and Algorithm 1: employed bees refine their own food sources,
onlookers follow the better sources, and a source that stops improving is abandoned to a scout. The
neighbour step is the usual one of the artificial bee colony. Constraints follow Deb's rules: a feasible
point beats an infeasible one, two feasible points compare by objective, two infeasible ones by violation.
"""

from dataclasses import dataclass

import numpy as np


@dataclass
class Result:
    point: np.ndarray
    value: float
    violation: float
    evaluations: int


def better(value, violation, other_value, other_violation):
    """Deb's rules, elementwise: True where the first point beats the second."""
    both_feasible = (violation <= 0) & (other_violation <= 0)
    return np.where(both_feasible, value > other_value, violation < other_violation)


def maximise(objective, lower, upper, sources=20, cycles=300, limit=None, seed=1):
    """Best point found. objective(points) takes an (n, d) array and returns (values, violations), violation >= 0."""
    lower, upper = np.asarray(lower, dtype=float), np.asarray(upper, dtype=float)
    dimensions = lower.size
    limit = limit or sources * dimensions
    rng = np.random.default_rng(seed)
    count = 0

    def evaluate(points):
        nonlocal count
        count += len(points)
        values, violations = objective(points)
        return np.asarray(values, dtype=float), np.maximum(np.asarray(violations, dtype=float), 0.0)

    def neighbours(chosen):
        """One coordinate of each chosen source moved towards or away from another random source."""
        partners = (chosen + rng.integers(1, sources, chosen.size)) % sources
        axis = rng.integers(0, dimensions, chosen.size)
        step = rng.uniform(-1, 1, chosen.size)
        moved = food[chosen].copy()
        rows = np.arange(chosen.size)
        moved[rows, axis] += step * (food[chosen, axis] - food[partners, axis])
        return np.clip(moved, lower, upper)

    def visit(chosen):
        """Greedy choice between each chosen source and its neighbour, in order."""
        candidates = neighbours(chosen)
        values, violations = evaluate(candidates)
        for k, source in enumerate(chosen):
            if better(values[k], violations[k], value[source], violation[source]):
                food[source], value[source], violation[source], trials[source] = candidates[k], values[k], violations[k], 0
            else:
                trials[source] += 1

    def remember(best):
        leader = np.lexsort((-value, violation))[0]
        if better(value[leader], violation[leader], best.value, best.violation):
            return Result(food[leader].copy(), value[leader], violation[leader], 0)
        return best

    food = rng.uniform(lower, upper, (sources, dimensions))
    value, violation = evaluate(food)
    trials = np.zeros(sources, dtype=int)
    best = Result(food[0].copy(), value[0], violation[0], 0)

    for _ in range(cycles):
        # employed bees
        visit(np.arange(sources))

        # onlookers, by rank under Deb's rules
        order = np.lexsort((-value, violation))
        weight = np.empty(sources)
        weight[order] = np.arange(sources, 0, -1)
        visit(rng.choice(sources, sources, p=weight / weight.sum()))

        # memorise the best before a scout can drop it
        best = remember(best)

        # one scout a cycle, from the most tired source
        tired = np.argmax(trials)
        if trials[tired] > limit:
            food[tired] = rng.uniform(lower, upper)
            value[tired], violation[tired] = (array[0] for array in evaluate(food[tired][None, :]))
            trials[tired] = 0

    best = remember(best)
    best.evaluations = count
    return best
