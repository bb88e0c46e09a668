# ----------------------------------------------------------------------------
# merge.py    Parallel transistors of a netlist as one device
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from lekvane import spice

# Transistors that may be merged, by model
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet\w*", re.I)

# Areas and perimeters that follow the drain and the source when the two swap
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

MULTIPLIER = "m"


class MergeError(ValueError):
    pass


@dataclass
class Device:
    words: list[str]
    nets: tuple[str, str, str, str]
    model: str
    parameters: dict[str, float]
    multiplier: float

    def key(self) -> tuple:
        """Nets, model and parameters, alike for a device and its copy with drain and source
        swapped."""
        drain, gate, source, body = self.nets

        def side(first: str, second: str, parameters: dict) -> tuple:
            return (first, second, tuple(sorted(parameters.items())))

        turned = {SWAPPED.get(name, name): value for name, value in self.parameters.items()}
        return (self.model, gate, body,
                min(side(drain, source, self.parameters), side(source, drain, turned)))

    def line(self, multiplier: float) -> str:
        words = [word for word in self.words
                 if word.split("=", 1)[0].lower() != MULTIPLIER]
        if multiplier != 1:
            words.append(f"{MULTIPLIER}={multiplier:g}")
        return " ".join(words)


def _device(line: str, where: str) -> Device | None:
    """A transistor of a device line, None for any other line."""
    words = line.split()
    if not words[0].lower().startswith("x"):
        return None
    if not any(TRANSISTOR.fullmatch(word) for word in words[1:]):
        return None
    if len(words) < 6 or not TRANSISTOR.fullmatch(words[5]) or "=" in "".join(words[1:5]):
        raise MergeError(f"{where}: transistor line is not 'X d g s b model name=value ...': "
                         f"{line!r}")

    parameters = {}
    for word in words[6:]:
        name, equals, text = word.partition("=")
        name = name.lower()
        value = spice.spice_number(text) if equals else None
        if not name or value is None:
            raise MergeError(f"{where}: parameter {word!r} of {words[0]} is not "
                             "name=number")
        if name in parameters:
            raise MergeError(f"{where}: {words[0]} gives {name} twice")
        parameters[name] = value

    multiplier = parameters.pop(MULTIPLIER, 1.0)
    if not multiplier > 0:
        raise MergeError(f"{where}: {words[0]} has multiplier {multiplier:g}")
    nets = tuple(net.lower() for net in words[1:5])
    return Device(words, nets, words[5].lower(), parameters, multiplier)


# Devices alike in their four nets and every parameter are one device with
# their multipliers summed at DC. That is exact only while the devices carry
# no mismatch, because each instance of a mismatch model draws its own
# deviation, so a merged netlist must never be used for a Monte Carlo run.

def merge(text: str, where: str = "netlist") -> tuple[str, int, int]:
    """Netlist with every group of parallel transistors as one device, each at the place of
    its first, and the transistor counts before and after."""
    out: list[str | None] = []
    groups: dict[tuple, list] = {}
    merged: list[list] = []
    before = 0

    for number, line in spice.logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword in (".subckt", ".ends"):
            groups = {}
            out.append(line)
            continue
        device = _device(line, f"{where} line {number}")
        if device is None:
            out.append(line)
            continue
        before += 1
        key = device.key()
        if key in groups:
            groups[key][1] += device.multiplier
        else:
            groups[key] = [device, device.multiplier, len(out)]
            merged.append(groups[key])
            out.append(None)

    for first, multiplier, index in merged:
        out[index] = first.line(multiplier)
    return "\n".join(out) + "\n", before, len(merged)


def merge_file(source: Path, target: Path) -> tuple[int, int]:
    try:
        text = Path(source).read_text(errors="replace")
    except OSError as error:
        raise MergeError(f"netlist {source} cannot be read ({error})") from None
    merged, before, after = merge(text, str(source))
    if before == 0:
        raise MergeError(f"{source} holds no transistors")
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)
    return before, after
