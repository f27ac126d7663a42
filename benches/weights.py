#!/usr/bin/env python3
# post script of the weights bench: segment weights, cancellation and gain spread from the currents
import os
import sys

from herds.errors import HerdsError
from herds.vm import weights

try:
    print("\n".join(weights.weights_figures(os.environ["SIGNOFF_DIR"])))
except (HerdsError, KeyError, OSError) as error:
    sys.exit(f"weights post script: {error}")
