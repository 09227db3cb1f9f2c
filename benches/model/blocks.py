"""Block simulations that set the model's parameters"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

FULL_SCALE = 0.4
RANGES = {"wide": {"pin": 1, "fclk": 96e6, "band": 1296e3},
          "narrow": {"pin": 0, "fclk": 48e6, "band": 432e3}}
OSDI_MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
FAILURE = re.compile(r"^\s*(Error|.*\berror\b.*:|.*simulation interrupted|.*timestep too small|"
                     r".*singular matrix)", re.IGNORECASE)
FALLBACK = re.compile(r"transient op started", re.IGNORECASE)

# loop coefficients are read well above the resonance and well below the OTAs' unity gain
COEFFICIENT_FRACTION = 1 / 10
# the resonator current is read where it is comparable with the input current
RESONATOR_FRACTION = 1 / math.sqrt(3)


class BlockError(Exception):
    pass


# ---- running decks ------------------------------------------------------------------------

def environment():
    """Header, netlist and run folder that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"not run by signoff: {', '.join(missing)} unset")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"{path} is missing")
    return header, netlist, folder


def inner_names(netlist_text):
    """Inner nets of the first integrator, flattened with underscores when it is extracted."""
    match = re.search(r"^\.subckt\s+sulcus_int1\b(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BlockError("sulcus_int1 is not in the netlist")
    body = match.group(1)
    if re.search(r"\bxota_\w+", body):
        return {"xint1.xota.": "xint1.xota_", "xint1.xdac.": "xint1.xdac_"}
    if re.search(r"^xota\s", body, re.M | re.I):
        return {}
    raise BlockError("sulcus_int1 holds neither an OTA instance nor its extracted nets")


def compose(template, header, netlist, params=None, includes=()):
    """Deck text: title, header, cells, includes, then the template with its .param lines set."""
    netlist_text = Path(netlist).read_text()
    lines = template.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BlockError("a deck template starts with its title line")
    body = "\n".join(lines[1:])
    for name, value in (params or {}).items():
        body, count = re.subn(rf"^(\.param\b.*?\b{name}=)\S+", rf"\g<1>{value}", body, flags=re.M)
        if count != 1:
            raise BlockError(f"the template has no single .param {name}")
    for schematic, flat in inner_names(netlist_text).items():
        body = body.replace(schematic, flat)
    body = re.sub(r"^\.include ip/", f".include {ROOT}/ip/", body, flags=re.M)
    head = [lines[0], f".include {header}", f".include {netlist}"]
    head += [f".include {ROOT / path}" for path in includes]
    return "\n".join(head) + "\n" + body + "\n"


def run_deck(folder, name, text, outputs):
    """Run one deck alone on one thread; fail on any ngspice error or missing output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        + "".join(f"osdi {osdi}/{model}.osdi\n" for model in OSDI_MODELS))
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    print(f"model: running {name} in {folder}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=900)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if FAILURE.match(line)]
    if result.returncode != 0 or errors:
        raise BlockError(f"{name} failed ({'; '.join(errors[:3]) or result.returncode}), "
                         f"see {folder}/{name}.log")
    if FALLBACK.search(log):
        raise BlockError(f"{name}: the operating point needed the transient fallback, see {folder}/{name}.log")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise BlockError(f"{name} wrote no {', '.join(missing)}")
    return log


# ---- reading results ----------------------------------------------------------------------

def read_table(path, complex_values=False):
    """Columns of an ngspice wrdata file with vector names, by name (complex pairs joined)."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BlockError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BlockError(f"{path} is garbled: {error}") from error
    if data.ndim != 2 or not np.all(np.isfinite(data)):
        raise BlockError(f"{path} is garbled")
    if complex_values:
        # scale, then a real and an imaginary column for each vector, each named
        pairs = names[1:]
        if len(pairs) % 2 or data.shape[1] != len(names) or pairs[::2] != pairs[1::2]:
            raise BlockError(f"{path}: columns are not real and imaginary pairs")
        columns = {names[0]: data[:, 0]}
        for index, name in enumerate(pairs[::2]):
            columns[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
        return columns
    if data.shape[1] != len(names):
        raise BlockError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_params(path, names):
    params = {}
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise BlockError(f"unparsed line in {path}: {line!r}")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError as error:
            raise BlockError(f"unparsed line in {path}: {line!r}") from error
    for name in names:
        if name not in params:
            raise BlockError(f"{path} lacks {name}")
    return params


# ---- OTA gain and bandwidth ---------------------------------------------------------------

def gain_and_unity(frequency, gain):
    """DC gain (first point) and the first falling unity crossing of a complex gain, in Hz."""
    frequency, magnitude = np.asarray(frequency, float), np.abs(np.asarray(gain))
    finite(frequency, magnitude)
    if frequency.size < 4 or frequency.shape != magnitude.shape:
        raise BlockError("gain sweep too short")
    if np.any(np.diff(frequency) <= 0):
        raise BlockError("frequencies do not rise")
    if magnitude[0] <= 1:
        raise BlockError(f"gain of {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is below unity")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise BlockError("the gain never falls through unity")
    index = below[0]
    low, high = np.log(frequency[index - 1]), np.log(frequency[index])
    level_low, level_high = np.log(magnitude[index - 1]), np.log(magnitude[index])
    unity = math.exp(low + (high - low) * level_low / (level_low - level_high))
    return float(magnitude[0]), unity


def nearest_point(frequency, target):
    """Index of the sweep point nearest to target on a log scale.

    Node voltages near the resonance do not vary linearly between points, so ratios are taken
    at a point of the sweep and not between points.
    """
    frequency = np.asarray(frequency, float)
    if not frequency[0] <= target <= frequency[-1]:
        raise BlockError(f"{target:.3g} Hz lies outside the sweep")
    return int(np.argmin(np.abs(np.log(frequency / target))))


def finite(*arrays):
    for values in arrays:
        if not np.all(np.isfinite(np.asarray(values))):
            raise BlockError("non-finite values in a measured quantity")


# ---- loop coefficients --------------------------------------------------------------------

def integrator_gain(frequency, across_resistor, across_capacitor, fclk):
    """T / (R C) of an active-RC integrator from the voltages across its R and its C.

    The resistor's current flows on through the capacitor, i = v_R / R = j w C v_C, so
    T / (R C) = j w T v_C / v_R. Other currents into the virtual ground are small at `frequency`.
    """
    omega = 2 * math.pi * frequency
    value = 1j * omega / fclk * across_capacitor / across_resistor
    finite(value)
    if abs(value.imag) > 0.2 * abs(value.real):
        raise BlockError(f"integrator ratio {value:.3g} is far from real at {frequency:.3g} Hz")
    return float(value.real)


def loop_coefficients(ac, fclk, band):
    """k1, k2 and kg at the corner from one AC sweep of both integrators in place.

    k1 and k2 come from each integrator's own R and C voltages. The resonator current is what
    C1 carries beyond the input current near the resonance, with C1 from k1 and R1 from the
    input resistor's voltage and current.
    """
    frequency = ac["frequency"]
    finite(*ac.values())
    index = nearest_point(frequency, fclk * COEFFICIENT_FRACTION)
    high = frequency[index]
    pick = {name: values[index] for name, values in ac.items()}
    k1 = integrator_gain(high, pick["vinp"] - pick["vg1p"], pick["vg1p"] - pick["x1p"], fclk)
    k2 = integrator_gain(high, pick["x1p"] - pick["vg2p"], pick["vg2p"] - pick["x2p"], fclk)

    index = nearest_point(frequency, band * RESONATOR_FRACTION)
    low = frequency[index]
    pick = {name: values[index] for name, values in ac.items()}
    r1 = ac_r1_ohm(pick)
    c1 = 1 / (k1 * fclk * r1)
    omega = 2 * math.pi * low
    input_current = (pick["vinp"] - pick["vg1p"]) / r1
    capacitor_current = 1j * omega * c1 * (pick["vg1p"] - pick["x1p"])
    resonator_current = capacitor_current - input_current
    # R_g runs from x2n into vg1p
    conductance = resonator_current / (pick["x2n"] - pick["vg1p"])
    if abs(conductance.imag) > 0.2 * abs(conductance.real) or conductance.real <= 0:
        raise BlockError(f"resonator conductance {conductance:.3g} S is not a resistor")
    kg = float(conductance.real / (fclk * c1))
    return {"k1": k1, "k2": k2, "kg": kg, "r1_ohm": r1, "c1_f": c1}


def ac_r1_ohm(pick):
    """R1 of the p side from its voltage and the current through the 25 ohm source resistor."""
    current = (pick["in_p"] - pick["vinp"]) / 25.0
    value = (pick["vinp"] - pick["vg1p"]) / current
    if value.real <= 0 or abs(value.imag) > 0.05 * value.real:
        raise BlockError(f"R1 of {value:.4g} ohm is not a resistor")
    return float(value.real)


# ---- summing network ----------------------------------------------------------------------

def summing_weight_and_pole(frequency, source, node, fclk):
    """DC weight and single-pole time constant (in clocks) of one summing path.

    The pole is read where the path has fallen to 1/sqrt(2) of its weight.
    """
    frequency = np.asarray(frequency, float)
    transfer = np.asarray(node) / np.asarray(source)
    finite(frequency, transfer)
    weight = float(transfer[0].real)
    if weight <= 0 or abs(transfer[0].imag) > 0.01 * weight:
        raise BlockError(f"summing weight {transfer[0]:.3g} is not a positive real")
    magnitude = np.abs(transfer) / weight
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise BlockError("the summing pole is outside the sweep")
    index = below[0]
    corner = float(np.exp(np.interp(-1 / math.sqrt(2), -magnitude[index - 1:index + 1],
                                     np.log(frequency[index - 1:index + 1]))))
    return weight, fclk / (2 * math.pi * corner)


# ---- DAC dumps ----------------------------------------------------------------------------

SETTLING_DUMPS = 1
MEASURED_DUMPS = 4


def read_wave(path):
    return read_table(path)


def dac_parameters(wave, params, vdd):
    """Integrator gain and DAC charge as the running loop sees them, dump shape and phase-2 start.

    x1 is read in the middle of phase 1 on either side of each dump, when the dump and the switches
    turning off have settled, and at the clock edges, where the comparator samples it. With a
    steady input u and dumps of alternating sign s, each settled step is k1 u - k1 g s, so the mean
    step gives k1 and the mean of s times the step gives k1 g. Part of each dump reaches C1 only
    after the next edge (up to 6 % at the slow corners, of either sign), and the steps between
    edges give that share, dac_tail. The AC gain of the integrator reads about 5 % higher than these steps,
    because the DAC's switched plates load the virtual grounds only in the transient. Times are in
    clocks from the edge of ck.
    """
    from comp_post import crossings
    from int1_dump_post import phases

    tclk = params["tclk"]
    level = params["vin"] / FULL_SCALE
    if level <= 0:
        raise BlockError("the DAC run needs a positive input")
    time = wave["time"]
    finite(*wave.values())
    edges = crossings(time, wave["ck"], vdd / 2, True)
    dumps = phases(wave, vdd)
    if len(dumps) < SETTLING_DUMPS + MEASURED_DUMPS:
        raise BlockError(f"{len(dumps)} complete dumps, {SETTLING_DUMPS + MEASURED_DUMPS} needed")
    dumps = dumps[SETTLING_DUMPS:SETTLING_DUMPS + MEASURED_DUMPS]
    x1 = (wave["x1n"] - wave["x1p"]) / FULL_SCALE

    steps, edge_steps, signs, starts, lengths, constants = [], [], [], [], [], []
    slices = [("a1", "b1")] + ([("a2", "b2")] if params["wide"] < 0.5 else [])
    for dump in dumps:
        before = edges[edges < dump["p2_rise"]]
        after = edges[edges > dump["p2_rise"]]
        if before.size == 0 or after.size == 0:
            raise BlockError(f"no clock edge around the dump at {dump['p2_rise']:.4g} s")
        opened, closed = before[-1], after[0]
        if abs(closed - opened - tclk) > 0.05 * tclk:
            raise BlockError(f"clock edges {opened:.4g} and {closed:.4g} s are not one clock apart")
        # settled steps from the middle of phase 1 to the next, and steps between clock edges
        middle_before = (dump["p1_rise"] + dump["p1_fall"]) / 2
        middle_after = middle_before + tclk
        steps.append(float(np.interp(middle_after, time, x1) - np.interp(middle_before, time, x1)))
        edge_steps.append(float(np.interp(closed, time, x1) - np.interp(opened, time, x1)))
        # a straight dump (p2s) lowers x1, a crossed one (p2c) raises it
        middle = (dump["p2_rise"] + dump["p2_fall"]) / 2
        signs.append(1.0 if np.interp(middle, time, wave["p2s"]) > vdd / 2 else -1.0)
        starts.append((dump["p2_rise"] - opened) / tclk)
        lengths.append((dump["p2_fall"] - dump["p2_rise"]) / tclk)
        # both slices of the narrow range hold nearly equal charge (8.53 and 8.92 um squares)
        constants.append(float(np.mean([dump_time_constant(wave, dump, a, b) for a, b in slices])) / tclk)

    steps, signs = np.array(steps), np.array(signs)
    if abs(float(np.sum(signs))) > 0:
        raise BlockError("the measured dumps do not alternate evenly")
    k1 = float(np.mean(steps)) / level
    dump_step = -float(np.mean(signs * steps))
    if k1 <= 0 or dump_step <= 0:
        raise BlockError(f"input step {k1:.3g} or dump step {dump_step:.3g} is not positive")
    each = -signs * (steps - k1 * level)
    if each.min() < 0.7 * each.max():
        raise BlockError(f"dump steps of {each.min():.3g} to {each.max():.3g} FS disagree")
    # Dumps alternate, so a step between edges holds this dump's share before the edge less the
    # share of the last dump that came after it: the difference from the settled step is twice
    # the share that comes after the edge.
    edge_dump = -float(np.mean(signs * np.array(edge_steps)))
    length, tau = float(np.mean(lengths)), float(np.mean(constants))
    return {
        "k1": k1,
        "dac_gain": dump_step / k1,
        "dac_tail": (dump_step - edge_dump) / (2 * dump_step),
        "pulse_start": float(np.mean(starts)),
        "tau_d": tau,
        "residue": math.exp(-length / tau),
        "phase2_clocks": length,
    }


def dump_time_constant(wave, dump, plate_a, plate_b):
    """Time constant of the voltage across one DAC slice while it dumps, in seconds.

    The log of the plate voltage is fitted between 70 % and 5 % of its start, which leaves out
    the switches turning on and the few millivolts of virtual-ground offset it ends at.
    """
    time = wave["time"]
    inside = (time >= dump["p2_rise"]) & (time <= dump["p2_fall"])
    start = np.interp(dump["p2_rise"], time, wave[plate_a] - wave[plate_b])
    share = (wave[plate_a] - wave[plate_b])[inside] / start
    points = time[inside]
    used = (share < 0.7) & (share > 0.05)
    if np.count_nonzero(used) < 5:
        raise BlockError(f"too few points on the dump of {plate_a} at {dump['p2_rise']:.4g} s")
    slope = np.polyfit(points[used], np.log(share[used]), 1)[0]
    if slope >= 0:
        raise BlockError(f"{plate_a} does not discharge at {dump['p2_rise']:.4g} s")
    return -1 / slope


# ---- clock path jitter --------------------------------------------------------------------

def switching_point(sweep, column, vdd):
    """Clock pin voltage at which a node of the DC sweep crosses half the supply."""
    pin, node = sweep["v-sweep"], sweep[column]
    finite(pin, node)
    above = node >= vdd / 2
    crossing = np.nonzero(np.diff(above.astype(int)))[0]
    if crossing.size != 1:
        raise BlockError(f"{column} crosses half the supply {crossing.size} times in the sweep")
    index = crossing[0]
    return float(np.interp(vdd / 2, sorted(node[index:index + 2]),
                           pin[index:index + 2][np.argsort(node[index:index + 2])]))


def edge_slope(time, values, vdd, rising):
    """Slope at the first half-supply crossing of a waveform in the given sense, V/s."""
    from comp_post import crossings

    found = crossings(time, values, vdd / 2, rising)
    if found.size == 0:
        raise BlockError("no edge in the clock waveform")
    at = found[0]
    slope = np.gradient(values, time)
    return abs(float(np.interp(at, time, slope)))


def edge_jitter(noise_rms, slope):
    """RMS time jitter of an edge from the node's noise at its switching point."""
    if not noise_rms > 0 or not slope > 0:
        raise BlockError(f"noise of {noise_rms:.3g} V or slope of {slope:.3g} V/s is not positive")
    return noise_rms / slope




# ---- input noise --------------------------------------------------------------------------

def flicker_corner(frequency, density, low, high):
    """Corner of S(f) = S_w (1 + corner / f), fitted to an input noise density over the band."""
    frequency, power = np.asarray(frequency, float), np.asarray(density, float) ** 2
    finite(frequency, power)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 5:
        raise BlockError("too few noise points in the band")
    basis = np.column_stack([np.ones(np.count_nonzero(inside)), 1 / frequency[inside]])
    white, flicker = np.linalg.lstsq(basis, power[inside], rcond=None)[0]
    if white <= 0:
        raise BlockError(f"white noise density {white:.3g} V2/Hz is not positive")
    # a fit a hair below zero means no flicker noise in the band
    return max(float(flicker / white), 0.0)


def white_density(band_density, corner, low, high):
    """S_w whose spectrum S_w (1 + corner / f) has the given band-average density (V/rtHz)."""
    if not band_density > 0 or not corner >= 0 or not math.isfinite(corner) or not high > low > 0:
        raise BlockError("band density, corner or band is not valid")
    return band_density**2 / (1 + corner * math.log(high / low) / (high - low))


# ---- virtual-ground capacitance -----------------------------------------------------------

GROUND_FRACTIONS = (1 / 40, 1 / 20, 1 / 10, 1 / 5, 1 / 2.5)
# time constants of a range switch in series with the second half of a capacitor bank, seconds
SWITCH_TIME_CONSTANTS = np.concatenate([[0.0], np.logspace(-12, -8, 161)])


def virtual_ground_ratio(ac, fclk, source, ground, output, feedback=None):
    """Capacitance on an integrator's virtual ground over its integrating capacitor.

    The resistor's current v_R G splits between the capacitor bank and the virtual ground's own
    capacitance, j w C_g v_g. Since v_g lags the output by about 90 degrees, the two are told apart
    by phase. In the narrow range half of each bank sits behind its range switch, so the bank is
    taken as two equal halves, one through a series time constant that is searched on a grid (zero
    in the wide range, where the second half is idle). `feedback` names the far end of a resistor
    that also feeds the virtual ground (the resonator), whose current is fitted as well. G is
    fixed at 1 and the rest fitted by least squares at five points of the sweep.
    """
    frequency = ac["frequency"]
    finite(*ac.values())
    points = []
    for fraction in GROUND_FRACTIONS:
        index = nearest_point(frequency, fclk * fraction)
        points.append((2 * math.pi * frequency[index], {name: values[index] for name, values in ac.items()}))

    best = None
    for switch in SWITCH_TIME_CONSTANTS:
        rows, right = [], []
        for omega, at in points:
            bank = 0.5j * omega + 0.5j * omega / (1 + 1j * omega * switch)
            columns = [bank * (at[ground] - at[output]), 1j * omega * at[ground]]
            if feedback is not None:
                columns.append(-(at[feedback] - at[ground]))
            for part in (np.real, np.imag):
                rows.append([part(column) for column in columns])
                right.append(part(at[source] - at[ground]))
        rows, right = np.array(rows), np.array(right)
        solution = np.linalg.lstsq(rows, right, rcond=None)[0]
        residual = float(np.sum((rows @ solution - right) ** 2))
        if best is None or residual < best[0]:
            best = (residual, solution)

    capacitor, ground_capacitor = best[1][:2]
    if not capacitor > 0:
        raise BlockError(f"integrating capacitance of {capacitor:.3g} (per unit conductance) is not positive")
    ratio = float(ground_capacitor / capacitor)
    # a ratio a hair below zero is rounding on a virtual ground without capacitance
    if -0.01 < ratio < 0:
        ratio = 0.0
    if not 0 <= ratio < 5:
        raise BlockError(f"virtual-ground capacitance of {ratio:.3g} times the integrating one")
    return ratio
