import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "rules" / "sky130.toml"
GRID_NM = 5


class RuleError(ValueError):
    pass


def to_nm(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"{name}: {value!r} is not a number")
    if not math.isfinite(value):
        raise RuleError(f"{name}: {value!r} is not a finite number")
    nm = value * 1000.0
    whole = round(nm)
    if abs(nm - whole) > 1e-6 or whole % GRID_NM:
        raise RuleError(f"{name}: {value} um is off the {GRID_NM} nm grid")
    return whole


@dataclass(frozen=True)
class Device:
    model: str
    w_min: int
    l: int


class Rules:
    def __init__(self, lengths, areas, devices, source):
        self._lengths = lengths
        self._areas = areas
        self._devices = devices
        self.source = source

    def __getitem__(self, name):
        try:
            return self._lengths[name]
        except KeyError:
            raise RuleError(f"rule {name} is missing from {self.source}") from None

    def area(self, name):
        try:
            return self._areas[name]
        except KeyError:
            raise RuleError(f"area rule {name} is missing from {self.source}") from None

    def device(self, model):
        try:
            return self._devices[model]
        except KeyError:
            raise RuleError(f"device {model} is missing from {self.source}") from None

    def names(self):
        return sorted(self._lengths)


# every rule the generators read
REQUIRED = (
    "nwell.1", "nwell.2a", "difftap.1", "difftap.3", "difftap.8", "difftap.9",
    "poly.1a", "poly.2", "poly.4", "poly.7", "poly.8",
    "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.8", "licon.8a", "licon.9",
    "licon.11", "licon.11a", "licon.14", "licon.15", "npc.1", "npc.2", "npc.4",
    "nsd.1", "nsd.5a", "psd.1", "psd.5a", "hvtp.1", "hvtp.2",
    "li.1", "li.3", "li.5", "ct.1", "ct.2", "met1.1", "met1.2", "met1.4", "met1.5",
)
REQUIRED_AREAS = ("li.6", "met1.6")
REQUIRED_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")


def parse(text, source="<text>"):
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{source}: {error}") from None

    if to_nm(table.get("grid"), "grid") != GRID_NM:
        raise RuleError(f"{source}: grid must be {GRID_NM / 1000} um")

    lengths = {}
    for name, value in table.get("rule", {}).items():
        lengths[name] = to_nm(value, name)
    for name in REQUIRED:
        if name not in lengths:
            raise RuleError(f"rule {name} is missing from {source}")

    areas = {}
    for name, value in table.get("area", {}).items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or round(value * 1e6) <= 0:
            raise RuleError(f"area rule {name}: {value!r} is not a positive area")
        areas[name] = round(value * 1e6)
    for name in REQUIRED_AREAS:
        if name not in areas:
            raise RuleError(f"area rule {name} is missing from {source}")

    devices = {}
    for model, entry in table.get("device", {}).items():
        if not isinstance(entry, dict) or set(entry) != {"w_min", "l"}:
            raise RuleError(f"device {model} needs w_min and l")
        devices[model] = Device(model, to_nm(entry["w_min"], f"{model}.w_min"), to_nm(entry["l"], f"{model}.l"))
    for model in REQUIRED_DEVICES:
        if model not in devices:
            raise RuleError(f"device {model} is missing from {source}")

    return Rules(lengths, areas, devices, source)


def load(path=DEFAULT):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"cannot read rule table {path}: {error.strerror}") from None
    return parse(text, str(path))
