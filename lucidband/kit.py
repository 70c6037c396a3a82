import os
import shutil
from pathlib import Path

from .errors import LucidbandError

KIT = "ihp-sg13g2"
TOOLS = ("ngspice", "klayout", "magic", "xschem", "signoff")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LucidbandError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    kit = Path(root) / KIT
    if not (kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").is_file():
        raise LucidbandError(f"PDK_ROOT={root} holds no {KIT} kit (no libs.tech/ngspice/models/cornerMOSlv.lib)")
    return Path(root)


def kit_path(*parts):
    return pdk_root() / KIT / Path(*parts)


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        raise LucidbandError(f"tool '{name}' is not on PATH")
    return path


def require_tools(names=TOOLS):
    return {name: require_tool(name) for name in names}
