#!/usr/bin/env python3
# post script of the mismatch bench: the weight error of one Monte Carlo sample
import os
import sys

from herds.errors import HerdsError
from herds.vm import weights

try:
    print("\n".join(weights.mismatch_figures(os.environ["SIGNOFF_DIR"])))
except (HerdsError, KeyError, OSError) as error:
    sys.exit(f"mismatch post script: {error}")
