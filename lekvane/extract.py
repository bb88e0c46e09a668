# ----------------------------------------------------------------------------
# extract.py    Netlists through signoff extract
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def signoff_extract(config: str, names: list[str], folder: Path, work: Path,
                    error: type[Exception]) -> dict[str, Path]:
    """One netlist a cell in the folder. Old netlists are removed first, so a cell that
    signoff leaves out is never read from an earlier run, and the report goes to its
    own work folder, clear of the sign-off's."""
    folder = Path(folder)
    paths = {name: folder / f"{name}.spice" for name in names}
    for path in paths.values():
        path.unlink(missing_ok=True)

    command = ["signoff", "extract", config, *names, "--to", str(folder), "--out", str(work)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    except FileNotFoundError:
        raise error("signoff is not on PATH, so no netlist can be extracted") from None
    if result.returncode != 0:
        raise error(f"signoff extract exited with {result.returncode}:\n"
                    f"{result.stdout}{result.stderr}")
    if missing := [str(path) for path in paths.values() if not path.is_file()]:
        raise error(f"signoff extract wrote no {', '.join(missing)}")
    return paths
