# Sizer command line

import os
import sys

# one BLAS thread, because the sizer shares the machine with ngspice runs
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from .loop import main  # noqa: E402

sys.exit(main(sys.argv[1:]))
