import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import LucidbandError

LIMITS = Path("signoff/ifamp.limits.toml")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)
    res: str = "typ"        # corner of the kit's resistor and capacitor libraries
    cap: str = "typ"


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise LucidbandError(f"{what} {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LucidbandError(f"{what} {path} is garbled: {error}") from None


def corners(path=LIMITS):
    data = read_toml(path, "limits file")
    rows = data.get("corner")
    if not isinstance(rows, list) or not rows:
        raise LucidbandError(f"limits file {path} has no [[corner]] table")
    found = []
    for row in rows:
        try:
            found.append(Corner(name=str(row["name"]), process=str(row["process"]),
                                vdd=float(row["vdd"]), temp=float(row["temp"]),
                                params=dict(row.get("params", {})), res=str(row.get("res", "typ")),
                                cap=str(row.get("cap", "typ"))))
        except (KeyError, TypeError, ValueError) as error:
            raise LucidbandError(f"limits file {path} has a garbled corner {row!r}: {error}") from None
    return found


def specs(path=LIMITS):
    data = read_toml(path, "limits file")
    rows = data.get("spec")
    if not isinstance(rows, list) or not rows:
        raise LucidbandError(f"limits file {path} has no [[spec]] table")
    return rows
