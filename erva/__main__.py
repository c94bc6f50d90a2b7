"""python -m erva TOOL ...: runs one of the project's own checks."""

import importlib
import sys

TOOLS = {"leakage": "erva.leakage", "blockcheck": "erva.blockcheck", "vmin": "erva.vmin", "compare": "erva.compare",
         "blocksta": "erva.blocksta", "pathcheck": "erva.pathcheck", "retention": "erva.retention",
         "derate": "erva.derate", "driven": "erva.driven"}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in TOOLS:
        print(f"usage: python -m erva {{{','.join(TOOLS)}}} [options]", file=sys.stderr)
        return 2
    return importlib.import_module(TOOLS[argv[0]]).main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
