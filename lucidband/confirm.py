import functools
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import devices, extract, geometry, layout, ngspice, passives, primitives, sizes
from .amplifier import BAND, BOLTZMANN, LOAD_OHM, SOURCE_OHM, T0, WIDE, edwards_sinsky
from .errors import LucidbandError

ROOT = Path(__file__).resolve().parent.parent
SPIRALS = ROOT / "models" / "spirals.lib"
ANALYSES = ("ac", "noise", "sparam", "ip3")

# SWEEPS
BAND_POINTS = 101               # 10 MHz apart, both band edges included
WIDE_POINTS = 399               # 50 MHz apart, both ends included
BIAS_SWEEP = (0.3, 0.9, 0.001)  # V
EDGE_TOLERANCE = 1e-9           # relative, for a sweep point on a band edge

# TWO-TONE TEST
TONES = (5.45e9, 5.55e9)
TONE_DBM = -30.0                # each tone, available from the differential source
SETTLE = 2e-9
WINDOW = 20e-9                  # 109 and 111 cycles of the tones
STEP = 2.5e-12
CYCLE_TOLERANCE = 1e-6          # share of a cycle by which a tone may miss a whole count
FLOOR_MARGIN_DB = 20.0          # each third-order tone over the median bin of FLOOR_BAND
FLOOR_BAND = (1e9, 10e9)

# The default reltol of 1e-3 leaves Newton errors that took 0.8% off the third-order tone of the
# cubic check. Tighter values at a 2.5 ps step scattered IIP3 at tt by up to 0.5 dB, while 1e-4
# agrees with a 1 ps step at 1e-6 within 0.02 dB at every corner.
OPTIONS = ".options reltol=1e-4"
LIBRARY_CORNERS = ("typ", "bcs", "wcs")


# NETLIST
def mos(name, drain, gate, source, stage):
    """The device as its fingers are drawn and extracted, which the device tables also take."""
    finger = stage.width_um / stage.fingers
    return (f"X{name} {drain} {gate} {source} vss sg13_lv_nmos w={finger:g}u l=0.13u {devices.REFERENCE_LAYOUT} "
            f"m={stage.fingers}")


@functools.lru_cache(maxsize=None)
def deck_values(shape):
    """w, s, d and nr_r as the kit's LVS deck reads the spiral drawn from shape."""
    canvas = primitives.Canvas(layout.new_layout(), "probe")
    layout.draw_spiral(canvas, geometry.base(shape))
    return layout.deck_values(canvas.cell)


def spiral_lines(name, shape, la, lc, lb):
    """One spiral as the project's extraction writes it, its inductor3 line turned into an X instance."""
    found = extract.Found(name, (0, 0), shape, dict(deck_values(shape)), {"LA": la, "LC": lc, "LB": lb})
    lines = extract.instance_lines(found, "vss")
    return ["X" + lines[0], *lines[1:]]


def mim_lines(name, capacitance_pf, plus, minus, plate=True):
    """A square cap_cmim and the capacitance of its bottom plate, which the kit's model leaves out."""
    part = passives.square_mim(name, capacitance_pf)
    lines = [part.instance(plus, minus)]
    if minus != "vss" and plate:
        lines.append(f"C{name}_plate {minus} vss {passives.plate_capacitance(part):.6g}p")
    return lines


def half_lines(number, stage, side, driven_from, source_wiring_ohm):
    """One half circuit of a stage, from its input node to the drain of the cascode.

    Stage 1's input MIM has its bottom plate on the input pin, as the stage 1 cell draws it.
    """
    tag = f"{number}{side}"
    gate, block, winding_a, winding_b = f"g{tag}", f"b{tag}", f"la{tag}", f"lb{tag}"
    source, cascode, drain = f"s{tag}", f"x{tag}", f"d{tag}"
    input_plates = (gate, driven_from) if number == 1 else (driven_from, gate)
    plates = not stage.wiring
    lines = [*mim_lines(f"CIN{tag}", stage.input_pf, *input_plates, plates),
             *mim_lines(f"CB{tag}", stage.block_pf, gate, block, plates),
             passives.rppd_of_length(f"RS{tag}", stage.series_ohm, 0.5).instance(block, winding_a, "vss"),
             passives.rppd_of_width(f"RB{tag}", stage.bias_ohm, 1.0).instance(gate, f"bias{number}", "vss")]
    lines += spiral_lines(f"T{tag}", stage.transformer, winding_a, "vss", winding_b)
    if source_wiring_ohm > 0:
        lines.append(f"RW{tag} {winding_b} {source} {source_wiring_ohm:g}")
    else:
        source = winding_b
    lines.append(mos(f"MA{tag}", cascode, gate, source, stage))
    upper_gate = f"vc{tag}" if stage.cascode_gate else "vdd"
    lines.append(mos(f"MC{tag}", drain, upper_gate, cascode, stage))
    if stage.cascode_gate:
        local, damping, feed = passives.CASCODE_MIM, passives.CASCODE_DAMPING, passives.CASCODE_RPPD
        lines += [passives.Rppd(f"RVD{tag}", damping.w_um, damping.l_um).instance(upper_gate, f"vm{tag}", "vss"),
                  passives.Mim(f"CVC{tag}", local.w_um, local.l_um).instance(f"vm{tag}", "vss"),
                  passives.Rppd(f"RVC{tag}", feed.w_um, feed.l_um).instance(upper_gate, "vdd", "vss")]
    if stage.tune_pf > 0:
        lines += mim_lines(f"CT{tag}", stage.tune_pf, drain, "vss")
    nodes = dict(zip(sizes.WIRING_NODES, (driven_from, gate, block, winding_a, winding_b, cascode, drain, upper_gate)))
    for index, (first, second, capacitance) in enumerate(stage.wiring):
        lines.append(f"CW{tag}_{index} {nodes[first]} {nodes.get(second, 'vss')} {capacitance:.6g}")
    return lines


def stage_lines(number, stage, inputs, source_wiring_ohm):
    lines = [f"* STAGE {number}"]
    for side, node in zip("pn", inputs):
        lines += half_lines(number, stage, side, node, source_wiring_ohm)
    lines.append(f"* STAGE {number} DRAIN SPIRAL")
    lines += spiral_lines(f"D{number}", stage.drain, f"d{number}p", f"tap{number}", f"d{number}n")
    return lines


def amplifier_lines(design):
    lines = stage_lines(1, design.stage1, ("inp", "inn"), design.source_wiring_ohm)
    lines += stage_lines(2, design.stage2, ("d1p", "d1n"), design.source_wiring_ohm)
    lines.append("* OUTPUT")
    for side in "pn":
        lines += mim_lines(f"CO{side.upper()}", design.output_pf, f"d2{side}", f"out{side}")
        if design.shunt_ohm > 0:
            shunt = passives.rppd_of_width(f"RSH{side.upper()}", design.shunt_ohm, 1.0)
            lines.append(shunt.instance(f"out{side}", "vss", "vss"))
    lines += ["* SUPPLIES AND BIAS",
              "Vvss vss 0 0",
              "Vdd vdd 0 {vdd}",
              "Vsup1 vdd tap1 0",
              "Vsup2 vdd tap2 0",
              "Vbias1 bias1 0 dc 0.55",
              "Vbias2 bias2 0 dc 0.55"]
    return lines


def tone_emf(tone_dbm=TONE_DBM, source_ohm=SOURCE_OHM):
    """Peak EMF of each side for a tone of tone_dbm available from 2 x source_ohm differential."""
    power = 10 ** (tone_dbm / 10) * 1e-3
    return math.sqrt(8 * 2 * source_ohm * power) / 2


def port_lines(source_ohm=SOURCE_OHM, load_ohm=LOAD_OHM, tone_dbm=TONE_DBM):
    """Differential source with both tones in series on each side, and the load with its own drive.

    Source and load resistors are noiseless, so .noise reports the amplifier's own output noise.
    """
    amplitude = tone_emf(tone_dbm, source_ohm)
    low, high = TONES
    return ["* PORTS",
            f"Vsrcp srcp tonep dc 0 ac 1 sin(0 {amplitude:.9g} {low:g})",
            f"Vtonep tonep 0 dc 0 sin(0 {amplitude:.9g} {high:g})",
            f"Vsrcn srcn tonen dc 0 ac 1 180 sin(0 {-amplitude:.9g} {low:g})",
            f"Vtonen tonen 0 dc 0 sin(0 {-amplitude:.9g} {high:g})",
            f"Rsrcp srcp inp {source_ohm:g} noisy=0",
            f"Rsrcn srcn inn {source_ohm:g} noisy=0",
            f"Rloadp outp loadp {load_ohm:g} noisy=0",
            f"Rloadn outn loadn {load_ohm:g} noisy=0",
            "Vloadp loadp 0 dc 0 ac 0",
            "Vloadn loadn 0 dc 0 ac 0 180"]


# CONTROL
# Currents into the ports, positive into the two-port: i(v) runs from a source's + node through
# it, and every port source has its + node toward the two-port.
PORT_VECTORS = (("vinp", "v(inp)"), ("vinn", "v(inn)"), ("voutp", "v(outp)"), ("voutn", "v(outn)"),
                ("iinp", "-i(vsrcp)"), ("iinn", "-i(vsrcn)"), ("ioutp", "-i(vloadp)"), ("ioutn", "-i(vloadn)"))


def port_columns():
    return [f"{name}_{part}" for name, _ in PORT_VECTORS for part in ("re", "im")]


def write_ports(file_name):
    lines = []
    for name, expression in PORT_VECTORS:
        lines += [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})"]
    lines.append(f"wrdata {file_name} {' '.join(port_columns())}")
    return lines


def bias_lines(design):
    lines = ["* GATE BIAS",
             "* A DC sweep of each stage's bias source finds the gate voltage of the planned current per side."]
    low, high, step = BIAS_SWEEP
    for number, stage in ((1, design.stage1), (2, design.stage2)):
        lines += [f"dc vbias{number} {low:g} {high:g} {step:g}",
                  f"let side_ma = i(vsup{number})/2*1e3",
                  f"meas dc bias{number}_v find v(bias{number}) when side_ma={stage.current_ma:.6g}",
                  f"alter vbias{number} dc = $&bias{number}_v"]
    lines += ["op",
              "let idd_ma = -i(vdd)*1e3",
              "let stage1_ma = i(vsup1)*1e3",
              "let stage2_ma = i(vsup2)*1e3",
              "let bias1_v = v(bias1)",
              "let bias2_v = v(bias2)",
              "let cascode1_v = v(x1p)",
              "let cascode2_v = v(x2p)"]
    lines += [f"print {name}" for name in ("bias1_v", "bias2_v", "idd_ma", "stage1_ma", "stage2_ma",
                                            "cascode1_v", "cascode2_v")]
    return lines


def analysis_lines(analyses, source_ohm=SOURCE_OHM):
    unknown = set(analyses) - set(ANALYSES)
    if unknown:
        raise LucidbandError(f"no analysis named {', '.join(sorted(unknown))} (known: {', '.join(ANALYSES)})")
    band = f"lin {BAND_POINTS} {BAND[0]:g} {BAND[1]:g}"
    wide = f"lin {WIDE_POINTS} {WIDE[0]:g} {WIDE[1]:g}"
    lines = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    if "ac" in analyses or "noise" in analyses:
        differential = 2 * source_ohm
        lines += ["* BAND",
                  f"ac {band}",
                  "let gain_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))",
                  f"meas ac gain_min_db min gain_db from={BAND[0]:g} to={BAND[1]:g}",
                  f"meas ac gain_max_db max gain_db from={BAND[0]:g} to={BAND[1]:g}",
                  "let ripple_db = gain_max_db - gain_min_db",
                  "let zin = (v(inp) - v(inn))/((i(vsrcn) - i(vsrcp))/2)",
                  f"let s11_db = db((zin - {differential:g})/(zin + {differential:g}))",
                  f"meas ac s11_max_db max s11_db from={BAND[0]:g} to={BAND[1]:g}",
                  "print gain_min_db", "print ripple_db", "print s11_max_db"]
        lines += write_ports("band.dat")
    if "noise" in analyses:
        lines += ["* NOISE",
                  f"noise v(outp,outn) vsrcp {band}",
                  "setplot previous",
                  "wrdata noise.dat onoise_spectrum"]
    if "sparam" in analyses:
        lines += ["* TWO-PORT",
                  "* One run drives the input and one the output, each with the other port terminated.",
                  f"ac {wide}"]
        lines += write_ports("forward.dat")
        lines += ["alter @vsrcp[acmag] = 0", "alter @vsrcn[acmag] = 0",
                  "alter @vloadp[acmag] = 1", "alter @vloadn[acmag] = 1",
                  f"ac {wide}"]
        lines += write_ports("reverse.dat")
        lines += ["alter @vsrcp[acmag] = 1", "alter @vsrcn[acmag] = 1",
                  "alter @vloadp[acmag] = 0", "alter @vloadn[acmag] = 0"]
    if "ip3" in analyses:
        stop = SETTLE + WINDOW
        lines += ["* TWO TONES",
                  f"tran {STEP:g} {stop:g} 0 {STEP:g}",
                  "let vout = v(outp) - v(outn)",
                  "wrdata tones.dat vout"]
    return lines


def compose(title, preamble, circuit, bias, analyses, source_ohm=SOURCE_OHM, load_ohm=LOAD_OHM,
            tone_dbm=TONE_DBM):
    lines = [f"* {title}", OPTIONS, *preamble, *circuit, *port_lines(source_ohm, load_ohm, tone_dbm),
             ".control", *bias, *analysis_lines(analyses, source_ohm), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck(design, corner, analyses=ANALYSES):
    """One ngspice deck of the whole differential amplifier at one corner."""
    passives.check_corner(corner)
    for kind, name in (("resistor", corner.res), ("capacitor", corner.cap)):
        if name not in LIBRARY_CORNERS:
            raise LucidbandError(f"corner '{corner.name}' names {kind} corner '{name}', which the kit does not have")
    rmetal = float(corner.params.get("rmetal", 1.0))
    preamble = [ngspice.model_lines(corner.process).rstrip(),
                f".lib cornerRES.lib res_{corner.res}",
                f".lib cornerCAP.lib cap_{corner.cap}",
                f".temp {corner.temp:g}",
                f".param vdd={corner.vdd:g}",
                f".param rmetal={rmetal:g}",
                f".include {SPIRALS}"]
    return compose(f"ifamp confirmation at {corner.name}: both stages, kit devices and modelled spirals",
                   preamble, amplifier_lines(design), bias_lines(design), analyses)


# DATA FILES
def read_table(path, names):
    """Columns of a wrdata file whose header must be exactly names."""
    path = Path(path)
    if not path.is_file():
        raise LucidbandError(f"the run wrote no {path.name}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header != list(names):
        raise LucidbandError(f"{path.name} has columns {header}, not {list(names)}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    try:
        if any(len(row) != len(names) for row in rows):
            raise ValueError(f"a row does not hold {len(names)} values")
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise LucidbandError(f"{path.name} holds a garbled row: {error}") from None
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise LucidbandError(f"{path.name} holds no usable table")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_ports(path):
    columns = read_table(path, ["frequency", *port_columns()])
    values = {name: columns[f"{name}_re"] + 1j * columns[f"{name}_im"] for name, _ in PORT_VECTORS}
    return columns["frequency"], values


# FIGURES
def within(frequencies, span):
    """Points of a sweep inside span; the sweep must hold both ends of it."""
    frequencies = np.asarray(frequencies, dtype=float)
    low, high = span
    if frequencies.size == 0 or frequencies.min() > low * (1 + EDGE_TOLERANCE) \
            or frequencies.max() < high * (1 - EDGE_TOLERANCE):
        raise LucidbandError(f"the sweep does not reach from {low:g} to {high:g} Hz")
    return (frequencies >= low * (1 - EDGE_TOLERANCE)) & (frequencies <= high * (1 + EDGE_TOLERANCE))


def gain_db(ports):
    """Differential voltage gain from the input pins to the load."""
    return 20 * np.log10(np.abs((ports["voutp"] - ports["voutn"]) / (ports["vinp"] - ports["vinn"])))


def reflection(ports, source_ohm=SOURCE_OHM):
    """Input reflection of the differential mode against 2 x source_ohm."""
    impedance = (ports["vinp"] - ports["vinn"]) / ((ports["iinp"] - ports["iinn"]) / 2)
    return (impedance - 2 * source_ohm) / (impedance + 2 * source_ohm)


def least_in(frequencies, values, span):
    return float(np.min(np.asarray(values)[within(frequencies, span)]))


def greatest_in(frequencies, values, span):
    return float(np.max(np.asarray(values)[within(frequencies, span)]))


def band_figures(frequencies, gain, s11_db, band=BAND):
    least = least_in(frequencies, gain, band)
    return {"gain_min_db": least, "ripple_db": greatest_in(frequencies, gain, band) - least,
            "s11_max_db": greatest_in(frequencies, s11_db, band)}


def noise_figure_db(output_noise, transfer, source_ohm):
    """Spot noise figure from the output noise of the amplifier alone.

    output_noise is the noise voltage density at the load (V/sqrt(Hz)) with noiseless source and
    load resistors, transfer the load voltage per volt of source EMF, and source_ohm the whole
    source resistance. The source at 290 K puts 4 k T0 R |transfer|^2 at the load, so
    F = 1 + output_noise^2 / (4 k T0 R |transfer|^2).
    """
    output_noise = np.asarray(output_noise, dtype=float)
    transfer = np.asarray(transfer)
    if np.any(~np.isfinite(output_noise)) or np.any(output_noise < 0):
        raise LucidbandError("output noise must be finite and not negative")
    if not source_ohm > 0:
        raise LucidbandError(f"source resistance {source_ohm!r} must be positive")
    if np.any(~np.isfinite(transfer)) or np.any(np.abs(transfer) == 0):
        raise LucidbandError("the source reaches the load with no gain, so there is no noise figure")
    source = 4 * BOLTZMANN * T0 * source_ohm * np.abs(transfer) ** 2
    return 10 * np.log10(1 + output_noise ** 2 / source)


def power_waves(voltage, current, impedance):
    """Incident and reflected waves at a port of real reference impedance, current into the port."""
    scale = 2 * math.sqrt(impedance)
    return (voltage + impedance * current) / scale, (voltage - impedance * current) / scale


def differential(ports):
    """Port voltages and currents of the differential mode at the input and output."""
    return ((ports["vinp"] - ports["vinn"], (ports["iinp"] - ports["iinn"]) / 2),
            (ports["voutp"] - ports["voutn"], (ports["ioutp"] - ports["ioutn"]) / 2))


def s_matrix(forward, reverse, impedances):
    """S-parameters from two runs with different drives: S = B A^-1 over the runs' waves."""
    incident = np.zeros((len(forward[0][0]), 2, 2), dtype=complex)
    reflected = np.zeros_like(incident)
    for column, run in enumerate((forward, reverse)):
        for row, ((voltage, current), impedance) in enumerate(zip(run, impedances)):
            incident[:, row, column], reflected[:, row, column] = power_waves(voltage, current, impedance)
    if np.any(np.abs(np.linalg.det(incident)) == 0):
        raise LucidbandError("the two runs do not drive the two ports independently")
    return reflected @ np.linalg.inv(incident)


def tone_amplitudes(time, signal, frequencies, start=SETTLE, window=WINDOW, step=STEP):
    """Peak amplitude of each frequency in a window, by FFT of the signal resampled on a uniform grid.

    The simulator's own time points are uneven, so a cubic spline carries them onto the grid. Every
    frequency must fit whole cycles into the window, which puts it on an FFT bin.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    count = round(window / step)
    if not math.isclose(count * step, window, rel_tol=1e-9):
        raise LucidbandError(f"a window of {window:g} s does not hold whole steps of {step:g} s")
    cycles = np.asarray(frequencies, dtype=float) * window
    if np.any(np.abs(cycles - np.round(cycles)) > CYCLE_TOLERANCE):
        raise LucidbandError(f"the {window:g} s window holds {cycles} cycles, not whole ones")
    if time.size < 4 or time.shape != signal.shape or not np.all(np.isfinite(signal)):
        raise LucidbandError("the transient holds no usable waveform")
    if time[0] > start or time[-1] < start + window - step * (1 + 1e-6):
        raise LucidbandError(f"the transient runs from {time[0]:g} to {time[-1]:g} s, short of the window")
    kept = np.concatenate([np.diff(time) > 0, [True]])
    grid = start + step * np.arange(count)
    samples = CubicSpline(time[kept], signal[kept])(grid)
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / count
    bins = np.fft.rfftfreq(count, step)
    return spectrum[np.round(cycles).astype(int)], bins, spectrum


def spectral_floor(bins, spectrum, tones, span=FLOOR_BAND):
    keep = (bins >= span[0]) & (bins <= span[1])
    for tone in tones:
        keep &= np.abs(bins - tone) > 0.5 * (bins[1] - bins[0])
    if not keep.any():
        raise LucidbandError("no spectrum bin is left to measure the floor")
    return float(np.median(spectrum[keep]))


def intercept_dbm(fundamental, third, tone_dbm=TONE_DBM, floor=0.0):
    """Least input intercept of the two sides; each pairs a fundamental with its neighbouring product.

    fundamental and third are (low, high) output amplitudes at f1 and f2, and at 2 f1 - f2 and
    2 f2 - f1. With P_in available per tone, IIP3 = P_in + (P_fund - P_im3) / 2.
    """
    found = []
    for tone, product in zip(fundamental, third):
        if not tone > 0:
            raise LucidbandError(f"a fundamental of {tone!r} V leaves no intercept")
        if not product > floor * 10 ** (FLOOR_MARGIN_DB / 20):
            raise LucidbandError(f"a third-order tone of {product:.3g} V is within {FLOOR_MARGIN_DB:g} dB "
                                 f"of the {floor:.3g} V floor")
        found.append(tone_dbm + 10 * math.log10(tone / product))
    return min(found)


def iip3_from_waveform(time, signal, tone_dbm=TONE_DBM):
    low, high = TONES
    frequencies = (low, high, 2 * low - high, 2 * high - low)
    amplitudes, bins, spectrum = tone_amplitudes(time, signal, frequencies)
    floor = spectral_floor(bins, spectrum, frequencies)
    return intercept_dbm(amplitudes[:2], amplitudes[2:], tone_dbm, floor), amplitudes, floor


# RUNS
def collect(folder, printed, analyses, source_ohm=SOURCE_OHM, load_ohm=LOAD_OHM, tone_dbm=TONE_DBM):
    """Figures and arrays from one run's printed values and data files."""
    folder = Path(folder)
    found = dict(printed)
    if "ac" in analyses or "noise" in analyses:
        frequencies, ports = read_ports(folder / "band.dat")
        gain = gain_db(ports)
        s11_db = 20 * np.log10(np.abs(reflection(ports, source_ohm)))
        computed = band_figures(frequencies, gain, s11_db)
        missing = [name for name in computed if name not in printed]
        if missing:
            raise LucidbandError(f"the run printed no {', '.join(missing)}")
        found.update(band=frequencies, gain_db=gain, s11_db=s11_db,
                     yin=ports["iinp"] / ports["vinp"], yin_n=ports["iinn"] / ports["vinn"],
                     computed=computed)
    if "noise" in analyses:
        noise = read_table(folder / "noise.dat", ["frequency", "onoise_spectrum"])
        if noise["frequency"].shape != frequencies.shape or not np.allclose(noise["frequency"], frequencies):
            raise LucidbandError("noise.dat and band.dat hold different frequencies")
        emf = 2.0       # the band run drives each side with 1 V, in antiphase
        transfer = (ports["voutp"] - ports["voutn"]) / emf
        nf_db = noise_figure_db(noise["onoise_spectrum"], transfer, 2 * source_ohm)
        found.update(nf_db=nf_db, nf_max_db=greatest_in(frequencies, nf_db, BAND))
    if "sparam" in analyses:
        wide, forward = read_ports(folder / "forward.dat")
        again, reverse = read_ports(folder / "reverse.dat")
        if wide.shape != again.shape or not np.allclose(wide, again):
            raise LucidbandError("forward.dat and reverse.dat hold different frequencies")
        s = s_matrix(differential(forward), differential(reverse), (2 * source_ohm, 2 * load_ohm))
        mu = edwards_sinsky(s)
        found.update(wide=wide, s=s, mu=mu, mu_min=least_in(wide, mu, WIDE))
    if "ip3" in analyses:
        tones = read_table(folder / "tones.dat", ["time", "vout"])
        iip3, amplitudes, floor = iip3_from_waveform(tones["time"], tones["vout"], tone_dbm)
        found.update(iip3_dbm=iip3, tone_amplitudes=amplitudes, spectral_floor=floor)
    return found


def run_deck(text, folder, analyses, source_ohm=SOURCE_OHM, load_ohm=LOAD_OHM, tone_dbm=TONE_DBM,
             timeout=600):
    printed = ngspice.run(text, folder, timeout)
    return collect(folder, printed, analyses, source_ohm, load_ohm, tone_dbm)


def run(design, corner, folder, analyses=ANALYSES, timeout=600):
    """Run the deck of one design at one corner in its own folder and return its figures and arrays."""
    found = run_deck(deck(design, corner, analyses), folder, analyses, timeout=timeout)
    if "idd_ma" not in found:
        raise LucidbandError(f"the run at {corner.name} printed no idd_ma")
    return found
