# -----------------------------------------------------------------------------
# __init__.py      behavioural modulator on the extracted integrators
# -----------------------------------------------------------------------------

import os

# A 1-bit loop amplifies the last bit of any rounding, and a threaded BLAS
# rounds differently with the number of cores, so the loop runs on one
# thread and the same inputs give the same bits on every machine.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
