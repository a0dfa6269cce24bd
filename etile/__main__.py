import sys

from .cli import run
from .flow import main

raise SystemExit(run(main, sys.argv[1:]))
