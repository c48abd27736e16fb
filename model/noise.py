# ============================================================================
# noise.py : output noise estimate of the regulator
# ============================================================================
"""Output noise of lulldolimit from an ngspice .noise run of the whole regulator.

measure(header, netlist, workdir) runs the deck model/decks/noise.sp at the
corner of the header and returns the output noise density at 1 kHz and
100 kHz (nV/sqrt(Hz)), the output noise integrated from 10 Hz to 100 kHz
(uV rms), the divider's own output noise next to its hand sum, and the share
of the poly resistors.

Poly resistors (DR19). The review took .noise to be silent on every
res_high_po. Whether the kit's model is silent is measured, not assumed: a one-resistor
.noise run with the same header (model/decks/noise_kit.sp) compares each poly
model's own noise with 4kTR.
- silent (ratio near 0): 4kT/R is added beside every instance in a copy of
  the netlist, as a noisy resistor R in parallel with a noiseless -R;
- noisy (ratio near 1): the kit's own resistors already carry 4kTR, and
  adding more would double their noise power, so nothing is added.
In both cases R comes from the kit at the corner (the same run, 1 V / I),
the instances are found by parsing the netlist, and the poly share comes from
the per-device contributions of the one .noise run. With ngspice-45 and the
kit under /opt/pdk the ratio is 1.000: the kit's res_high_po is noisy.

The divider's own output noise is the sum of its devices' contributions,
which is what a run with only the divider's sources would give, and it must
agree with the hand sum sqrt(4kT R_th) x VOUT/VFB within HAND_TOL at 10 Hz.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "model" / "decks" / "noise.sp"
KIT_DECK = ROOT / "model" / "decks" / "noise_kit.sp"
TOP_CELL = ROOT / "spice" / "lulldolimit.spice"
TOP_NAME = "lulldolimit"
TOP_PATH = "xdut"                # the top cell's instance in noise.sp

# the hand sum's divider: subcircuit name and its ports (output, tap, ground)
DIVIDER = "divider"
DIVIDER_PORTS = ("vout", "fb", "vss")

# the command that runs ngspice; the tests put a stand-in here
NGSPICE = [os.environ.get("NGSPICE", "ngspice")]
NGSPICE_TIMEOUT_S = 1800

BOLTZMANN = 1.380649e-23         # J/K
ZERO_CELSIUS = 273.15            # K

F_START_HZ = 10.0
F_STOP_HZ = 100e3
POINTS_PER_DECADE = 20
F_LOW_HZ = 1e3
F_HIGH_HZ = 100e3
F_HAND_HZ = 10.0                 # inside the loop bandwidth, for the hand sum

# The kit's own noise against 4kTR: below SILENT_MAX it is silent, within
# NOISY_TOL of 1 it is noisy; anything else is neither and fails.
SILENT_MAX = 0.05
NOISY_TOL = 0.05
# Negative device contributions (the fully-on nfet_g5v0d10v5 trap) allowed,
# as a share of the total at any frequency, before the run fails.
NEGATIVE_SHARE_MAX = 1e-3
# ngspice's own integral against ours
INTEGRAL_TOL = 0.02
# the divider's simulated output noise at F_HAND_HZ against its hand sum; a
# poly noise counted twice reads 41% high, one left out reads zero
HAND_TOL = 0.10

POLY_MODEL = re.compile(r"^sky130_fd_pr__res_(?:x?high|generic)_po(?:_\w+)?$", re.IGNORECASE)
ADDED_PREFIX = "rnoise_"         # added noisy resistor, beside instance X...
ADDED_CANCEL_PREFIX = "rnoisec_" # its noiseless negative twin


class NoiseError(RuntimeError):
    """The noise run failed, or gave a value that cannot be used."""


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------

def kelvin(temp_c: float) -> float:
    return temp_c + ZERO_CELSIUS


def thermal_voltage_psd(r_ohm: float, temp_c: float) -> float:
    """Open-circuit thermal noise of a resistor, 4kTR, in V^2/Hz."""
    return 4 * BOLTZMANN * kelvin(temp_c) * r_ohm


def thermal_voltage_density(r_ohm: float, temp_c: float) -> float:
    """sqrt(4kTR) in V/sqrt(Hz)."""
    return math.sqrt(thermal_voltage_psd(r_ohm, temp_c))


def thermal_current_psd(r_ohm: float, temp_c: float) -> float:
    """Short-circuit thermal noise of a resistor, 4kT/R, in A^2/Hz."""
    return 4 * BOLTZMANN * kelvin(temp_c) / r_ohm


def parallel(*resistors: float) -> float:
    return 1 / sum(1 / r for r in resistors)


def divider_hand_density(r_top: float, r_bot: float, vout: float, vfb: float,
                         temp_c: float) -> float:
    """Output noise of the feedback divider inside the loop bandwidth, V/sqrt(Hz).

    The divider's noise at FB is that of its Thevenin resistance, and the loop
    carries FB to the output with the closed-loop gain VOUT/VFB:
    sqrt(4kT R_th) x VOUT/VFB, R_th = R_top || R_bot.
    """
    return thermal_voltage_density(parallel(r_top, r_bot), temp_c) * vout / vfb


def thevenin_resistance(resistors, node: str, grounds) -> float:
    """Resistance from node to the grounded nodes of a resistor network.

    resistors: (node_a, node_b, ohms) for each resistor; grounds: nodes held
    at 0 V. A resistor with both ends grounded or on one node carries nothing.
    Nodal analysis with 1 A into node.
    """
    grounds = {g.lower() for g in grounds}
    node = node.lower()
    if node in grounds:
        raise ValueError(f"{node} is grounded")
    names = sorted({n.lower() for a, b, _ in resistors for n in (a, b)} - grounds)
    if node not in names:
        raise ValueError(f"{node} is not in the network")
    index = {n: i for i, n in enumerate(names)}
    size = len(names)
    matrix = [[0.0] * size for _ in range(size)]
    for a, b, ohms in resistors:
        if ohms <= 0:
            raise ValueError(f"resistor {a}-{b} of {ohms} Ohm")
        g = 1 / ohms
        ia, ib = index.get(a.lower()), index.get(b.lower())
        if ia is not None:
            matrix[ia][ia] += g
        if ib is not None:
            matrix[ib][ib] += g
        if ia is not None and ib is not None:
            matrix[ia][ib] -= g
            matrix[ib][ia] -= g
    rhs = [0.0] * size
    rhs[index[node]] = 1.0
    voltages = _solve(matrix, rhs)
    return voltages[index[node]]


def _solve(matrix, rhs):
    """Gaussian elimination with partial pivoting."""
    size = len(rhs)
    a = [row[:] + [rhs[i]] for i, row in enumerate(matrix)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(a[r][col]))
        if abs(a[pivot][col]) < 1e-300:
            raise ValueError("floating node in the network")
        a[col], a[pivot] = a[pivot], a[col]
        for r in range(col + 1, size):
            factor = a[r][col] / a[col][col]
            for c in range(col, size + 1):
                a[r][c] -= factor * a[col][c]
    x = [0.0] * size
    for r in reversed(range(size)):
        x[r] = (a[r][size] - sum(a[r][c] * x[c] for c in range(r + 1, size))) / a[r][r]
    return x


def integrate_psd(freqs, psd) -> float:
    """Integral of a power density (V^2/Hz) over frequency, in V^2.

    Each segment is taken as a power law between its two points, which is
    exact for white, 1/f and f^n densities and is how ngspice integrates.
    """
    if len(freqs) != len(psd) or len(freqs) < 2:
        raise ValueError("need two or more points of equal count")
    total = 0.0
    for f1, f2, s1, s2 in zip(freqs, freqs[1:], psd, psd[1:]):
        if not f2 > f1 > 0:
            raise ValueError("frequencies must be positive and rising")
        if not (s1 > 0 and s2 > 0):
            raise ValueError(f"non-positive density between {f1} and {f2} Hz")
        ratio = f2 / f1
        exponent = math.log(s2 / s1) / math.log(ratio)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(ratio)
        else:
            total += s1 * f1 / (exponent + 1) * (ratio ** (exponent + 1) - 1)
    return total


def integrate_density(freqs, density) -> float:
    """rms value (V) of a noise density (V/sqrt(Hz)) over its frequency span."""
    return math.sqrt(integrate_psd(freqs, [d * d for d in density]))


def density_at(freqs, density, freq: float) -> float:
    """Density at freq, interpolated on log-log axes between its neighbours.

    An end of the sweep counts as reached within one part in 1e9, since
    ngspice's logarithmic steps miss their decade points by that much.
    """
    if freqs and freq > freqs[-1] and freq <= freqs[-1] * (1 + 1e-9):
        return density[-1]
    if freqs and freq < freqs[0] and freq >= freqs[0] * (1 - 1e-9):
        return density[0]
    for f1, f2, d1, d2 in zip(freqs, freqs[1:], density, density[1:]):
        if f1 <= freq <= f2:
            if freq in (f1, f2):
                return d1 if freq == f1 else d2
            t = math.log(freq / f1) / math.log(f2 / f1)
            return math.exp(math.log(d1) + t * (math.log(d2) - math.log(d1)))
    raise ValueError(f"{freq} Hz is outside {freqs[0]} to {freqs[-1]} Hz")


def to_nv(volts: float) -> float:
    return volts * 1e9


def to_uv(volts: float) -> float:
    return volts * 1e6


def share_pct(part: float, whole: float) -> float:
    return 100.0 * part / whole


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

@dataclass
class Card:
    name: str                   # as written, e.g. XT01
    nodes: list
    model: str
    params: list                # "key=value" as written, in order
    line: str

    def signature(self) -> tuple:
        """What sets the device's value: its model and parameters."""
        return (self.model.lower(), tuple(p.lower() for p in self.params))


@dataclass
class Subckt:
    name: str
    ports: list
    cards: list = field(default_factory=list)


@dataclass
class PolyInstance:
    path: str                   # flattened, e.g. xdut.xdiv.xt01
    parent: str                 # subcircuit holding the card
    card: Card


def logical_lines(text: str):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse_card(line: str) -> Card:
    """An X line: name, nodes, subcircuit, key=value parameters."""
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    positional = [t for t in tokens[1:] if "=" not in t]
    params = [t for t in tokens[1:] if "=" in t]
    if len(positional) < 2:
        raise NoiseError(f"unreadable instance: {line}")
    return Card(tokens[0], positional[:-1], positional[-1], params, line)


def parse_subckts(text: str) -> dict:
    """Subcircuits by lower-case name, each with its X cards."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            tokens = re.sub(r"\s*=\s*", "=", line).split()
            ports = [t for t in tokens[2:] if "=" not in t]
            current = Subckt(tokens[1], ports)
            subckts[tokens[1].lower()] = current
        elif word == ".ends":
            current = None
        elif current is not None and word.startswith("x"):
            current.cards.append(parse_card(line))
    return subckts


def instances_of(subckts: dict, top: str, path: str):
    """Every X card under top, flattened: (path, parent subcircuit, card)."""
    top = top.lower()
    if top not in subckts:
        raise NoiseError(f"subcircuit {top} is not in the netlist")
    out = []
    for card in subckts[top].cards:
        child = f"{path}.{card.name.lower()}"
        out.append((child, top, card))
        if card.model.lower() in subckts and not POLY_MODEL.match(card.model):
            out.extend(instances_of(subckts, card.model, child))
    return out


def poly_instances(subckts: dict, top: str = TOP_NAME, path: str = TOP_PATH) -> list:
    """Every poly resistor under the top cell. Fails if there is none."""
    found = [PolyInstance(p, parent, card) for p, parent, card in instances_of(subckts, top, path)
             if POLY_MODEL.match(card.model)]
    if not found:
        raise NoiseError("no poly resistor instance found in the netlist")
    return found


def subckt_paths(subckts: dict, name: str, top: str = TOP_NAME, path: str = TOP_PATH) -> list:
    return [p for p, _, card in instances_of(subckts, top, path) if card.model.lower() == name.lower()]


def add_noise_sources(netlist_text: str, resistance: dict) -> str:
    """Netlist with 4kT/R beside every poly card: R noisy, -R noiseless.

    resistance maps a card's signature to its resistance. Each card (with its
    continuation lines) is followed by its two resistors, inside the
    subcircuit that holds it, so every copy of the subcircuit gets them.
    """
    out, card_lines = [], []
    current = None

    def flush():
        if card_lines:
            out.extend(card_lines)
            card = parse_card(" ".join(l.strip().lstrip("+") for l in card_lines).split(";")[0])
            if current is not None and POLY_MODEL.match(card.model):
                r = resistance[card.signature()]
                a, b = card.nodes[0], card.nodes[1]
                out.append(f"{ADDED_PREFIX}{card.name} {a} {b} {r:.9g}")
                out.append(f"{ADDED_CANCEL_PREFIX}{card.name} {a} {b} {-r:.9g} noisy=0")
            card_lines.clear()

    for raw in netlist_text.splitlines():
        stripped = raw.strip()
        if card_lines and stripped.startswith("+"):
            card_lines.append(raw)
            continue
        flush()
        word = stripped.split()[0].lower() if stripped else ""
        if word == ".subckt":
            current = stripped.split()[1]
        elif word == ".ends":
            current = None
        if current is not None and word.startswith("x"):
            card_lines.append(raw)
        else:
            out.append(raw)
    flush()
    return "\n".join(out) + "\n"


def header_temp(header_text: str) -> float:
    for line in logical_lines(header_text):
        tokens = line.split()
        if tokens[0].lower() == ".temp" and len(tokens) > 1:
            return float(tokens[1])
    raise NoiseError("the header has no .temp")


def header_without_klu(header_text: str) -> str:
    """The header with klu dropped from its .option lines."""
    out = []
    for raw in header_text.splitlines():
        tokens = raw.split()
        if tokens and tokens[0].lower() in (".option", ".options"):
            kept = [t for t in tokens[1:] if t.lower() != "klu"]
            raw = " ".join([tokens[0]] + kept) if kept else "* option klu dropped for .noise"
        out.append(raw)
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"


def read_figures(log: str) -> dict:
    """Lines 'name = number' of an ngspice log."""
    figures = {}
    for match in re.finditer(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", log, re.MULTILINE | re.IGNORECASE):
        figures[match.group(1)] = float(match.group(2))
    return figures


def figure(figures: dict, name: str, positive: bool = True) -> float:
    if name not in figures:
        raise NoiseError(f"ngspice printed no {name}")
    value = figures[name]
    if not math.isfinite(value) or (positive and value <= 0):
        raise NoiseError(f"{name} = {value} is not a finite positive number")
    return value


def read_raw_ascii(path: Path) -> dict:
    """Vectors of an ASCII rawfile with one real plot: name -> list of floats."""
    if not path.is_file():
        raise NoiseError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    try:
        nvars = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npoints = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + i].split()[1] for i in range(nvars)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as err:
        raise NoiseError(f"{path.name} is not an ngspice ASCII rawfile") from err
    tokens = " ".join(lines[values_at:]).split()
    if len(tokens) != npoints * (nvars + 1):
        raise NoiseError(f"{path.name} holds {len(tokens)} values for {npoints} points "
                         f"of {nvars} vectors")
    vectors = {name: [] for name in names}
    try:
        for p in range(npoints):
            row = tokens[p * (nvars + 1):(p + 1) * (nvars + 1)]
            if int(row[0]) != p:
                raise NoiseError(f"{path.name}: point {p} is out of order")
            for name, value in zip(names, row[1:]):
                vectors[name].append(float(value))
    except ValueError as err:
        raise NoiseError(f"{path.name} holds a value that is not a number") from err
    return vectors


def device_vectors(vectors: dict) -> dict:
    """Each device's total contribution, V^2/Hz: device name -> values.

    ngspice writes a device's total as onoise_<device> (onoise.<device> for
    BSIM4) and its parts as onoise_<device>_<part> (onoise.<device>.<part>);
    a vector is a part when a shorter name, cut at one of its '_' or '.', is
    a vector of its own.
    """
    stem = len("onoise_")
    names = {n for n in vectors if n[:stem] in ("onoise_", "onoise.") and n != "onoise_spectrum"}
    devices = {}
    for name in names:
        cuts = [m.start() for m in re.finditer(r"[_.]", name) if m.start() > stem]
        if not any(name[:c] in names for c in cuts):
            devices[name[stem:]] = vectors[name]
    return devices


def run_ngspice(deck: Path, workdir: Path) -> str:
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([*NGSPICE, "-b", deck.name], cwd=workdir, env=env,
                              capture_output=True, text=True, timeout=NGSPICE_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise NoiseError(f"ngspice did not run {deck.name}: {err}") from err
    log = done.stdout + done.stderr
    (workdir / (deck.stem + ".log")).write_text(log)
    if done.returncode != 0:
        raise NoiseError(f"ngspice exited {done.returncode} on {deck.name}:\n{log[-2000:]}")
    errors = [l for l in log.splitlines() if re.match(r"\s*(Error|Fatal)", l, re.IGNORECASE)]
    if errors:
        raise NoiseError(f"ngspice reported on {deck.name}: " + "; ".join(errors[:5]))
    return log


def fill(template: str, fields: dict) -> str:
    for key, value in fields.items():
        template = template.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", template)
    if left:
        raise NoiseError(f"deck fields left unfilled: {left}")
    return template


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def probe_kit(header: Path, cards: list, workdir: Path) -> tuple:
    """Resistance of every card signature, and each poly model's noise / 4kTR.

    Returns ({signature: ohms}, {model: ratio}).
    """
    signatures = sorted({c.signature(): c for c in cards}.items())
    models = sorted({sig[0]: card for sig, card in signatures}.items())
    instances, op_lines, noise_lines = [], [], []
    for i, (sig, card) in enumerate(signatures):
        params = " ".join(card.params)
        instances.append(f"VPR{i} pr{i} 0 1\nXPR{i} pr{i} 0 0 {card.model} {params}")
        op_lines.append(f"let r{i} = 1/abs(vpr{i}#branch)\necho \"kit_r{i} = $&r{i}\"")
    for j, (model, card) in enumerate(models):
        params = " ".join(card.params)
        instances.append(f"IQ{j} 0 q{j} dc 0 ac 1\nXQ{j} q{j} 0 0 {card.model} {params}")
        instances.append(f"VQR{j} qr{j} 0 1\nXQR{j} qr{j} 0 0 {card.model} {params}")
        op_lines.append(f"let rq{j} = 1/abs(vqr{j}#branch)\necho \"kit_rq{j} = $&rq{j}\"")
        noise_lines.append(f"noise v(q{j}) IQ{j} dec 1 10 100\nsetplot previous\n"
                           f"let nq{j} = onoise_spectrum[0]\necho \"kit_nq{j} = $&nq{j}\"")
    deck = workdir / "noise_kit.sp"
    deck.write_text(fill(KIT_DECK.read_text(), {
        "HEADER": header, "INSTANCES": "\n".join(instances),
        "OP_LINES": "\n".join(op_lines), "NOISE_LINES": "\n".join(noise_lines)}))
    figures = read_figures(run_ngspice(deck, workdir))
    temp_c = header_temp(header.read_text())
    resistance = {sig: figure(figures, f"kit_r{i}") for i, (sig, _) in enumerate(signatures)}
    ratios = {}
    for j, (model, _) in enumerate(models):
        r = figure(figures, f"kit_rq{j}")
        ratios[model] = figure(figures, f"kit_nq{j}", positive=False) / thermal_voltage_psd(r, temp_c)
    return resistance, ratios


def kit_mode(ratios: dict) -> str:
    """'add' when every poly model is silent, 'native' when every one is noisy."""
    silent = [m for m, r in ratios.items() if 0 <= r < SILENT_MAX]
    noisy = [m for m, r in ratios.items() if abs(r - 1) < NOISY_TOL]
    if len(silent) == len(ratios):
        return "add"
    if len(noisy) == len(ratios):
        return "native"
    raise NoiseError(f"poly models neither all silent nor all at 4kTR: {ratios}")


def measure(header: Path, netlist: Path, workdir: Path, mode: str = "auto") -> dict:
    """Output noise of the regulator at the header's corner; see the module's text.

    mode: 'auto' (from the kit's own noise), or 'add' / 'native' to force one.
    """
    header, netlist, workdir = Path(header), Path(netlist), Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header_text = header.read_text()
    temp_c = header_temp(header_text)
    netlist_text = netlist.read_text()

    subckts = parse_subckts(netlist_text)
    subckts.update(parse_subckts(TOP_CELL.read_text()))
    polys = poly_instances(subckts)

    # KLU stops .noise in this ngspice ("not (yet) supported"), so the run
    # takes a copy of the header without it and ngspice falls back to Sparse.
    header_copy = workdir / "noise_header.spice"
    header_copy.write_text(header_without_klu(header_text))

    resistance, ratios = probe_kit(header_copy, [p.card for p in polys], workdir)
    if mode == "auto":
        mode = kit_mode(ratios)
    if mode not in ("add", "native"):
        raise ValueError(f"mode {mode}")

    netlist_copy = workdir / "noise_netlist.spice"
    netlist_copy.write_text(add_noise_sources(netlist_text, resistance) if mode == "add"
                            else netlist_text)

    deck = workdir / "noise.sp"
    deck.write_text(fill(DECK.read_text(), {
        "HEADER": header_copy.resolve(), "NETLIST": netlist_copy.resolve(), "TOP": TOP_CELL,
        "PPD": POINTS_PER_DECADE, "FSTART": F_START_HZ, "FSTOP": F_STOP_HZ}))
    log = run_ngspice(deck, workdir)
    if "Using SPARSE" not in log:
        raise NoiseError("the noise run did not use the Sparse solver")
    figures = read_figures(log)
    vout = figure(figures, "vout_v")
    vfb = figure(figures, "vfb_v")
    if not 3.0 < vout < 3.6:
        raise NoiseError(f"VOUT is {vout} V at the operating point, not regulating")
    ngspice_total_v2 = figure(figures, "ngspice_total_v2", positive=False)

    vectors = read_raw_ascii(workdir / "noise_spectrum.raw")
    return summarise(vectors, polys, subckts, resistance, vout, vfb, temp_c, mode,
                     ratios, ngspice_total_v2, workdir)


def poly_device_prefixes(polys: list) -> list:
    """Device-name patterns of the poly resistors' noise, the kit's own and added.

    A pattern ending in '.' is a prefix (devices inside the kit's subcircuit),
    any other is a whole name (the resistor added beside the card).
    """
    patterns = []
    for p in polys:
        parent_path = p.path.rsplit(".", 1)[0]
        patterns.append(f"r.{p.path}.")
        for added in (ADDED_PREFIX, ADDED_CANCEL_PREFIX):
            patterns.append(f"r.{parent_path}.{added}{p.card.name}".lower())
    return patterns


def _matches(device: str, patterns) -> bool:
    device = device.lower()
    return any(device.startswith(p) if p.endswith(".") else device == p for p in patterns)


def summarise(vectors, polys, subckts, resistance, vout, vfb, temp_c, mode, ratios,
              ngspice_total_v2, workdir: Path) -> dict:
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise NoiseError(f"the noise rawfile has no {name}")
    freqs = vectors["frequency"]
    total = vectors["onoise_spectrum"]
    for f, s in zip(freqs, total):
        if not (math.isfinite(s) and s > 0):
            raise NoiseError(f"output noise power {s} V^2/Hz at {f:g} Hz is not positive")

    devices = device_vectors(vectors)
    if not devices:
        raise NoiseError("the noise rawfile has no device contributions")
    for i, f in enumerate(freqs):
        summed = sum(v[i] for v in devices.values())
        if abs(summed - total[i]) > 1e-6 * total[i]:
            raise NoiseError(f"device contributions add to {summed} against {total[i]} at {f:g} Hz")
        negative = sorted((v[i], d) for d, v in devices.items() if v[i] < 0)
        if -sum(v for v, _ in negative) > NEGATIVE_SHARE_MAX * total[i]:
            raise NoiseError(f"negative noise at {f:g} Hz (kit trap, a fully-on nfet?): "
                             + ", ".join(f"{d} {v:.3g}" for v, d in negative[:5]))

    poly_prefixes = poly_device_prefixes(polys)
    poly_devices = [d for d in devices if _matches(d, poly_prefixes)]
    if mode == "native" and not poly_devices:
        raise NoiseError("no poly resistor contributes to the output noise")
    poly = [sum(devices[d][i] for d in poly_devices) for i in range(len(freqs))]
    rest = [t - p for t, p in zip(total, poly)]
    for f, r in zip(freqs, rest):
        if not r > 0:
            raise NoiseError(f"noise without the poly resistors is {r} V^2/Hz at {f:g} Hz")

    divider_paths = subckt_paths(subckts, DIVIDER)
    if not divider_paths:
        raise NoiseError(f"no {DIVIDER} instance under {TOP_NAME}")
    divider_prefixes = [p for p in poly_prefixes
                        if any(p.startswith(f"r.{d}.") for d in divider_paths)]
    if not divider_prefixes:
        raise NoiseError(f"the {DIVIDER} holds no poly resistor")
    divider_devices = [d for d in poly_devices if _matches(d, divider_prefixes)]
    divider = [sum(devices[d][i] for d in divider_devices) for i in range(len(freqs))]
    if not all(d > 0 for d in divider):
        raise NoiseError("the divider's own output noise is not positive")

    density = [math.sqrt(s) for s in total]
    density_rest = [math.sqrt(s) for s in rest]
    divider_density = [math.sqrt(s) for s in divider]

    total_v2 = integrate_psd(freqs, total)
    if not (math.isfinite(ngspice_total_v2) and ngspice_total_v2 > 0) \
            or abs(total_v2 / ngspice_total_v2 - 1) > INTEGRAL_TOL:
        raise NoiseError(f"integral {total_v2} V^2 against ngspice's {ngspice_total_v2} V^2")
    poly_v2 = total_v2 - integrate_psd(freqs, rest)

    r_top, r_bot = divider_halves(subckts, resistance)
    hand = divider_hand_density(r_top, r_bot, vout, vfb, temp_c)
    divider_low = density_at(freqs, divider_density, F_HAND_HZ)
    if abs(divider_low / hand - 1) > HAND_TOL:
        raise NoiseError(f"the divider's output noise at {F_HAND_HZ:g} Hz is {to_nv(divider_low):.4g} nV "
                         f"against its hand sum {to_nv(hand):.4g} nV: poly noise missing or counted twice")

    write_csv(workdir / "noise_density.csv", freqs, density, density_rest)

    figures = {
        "noise_1khz_nv": to_nv(density_at(freqs, density, F_LOW_HZ)),
        "noise_100khz_nv": to_nv(density_at(freqs, density, F_HIGH_HZ)),
        "noise_10hz_100khz_uv": to_uv(math.sqrt(total_v2)),
        "noise_divider_1khz_nv": to_nv(density_at(freqs, divider_density, F_LOW_HZ)),
        "noise_divider_10hz_nv": to_nv(divider_low),
        "noise_divider_hand_nv": to_nv(hand),
        "noise_nopoly_1khz_nv": to_nv(density_at(freqs, density_rest, F_LOW_HZ)),
        "noise_nopoly_10hz_100khz_uv": to_uv(integrate_density(freqs, density_rest)),
        "poly_share_1khz_pct": share_pct(density_at(freqs, poly, F_LOW_HZ),
                                         density_at(freqs, total, F_LOW_HZ)),
        "poly_share_100khz_pct": share_pct(density_at(freqs, poly, F_HIGH_HZ),
                                           density_at(freqs, total, F_HIGH_HZ)),
        "poly_share_10hz_100khz_pct": share_pct(poly_v2, total_v2),
        "poly_instances": float(len(polys)),
        "poly_added": 1.0 if mode == "add" else 0.0,
        "kit_poly_noise_ratio": min(ratios.values()),
        "r_divider_top_kohm": r_top / 1e3,
        "r_divider_bottom_kohm": r_bot / 1e3,
        "vout_v": vout,
    }
    for name in ("noise_1khz_nv", "noise_100khz_nv", "noise_10hz_100khz_uv",
                 "noise_divider_1khz_nv", "noise_divider_hand_nv"):
        if not (math.isfinite(figures[name]) and figures[name] > 0):
            raise NoiseError(f"{name} = {figures[name]} is not a finite positive number")
    return figures


def divider_halves(subckts: dict, resistance: dict) -> tuple:
    """Resistance from the divider's tap to its output and to its ground.

    The divider's poly cards form a network. R_top is the tap's resistance
    with the output held and the ground end left open, R_bot with the ground
    held and the output left open, so R_top || R_bot is the tap's Thevenin
    resistance with both held.
    """
    if DIVIDER not in subckts:
        raise NoiseError(f"no {DIVIDER} subcircuit in the netlist")
    cell = subckts[DIVIDER]
    ports = [p.lower() for p in cell.ports]
    if ports != list(DIVIDER_PORTS):
        raise NoiseError(f"{DIVIDER} ports are {ports}, not {list(DIVIDER_PORTS)}")
    out, tap, gnd = DIVIDER_PORTS
    network = [(c.nodes[0], c.nodes[1], resistance[c.signature()])
               for c in cell.cards if POLY_MODEL.match(c.model)]
    network = connected(network, tap)
    if not network:
        raise NoiseError(f"{DIVIDER} holds no poly resistor on {tap}")
    return (thevenin_resistance(network, tap, [out]),
            thevenin_resistance(network, tap, [gnd]))


def connected(network, start: str) -> list:
    """The resistors connected to start, less those with both ends on one node."""
    network = [(a.lower(), b.lower(), r) for a, b, r in network if a.lower() != b.lower()]
    reach, keep = {start.lower()}, []
    left = list(network)
    changed = True
    while changed:
        changed = False
        for item in list(left):
            a, b, _ = item
            if a in reach or b in reach:
                keep.append(item)
                left.remove(item)
                reach |= {a, b}
                changed = True
    return keep


def write_csv(path: Path, freqs, density, density_rest) -> None:
    lines = ["frequency_hz,density_nv_rthz,density_without_poly_nv_rthz"]
    for f, d, r in zip(freqs, density, density_rest):
        lines.append(f"{f:.6g},{to_nv(d):.6g},{to_nv(r):.6g}")
    path.write_text("\n".join(lines) + "\n")
