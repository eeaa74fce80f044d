# ============================================================================
# tools/__init__.py       measurement package for the puflin benches
# ============================================================================

import os

# The tools do no matrix work, so OpenBLAS is held to one thread before numpy
# loads. Otherwise every run starts a thread per core next to the simulators.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
