import sys

from .flow import main

raise SystemExit(main(sys.argv[1:]))
