"""python -m thickcell."""

import sys

from .cli import main

sys.exit(main())
