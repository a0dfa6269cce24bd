import sys

from .cli import run


def main(argv):
    # imported here, so that a Ctrl-C while the flow's modules load is handled by run()
    from .flow import main as flow_main
    return flow_main(argv)


raise SystemExit(run(main, sys.argv[1:]))
