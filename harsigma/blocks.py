# ----------------------------------------------------------------------------
# blocks.py                    model parameters from block simulations
# ----------------------------------------------------------------------------
"""Short block simulations at one corner and the model parameters that they
give: OTA gain over output, OTA input noise, capacitor ratios, local-path
gains and the DAC levels and weights. Every deck takes the corner's models
from SIGNOFF_HEADER and every configured cell from SIGNOFF_NETLIST."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import measure

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "blocks"
PATH_DECK = ROOT / "benches" / "path.sp"
LOOPS = ROOT / "benches" / "ota_loops.spice"

BOLTZMANN = 1.380649e-23
OSR = 128
PERIOD = 195.3125e-9
TIME_LIMIT = 600             # s, any one block deck at any corner


class BlockError(measure.MeasureError):
    pass


# ----------------------------------------------------------------------------
# Running a deck
# ----------------------------------------------------------------------------

def assemble(deck, header, netlist):
    """The deck with the corner header and the cells in front of its body and
    its own includes made absolute."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise BlockError(f"{deck} is empty")
    text = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            line = f".include {(Path(deck).parent / words[1]).resolve()}"
        text.append(line)
    return "\n".join(text) + "\n"


def log_problem(log, gmin_after=None):
    """First line of an ngspice log that voids a block run, or None. With
    gmin_after, a completed gmin stepping is accepted after the first line
    that starts with that text, and nowhere before it."""
    from .amplifier import operating_point_fallback
    if gmin_after is not None:
        start = log.find("\n" + gmin_after)
        if start < 0:
            return f"no line starts with '{gmin_after}'"
        head, tail = log[:start], log[start:]
        started = tail.count("Starting dynamic gmin stepping")
        if started != tail.count("Dynamic gmin stepping completed"):
            return "a gmin stepping did not complete"
        tail = tail.replace("Starting dynamic gmin stepping", "").replace("Dynamic gmin stepping completed", "")
        log = head + tail
    for line in log.splitlines():
        lowered = line.strip().lower()
        if "redefinition of .subckt" in lowered:
            return f"a subcircuit is defined twice ({line.strip()})"
        if lowered.startswith("error") or "simulation(s) aborted" in lowered or "fatal" in lowered:
            return line.strip()
    fallback = operating_point_fallback(log)
    if fallback:
        return f"the operating point needed {fallback}"
    return None


def simulate(name, deck, folder, header, netlist, gmin_after=None):
    """Runs one block deck in its own subfolder, whose run.log is the ngspice
    log. Returns the subfolder."""
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    (where / f"{name}.sp").write_text(assemble(deck, header, netlist))
    try:
        result = subprocess.run(["ngspice", "-b", "-o", "run.log", f"{name}.sp"], cwd=where,
                                stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise BlockError(f"block {name}: ngspice ran past {TIME_LIMIT} s") from None
    except FileNotFoundError:
        raise BlockError("ngspice is not installed") from None
    log_path = where / "run.log"
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    if result.returncode != 0:
        raise BlockError(f"block {name}: ngspice exited with {result.returncode}")
    problem = log_problem(log, gmin_after)
    if problem:
        raise BlockError(f"block {name}: {problem}")
    return where


# ----------------------------------------------------------------------------
# OTA gain over output
# ----------------------------------------------------------------------------

def ota_tables(log):
    """Gain (V/V) against differential output (V) of both OTAs, from the
    deck's 'output' and 'gain' lines, ascending in volts."""
    outputs = [line.split()[1:] for line in log.splitlines() if line.startswith("output ")]
    gains = [line.split()[1:] for line in log.splitlines() if line.startswith("gain ")]
    if len(outputs) != len(gains) or len(outputs) < 10:
        raise BlockError(f"{len(outputs)} output levels and {len(gains)} gains in the OTA log")
    try:
        rows = np.array([[float(word) for word in out + gain] for out, gain in zip(outputs, gains)])
    except ValueError:
        raise BlockError("an OTA level or gain is not a number") from None
    if rows.shape[1] != 4 or not np.all(np.isfinite(rows)):
        raise BlockError("an OTA level or gain line is garbled")
    tables = []
    for column in (0, 1):
        volts, gain = rows[:, column], rows[:, column + 2]
        if np.any(gain <= 1):
            raise BlockError("an OTA gain is not above 1, so its output does not follow its input")
        order = np.argsort(volts)
        volts, gain = volts[order], gain[order]
        keep = np.concatenate([[True], np.diff(volts) > 1e-6])
        tables.append([[float(v), float(g)] for v, g in zip(volts[keep], gain[keep])])
    return tables


def gain_at(table, volts):
    points = np.array(table)
    return float(np.interp(volts, points[:, 0], points[:, 1]))


# ----------------------------------------------------------------------------
# OTA noise
# ----------------------------------------------------------------------------

# The summing-node switches are left out of the OTA's share, because the
# kT/C term already holds their noise. Their gate-current shot noise would
# otherwise be integrated on Cf by the continuous .noise run, which knows
# nothing of the charge transfer that empties the summing node every cycle.
OTA_PARTS = ("xota", "xcmfb", "xbias")
BENCH_SHARE = 0.01


def loop_elements(text=None):
    """Instance name -> element type of each loop subcircuit's own lines; a
    subcircuit instance's type is its subcircuit or kit device name."""
    text = LOOPS.read_text() if text is None else text
    elements, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            elements[current] = {}
        elif words[0].lower() == ".ends":
            current = None
        elif current and not words[0].startswith(("+", ".")):
            name = words[0].lower()
            kind = name[0]
            if kind == "x":
                plain = [word for word in words[1:] if "=" not in word]
                kind = plain[-1].lower()
            elements[current][name] = kind
    return elements


def noise_blocks(log):
    """One {generator: V rms} dict per noise analysis, from 'print all' of
    the integrated plot, with the total under ''."""
    blocks, current = [], None
    for line in log.splitlines():
        match = re.match(r"inoise_total(\S*)\s*=\s*(\S+)", line.strip())
        if not match:
            continue
        name, value = match.group(1), match.group(2)
        try:
            value = float(value)
        except ValueError:
            raise BlockError(f"noise line '{line.strip()}' holds no number") from None
        if name == "":
            current = {"": value}
            blocks.append(current)
        elif current is None:
            raise BlockError("a noise contribution comes before its total")
        else:
            current[name.lstrip("_")] = value
    return blocks


def device_totals(block):
    """Each noise generator's own total, leaving out the sub-generators that
    ngspice lists under a device (NAME_flicker, NAME_thermal and so on)."""
    names = [name for name in block if name]
    return {name: block[name] for name in names
            if not any(name != other and name.startswith(other + "_") for other in names)}


def ota_noise(block, instance, subcircuit, cells, elements=None):
    """In-band rms input noise of the OTA and its own parts, in V, for the
    loop instance. Fails where an element of the bench carries more than
    BENCH_SHARE of the total noise power."""
    elements = loop_elements() if elements is None else elements
    if subcircuit not in elements:
        raise BlockError(f"no loop subcircuit {subcircuit}")
    total = block.get("")
    if total is None or not math.isfinite(total) or total <= 0:
        raise BlockError(f"no finite noise total for {instance}")
    own, bench = 0.0, []
    prefix = f".{instance}."
    for name, value in device_totals(block).items():
        where = name.find(prefix)
        if where < 0:
            # another case of the deck, so bench as far as this OTA goes
            if (value / total) ** 2 > BENCH_SHARE:
                bench.append(f"{name} ({100 * (value / total) ** 2:.1f} %)")
            continue
        part = name[where + len(prefix):].split(".")[0]
        kind = elements[subcircuit].get(part)
        if kind is None:
            raise BlockError(f"noise generator {name} belongs to no element of {subcircuit}")
        if kind not in cells:
            if (value / total) ** 2 > BENCH_SHARE:
                bench.append(f"{part} ({100 * (value / total) ** 2:.1f} %)")
        elif part in OTA_PARTS:
            own += value ** 2
    if bench:
        raise BlockError(f"bench elements carry more than {100 * BENCH_SHARE:g} % of the noise of "
                         f"{instance}: {', '.join(bench)}")
    return math.sqrt(own), total


# ----------------------------------------------------------------------------
# Capacitors and local paths
# ----------------------------------------------------------------------------

# The kit's mismatch model gives each cap_cmim a relative sigma of 1 % over
# the square root of its area in square micrometres (cap_carea_mm in the
# SG13G2 ngspice capacitor library, cap_cmim).
MIM_SIGMA = 0.01


def capacitances(log):
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "capacitance":
            try:
                found[words[1]] = float(words[2])
            except ValueError:
                raise BlockError(f"capacitance line '{line}' holds no number") from None
    for bank in ("cs1", "cf1", "cs2", "cd2", "cf2"):
        if not found.get(bank, 0) > 0:
            raise BlockError(f"no positive capacitance of {bank}")
    return found


def mismatch_sigmas(deck=None):
    """Relative sigma of each bank of the capacitor deck, from its units."""
    deck = DECKS / "caps.sp" if deck is None else deck
    variance = {}
    for line in Path(deck).read_text().splitlines():
        match = re.match(r"x(c[sdf][12])\w*\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", line)
        if match:
            area = float(match.group(2)) * float(match.group(3))
            unit = MIM_SIGMA / math.sqrt(area)
            variance.setdefault(match.group(1), []).append(unit)
    if set(variance) != {"cs1", "cf1", "cs2", "cd2", "cf2"}:
        raise BlockError(f"the capacitor deck holds the banks {sorted(variance)}")
    # independent units in parallel: the bank's relative sigma
    return {bank: math.sqrt(sum(s * s for s in units)) / len(units) for bank, units in variance.items()}


def path_gains(folder, feedback1, feedback2):
    """k of each local path: its charge per volt of output over Cf."""
    from .post import path, PATH_SWING
    figures = path(folder)
    return (figures["path1_charge_fc"] * 1e-15 / (2 * PATH_SWING) / feedback1,
            figures["path2_charge_fc"] * 1e-15 / (2 * PATH_SWING) / feedback2)


# ----------------------------------------------------------------------------
# DAC levels and weights
# ----------------------------------------------------------------------------

DAC_VECTORS = ["ph1", "ph2", "bit", "v1p", "v1n", "v2p", "v2n", "botp", "botn"]
DAC_FIRST = 2.7e-6           # s, after release and the settling cycles
STATE_LEAD = 1e-9
BIT_DELAY = 21e-9
STATE_LIMIT = 0.3


def dac_levels(data, c2, b2):
    """DAC level on the Cs1 bottom plates for each bit, and the weight into
    integ2 for each bit, fitted with c2 v2 and b2 v1 as known terms."""
    time = data["time"]
    vdd = float(data["ph1"].max())
    transfers = measure.crossings(time, data["ph1"], vdd / 2, rising=False)
    plates = measure.crossings(time, data["ph2"], vdd / 2, rising=False)
    transfers = transfers[transfers > DAC_FIRST] - STATE_LEAD
    plates = plates[plates > DAC_FIRST] - STATE_LEAD
    if transfers.size < 9 or plates.size < 8:
        raise BlockError(f"{transfers.size} PH1 and {plates.size} PH2 phases after the settling cycles")

    states2 = measure.sample(time, data["v2p"] - data["v2n"], transfers)
    states1 = measure.sample(time, data["v1p"] - data["v1n"], transfers)
    if np.max(np.abs(states2)) > STATE_LIMIT or np.max(np.abs(states1)) > STATE_LIMIT:
        raise BlockError(f"a state leaves {STATE_LIMIT} V, beyond the range the weights are fitted in")
    bits = np.where(measure.sample(time, data["bit"], transfers[:-1] + BIT_DELAY) > vdd / 2, 1, -1)
    residual = states2[1:] - c2 * states2[:-1] - b2 * states1[:-1]

    plate_bits = np.where(measure.sample(time, data["bit"], plates) > vdd / 2, 1, -1)
    levels = measure.sample(time, data["botp"] - data["botn"], plates)
    result = {}
    for bit, name in ((1, "plus"), (-1, "minus")):
        if not np.any(bits == bit) or not np.any(plate_bits == bit):
            raise BlockError(f"the bit is never {bit:+d} in the counted cycles")
        result[f"w2_{name}"] = -float(np.mean(residual[bits == bit]))
        result[f"u1_{name}"] = float(np.mean(levels[plate_bits == bit]))
    return result


# ----------------------------------------------------------------------------
# Integrator coefficients
# ----------------------------------------------------------------------------

def integrator(gain, sampling, total_input, k):
    """b and c of an integrator with OTA gain A, sampling ratio Cs/Cf, all
    input capacitors over Cf, and local-path gain k."""
    denominator = 1 + (1 + total_input) / gain
    return sampling / denominator, (1 + 1 / gain) / denominator + k


# ----------------------------------------------------------------------------
# One set
# ----------------------------------------------------------------------------

def parameters(folder, header=None, netlist=None, temperature=None, cells=None):
    """Runs the four block decks and returns (model parameters, figures)."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BlockError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and cells")
    if temperature is None:
        try:
            temperature = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError):
            raise BlockError("SIGNOFF_TEMP does not hold the corner's temperature") from None
    cells = set(cells or defined_cells(netlist))
    folder = Path(folder)

    where = simulate("caps", DECKS / "caps.sp", folder, header, netlist)
    capacitor = capacitances((where / "run.log").read_text())
    rs1 = capacitor["cs1"] / capacitor["cf1"]
    rs2 = capacitor["cs2"] / capacitor["cf2"]
    rd2 = capacitor["cd2"] / capacitor["cf2"]

    # The operating points away from zero output may need gmin stepping at
    # ss_cold, because each starts from the zero-output guesses. A completed
    # stepping ends on the circuit itself, so it is accepted there; the
    # zero-output point, which gives b and c, must come from plain Newton.
    where = simulate("ota", DECKS / "ota.sp", folder, header, netlist, gmin_after="gain ")
    log = (where / "run.log").read_text()
    gain1, gain2 = ota_tables(log)
    blocks = noise_blocks(log)
    if len(blocks) != 2:
        raise BlockError(f"{len(blocks)} noise analyses in the OTA log, 2 expected")
    elements = loop_elements()
    noise1, total1 = ota_noise(blocks[0], "x1n", "loop1", cells, elements)
    noise2, total2 = ota_noise(blocks[1], "x2n", "loop2", cells, elements)

    where = simulate("path", PATH_DECK, folder, header, netlist)
    k1, k2 = path_gains(where, capacitor["cf1"], capacitor["cf2"])

    a1, a2 = gain_at(gain1, 0.0), gain_at(gain2, 0.0)
    b1, c1 = integrator(a1, rs1, rs1, k1)
    b2, c2 = integrator(a2, rs2, rs2 + rd2, k2)

    where = simulate("dac", DECKS / "dac.sp", folder, header, netlist)
    levels = dac_levels(measure.read_wrdata(where / "dac.txt", DAC_VECTORS), c2, b2)

    # Noise per sample, white, with the in-band power of the estimate. kT/C
    # takes both phases and both sides of each sampling capacitor; the OTA's
    # in-band noise from .noise is spread over the whole Nyquist band.
    kelvin = temperature + 273.15
    kt = BOLTZMANN * kelvin
    noise1_rms = math.sqrt(4 * kt / capacitor["cs1"] + noise1 ** 2 * OSR)
    noise2_rms = math.sqrt(4 * kt * (capacitor["cs2"] + capacitor["cd2"]) / capacitor["cs2"] ** 2
                           + noise2 ** 2 * OSR)
    sigma = mismatch_sigmas()

    model = {
        "rs1": rs1, "k1": k1, "u1_plus": levels["u1_plus"], "u1_minus": levels["u1_minus"], "gain1": gain1,
        "rs2": rs2, "rd2": rd2, "k2": k2, "w2_plus": levels["w2_plus"], "w2_minus": levels["w2_minus"],
        "gain2": gain2,
        "noise1_rms_v": noise1_rms, "noise2_rms_v": noise2_rms, "noise_seed": 1,
        "sigma_cs1": sigma["cs1"], "sigma_cf1": sigma["cf1"], "sigma_cs2": sigma["cs2"],
        "sigma_cd2": sigma["cd2"], "sigma_cf2": sigma["cf2"], "mismatch_seed": 1, "input_cm_v": 0.0,
    }
    figures = {
        "b1": b1, "c1": c1, "b2": b2, "c2": c2, "k1": k1, "k2": k2,
        "ota1_gain_db": 20 * math.log10(a1), "ota2_gain_db": 20 * math.log10(a2),
        "dac1_plus_v": b1 * levels["u1_plus"], "dac1_minus_v": b1 * levels["u1_minus"],
        "dac2_plus_v": levels["w2_plus"], "dac2_minus_v": levels["w2_minus"],
        "ota1_noise_uv": noise1 * 1e6, "ota2_noise_uv": noise2 * 1e6,
        "ota1_noise_all_uv": total1 * 1e6, "ota2_noise_all_uv": total2 * 1e6,
        "ktc1_uv": math.sqrt(4 * kt / capacitor["cs1"] / OSR) * 1e6,
    }
    return model, figures


def defined_cells(netlist):
    text = Path(netlist).read_text(errors="replace")
    return {match.group(1).lower() for match in re.finditer(r"^\.subckt\s+(\S+)", text, re.M | re.I)}
