# ----------------------------------------------------------------------------
# spice.py    ngspice decks and runs
# ----------------------------------------------------------------------------

import functools
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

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
ANALYSIS   = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")
TIMESTEP   = "Timestep too small"
QUOTES     = "\"'"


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


# ngspice reads every section of a .lib file, with all its includes, to take
# one of them, which cost 11 s a start against 0.6 s for the section alone.
# Decks therefore get the section's own lines, with its includes made absolute.
@functools.lru_cache(maxsize=None)
def _section(path: Path, corner: str) -> tuple[str, ...]:
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise SpiceError(f"{path} cannot be read ({error})") from None
    try:
        lines = _lib_section(logical_lines(text), corner, str(path))
    except ValueError as error:
        raise SpiceError(str(error)) from None

    section = [f"* section {corner} of {path}"]
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".param":
            section.append(line)
        elif keyword in (".include", ".inc") and len(words) == 2:
            section.append(f".include {(path.parent / words[1].strip(QUOTES)).resolve()}")
        else:
            raise SpiceError(f"{path} line {number}: section {corner} holds {words[0]}, "
                             "which is neither .param nor .include")
    return tuple(section)


def models_section(corner: str, pdk_root=None) -> list[str]:
    return list(_section(models_lib(pdk_root).resolve(), corner))


def header(corner: str, temp: float, pdk_root=None, gmin: float = GMIN) -> str:
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    if not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise ValueError(f"temperature {temp!r} is not a finite number")
    if not 0 < gmin <= GMIN:
        raise ValueError(f"gmin {gmin!r} must be above 0 and at most {GMIN:g}")

    return "".join(line + "\n" for line in models_section(corner, pdk_root)) + (
        f".temp {temp:g}\n"
        f".option gmin={gmin:g} abstol={ABSTOL:g}\n"
    )


# ----------------------------------------------------------------------------
# Deck guard
# ----------------------------------------------------------------------------

LIMITS = {"gmin": GMIN, "abstol": ABSTOL}

# ngspice takes every dot line that starts with .opt as options, and in a
# .control block both the option and the set commands change them.
DOT_OPTION  = re.compile(r"\.opt\w*$")
CONTROL_SET = re.compile(r"(?:opt\w*|set\w*)$")
ASSIGNMENT  = re.compile(r"([A-Za-z_]\w*)\s*=\s*([^\s=]+)")
COMMENT     = re.compile(r";|\s\$|^\$|\s//")
SPICE_VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*")
SCALE       = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
               "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, None: 1.0}


def spice_number(token: str):
    match = SPICE_VALUE.fullmatch(token.lower())
    if not match:
        return None
    value = float(match.group(1)) * SCALE[match.group(2)]
    return value if math.isfinite(value) else None


def logical_lines(text: str, title: bool = False) -> list[tuple[int, str]]:
    """Lines as ngspice reads them, with comments cut and continuations joined."""
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if title and number == 1:
            continue
        line = COMMENT.split(raw, maxsplit=1)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            lines.append((number, line))
    return lines


def _lib_section(lines: list[tuple[int, str]], section: str, where: str):
    inside = None
    for number, line in lines:
        words = line.lower().split()
        if words[0] == ".lib" and words[1:] == [section]:
            inside = []
        elif words[0] == ".endl" and inside is not None:
            return inside
        elif inside is not None:
            inside.append((number, line))
    raise ValueError(f"{where} has no .lib section {section}")


class DeckSettings:
    """Option settings of a deck and of all it includes, in ngspice's order."""

    def __init__(self, read, folder: Path):
        self.source = read
        self.texts: dict[Path, str] = {}
        self.folder = folder
        self.deck: list[tuple[str, str, float | None]] = []
        self.control: list[tuple[str, str, float | None]] = []
        self.unset: list[tuple[str, str]] = []
        self.sourced: list[tuple[str, str]] = []
        self.open: list[tuple[Path, str | None]] = []

    def walk(self, text: str, where: str, origin: Path, title: bool,
             section: str | None = None) -> None:
        lines = logical_lines(text, title)
        if section is not None:
            lines = _lib_section(lines, section, where)

        control = False
        for number, line in lines:
            words = line.split()
            keyword = words[0].lower()
            place = f"{where} line {number}"
            if keyword == ".control":
                control = True
            elif keyword == ".endc":
                control = False
            elif self.include_line(keyword, words, origin, place):
                pass
            elif control:
                self.control_line(keyword, words, line, place)
            elif DOT_OPTION.match(keyword):
                self.deck += _assignments(line, place)

    def include_line(self, keyword: str, words: list[str], origin: Path, place: str) -> bool:
        # ngspice takes any dot word that starts with .inc or .lib, and reads
        # it inside a .control block too
        if keyword.startswith(".inc") and len(words) >= 2:
            self.follow(words[1], origin, place)
        elif keyword.startswith(".lib") and len(words) >= 3:
            self.follow(words[1], origin, place, words[2].lower())
        else:
            return False
        return True

    def control_line(self, keyword: str, words: list[str], line: str, place: str) -> None:
        if CONTROL_SET.match(keyword):
            self.control += _assignments(line, place)
        elif keyword == "circbyline" and len(words) >= 2 and DOT_OPTION.match(words[1].lower()):
            self.control += _assignments(line, place)
        elif keyword == "unset":
            self.unset += [(word.lower(), place) for word in words[1:]]
        elif keyword == "source" and len(words) >= 2:
            self.sourced.append((words[1].strip("\"'"), place))

    def follow(self, name: str, origin: Path, place: str, section: str | None = None) -> None:
        # A relative name is looked for in the run folder first, as ngspice
        # does, and then beside the including file
        name = name.strip("\"'")
        candidates = [(base / name).resolve() for base in (self.folder, origin)]
        path = next((candidate for candidate in candidates if self.readable(candidate)),
                    candidates[0])
        if (path, section) in self.open:
            raise ValueError(f"{place} includes {path} inside itself")
        try:
            text = self.read(path)
        except OSError as error:
            raise ValueError(f"{place} includes {path}, which cannot be read ({error})") from None

        # Every include is read again, because ngspice applies it again
        self.open.append((path, section))
        self.walk(text, str(path), path.parent, title=False, section=section)
        self.open.pop()

    def read(self, path: Path) -> str:
        if path not in self.texts:
            self.texts[path] = self.source(path)
        return self.texts[path]

    def readable(self, path: Path) -> bool:
        try:
            self.read(path)
        except OSError:
            return False
        return True


def _assignments(line: str, place: str) -> list[tuple[str, str, float | None]]:
    return [(key.lower(), place, spice_number(value)) for key, value in ASSIGNMENT.findall(line)]


def check_deck(name: str, text: str, folder: Path, files=None, control: bool = True,
               sourced_by: frozenset = frozenset()) -> None:
    """Refuse a deck unless ngspice will run it at the project's gmin and abstol."""
    folder = Path(folder).resolve()
    written = {(folder / file).resolve(): content for file, content in (files or {}).items()}

    def read(path: Path) -> str:
        return written[path] if path in written else path.read_text(errors="replace")

    settings = DeckSettings(read, folder)
    settings.walk(text, name, folder, title=True)

    for key, limit in LIMITS.items():
        values = [(place, value) for item, place, value in settings.deck if item == key]
        if not values:
            raise ValueError(f"{name} must set .option {key}={limit:g} or lower")

        # The last deck line that names the key wins (ngspice keeps the first
        # of two on one line), and any .control setting may be in force for
        # some analysis, so each of those must keep the limit.
        last = values[-1][0]
        checked = [(place, value) for place, value in values if place == last]
        checked += [(place, value) for item, place, value in settings.control if item == key]
        for place, value in checked:
            if value is None or not 0 < value <= limit * (1 + 1e-9):
                raise ValueError(f"{name}: {key} set at {place} is not above 0 and at most {limit:g}")
        for item, place in settings.unset:
            if item == key:
                raise ValueError(f"{name}: unset {key} at {place} restores the ngspice default")

    threads = [value for item, _, value in settings.control if item == "num_threads"]
    if control and (not threads or any(value != 1 for value in threads)):
        raise ValueError(f"{name} must set num_threads=1 in its .control block and no other value")

    for circuit, place in settings.sourced:
        path = (folder / circuit).resolve()
        if path in sourced_by:
            raise ValueError(f"{name}: {place} sources {circuit} again")
        try:
            circuit_text = read(path)
        except OSError as error:
            raise ValueError(f"{place} sources {path}, which cannot be read ({error})") from None
        check_deck(circuit, circuit_text, folder, files, control=False,
                   sourced_by=sourced_by | {path})


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(deck_text: str, folder: Path, figures=(), timeout: float = TIMEOUT,
        files=None) -> dict[str, float]:
    files = dict(files or {})
    for name in files:
        if Path(name).name != name or name in (DECK, OUTPUT):
            raise ValueError(f"extra file name {name!r} is not a plain name of its own")
    folder = Path(folder)
    check_deck(DECK, deck_text, folder, files)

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


# ----------------------------------------------------------------------------
# wrdata files and analysis temperatures
# ----------------------------------------------------------------------------

def wrdata_lines(path: Path, what: str, error=SpiceError) -> list[list[str]]:
    """Words of every line that is not blank, the header first."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as problem:
        raise error(f"{what} {path} cannot be read ({problem})") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise error(f"{what} {path} is empty")
    return lines


def wrdata_rows(path: Path, lines: list[list[str]], what: str, error=SpiceError) -> np.ndarray:
    """The rows below the header, each as wide as the header and every value finite."""
    width = len(lines[0])
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != width:
            raise error(f"{what} {path} row {number} holds {len(words)} values, not {width}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise error(f"{what} {path} row {number} holds a value that is not a number") \
                from None
        if not all(math.isfinite(value) for value in row):
            raise error(f"{what} {path} row {number} holds a value that is not finite")
        rows.append(row)
    return np.array(rows) if rows else np.zeros((0, width))


def wrdata_table(path: Path, columns, what: str, error=SpiceError) -> np.ndarray:
    """The rows of a file of one header, which must name the columns in order."""
    lines = wrdata_lines(path, what, error)
    if [name.lower() for name in lines[0]] != list(columns):
        raise error(f"{what} {path} does not name {' '.join(columns)} (header "
                    f"{' '.join(lines[0][:4])})")
    return wrdata_rows(path, lines, what, error)


def wrdata_wave(path: Path, columns, what: str, error=SpiceError) -> np.ndarray:
    """A transient's rows, in rising time."""
    table = wrdata_table(path, columns, what, error)
    if table.shape[0] < 3 or np.any(np.diff(table[:, 0]) <= 0):
        raise error(f"{what} {path} does not hold rising times")
    return table


def analysis_temperatures(output: str, folder, error=SpiceError) -> list[float]:
    """Temperatures of the analyses that ngspice reports having run."""
    try:
        return [float(value) for value in ANALYSIS.findall(output)]
    except ValueError:
        raise error(f"ngspice in {folder} printed a temperature that is not a number") from None
