import dataclasses
import functools
import itertools
import math
from dataclasses import dataclass

from . import amplifier, geometry, passives, sizes, spiral
from .amplifier import Design, Stage
from .errors import LucidbandError

# MARGINS
# Each row's limit with the margin the search holds. The model is held to the confirmation deck
# within 1 dB of gain and 10% of Yin, and it leaves out the routes between spirals, so gain keeps
# 1.5 dB and S11 3 dB. The noise model's gamma and the IIP3 estimate from the device's own
# intercept are rough, so NF keeps 1.5 dB and IIP3 3 dB. Ripple keeps 0.5 dB for the tank's
# capacitance, which the routes will raise. mu keeps 0.02 over the whole 0.1 to 20 GHz sweep,
# because below the band S22 approaches 1 behind the output capacitor. The typical current keeps
# the 9.2 mA under which every mismatch sample should stay below 10 mA. Every row is held both
# without and with ROUTE_ALLOWANCE_F at each drain.
GAIN_MIN_DB = 15 + 1.5
RIPPLE_MAX_DB = 2 - 0.5
S11_MAX_DB = -9 - 3
NF_MAX_DB = 6 - 1.5
IIP3_MIN_DBM = -15 + 3
MU_MIN = 1.02
SUPPLY_MAX_MA = 9.2
ROUTE_ALLOWANCE_F = 30e-15      # at each drain, for routes that no floorplan gives yet

# SCALES
# A margin is divided by its scale, so the least scaled margin weighs every row alike.
SCALES = {"gain": 1.0, "ripple": 0.5, "s11": 1.0, "nf": 1.0, "iip3": 1.0, "mu": 0.02, "supply": 0.2}

# SEARCH STEPS
OUTER_STEP = 10000              # nm
WIDTH_STEP = 2000               # nm
CAPACITANCE_STEP = {"input_pf": 0.25, "tune_pf": 0.025, "output_pf": 0.05}
CURRENT_STEP_MA = 0.05
SHUNTS = (0.0, 4000.0, 2000.0, 1000.0)
TUNE_MIN_PF = 0.075             # the least square MIM the kit's model takes
GM_ID = 12.0                    # of M3, as of M1
FINGER_W_UM = 3.0


@dataclass(frozen=True)
class Margins:
    values: dict                # row: least margin over the corners, in the row's unit

    @property
    def score(self):
        return min(value / SCALES[row] for row, value in self.values.items())

    @property
    def met(self):
        return all(value >= 0 for value in self.values.values())


def margins(figures):
    """The least margin of each row over the corners."""
    found = {"gain": min(f.gain_min_db for f in figures) - GAIN_MIN_DB,
             "ripple": RIPPLE_MAX_DB - max(f.ripple_db for f in figures),
             "s11": S11_MAX_DB - max(f.s11_max_db for f in figures),
             "nf": NF_MAX_DB - max(f.nf_max_db for f in figures),
             "iip3": min(f.iip3_dbm for f in figures) - IIP3_MIN_DBM,
             "mu": min(f.mu_min for f in figures) - MU_MIN,
             "supply": SUPPLY_MAX_MA - figures[0].supply_ma}
    return Margins(found)


@functools.lru_cache(maxsize=1024)
def spiral_fits(shape):
    """The spiral limits that every winding holds: at most 4 nH at DC and at 5.5 GHz, and self-resonant
    at 12 GHz or above. Each half of a centre-tapped spiral counts as one winding."""
    try:
        model = amplifier.spiral_model(shape.check())
        resonance = model.self_resonance()
        spiral.check_limits(model.l_a, model.l_b, resonance["a"], resonance["b"])
    except LucidbandError:
        return False
    in_band = model.inductance_and_q(spiral.BAND)
    return max(in_band["l_a"], in_band["l_b"]) <= spiral.MAX_WINDING


def stage2_width(table, current_ma):
    """M3 width for gm/Id = GM_ID at the current, rounded up to an even finger count."""
    density = table.density_for_gm_id(GM_ID, 0.55)
    fingers = 2 * math.ceil(current_ma * 1e-3 / density / FINGER_W_UM / 2 - 1e-9)
    return fingers * FINGER_W_UM, fingers


# MOVES
def _stage_step(name, change):
    def step(design):
        return dataclasses.replace(design, **{name: change(getattr(design, name))})
    return step


def steps(typical, route=None):
    """Every knob's steps as (knob, function from a design to its neighbour), in a fixed order.

    route gives stage 1's drain spiral the leads that the stage 1 floorplan draws for its size.
    """
    found = []

    def add(knob, step):
        found.append((knob, step))

    for name in ("stage1", "stage2"):
        routed = route if route and name == "stage1" else (lambda shape: shape)
        for delta in (-OUTER_STEP, OUTER_STEP):
            add(f"{name}.drain.outer", _stage_step(name, lambda stage, delta=delta, routed=routed: _drained(
                stage, routed(dataclasses.replace(geometry.base(stage.drain), outer=stage.drain.outer + delta)))))
        # The stage 1 floorplan has no place for a tuning MIM, whose return would not close at the taps.
        for delta in (-CAPACITANCE_STEP["tune_pf"], CAPACITANCE_STEP["tune_pf"]) if name == "stage2" else ():
            add(f"{name}.tune_pf", _stage_step(name, lambda stage, delta=delta: dataclasses.replace(
                stage, tune_pf=_tune(stage.tune_pf, delta))))
        for delta in (-WIDTH_STEP, WIDTH_STEP):
            add(f"{name}.drain.width", _stage_step(name, lambda stage, delta=delta, routed=routed: _drained(
                stage, routed(dataclasses.replace(geometry.base(stage.drain), width=stage.drain.width + delta)))))
    for field, deltas in (("outer", (-OUTER_STEP, OUTER_STEP)), ("width", (-WIDTH_STEP, WIDTH_STEP)),
                          ("tap_q", (-1, 1))):
        for delta in deltas:
            add(f"stage2.transformer.{field}", _stage_step("stage2", lambda stage, field=field, delta=delta: (
                dataclasses.replace(stage, transformer=dataclasses.replace(
                    stage.transformer, **{field: getattr(stage.transformer, field) + delta})))))
    for delta in (-CAPACITANCE_STEP["input_pf"], CAPACITANCE_STEP["input_pf"]):
        add("stage2.input_pf", _stage_step("stage2", lambda stage, delta=delta: dataclasses.replace(
            stage, input_pf=round(stage.input_pf + delta, 4))))
    for delta in (-CURRENT_STEP_MA, CURRENT_STEP_MA):
        add("stage2.current_ma", _stage_step("stage2", lambda stage, delta=delta: _current(stage, delta, typical)))
    for delta in (-CAPACITANCE_STEP["output_pf"], CAPACITANCE_STEP["output_pf"]):
        add("output_pf", lambda design, delta=delta: dataclasses.replace(
            design, output_pf=round(design.output_pf + delta, 4)))
    for delta in (-1, 1):
        add("shunt_ohm", lambda design, delta=delta: _shunt(design, delta))
    return found


def _drained(stage, shape):
    """The stage with its drain spiral replaced, or as it was where the floorplan has no room."""
    return stage if shape is None else dataclasses.replace(stage, drain=shape)


def _tune(value, delta):
    """One tuning step: from no MIM up to the least MIM, and below the least MIM to none."""
    if value == 0 and delta > 0:
        return TUNE_MIN_PF
    stepped = round(value + delta, 4)
    return 0.0 if stepped < TUNE_MIN_PF - 1e-9 else stepped


def _current(stage, delta, typical):
    current = round(stage.current_ma + delta, 4)
    width, fingers = stage2_width(typical, current)
    return dataclasses.replace(stage, current_ma=current, width_um=width, fingers=fingers)


def _shunt(design, delta):
    index = SHUNTS.index(design.shunt_ohm) if design.shunt_ohm in SHUNTS else 0
    if not 0 <= index + delta < len(SHUNTS):
        return design
    return dataclasses.replace(design, shunt_ohm=SHUNTS[index + delta])


def moves(design, typical, route=None):
    """Neighbours of a design, one knob a step each way, in a fixed order."""
    found = [step(design) for _, step in steps(typical, route)]
    return [move for move in found if move != design]


def pair_moves(design, typical, route=None):
    """Neighbours two knobs away, one step on each, in a fixed order. A step that leaves the design
    as it is (a knob at the end of its range) takes part in no pair."""
    listed = [(knob, step) for knob, step in steps(typical, route) if step(design) != design]
    found = []
    for (first_knob, first), (second_knob, second) in itertools.combinations(listed, 2):
        if first_knob == second_knob:
            continue
        move = second(first(design))
        if move != design and move not in found:
            found.append(move)
    return found


def allowed(design):
    for stage in (design.stage1, design.stage2):
        if stage.input_pf <= 0 or stage.current_ma <= 0:
            return False
        if stage.tune_pf and stage.tune_pf < TUNE_MIN_PF - 1e-9:
            return False
        for shape in (stage.transformer, stage.drain):
            if not spiral_fits(shape):
                return False
        if passives.MIM_AREA * 75 * 75 < stage.input_pf:
            return False
    return design.output_pf > 0


# SEARCH
@dataclass
class Result:
    design: Design
    margins: Margins
    figures: list
    evaluations: int
    trail: list


def search(start, corners, budget=400, route=None):
    """Coordinate search from start, each step to the best neighbour, until no neighbour improves the
    least scaled margin or the budget of evaluations is spent. corners maps a name to
    amplifier.CornerData holding every rppd a move can ask for; route is as in moves. Deterministic."""
    typical = corners["tt"].table
    count = 0

    def judged(design):
        nonlocal count
        count += 1
        figures = [amplifier.evaluate(design, data) for data in corners.values()]
        loaded = [amplifier.evaluate(design, data, extra_f=ROUTE_ALLOWANCE_F) for data in corners.values()]
        return margins(figures + loaded), figures

    if not allowed(start):
        raise LucidbandError("the starting design breaks a spiral or part limit")
    best_margins, best_figures = judged(start)
    best, trail = start, [(best_margins.score, start)]
    seen = {start}
    # Single steps first; where none improves, steps on two knobs at once, which leave the ridges
    # that gain and ripple make together.
    while count < budget:
        improved = False
        for neighbours in (moves, pair_moves):
            for candidate in neighbours(best, typical, route):
                if count >= budget:
                    break
                if candidate in seen or not allowed(candidate):
                    continue
                seen.add(candidate)
                candidate_margins, candidate_figures = judged(candidate)
                if candidate_margins.score > best_margins.score + 1e-6:
                    best, best_margins, best_figures, improved = candidate, candidate_margins, candidate_figures, True
            if improved:
                break
        trail.append((best_margins.score, best))
        if not improved:
            break
    return Result(best, best_margins, best_figures, count, trail)


# STARTING POINT
# The differential study deck's point: the drain spirals of 500 um, 12 um wide, two turns, the stage 2
# transformer with four turns and the tap one turn from LB, 1.9 mA, 2 pF between the stages and
# 0.3 pF into the load. The study's 290 um transformer reads 4.15 nH at 5.5 GHz, so the search starts
# at 280 um (3.88 nH). The shunt at the output lifts mu below the band.
STUDY_DRAIN = geometry.Symmetric(outer=500000, width=12000, space=5000, lead=20000)
STUDY_TRANSFORMER = geometry.Spiral(outer=280000, width=10000, space=5000, quarters=16, tap_q=12, lead=20000)


def start_design(transformer, core, stage_input, typical, route=None):
    drain = route(STUDY_DRAIN) if route else STUDY_DRAIN
    first = Stage(transformer, core["m1_w_um"], core["m1_ng"], core["id_ma"], stage_input["cin_pf"],
                  stage_input["cb_pf"], stage_input["rs_ohm"], stage_input["rbias_ohm"], drain, 0.0,
                  core["vds_m1_v"], cascode_gate=True)
    width, fingers = stage2_width(typical, 1.9)
    second = Stage(STUDY_TRANSFORMER, width, fingers, 1.9, 2.0, stage_input["cb_pf"], stage_input["rs_ohm"],
                   stage_input["rbias_ohm"], STUDY_DRAIN, 0.1, core["vds_m1_v"])
    return Design(first, second, 0.3, 2000.0)


def corner_set(corners, tables, folder, start):
    """CornerData of every corner, with every rppd that the search can ask for."""
    parts = {}
    for shunt in SHUNTS:
        for part in amplifier.resistors(dataclasses.replace(start, shunt_ohm=shunt)):
            parts.setdefault((part.w_um, part.l_um), part)
    named = [passives.Rppd(f"R{index}", part.w_um, part.l_um) for index, part in enumerate(parts.values())]
    return {corner.name: amplifier.corner_data(corner, tables[corner.name], named, f"{folder}/{corner.name}")
            for corner in corners}


# SIZES TABLES
def figure_tables(figures):
    return {f.corner: {"gain_min_db": round(f.gain_min_db, 3), "ripple_db": round(f.ripple_db, 3),
                       "s11_max_db": round(f.s11_max_db, 3), "nf_max_db": round(f.nf_max_db, 3),
                       "iip3_dbm": round(f.iip3_dbm, 3), "mu_min": round(f.mu_min, 5),
                       "supply_ma": round(f.supply_ma, 4)} for f in figures}


def budget_table(result):
    values = result.margins.values
    return {"evaluations": result.evaluations, "score": round(result.margins.score, 4),
            "gain_db": round(values["gain"], 3), "ripple_db": round(values["ripple"], 3),
            "s11_db": round(values["s11"], 3), "nf_db": round(values["nf"], 3), "iip3_db": round(values["iip3"], 3),
            "mu": round(values["mu"], 5), "supply_ma": round(values["supply"], 4),
            "corner": figure_tables(result.figures)}


def um(nm):
    return nm / 1000


def nm(value_um):
    return int(round(value_um * 1000))


def design_from_sizes(data):
    """The Design that a sizes file holds, stage 1's spirals with the routes its cell draws."""
    core, stage_input, drain1 = data["stage1_core"], data["stage1_input"], data["stage1_drain"]
    second, drain2, output = data["stage2"], data["stage2_drain"], data["output"]

    def symmetric(table):
        return geometry.Symmetric(outer=nm(table["outer_um"]), width=nm(table["width_um"]),
                                  space=nm(table["space_um"]), lead=nm(table["lead_um"]),
                                  spread=nm(table.get("spread_um", 0)))

    def tapped(table):
        return geometry.Spiral(outer=nm(table["outer_um"]), width=nm(table["width_um"]), space=nm(table["space_um"]),
                               quarters=table["quarters"], tap_q=table["tap_q"], lead=nm(table["lead_um"]))

    from . import layout

    drawn = layout.stage1_spirals(data)
    first = Stage(drawn["xfmr"], core["m1_w_um"], core["m1_ng"], core["id_ma"], stage_input["cin_pf"],
                  stage_input["cb_pf"], stage_input["rs_ohm"], stage_input["rbias_ohm"], drawn["drain"],
                  drain1["tune_pf"], core["vds_m1_v"], sizes.wiring_entries(data["stage1_wiring"]),
                  cascode_gate=True)
    stage2 = Stage(tapped(second), second["m3_w_um"], second["m3_ng"], second["id_ma"], second["input_pf"],
                   second["cb_pf"], second["rs_ohm"], second["rbias_ohm"], symmetric(drain2), drain2["tune_pf"],
                   second["vds_v"])
    return Design(first, stage2, output["output_pf"], output["shunt_ohm"], output["bias_ma"])


# SPEED AGAINST NGSPICE
def speed(design, corners, corner_data, count, folder):
    """Candidates a second of the model and of the confirmation deck, on the same candidates.

    The candidates are the design and its first allowed neighbours. The model starts with empty
    spiral caches, as the search does; the deck runs every analysis at every corner.
    """
    import time

    from . import confirm

    candidates = [design] + [move for move in moves(design, corner_data["tt"].table) if allowed(move)]
    candidates = candidates[:count]
    amplifier.spiral_model.cache_clear()
    amplifier._ports.cache_clear()
    start = time.perf_counter()
    for candidate in candidates:
        for data in corner_data.values():
            amplifier.evaluate(candidate, data)
    model_seconds = time.perf_counter() - start

    start = time.perf_counter()
    for index, candidate in enumerate(candidates):
        for corner in corners:
            confirm.run(candidate, corner, f"{folder}/{index}/{corner.name}")
    deck_seconds = time.perf_counter() - start
    return len(candidates), model_seconds, deck_seconds


def main(argv=None):
    import argparse
    from pathlib import Path

    from . import devices, sizes, spec

    parser = argparse.ArgumentParser(prog="lucidband budget")
    parser.add_argument("--speed", type=int, default=3, help="candidates to time with the model and with ngspice")
    parser.add_argument("--confirm", action="store_true", help="print the model and the deck of the sized design")
    parser.add_argument("--limits", default=str(spec.LIMITS))
    parser.add_argument("--sizes", default=str(sizes.SIZES))
    parser.add_argument("--folder", default="build/budget/speed")
    options = parser.parse_args(argv)
    if options.speed < 1:
        raise LucidbandError("--speed needs at least one candidate")

    corners = spec.corners(options.limits)
    design = design_from_sizes(sizes.read(options.sizes))
    tables = {corner.name: table for _, corner, table, _ in devices.ensure_tables(corners, ("sg13_lv_nmos",))}
    corner_data = corner_set(corners, tables, Path(options.folder) / "corners", design)
    if options.confirm:
        from . import confirm

        names = ("gain_min_db", "ripple_db", "s11_max_db", "nf_max_db", "iip3_dbm", "mu_min")
        for corner in corners:
            model = amplifier.evaluate(design, corner_data[corner.name])
            deck = confirm.run(design, corner, Path(options.folder) / "confirm" / corner.name)
            print(f"{corner.name}: " + ", ".join(f"{name} {getattr(model, name):.4g} / {deck[name]:.4g}"
                                                for name in names)
                  + f", supply_ma {model.supply_ma:.4g} / {deck['idd_ma'] + design.bias_ma:.4g}")
        return 0
    count, model_seconds, deck_seconds = speed(design, corners, corner_data, options.speed, options.folder)
    print(f"{count} candidates at {len(corners)} corners")
    print(f"model: {model_seconds:.2f} s, {count / model_seconds:.2f} candidates/s")
    print(f"ngspice: {deck_seconds:.2f} s, {count / deck_seconds:.3f} candidates/s")
    print(f"ratio: {deck_seconds / model_seconds:.0f}")
    return 0


if __name__ == "__main__":
    from .cli import run

    run("budget")
