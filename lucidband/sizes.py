import math
import numbers
import os
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import LucidbandError

SIZES = Path(__file__).resolve().parent.parent / "design" / "ifamp.sizes.toml"

# VALUE KINDS
POSITIVE = "a positive number"
COUNT = "a positive integer"
FINGERS = "an even finger count above zero"
NUMBER = "a number"

# The sizer writes w as exactly ng times the finger width, so the tolerance only absorbs float rounding.
WIDTH_TOLERANCE_UM = 1e-6


@dataclass(frozen=True)
class Table:
    keys: dict = None       # key: kind, in written order; None takes any key of kind open_kind
    open_kind: str = NUMBER
    required: tuple = ()    # corner names a [x.corner.*] group must hold
    rules: tuple = ()       # rule(values, where) for checks across keys


def same_finger_width(values, where):
    for device in ("m1", "m2"):
        width, fingers = values[f"{device}_w_um"], values[f"{device}_ng"]
        if abs(width - fingers * values["finger_w_um"]) > WIDTH_TOLERANCE_UM:
            raise LucidbandError(f"{where} {device}_w_um = {width:g} is not {device}_ng times finger_w_um "
                                 f"({fingers} x {values['finger_w_um']:g})")


# STAGE 1 CORE
CORE_KEYS = {"l_um": POSITIVE, "finger_w_um": POSITIVE, "m1_w_um": POSITIVE, "m1_ng": FINGERS,
             "m2_w_um": POSITIVE, "m2_ng": FINGERS, "id_ma": POSITIVE, "gm_ms": POSITIVE, "gm_id": POSITIVE,
             "vds_m1_v": POSITIVE}
CORE_CORNER_KEYS = {key: POSITIVE for key in ("vgs_v", "gm_ms", "gm_core_ms", "gm_id", "cgg_ff", "cgs_ff",
                                               "ft_ghz")}

# STAGE 1 TRANSFORMER
XFMR1_GEOMETRY = {"outer_um": POSITIVE, "width_um": POSITIVE, "space_um": POSITIVE, "quarters": COUNT,
                  "tap_q": COUNT, "lead_um": POSITIVE}
XFMR1_DECK = {"w_um": POSITIVE, "s_um": POSITIVE, "d_um": POSITIVE, "nr_r": COUNT}   # as the LVS deck reads them
XFMR1_CORNER_KEYS = {"la_nh": POSITIVE, "lb_nh": POSITIVE, "k": NUMBER, "qa": POSITIVE, "qb": POSITIVE,
                     "srf_ghz": POSITIVE}

# STAGE 1 INPUT
# Design values and the drawn sizes of the kit devices that realise them
STAGE1_INPUT = {"cin_pf": POSITIVE, "cb_pf": POSITIVE, "rs_ohm": POSITIVE, "rbias_ohm": POSITIVE,
                "cin_w_um": POSITIVE, "cin_l_um": POSITIVE, "cb_w_um": POSITIVE, "cb_l_um": POSITIVE,
                "rs_w_um": POSITIVE, "rs_l_um": POSITIVE, "rbias_w_um": POSITIVE, "rbias_l_um": POSITIVE}

# STAGE 1 DRAIN
# The drain spiral and the stand-in for stage 2's input that the stage 1 benches load it with
DRAIN = {"outer_um": POSITIVE, "width_um": POSITIVE, "space_um": POSITIVE, "lead_um": POSITIVE,
         "w_um": POSITIVE, "s_um": POSITIVE, "d_um": POSITIVE, "nr_r": COUNT, "tune_pf": NUMBER}
STAGE1_DRAIN = DRAIN | {"next_c_pf": POSITIVE, "next_r_ohm": POSITIVE}

# STAGE 1 ROUTES
# Each RF route of the stage1 cell that leaves a spiral pin, as the sizer extracts it from the cell
# it draws: centreline length, least width, resistance at 27 C and partial self inductance.
STAGE1_ROUTE_NAMES = ("tap_p", "tap_n", "drain_p", "drain_n")
STAGE1_ROUTES = {f"{name}_{value}": POSITIVE for name in STAGE1_ROUTE_NAMES
                 for value in ("length_um", "width_um", "ohm", "ph")}

# STAGE 1 WIRING
# Magic's capacitance of the stage1 cell's wiring on the nodes of one half circuit, averaged over
# the two sides, in fF. A key names two nodes, the second vss for a capacitor to ground.
WIRING_NODES = ("pin", "gate", "block", "la", "lb", "cascode", "drain", "cgate")


def wiring_keys(values, where):
    for key in values:
        parts = key.split("_")
        if len(parts) != 3 or parts[0] not in WIRING_NODES or parts[1] not in WIRING_NODES + ("vss",) \
                or parts[2] != "ff" or parts[0] == parts[1]:
            raise LucidbandError(f"{where} {key} does not name two nodes of the half circuit as node_node_ff")


def wiring_table(wiring):
    """The [stage1_wiring] table of (node, node or None, F) entries."""
    return {f"{first}_{second or 'vss'}_ff": round(value * 1e15, 3) for first, second, value in wiring
            if round(value * 1e15, 3) > 0}


def wiring_entries(table):
    """(node, node or None, F) entries of a [stage1_wiring] table."""
    found = []
    for key, value in table.items():
        first, second, _ = key.split("_")
        found.append((first, None if second == "vss" else second, value * 1e-15))
    return tuple(found)


# STAGE 2 AND OUTPUT
STAGE2 = XFMR1_GEOMETRY | XFMR1_DECK | {"m3_w_um": POSITIVE, "m3_ng": FINGERS, "id_ma": POSITIVE,
                                        "input_pf": POSITIVE, "cb_pf": POSITIVE, "rs_ohm": POSITIVE,
                                        "rbias_ohm": POSITIVE, "vds_v": POSITIVE}
OUTPUT = {"output_pf": POSITIVE, "shunt_ohm": NUMBER, "bias_ma": POSITIVE}

# BUDGET
# The search's margins over the corners, in each row's unit, and the model's figures per corner
BUDGET = {"evaluations": COUNT, "score": NUMBER, "gain_db": NUMBER, "ripple_db": NUMBER, "s11_db": NUMBER,
          "nf_db": NUMBER, "iip3_db": NUMBER, "mu": NUMBER, "supply_ma": NUMBER}
BUDGET_CORNER = {"gain_min_db": NUMBER, "ripple_db": NUMBER, "s11_max_db": NUMBER, "nf_max_db": NUMBER,
                 "iip3_dbm": NUMBER, "mu_min": NUMBER, "supply_ma": POSITIVE}

# FILE LAYOUT
# Tables in written order, each after the table that holds it. A name ending in ".*" is a group of
# tables, one for each corner.
TABLES = {
    "stage1_core": Table(CORE_KEYS, rules=(same_finger_width,)),
    "stage1_core.corner.*": Table(CORE_CORNER_KEYS, required=("tt",)),
    "xfmr1": Table(XFMR1_GEOMETRY | XFMR1_DECK),
    "xfmr1.model": Table(),
    "xfmr1.corner.*": Table(XFMR1_CORNER_KEYS, required=("tt",)),
    "stage1_input": Table(STAGE1_INPUT),
    "stage1_drain": Table(STAGE1_DRAIN),
    "stage1_drain.model": Table(),
    "stage1_wiring": Table(open_kind=POSITIVE, rules=(wiring_keys,)),
    "stage1_routes": Table(STAGE1_ROUTES),
    "stage2": Table(STAGE2),
    "stage2.model": Table(),
    "stage2_drain": Table(DRAIN),
    "stage2_drain.model": Table(),
    "output": Table(OUTPUT),
    "budget": Table(BUDGET),
    "budget.corner.*": Table(BUDGET_CORNER, required=("tt",)),
}
SECTIONS = tuple(dict.fromkeys(name.split(".")[0] for name in TABLES))


# CHECKS
def declared(name):
    """The declaration of a table, or of the corner group it belongs to."""
    if name in TABLES:
        return TABLES[name]
    group = name.rsplit(".", 1)[0] + ".*"
    if group in TABLES:
        return TABLES[group]
    raise LucidbandError(f"no sizes table is declared for [{name}]")


def fits(kind, value):
    if isinstance(value, bool):
        return False
    if kind in (COUNT, FINGERS):
        return isinstance(value, numbers.Integral) and value > 0 and (kind == COUNT or value % 2 == 0)
    if not isinstance(value, numbers.Real) or not math.isfinite(value):
        return False
    return kind == NUMBER or value > 0


def convert(kind, value):
    return int(value) if kind in (COUNT, FINGERS) else float(value)


def check_table(title, table, values, source, keys=None):
    """The declared keys of one table, checked and converted; keys picks a part of the table."""
    where = f"{source}: [{title}]"
    if not isinstance(values, dict):
        raise LucidbandError(f"{source} has no [{title}] table")
    if table.keys is None:
        if not values:
            raise LucidbandError(f"{source} has no [{title}] table")
        kinds = {key: table.open_kind for key in values}
    else:
        kinds = table.keys if keys is None else {key: table.keys[key] for key in keys}

    found = {}
    for key, kind in kinds.items():
        if key not in values:
            raise LucidbandError(f"{where} has no key {key}")
        if not fits(kind, values[key]):
            raise LucidbandError(f"{where} {key} must be {kind}, not {values[key]!r}")
        found[key] = convert(kind, values[key])
    if keys is None:
        for rule in table.rules:
            rule(found, where)
    return found


def check(document, source, sections=SECTIONS):
    """The checked tables of the given sections, nested as in the file."""
    for section in sections:
        if not any(name.split(".")[0] == section for name in TABLES):
            raise LucidbandError(f"no sizes table is declared for [{section}]")

    found = {}
    for name, table in TABLES.items():
        path = name.split(".")
        if path[0] not in sections:
            continue
        group = path[-1] == "*"
        if group:
            path = path[:-1]
        parent, values = found, document
        for step in path[:-1]:
            parent, values = parent[step], values.get(step) if isinstance(values, dict) else None
        values = values.get(path[-1]) if isinstance(values, dict) else None

        if not group:
            parent[path[-1]] = check_table(name, table, values, source)
            continue
        values = values if isinstance(values, dict) else {}
        for corner in table.required:
            if corner not in values:
                raise LucidbandError(f"{source} has no [{'.'.join(path)}.{corner}] table")
        parent[path[-1]] = {corner: check_table(f"{'.'.join(path)}.{corner}", table, entry, source)
                            for corner, entry in values.items()}
    return found


# READING
def read(path=SIZES, sections=SECTIONS):
    """Read a sizes file and check its tables; any fault raises LucidbandError."""
    path = Path(path)
    source = f"sizes file {path}"
    if not path.is_file():
        raise LucidbandError(f"{source} is missing (write it with `lucidband size`)")
    try:
        document = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LucidbandError(f"{source} is garbled: {error}") from None
    return check(document, source, tuple(sections))


# WRITING
def number(kind, value):
    return str(int(value)) if kind in (COUNT, FINGERS) else repr(float(value))


def render_table(name, values, keys=None):
    """Text of one table; keys picks a part of it, as the transformer search writes only the geometry."""
    table = declared(name)
    checked = check_table(name, table, values, "sizes to write", keys)
    kinds = table.keys or {key: table.open_kind for key in checked}
    lines = [f"[{name}]"] + [f"{key} = {number(kinds[key], value)}" for key, value in checked.items()]
    return "\n".join(lines) + "\n"


def render(data, header):
    """Text of a sizes file: header, then every table of the sections data holds, in declared order."""
    sections = tuple(section for section in SECTIONS if section in data)
    checked = check(data, "sizes to write", sections)
    texts = []
    for name in TABLES:
        path = name.split(".")
        if path[0] not in sections:
            continue
        values = checked
        for step in path[:-1] if path[-1] == "*" else path:
            values = values[step]
        if path[-1] != "*":
            texts.append(render_table(name, values))
            continue
        for corner, entry in values.items():
            texts.append(render_table(f"{'.'.join(path[:-1])}.{corner}", entry))
    return header + "\n" + "\n".join(texts)


def replace_file(path, text, check_written=None):
    """Write text beside path and move it into place, after check_written accepts the written copy."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".part")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        if check_written:
            check_written(temporary)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path


def write(data, path, header):
    sections = tuple(section for section in SECTIONS if section in data)
    return replace_file(path, render(data, header), lambda written: read(written, sections))


def transformer_geometry(shape):
    """The geometry keys of [xfmr1] for a spiral drawn in nm."""
    return {"outer_um": shape.outer / 1000, "width_um": shape.width / 1000, "space_um": shape.space / 1000,
            "quarters": shape.quarters, "tap_q": shape.tap_q, "lead_um": shape.lead / 1000}
