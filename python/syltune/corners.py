# Syltune corners

import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "syltune.limits.toml"


class CornerError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    temp: float
    vdd: float


def load_corners(config):
    """Corners of a configuration and of the ones it includes, by name."""
    corners = {}
    path = Path(config)
    seen = set()
    while path is not None:
        if path in seen:
            raise CornerError(f"{path}: included twice")
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except FileNotFoundError:
            raise CornerError(f"{path}: configuration not found") from None
        except tomllib.TOMLDecodeError as error:
            raise CornerError(f"{path}: {error}") from None
        for entry in data.get("corner", []):
            corners.setdefault(entry["name"], Corner(entry["name"], float(entry["temp"]), float(entry["vdd"])))
        path = ROOT / data["include"] if "include" in data else None
    return corners


def locked_corners(limits=LIMITS):
    """Names of the locked corners, in the order of the limits file."""
    names = list(load_corners(limits))
    if not names:
        raise CornerError(f"{limits} holds no corners")
    return names


# print the locked corners for the Makefile
if __name__ == "__main__":
    try:
        print(" ".join(locked_corners()))
    except CornerError as error:
        sys.exit(f"corners: {error}")
