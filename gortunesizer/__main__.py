"""python3 -m gortunesizer, the same as the gortunesizer command, for a copy of the tree that has no venv of its own."""

import sys

from .cli import main

sys.exit(main())
