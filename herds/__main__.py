import sys

from herds.cli import main

sys.exit(main())
