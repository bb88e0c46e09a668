# ----------------------------------------------------------------------------
# kit_copy.py    Kit roots under tmp_path for failure tests
# ----------------------------------------------------------------------------

import os
import shutil
from pathlib import Path

from lekvane.tech.gen_layers import MAGIC_TECH

REAL_TECH = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / MAGIC_TECH


def kit_root(tmp_path: Path, relative: str, text: str | None, tech: str | None = None) -> Path:
    """A kit root holding one written file (left out for None) and the Magic tech.

    The Magic tech is the kit's own unless other text is given.
    """
    root = tmp_path / "pdk"
    for path, content in ((root / relative, text), (root / MAGIC_TECH, tech)):
        path.parent.mkdir(parents=True, exist_ok=True)
        if content is not None:
            path.write_text(content, encoding="utf-8")
        elif path.name == Path(MAGIC_TECH).name:
            shutil.copy(REAL_TECH, path)
    return root
