# Passive generator entry point

import sys

from lunba.passives.cli import main

sys.exit(main())
