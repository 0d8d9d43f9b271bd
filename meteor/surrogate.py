"""Tanh networks as surrogates of block figures.

After "Fast-Accurate Non-Polynomial Metamodeling for nano-CMOS PLL Design Optimization" (Garitselov,
Mohanty, Kougianos, VLSI Design 2012), sections IV.B, IV.C and IV.E: one hidden layer of tanh units, a
linear output, inputs and output normalised to mean 0 and deviation 1 with the training set's
statistics, and the fit judged by RMSE and R2 on samples held out of training.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize

from . import MeteorError


@dataclass
class Network:
    inner: np.ndarray
    inner_bias: np.ndarray
    outer: np.ndarray
    outer_bias: float
    x_mean: np.ndarray
    x_scale: np.ndarray
    y_mean: float
    y_scale: float

    def predict(self, x):
        z = (np.atleast_2d(np.asarray(x, dtype=float)) - self.x_mean) / self.x_scale
        return (np.tanh(z @ self.inner.T + self.inner_bias) @ self.outer + self.outer_bias) * self.y_scale + self.y_mean


def _scale(values):
    spread = values.std(axis=0)
    return np.where(spread > 0, spread, 1.0)


def _unpack(theta, inputs, hidden):
    inner = theta[:hidden * inputs].reshape(hidden, inputs)
    inner_bias = theta[hidden * inputs:hidden * (inputs + 1)]
    outer = theta[hidden * (inputs + 1):hidden * (inputs + 2)]
    return inner, inner_bias, outer, theta[-1]


def _loss(theta, z, target, hidden, decay):
    """Mean squared error plus weight decay on the weights (not the biases), and its gradient."""
    inner, inner_bias, outer, outer_bias = _unpack(theta, z.shape[1], hidden)
    activation = np.tanh(z @ inner.T + inner_bias)
    error = activation @ outer + outer_bias - target
    count = target.size
    loss = error @ error / count + decay * (np.sum(inner ** 2) + outer @ outer)
    d_output = 2 * error / count
    d_hidden = np.outer(d_output, outer) * (1 - activation ** 2)
    gradient = np.concatenate([
        (d_hidden.T @ z + 2 * decay * inner).ravel(),
        d_hidden.sum(axis=0),
        activation.T @ d_output + 2 * decay * outer,
        [d_output.sum()],
    ])
    return loss, gradient


def fit(x, y, hidden=6, decay=1e-3, restarts=6, seed=0, iterations=3000):
    """Fit one network by L-BFGS from several seeded starts, keeping the lowest training loss."""
    x, y = np.atleast_2d(np.asarray(x, dtype=float)), np.asarray(y, dtype=float)
    if x.shape[0] != y.size or y.size < 2 or not (np.isfinite(x).all() and np.isfinite(y).all()):
        raise MeteorError(f"training set of {x.shape[0]} inputs and {y.size} outputs, or not finite")
    x_mean, x_scale = x.mean(axis=0), _scale(x)
    y_mean, y_scale = float(y.mean()), float(_scale(y))
    z, target = (x - x_mean) / x_scale, (y - y_mean) / y_scale
    inputs = x.shape[1]
    if np.ptp(y) == 0:
        return Network(np.zeros((hidden, inputs)), np.zeros(hidden), np.zeros(hidden), 0.0, x_mean, x_scale, y_mean, 1.0)
    best = None
    for start in range(restarts):
        rng = np.random.default_rng([seed, start])
        theta = np.concatenate([rng.normal(0, 1 / np.sqrt(inputs), hidden * inputs), rng.normal(0, 0.5, hidden),
                                rng.normal(0, 1 / np.sqrt(hidden), hidden), [0.0]])
        result = minimize(_loss, theta, args=(z, target, hidden, decay), jac=True, method="L-BFGS-B",
                          options={"maxiter": iterations})
        if best is None or result.fun < best.fun:
            best = result
    inner, inner_bias, outer, outer_bias = _unpack(best.x, inputs, hidden)
    return Network(inner, inner_bias, outer, float(outer_bias), x_mean, x_scale, y_mean, y_scale)


def rmse(y, prediction):
    return float(np.sqrt(np.mean((np.asarray(y) - np.asarray(prediction)) ** 2)))


def r2(y, prediction):
    y = np.asarray(y, dtype=float)
    total = np.sum((y - y.mean()) ** 2)
    return float(1 - np.sum((y - np.asarray(prediction)) ** 2) / total) if total > 0 else float("nan")


def score(model, x, y, min_r2=0.9):
    """RMSE and R2 of a model's predictions on a set, and whether R2 reaches min_r2 (a flat figure passes on RMSE)."""
    y = np.asarray(y, dtype=float)
    prediction = model.predict(x)
    error, fit = rmse(y, prediction), r2(y, prediction)
    good = fit >= min_r2 if np.isfinite(fit) else error <= 1e-6 * max(1.0, float(np.abs(y).max()))
    return {"rmse": error, "r2": fit, "ok": bool(good)}
