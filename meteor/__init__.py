"""Measurements, post scripts and the surrogate sizing search of meteor-lock."""

import os

# Our matrices are tiny, so BLAS threads only cost time, and the search shares the cores with its
# ngspice workers. This takes effect only where numpy is imported after this package.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")


class MeteorError(Exception):
    """Raised on a missing or damaged input, or a measurement that found nothing."""
