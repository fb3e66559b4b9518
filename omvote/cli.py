# ============================================================================
# cli.py : omvote command line
# ============================================================================

import sys

STEPS = {
    "netlist": "omvote.netlist",
    "lef":     "omvote.lef",
    "tap":     "omvote.tap",
    "vm":      "omvote.vm",
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in STEPS:
        print(f"usage: omvote {{{','.join(STEPS)}}} [arguments]", file=sys.stderr)
        return 2
    module = __import__(STEPS[argv[0]], fromlist=["main"])
    return module.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
