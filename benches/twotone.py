#!/usr/bin/env python3
# post script of the twotone bench: IIP3, gain, image rejection and LO current from the transient
import os
import sys

from herds.errors import HerdsError
from herds.vm import twotone

try:
    print("\n".join(twotone.figures(os.environ["SIGNOFF_DIR"])))
except (HerdsError, KeyError, OSError) as error:
    sys.exit(f"twotone post script: {error}")
