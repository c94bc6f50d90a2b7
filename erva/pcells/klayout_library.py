# KLayout macro: registers ErvaPrimitives in a running KLayout (klayout -rm erva/pcells/klayout_library.py)
import sys
from pathlib import Path

root = str(Path(__file__).resolve().parents[2])
if root not in sys.path:
    sys.path.insert(0, root)

import erva.pcells  # noqa: E402

erva.pcells.register()
