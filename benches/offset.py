#!/usr/bin/env python3
# post script of the offset bench: the trip point of one comparator sample in LSB
import os
import sys

from herds.errors import HerdsError
from herds.flash import offset

try:
    print("\n".join(offset.offset_figures(os.environ["SIGNOFF_DIR"])))
except (HerdsError, KeyError, OSError) as error:
    sys.exit(f"offset post script: {error}")
