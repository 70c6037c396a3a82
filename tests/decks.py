import re
from pathlib import Path

from lucidband import spec

ROOT = Path(__file__).parents[1]


def spiral_bench(bench, cells_text, corner_name, title):
    """A spiral bench at one corner, with the model library and the cells as signoff supplies them."""
    corner = {corner.name: corner for corner in spec.corners(ROOT / spec.LIMITS)}[corner_name]
    # signoff turns each inductor3 line into a subcircuit call of the model library
    cells = re.sub(r"^(L\S+ )", r"X\1", cells_text, flags=re.M)
    return "\n".join([
        f"* {title}",
        f".temp {corner.temp:g}",
        f".param rmetal={corner.params['rmetal']:g}",
        f".include {ROOT / 'models/spirals.lib'}",
        cells,
        *Path(bench).read_text().splitlines()[1:],
    ]) + "\n"
