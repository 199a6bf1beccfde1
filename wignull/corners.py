import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = (ROOT / "signoff" / "wignull.limits.toml", ROOT / "signoff" / "crossings" / "crossings.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {"nom": "typical", "low": "low", "high": "high"}


class CornerError(ValueError):
    """A corner that is not defined, or not defined completely."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"

    def header(self, models=None):
        """Model, temperature and supply lines of a plain ngspice deck at this corner."""
        models = Path(models or Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined")
        rescap = f"res_{PASSIVES[self.res]}__cap_{PASSIVES[self.cap]}"
        lines = [
            ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
            f".include {models}/continuous/parameters_fet_{self.process}.spice",
            f".include {models}/continuous/parameters_res_{self.res}.spice",
            f".include {models}/continuous/parameters_cap_{self.cap}.spice",
        ]
        lines += [f".include {models}/continuous/models_{kind}.spice" for kind in ("global", "fet", "resistors", "capacitors", "diodes")]
        lines += [
            f".include {models}/corners/{self.process}.spice",
            f".include {models}/rescap/{rescap}.spice",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd:g}",
        ]
        return "\n".join(lines) + "\n"

    def describe(self):
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C, res {self.res}, cap {self.cap}"


def load(path):
    """Corners of a signoff configuration or limits file, its includes first, in file order."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{path}: {error}") from error
    corners = {}
    if "include" in data:
        included = ROOT / data["include"]
        corners.update(load(included))
    for entry in data.get("corner", []):
        corner = _corner(path, entry)
        if corner.name in corners:
            raise CornerError(f"{path}: corner {corner.name!r} defined twice")
        corners[corner.name] = corner
    return corners


def every(paths=CONFIGURATIONS):
    """Corners of the locked limits and the crossings, by name."""
    corners = {}
    for path in paths:
        if Path(path).exists():
            corners.update(load(path))
    return corners


def find(name, paths=CONFIGURATIONS):
    corners = every(paths)
    if name not in corners:
        raise CornerError(f"unknown corner {name!r} (known: {', '.join(corners)})")
    return corners[name]


def _corner(path, entry):
    try:
        corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                        entry.get("res", "nom"), entry.get("cap", "nom"))
    except KeyError as error:
        raise CornerError(f"{path}: corner {entry.get('name', '?')!r} has no {error.args[0]}") from None
    if corner.process not in PROCESSES:
        raise CornerError(f"{path}: corner {corner.name!r} has process {corner.process!r}")
    if corner.res not in PASSIVES or corner.cap not in PASSIVES:
        raise CornerError(f"{path}: corner {corner.name!r} has passives res {corner.res!r}, cap {corner.cap!r}")
    return corner


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "header":
        sys.stdout.write(find(arguments[1]).header())
    elif arguments == ["list"]:
        for corner in every().values():
            print(f"{corner.name}: {corner.describe()}")
    else:
        print("usage: python3 -m wignull.corners header NAME | list", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CornerError as error:
        print(f"corners: {error}", file=sys.stderr)
        sys.exit(2)
