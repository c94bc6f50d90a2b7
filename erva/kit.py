"""Where the IHP SG13G2 kit lies on this machine."""

import os
from pathlib import Path

KIT = "ihp-sg13g2"


def root(name=KIT):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("kit: PDK_ROOT is not set")
    path = Path(pdk_root) / name
    if not (path / "libs.tech").is_dir():
        raise SystemExit(f"kit: {name} is not installed under {pdk_root}")
    return path
