"""Edge-by-edge model of the havring loop"""

import os

# Keep numpy's BLAS on one thread (see havring/__init__.py)
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
