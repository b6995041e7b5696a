"""Benches and measurements of the havring PLL"""

import os

# Keep numpy's BLAS on one thread. Its worker threads spin while they wait, and with eight benches
# in parallel they ran a least-squares fit at about 75 times the CPU of a single thread.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
