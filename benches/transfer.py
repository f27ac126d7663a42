#!/usr/bin/env python3
# post script of the transfer bench: worst DNL and INL (endpoint fit) of the flash ADC from its slow ramp
import os
import sys

from herds.errors import HerdsError
from herds.flash import transfer

try:
    print("\n".join(transfer.figures(os.environ["SIGNOFF_DIR"])))
except (HerdsError, KeyError, OSError) as error:
    sys.exit(f"transfer post script: {error}")
