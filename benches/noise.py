#!/usr/bin/env python3
# post script of the noise bench: the VM's resistance per side in the receiver's noise model
import os
import sys

from herds.errors import HerdsError
from herds.vm import weights

try:
    print("\n".join(weights.noise_figures(os.environ["SIGNOFF_DIR"])))
except (HerdsError, KeyError, OSError) as error:
    sys.exit(f"noise post script: {error}")
