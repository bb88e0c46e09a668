# ----------------------------------------------------------------------------
# spice.py    ngspice decks and runs
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

KIT     = "sky130A"
MODELS  = Path("libs.tech/combined/sky130.lib.spice")
CORNERS = ("tt", "ss", "ff", "sf", "fs", "tt_mm")

GMIN    = 1e-15
ABSTOL  = 1e-16
TIMEOUT = 600.0

DECK   = "deck.sp"
OUTPUT = "ngspice.out"

# Every run folder gets the kit's recommended init, so a user's ~/.spiceinit
# is never read instead.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"

ERROR_LINE = re.compile(r"\bError\b|(?i:error:)")
TIMESTEP   = "Timestep too small"


class SpiceError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck header
# ----------------------------------------------------------------------------

def models_lib(pdk_root=None) -> Path:
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set and no kit root was given")

    path = Path(pdk_root) / KIT / MODELS
    if not path.is_file():
        raise SpiceError(f"no {KIT} model library at {path}")
    return path


def header(corner: str, temp: float, pdk_root=None, gmin: float = GMIN) -> str:
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    if not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise ValueError(f"temperature {temp!r} is not a finite number")
    if not 0 < gmin <= GMIN:
        raise ValueError(f"gmin {gmin!r} must be above 0 and at most {GMIN:g}")

    return (
        f".lib {models_lib(pdk_root)} {corner}\n"
        f".temp {temp:g}\n"
        f".option gmin={gmin:g} abstol={ABSTOL:g}\n"
    )


def _option(text: str, key: str):
    match = re.search(rf"^[ \t]*\.options?\b.*\b{key}[ \t]*=[ \t]*(\S+)", text, re.I | re.M)
    return _number(match.group(1)) if match else None


def _check_deck(name: str, text: str, control: bool):
    for key, limit in (("gmin", GMIN), ("abstol", ABSTOL)):
        value = _option(text, key)
        if value is None or value > limit:
            raise ValueError(f"{name} must set .option {key}={limit:g} or lower")

    threads = re.search(r"^[ \t]*set[ \t]+num_threads[ \t]*=[ \t]*1[ \t]*$", text, re.I | re.M)
    if control and not threads:
        raise ValueError(f"{name} must set num_threads=1 in its .control block")


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(deck_text: str, folder: Path, figures=(), timeout: float = TIMEOUT,
        files=None) -> dict[str, float]:
    files = dict(files or {})
    _check_deck(DECK, deck_text, control=True)
    for name, text in files.items():
        if Path(name).name != name or name in (DECK, OUTPUT):
            raise ValueError(f"extra file name {name!r} is not a plain name of its own")
        _check_deck(name, text, control=False)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK).write_text(deck_text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for name, text in files.items():
        (folder / name).write_text(text)
    output = folder / OUTPUT
    output.unlink(missing_ok=True)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with output.open("w") as stream:
            result = subprocess.run(
                ["ngspice", "-b", DECK], cwd=folder, env=environment,
                stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT,
                timeout=timeout,
            )
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice ran past {timeout:g} s in {folder}") from error

    text = output.read_text(errors="replace")
    check_output(text, result.returncode, folder)
    return read_figures(text, list(figures))


def check_output(text: str, returncode: int = 0, folder=None):
    where = f" in {folder}" if folder is not None else ""
    if returncode != 0:
        raise SpiceError(f"ngspice exited with {returncode}{where}:\n{_tail(text)}")

    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise SpiceError(f"ngspice reported an error{where}: {line.strip()}")
        if TIMESTEP in line:
            raise SpiceError(f"ngspice stopped on a small timestep{where}: {line.strip()}")


def _tail(text: str, count: int = 12) -> str:
    return "\n".join(text.splitlines()[-count:])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def _number(token: str):
    try:
        value = float(token)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_figures(text: str, names: list[str]) -> dict[str, float]:
    figures = {}
    for name in names:
        pattern = re.compile(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S*)", re.I | re.M)
        values = set()
        for match in pattern.finditer(text):
            value = _number(match.group(1).rstrip(","))
            if value is None:
                raise SpiceError(f"figure {name} has no number: {match.group(0).strip()!r}")
            values.add(value)

        if not values:
            raise SpiceError(f"figure {name} is missing from the ngspice output")
        if len(values) > 1:
            found = ", ".join(f"{value:g}" for value in sorted(values))
            raise SpiceError(f"figure {name} is given with different values ({found})")
        figures[name] = values.pop()
    return figures
