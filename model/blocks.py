# ============================================================================
# blocks.py   block figures at one corner and the loop fitted to them
# ============================================================================

import math
import os
import re
import subprocess
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from model import measure
from model.loop import CODE_MAX, Loop
from model.registers import STEP_SHIFT
from model.measure import MeasureError

ROOT      = Path(__file__).resolve().parent.parent
TOP       = ROOT / "spice" / "enkfab_analog.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

FREF      = 50e6
RATIOS    = tuple(range(10, 17))
BANDS     = tuple(range(8))
MAP_CODES = (0, 256, 512, 768, 1023)
MID_CODE  = 512
DAC_BAND  = 4

# ring runs, started from one stage held low, each as long as its probe's
# edges ask for
RING_CODES  = (0, 1023)
RING_SKIP   = 2.5e-9
RING_PROBE  = 12e-9
RING_TRIES  = 3             # probes, each four times longer than the last
RING_CYCLES = 6
RING_STEP   = 25e-12
RING_EDGES  = 4

# transconductor ramp, current pushed from vcm into vp through the filter
SWEEP_CURRENT = 20e-6
RAMP_START    = 100e-9
RAMP_TIME     = 1.6e-6
RAMP_STEP     = 4e-9
KP_CURRENT    = 0.6e-6

# filter impedance
AC_START = 1e4
AC_STOP  = 1e9

# pump charge per reference cycle at three skews
PUMP_SKEW    = 2e-9
PUMP_ENABLE  = 2e-9
PUMP_FIRST   = 5e-9
PUMP_PERIOD  = 10e-9
PUMP_STOP    = PUMP_FIRST + 4 * PUMP_PERIOD
PUMP_STEP    = 50e-12
PUMP_BEFORE  = 3e-9
PUMP_AFTER   = 7e-9
HOLD         = 1e-9
EDGE         = 100e-12

# nets split by an ammeter: instance, net, name on the block side
SPLITS = (("xidac", "isum", "isum_idac"),
          ("xgm", "iprop", "iprop_gm"),
          ("xgm", "itrack", "itrack_gm"),
          ("xpump", "vp", "vp_pump"))
PROBES = ("isum_idac", "isum", "iprop_gm", "iprop", "itrack_gm", "itrack", "vp_pump", "vp", "vcm")


class BlockError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@dataclass
class Transfer:
    """Transconductor output against vp - vcm, fitted as a tanh."""
    gm:     float            # A/V at the centre
    limit:  float            # A, largest output either way
    offset: float            # V, input offset
    bias:   float            # A, output at the offset
    rms:    float            # A, fit residual
    lag:    float = 0.0      # V, half the offset between rising and falling ramps


@dataclass
class Case:
    ratio:    int
    band:     int
    code:     float          # lock code, fractional
    isum:     float          # itrack at the lock point, A
    kf:       float          # ring gain for the transconductor current, Hz/A
    kdac:     float          # Hz per code
    transfer: Transfer

    @property
    def kp(self):
        return self.kf * self.transfer.gm

    @property
    def saturation(self):
        return self.kf * self.transfer.limit


@dataclass
class RingGains:
    """Ring gains for a phase-domain stand-in, at one ratio and code."""
    sum_gain: float          # Hz/A of Iband + Idac
    copy:     float          # gain for the transconductor current over sum_gain
    track:    float          # itrack over Iband + Idac


@dataclass
class Blocks:
    corner:    str
    codes:     np.ndarray                 # codes of the tuning map
    table:     np.ndarray                 # Hz, [band, code]
    isum:      np.ndarray                 # A, [band, code]
    idac:      np.ndarray                 # A, DAC current at each code
    ring:      np.ndarray                 # Hz, ring runs at RING_CODES, [band, code]
    ring_isum: np.ndarray                 # A, the same runs
    icp_up:    float
    icp_dn:    float
    r:         float
    c:         float
    cases:     dict = field(default_factory=dict)
    kp_direct: float | None = None        # Hz/V, ring run at vp off vcm, highest ratio
    copy:      float = 1.0                # ring gain for the transconductor current over that for itrack
    seconds:   dict = field(default_factory=dict)

    @property
    def icp(self):
        return 0.5 * (self.icp_up + self.icp_dn)

    @property
    def mismatch(self):
        return (self.icp_up - self.icp_dn) / self.icp

    @property
    def dac_step(self):
        """DAC current per code, A, end to end."""
        return float((self.idac[-1] - self.idac[0]) / (self.codes[-1] - self.codes[0]))

    @property
    def ring_residual(self):
        """Largest misfit of the ring's one curve against its own runs."""
        fitted = ring_gain(self.ring_isum, self.ring)(self.ring_isum)
        return float(np.max(np.abs(fitted / self.ring - 1)))

    @property
    def ripple_pole(self):
        return 1 / (2 * math.pi * self.r * self.c)

    def frequency(self, band, code):
        """Ring frequency in Hz at a band and DAC code, from the tuning map."""
        if band not in BANDS:
            raise MeasureError(f"no band {band}")
        if not 0 <= code <= CODE_MAX:
            raise MeasureError(f"code {code} outside the DAC")
        return float(_curve(self.codes, self.table[band])(code))

    def lock_point(self, ratio):
        return lock_point(self.codes, self.table, ratio * FREF)

    def loop(self, ratio, code=None, sigma=None, step_shift=STEP_SHIFT):
        """Loop at a ratio, on the fitted block figures of this corner.

        Without a code the loop sits where the band search leaves it. With a
        code it sits in the band whose lock code lies nearest that code.
        """
        if ratio not in self.cases:
            raise MeasureError(f"ratio {ratio} was not measured")
        case = self.cases[ratio]
        band, lock = case.band, case.code
        kdac = case.kdac
        if code is not None:
            band, lock = nearest_band(self.codes, self.table, ratio * FREF, code)
            kdac = float(_curve(self.codes, self.table[band]).deriv()(lock))
        params = Loop(fref=FREF, ratio=ratio, icp=self.icp, r=self.r, c=self.c, kp=case.kp,
                      saturation=case.saturation, kdac=kdac, step=2**step_shift, lock_code=lock)
        return params if sigma is None else replace(params, sigma=sigma)

    def ring_gains(self, ratio, code):
        """Gains of the ring at a ratio and code, as loop() takes them.

        The DAC slope over the DAC step gives the gain for Iband + Idac, and
        the case's ring gain that for the transconductor current. The band's
        ring runs give the tracking copy.
        """
        if ratio not in self.cases:
            raise MeasureError(f"ratio {ratio} was not measured")
        band, lock = nearest_band(self.codes, self.table, ratio * FREF, code)
        kdac = float(_curve(self.codes, self.table[band]).deriv()(lock))
        sum_gain = kdac / self.dac_step
        if not (math.isfinite(sum_gain) and sum_gain > 0):
            raise MeasureError(f"ring gain {sum_gain:.3g} Hz/A for Iband + Idac")
        return RingGains(sum_gain=sum_gain, copy=self.cases[ratio].kf / sum_gain,
                         track=tracking_copy(self.ring_isum[band], self.idac, codes=self.codes))


# ----------------------------------------------------------------------------
# Tuning map
# ----------------------------------------------------------------------------

def _curve(codes, values):
    """Cubic through a band's points, or the lower order that they allow."""
    codes = np.asarray(codes, dtype=float)
    return np.polynomial.Polynomial.fit(codes, np.asarray(values, dtype=float), min(3, codes.size - 1)).convert()


def check_map(codes, table):
    codes = np.asarray(codes, dtype=float)
    table = np.asarray(table, dtype=float)
    if codes.ndim != 1 or codes.size < 2 or table.ndim != 2 or table.shape[1] != codes.size:
        raise MeasureError("tuning map must hold one frequency per band and code")
    if not (np.all(np.isfinite(table)) and np.all(table > 0)):
        raise MeasureError("tuning map holds a missing or non-positive frequency")
    if np.any(np.diff(codes) <= 0):
        raise MeasureError("tuning map codes are not increasing")
    if np.any(np.diff(table, axis=1) <= 0):
        raise MeasureError("ring frequency does not rise with the code in every band")
    return codes, table


def rising_crossing(curve, target, low, high):
    """Code between low and high at which a rising curve meets target, by bisection."""
    for _ in range(60):
        middle = 0.5 * (low + high)
        if curve(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def band_lock(codes, freqs, target):
    """Code at which one band runs at target, or None outside the band."""
    curve = _curve(codes, freqs)
    if not curve(0) <= target <= curve(CODE_MAX):
        return None
    return rising_crossing(curve, target, 0.0, float(CODE_MAX))


def nearest_band(codes, table, target, code):
    """Band and lock code for target, the lock code nearest `code`."""
    codes, table = check_map(codes, table)
    found = []
    for band in range(table.shape[0]):
        lock = band_lock(codes, table[band], target)
        if lock is not None:
            found.append((abs(lock - code), band, lock))
    if not found:
        raise MeasureError(f"no band reaches {target / 1e6:.1f} MHz")
    _, band, lock = min(found)
    return band, lock


def lock_point(codes, table, target):
    """Band and code where the band search leaves the loop: the mid code nearest."""
    return nearest_band(codes, table, target, MID_CODE)


def ring_gain(isum, table):
    """Frequency against itrack over every band, as one curve."""
    isum = np.asarray(isum, dtype=float).ravel()
    freqs = np.asarray(table, dtype=float).ravel()
    if isum.shape != freqs.shape or isum.size < 4:
        raise MeasureError("need four or more (current, frequency) points")
    if not (np.all(np.isfinite(isum)) and np.all(isum > 0)):
        raise MeasureError("control current missing or not positive")
    order = np.argsort(isum)
    curve = np.polynomial.Polynomial.fit(isum[order], freqs[order], 3).convert()
    return curve


# ----------------------------------------------------------------------------
# Waveform measurements
# ----------------------------------------------------------------------------

def ring_frequency(t, wave, level, start, stop=None):
    """Mean frequency over whole cycles of rising edges between start and stop."""
    edges = measure.crossings(t, wave, level, "rise")
    stop = t[-1] if stop is None else stop
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < RING_EDGES:
        raise MeasureError(f"{edges.size} ring edges after {start * 1e9:.1f} ns, {RING_EDGES} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def ring_window(t, wave, level, start=RING_SKIP, cycles=RING_CYCLES):
    """Run length that holds cycles whole periods after start, from a probe's
    rising edges, or None when the probe shows fewer than two of them."""
    edges = measure.crossings(t, wave, level, "rise")
    edges = edges[edges >= start]
    if edges.size < 2:
        return None
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    return float(edges[0] + (cycles + 0.5) * period)


def mean_value(t, value, start, stop=None):
    t = np.asarray(t, dtype=float)
    value = np.asarray(value, dtype=float)
    stop = t[-1] if stop is None else stop
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two points in the window")
    return float(np.trapezoid(value[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def fit_tanh(dv, current):
    """Fit current = bias + limit * tanh(gm * (dv - offset) / limit)."""
    from scipy.optimize import least_squares

    dv = np.asarray(dv, dtype=float)
    current = np.asarray(current, dtype=float)
    if dv.ndim != 1 or dv.shape != current.shape or dv.size < 8:
        raise MeasureError("need eight or more (voltage, current) points")
    if not (np.all(np.isfinite(dv)) and np.all(np.isfinite(current))):
        raise MeasureError("transfer curve holds a non-finite point")
    order = np.argsort(dv)
    dv, current = dv[order], current[order]
    swing = 0.5 * (current.max() - current.min())
    if not swing > 0:
        raise MeasureError("transfer curve is flat")

    # start from a straight line through the middle third of the swing
    middle = 0.5 * (current.max() + current.min())
    near = np.abs(current - middle) < swing / 3
    if np.count_nonzero(near) < 3:
        raise MeasureError("too few points in the middle of the transfer curve")
    slope = np.polyfit(dv[near], current[near], 1)[0]
    start = [slope, swing, float(dv[np.argmin(np.abs(current - middle))]), middle]

    def residual(x):
        gm, limit, offset, bias = x
        return bias + limit * np.tanh(gm * (dv - offset) / limit) - current

    fit = least_squares(residual, start, x_scale=[abs(start[0]), swing, 0.01, swing],
                        ftol=1e-14, xtol=1e-14, gtol=1e-14)
    gm, limit, offset, bias = fit.x
    if not fit.success or limit <= 0:
        raise MeasureError("tanh fit of the transfer curve failed")

    # the sweep must reach the knee on both sides, or the limit is a guess
    if not (dv[0] < offset - 2 * limit / abs(gm) and dv[-1] > offset + 2 * limit / abs(gm)):
        raise MeasureError("sweep does not reach the transconductor's limit on both sides")
    return Transfer(gm=float(gm), limit=float(limit), offset=float(offset), bias=float(bias),
                    rms=float(np.sqrt(np.mean(fit.fun**2))))


def both_ways(rising, falling):
    """One curve from ramps both ways, so that the transconductor's own lag cancels."""
    return Transfer(gm=0.5 * (rising.gm + falling.gm), limit=0.5 * (rising.limit + falling.limit),
                    offset=0.5 * (rising.offset + falling.offset), bias=0.5 * (rising.bias + falling.bias),
                    rms=max(rising.rms, falling.rms), lag=0.5 * (rising.offset - falling.offset))


def fit_rc(freqs, impedance):
    """Parallel R and C of a node from its impedance, through its admittance."""
    freqs = np.asarray(freqs, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freqs.ndim != 1 or freqs.shape != impedance.shape or freqs.size < 4:
        raise MeasureError("need four or more impedance points")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(impedance))) or np.any(impedance == 0):
        raise MeasureError("impedance holds a missing point")
    admittance = 1 / impedance
    r = 1 / admittance.real[0]
    if not r > 0:
        raise MeasureError("node has no resistance to its reference")

    # capacitance below ten times the pole, where other poles are far off
    pole = 1 / (2 * math.pi * r * np.median(admittance.imag / (2 * math.pi * freqs)))
    usable = freqs <= 10 * pole
    if np.count_nonzero(usable) < 3:
        raise MeasureError("too few impedance points below the pole")
    omega = 2 * math.pi * freqs[usable]
    c = float(np.sum(admittance.imag[usable] * omega) / np.sum(omega**2))
    if not c > 0:
        raise MeasureError("node shows no capacitance")
    return float(r), c


def pump_currents(charges, skew):
    """UP and DN currents from the charge per cycle at +skew, 0 and -skew."""
    charges = np.asarray(charges, dtype=float)
    if charges.shape != (3,) or not np.all(np.isfinite(charges)):
        raise MeasureError("need the charge at +skew, 0 and -skew")
    if not skew > 0:
        raise MeasureError("skew must be positive")
    up = (charges[0] - charges[1]) / skew
    down = (charges[1] - charges[2]) / skew
    if not (up > 0 and down > 0):
        raise MeasureError(f"pump currents {up:.3g} A up and {down:.3g} A down; both must be positive")
    return float(up), float(down)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@dataclass
class Environment:
    dir:     Path
    header:  str
    netlist: str
    vdd:     float
    corner:  str

    @classmethod
    def from_signoff(cls):
        try:
            return cls(dir=Path(os.environ["SIGNOFF_DIR"]), header=os.environ["SIGNOFF_HEADER"],
                       netlist=os.environ["SIGNOFF_NETLIST"], vdd=float(os.environ["SIGNOFF_VDD"]),
                       corner=os.environ.get("SIGNOFF_CORNER", "?"))
        except KeyError as missing:
            raise BlockError(f"signoff variable {missing} is not set") from None


def subcircuits(text, keep):
    kept, skip = [], False
    for line in text.splitlines():
        match = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if match:
            skip = not keep(match.group(1))
        if not skip:
            kept.append(line)
        if re.match(r"\.ends", line, re.I):
            skip = False
    return "\n".join(kept) + "\n"


def top_ports():
    """Ports of the analog top, in order; the decks name their nodes after them."""
    text = TOP.read_text().replace("\n+", " ")
    match = re.search(r"^\.subckt\s+enkfab_analog\s+(.*)$", text, re.M)
    if match is None:
        raise BlockError(f"{TOP} holds no enkfab_analog subcircuit")
    return match.group(1).split()


def measurement_top(name, drop=(), probes=()):
    """The analog top with ammeter splits, instances dropped and inner nets as ports."""
    text = TOP.read_text()
    lines = text.replace("\n+", " ").splitlines()
    header = next((i for i, line in enumerate(lines) if re.match(r"\.subckt\s+enkfab_analog\b", line)), None)
    if header is None:
        raise BlockError(f"{TOP} holds no enkfab_analog subcircuit")
    lines[header] = lines[header].replace("enkfab_analog", name, 1) + " " + " ".join(PROBES + tuple(probes))
    lines = [line.replace(".ends enkfab_analog", f".ends {name}") for line in lines]

    for instance, net, renamed in SPLITS:
        index = [i for i, line in enumerate(lines) if line.split()[:1] == [instance]]
        if len(index) != 1:
            raise BlockError(f"{TOP}: instance {instance} found {len(index)} times")
        tokens = lines[index[0]].split()
        if tokens[1:-1].count(net) != 1:
            raise BlockError(f"{TOP}: {instance} does not reach net {net} exactly once")
        tokens[tokens.index(net, 1)] = renamed
        lines[index[0]] = " ".join(tokens)

    for instance in drop:
        if not any(line.split()[:1] == [instance] for line in lines):
            raise BlockError(f"{TOP}: no instance {instance} to leave out")
    lines = [line for line in lines if line.split()[:1] not in [[instance] for instance in drop]]
    return "\n".join(lines) + "\n"


def deck_head(env, title, name, drop=(), probes=()):
    """Models, cells, supplies, the measurement top and its ammeters.

    Ports left without a driver by a dropped instance get 1 Mohm to ground.
    """
    cells = Path(env.netlist).read_text()
    defined = set(re.findall(r"^\.subckt\s+(\S+)", cells, re.M | re.I))
    kit = subcircuits(KIT_CELLS.read_text(), lambda cell: cell not in defined)
    (env.dir / "blocks_kit.spice").write_text(kit)
    (env.dir / f"{name}.spice").write_text(measurement_top(name, drop, probes))
    vdd = env.vdd
    ports = top_ports()
    undriven = {"xretimer": "lead", "xdivider": "div_clk", "xoutbuf": "clk_out"}
    deck = f"""* {title}
.include {env.header}
.include {env.netlist}
.include {env.dir / 'blocks_kit.spice'}
.include {env.dir / f'{name}.spice'}
.options method=trap klu
vvdd    vdd    0 {vdd}
vvddo   vddo   0 {vdd}
vbench  vbench 0 {vdd}
vvss    vss    0 0
cload   clk_out 0 1p
xtop {' '.join(ports + list(PROBES) + list(probes))} {name}

* ammeters
vmeter_isum   isum_idac isum   0
vmeter_iprop  iprop_gm  iprop  0
vmeter_track  itrack_gm itrack 0
vmeter_pump   vp_pump   vp     0
"""
    for instance, net in undriven.items():
        if instance in drop:
            deck += f"r_{net} {net} 0 1meg\n"
    return deck


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def static_lines(vdd, levels):
    """Control lines that hold one level through the run, straight from sources."""
    return "".join(f"v{node} {node} 0 {vdd * level:.4g}\n" for node, level in levels.items())


def code_bits(band, code):
    bits = {f"band{bit}": (band >> bit) & 1 for bit in range(3)}
    bits.update({f"dac{bit}": (code >> bit) & 1 for bit in range(10)})
    return bits


def fixed_lines(pump=True):
    levels = {f"ratio{bit}": (16 >> bit) & 1 for bit in range(5)}
    levels.update({"ratio_load": 0, "bias_en": 1, "bias_fast": 0, "sel_ring": 0, "rst_n": 1})
    if pump:
        levels["pump_en"] = 0
    return levels


def ring_load():
    """First divider cell on the ring output, as in the top, dividing by two."""
    return ("xload ring_out vdd vss load_out load_mod vdd vss div23_tspc\n"
            "cload_out load_out 0 3f\n"
            "cload_mod load_mod 0 3f\n")


# At ff some gmin-stepping iterations of an operating point overflow the body
# source of the kit's high-value resistors, and the stepping then completes.
# Those lines alone are let through; every analysis must still write its data.
RESISTOR_OVERFLOW = re.compile(r"^Error: .* out of range for .*\n\s+in line b\.\S+\.brbody\s*$", re.M)


def run_ngspice(env, name, deck):
    path = env.dir / f"{name}.sp"
    path.write_text(deck)
    log = env.dir / f"{name}.log"
    started = time.time()
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(path)], stdout=output, stderr=subprocess.STDOUT,
                                cwd=env.dir)
    text = RESISTOR_OVERFLOW.sub("", log.read_text(errors="replace"))
    if result.returncode != 0 or re.search(r"^Error|^Fatal|simulation\(s\) aborted|timestep too small",
                                           text, re.M | re.I):
        raise BlockError(f"ngspice failed, see {log}")
    return time.time() - started


def control(lines):
    return ".control\nset num_threads=1\noption noinit\n" + "\n".join(lines) + "\n.endc\n.end\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Every run keeps the bias block, pump, transconductor, DAC and ring of the top.
# The ring runs start from one stage held low. The other runs leave the ring
# at its DC point, where ngspice keeps it, so that a slow transient needs few
# time points. The ring's mirrors carry the same currents either way.
QUIET  = ("xpfd", "xretimer", "xdivider", "xoutbuf", "xmux")
PUMPED = ("xdivider", "xoutbuf", "xmux")


def alter_lines(vdd, levels):
    return [f"alter v{node} = {vdd * level:.4g}" for node, level in levels.items()]


def quiet_deck(env, title, name):
    deck = deck_head(env, title, name, QUIET, ("up", "upb", "dn", "dnb", "ring_out", "mux_out"))
    deck += ring_load()
    deck += "rmux_out mux_out 0 1meg\n"
    deck += static_lines(env.vdd, {**fixed_lines(), "up": 0, "upb": 1, "dn": 0, "dnb": 1, "ref_in": 0,
                                   **code_bits(0, 0)})
    return deck


def read(files, key, names):
    return measure.read_wrdata(files[key], names)


def simulate(env, name, deck, lines, files):
    for data in files.values():
        data.unlink(missing_ok=True)
    return run_ngspice(env, name, deck + control(lines))


def ring_runs(env, name, deck, points, columns, first=(), files=None):
    """Ring transients of each point, each long enough for RING_CYCLES.

    points maps a key to the lines that set that point up, and columns
    names the vectors written, the ring output first. Every point is
    first run for RING_PROBE; one whose probe shows fewer than two edges is
    probed again four times longer, and one whose window runs past its probe
    is run again for that window. The lines in first run once, ahead of the
    first probes, with files holding their outputs. Returns the wrdata file
    of every point and the seconds taken.
    """
    files = {} if files is None else files
    lengths = {key: RING_PROBE for key in points}
    done, seconds, tries, sized = {}, 0.0, {key: 0 for key in points}, set()
    for attempt in range(RING_TRIES + 1):
        if not lengths:
            break
        lines, runs = list(first) if attempt == 0 else [], {}
        for index, (key, length) in enumerate(lengths.items()):
            runs[key] = env.dir / f"{name}_{attempt}_{index}.dat"
            lines += list(points[key])
            lines += [f"tran {RING_STEP:.3e} {length:.4e} 0 {RING_STEP:.3e}",
                      f"wrdata {runs[key]} {' '.join(vector for _, vector in columns)}",
                      "destroy all"]
        seconds += simulate(env, f"{name}_{attempt}", deck, lines, {**(files if attempt == 0 else {}), **runs})

        following = {}
        for key, length in lengths.items():
            t, w = measure.read_wrdata(runs[key], [label for label, _ in columns])
            window = ring_window(t, w[columns[0][0]], env.vdd / 2)
            if key in sized or window is not None and window <= length:
                done[key] = runs[key]
            elif window is not None:
                following[key] = window
                sized.add(key)
            elif tries[key] + 1 < RING_TRIES:
                tries[key] += 1
                following[key] = 4 * length
            else:
                raise MeasureError(f"{name} run {key}: fewer than two ring edges after "
                                   f"{RING_SKIP * 1e9:.1f} ns in {length * 1e9:.0f} ns")
        lengths = following
    if lengths:
        raise MeasureError(f"{name} runs {sorted(lengths)} found no window")
    return done, seconds


# ----------------------------------------------------------------------------
# Ring at the end codes of every band, and the DAC
# ----------------------------------------------------------------------------

def measure_ring(env, bands=BANDS, codes=RING_CODES, dac_codes=MAP_CODES):
    """Ring frequency and itrack at the end codes, the DAC current at each
    code, and the filter node's impedance with vp at vcm."""
    vdd = env.vdd
    deck = quiet_deck(env, f"enkfab ring runs at {env.corner}", "enkfab_quiet")
    deck += "iinject_dc vcm vp 0\n"
    deck += "iinject_ac 0 vp dc 0 ac 1\n"
    deck += "vdummy dummy 0 0\nrdummy dummy 0 1k\n"
    deck += ".ic v(xtop.xring.r1)=0\n"

    # DAC at one band, on the DC point
    lines, files = [], {}
    for code in dac_codes:
        files["dac", code] = env.dir / f"dac_{code}.dat"
        lines += alter_lines(vdd, code_bits(DAC_BAND, code))
        lines += ["dc vdummy 0 1 1",
                  f"wrdata {files['dac', code]} i(vmeter_isum) i(vmeter_track)",
                  "destroy all"]

    # filter node, pump current returning through ground as in the loop
    files["filter"] = env.dir / "filter.dat"
    lines += [f"ac dec 10 {AC_START:.3e} {AC_STOP:.3e}",
              f"wrdata {files['filter']} real(v(vp)-v(vcm)) imag(v(vp)-v(vcm))",
              "destroy all"]

    points = {(band, code): alter_lines(vdd, code_bits(band, code)) for band in bands for code in codes}
    runs, seconds = ring_runs(env, "ring", deck, points, (("ring", "v(ring_out)"), ("track", "i(vmeter_track)")),
                              lines, files)

    dac = np.array([read(files, ("dac", code), ["dac", "track"])[1]["dac"][0] for code in dac_codes])
    f, w = read(files, "filter", ["real", "imag"])
    r, c = fit_rc(f, w["real"] + 1j * w["imag"])
    ring = np.zeros((len(bands), len(codes)))
    isum = np.zeros_like(ring)
    for i, band in enumerate(bands):
        for j, code in enumerate(codes):
            t, w = read(runs, (band, code), ["ring", "track"])
            ring[i, j] = ring_frequency(t, w["ring"], vdd / 2, RING_SKIP)
            isum[i, j] = mean_value(t, w["track"], RING_SKIP)
    return ring, isum, dac, r, c, seconds


def sum_table(ring_isum, dac, ring_codes=RING_CODES, codes=MAP_CODES):
    """itrack at every band and code: each band's end points, shaped by the DAC."""
    ring_isum = np.asarray(ring_isum, dtype=float)
    dac = np.asarray(dac, dtype=float)
    if dac.shape != (len(codes),) or ring_isum.ndim != 2 or ring_isum.shape[1] != 2:
        raise MeasureError("need the sum at two end codes a band and the DAC at every code")
    if not (np.all(np.isfinite(dac)) and np.all(np.isfinite(ring_isum))):
        raise MeasureError("missing current")
    low, high = ring_codes
    span = np.interp(high, codes, dac) - np.interp(low, codes, dac)
    if not span > 0:
        raise MeasureError("DAC current does not rise with the code")
    shape = (dac - np.interp(low, codes, dac)) / span
    return ring_isum[:, :1] + shape[None, :] * (ring_isum[:, 1:] - ring_isum[:, :1])


def tracking_copy(ends, dac, ring_codes=RING_CODES, codes=MAP_CODES):
    """itrack over Iband + Idac in one band, from its runs at the two end codes."""
    ends = np.asarray(ends, dtype=float)
    dac = np.asarray(dac, dtype=float)
    if ends.shape != (2,) or dac.shape != (len(codes),):
        raise MeasureError("need itrack at two end codes and the DAC at every code")
    if not (np.all(np.isfinite(ends)) and np.all(np.isfinite(dac)) and np.all(ends > 0)):
        raise MeasureError("missing or non-positive current")
    low, high = ring_codes
    span = np.interp(high, codes, dac) - np.interp(low, codes, dac)
    if not span > 0:
        raise MeasureError("DAC current does not rise with the code")
    copy = (ends[1] - ends[0]) / span
    if not copy > 0:
        raise MeasureError("itrack does not rise with the DAC current")
    return float(copy)


# ----------------------------------------------------------------------------
# Transconductor
# ----------------------------------------------------------------------------

def measure_transfer(env, cases):
    """Transfer curve at each lock point by a slow current ramp.

    cases maps a key to (band, code).
    """
    vdd = env.vdd
    deck = quiet_deck(env, f"enkfab transconductor at {env.corner}", "enkfab_quiet")
    # The ramp starts from its operating point and runs up and back down: the
    # transconductor's output lags by several mV at this rate, and the lag
    # cancels between the two directions.
    turn = RAMP_START + RAMP_TIME
    ramp = [(0, -SWEEP_CURRENT), (RAMP_START, -SWEEP_CURRENT), (turn, SWEEP_CURRENT),
            (turn + RAMP_TIME, -SWEEP_CURRENT)]
    deck += f"iinject_dc vcm vp {pwl(ramp)}\n"

    # The wider ring left its DC point during the ramp at ss -40 C. The hold
    # keeps one stage low; the mirrors that set iprop carry the same currents.
    deck += "rhold_ring xtop.xring.r1 0 10\n"

    lines, files = [], {}
    for key, (band, code) in cases.items():
        files[key] = env.dir / f"transfer_{key}.dat"
        lines += alter_lines(vdd, code_bits(band, code))
        lines += [f"tran {RAMP_STEP:.3e} {turn + RAMP_TIME:.4e} 0 {RAMP_STEP:.3e}",
                  f"wrdata {files[key]} v(vp)-v(vcm) i(vmeter_iprop) v(ring_out)",
                  "destroy all"]
    seconds = simulate(env, "transfer", deck, lines, files)

    transfers = {}
    for key in cases:
        t, w = read(files, key, ["dv", "iprop", "ring"])
        if np.ptp(w["ring"]) > vdd / 2:
            raise BlockError(f"the ring started during the transfer ramp of {key}")
        rising = (t >= RAMP_START) & (t <= turn)
        falling = t >= turn
        transfers[key] = both_ways(fit_tanh(w["dv"][rising], w["iprop"][rising]),
                                   fit_tanh(w["dv"][falling], w["iprop"][falling]))
    return transfers, seconds


# ----------------------------------------------------------------------------
# Oscillator gain straight from the ring
# ----------------------------------------------------------------------------

def measure_kp(env, band, code):
    """Ring frequency with vp held either side of vcm by a current through the filter.

    Returns the gain against vp - vcm and against the transconductor's own
    output current, which enters the ring after the copy of Iband + Idac.
    """
    vdd = env.vdd
    deck = quiet_deck(env, f"enkfab oscillator gain at {env.corner}", "enkfab_quiet")
    deck += "iinject_dc vcm vp 0\n"
    deck += ".ic v(xtop.xring.r1)=0\n"
    points = {sign: alter_lines(vdd, code_bits(band, code)) + [f"alter iinject_dc = {sign * KP_CURRENT:.4e}"]
              for sign in (-1, 1)}
    files, seconds = ring_runs(env, "kp", deck, points,
                               (("ring", "v(ring_out)"), ("dv", "v(vp)-v(vcm)"), ("iprop", "i(vmeter_iprop)")))

    points = []
    for sign in (-1, 1):
        t, w = read(files, sign, ["ring", "dv", "iprop"])
        points.append((mean_value(t, w["dv"], RING_SKIP), mean_value(t, w["iprop"], RING_SKIP),
                       ring_frequency(t, w["ring"], vdd / 2, RING_SKIP)))
    (v0, i0, f0), (v1, i1, f1) = points
    if not (v1 - v0 > 0 and i1 != i0):
        raise MeasureError("vp or the transconductor current did not move with the filter current")
    return (f1 - f0) / (v1 - v0), (f1 - f0) / (i1 - i0), seconds


# ----------------------------------------------------------------------------
# Pump currents
# ----------------------------------------------------------------------------

def pump_clocks(vdd):
    """Reference and divider edges: a warm-up pair, then +skew, 0 and -skew."""
    skews = [0.0, PUMP_SKEW, 0.0, -PUMP_SKEW]
    ref, div = [(0.0, 0.0)], [(0.0, 0.0)]
    for k, skew in enumerate(skews):
        edge = PUMP_FIRST + k * PUMP_PERIOD
        for points, at in ((ref, edge), (div, edge + skew)):
            points += [(at, 0.0), (at + EDGE, vdd), (at + PUMP_PERIOD / 2, vdd),
                       (at + PUMP_PERIOD / 2 + EDGE, 0.0)]
    return ref, div


def measure_pump(env):
    """Charge per reference cycle through the detector and pump, vp held at vcm."""
    vdd = env.vdd
    deck = deck_head(env, f"enkfab pump at {env.corner}", "enkfab_pumped", PUMPED, ("ring_out", "mux_out"))
    deck += ring_load()
    deck += "rmux_out mux_out 0 1meg\n"
    deck += static_lines(vdd, {**fixed_lines(pump=False), **code_bits(0, 0)})
    deck += f"vpump_en_n pump_en_n 0 {pwl([(0, vdd), (PUMP_ENABLE, vdd), (PUMP_ENABLE + EDGE, 0)])}\n"
    deck += "xinv_pump_en pump_en_n vss vss vbench vbench pump_en sky130_fd_sc_hd__inv_2\n"
    ref, div = pump_clocks(vdd)
    deck += f"vref_src ref_src 0 {pwl(ref)}\n"
    deck += f"vdiv_src div_src 0 {pwl(div)}\n"
    deck += "xbuf_ref ref_src vss vss vbench vbench ref_in sky130_fd_sc_hd__buf_2\n"
    deck += "xbuf_div div_src vss vss vbench vbench div_clk sky130_fd_sc_hd__buf_2\n"
    deck += f"chold vp vcm {HOLD:.3e}\n"

    files = {"pump": env.dir / "pump.dat"}
    lines = [f"tran {PUMP_STEP:.3e} {PUMP_STOP:.4e} 0 {PUMP_STEP:.3e}",
             f"wrdata {files['pump']} i(vmeter_pump) v(vp)-v(vcm)"]
    seconds = simulate(env, "pump", deck, lines, files)

    t, w = read(files, "pump", ["ipump", "dv"])
    charges = []
    for k in (1, 2, 3):
        edge = PUMP_FIRST + k * PUMP_PERIOD
        charges.append(charge(t, w["ipump"], edge - PUMP_BEFORE, edge + PUMP_AFTER))
    up, down = pump_currents(charges, PUMP_SKEW)
    return up, down, float(np.max(np.abs(w["dv"]))), seconds


def charge(t, current, start, stop):
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("charge window lies outside the run")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, current)
    return float(np.trapezoid(values, times))


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

def measure_blocks(env):
    seconds = {}
    ring, ring_isum, dac, r, c, seconds["ring"] = measure_ring(env)
    codes = np.array(MAP_CODES, dtype=float)
    isum = sum_table(ring_isum, dac)
    curve = ring_gain(ring_isum, ring)
    table = curve(isum)
    check_map(codes, table)

    points = {ratio: lock_point(codes, table, ratio * FREF) for ratio in RATIOS}
    settings = {ratio: (band, int(round(code))) for ratio, (band, code) in points.items()}
    transfers, seconds["transfer"] = measure_transfer(env, settings)
    kp_direct, prop_gain, seconds["kp"] = measure_kp(env, *settings[max(RATIOS)])
    icp_up, icp_dn, _, seconds["pump"] = measure_pump(env)

    # The ring's gain for the transconductor current is its gain for itrack
    # times the copy between them, measured at the highest ratio.
    gain = curve.deriv()
    currents = {ratio: float(_curve(codes, isum[band])(code)) for ratio, (band, code) in points.items()}
    copy = prop_gain / float(gain(currents[max(RATIOS)]))

    blocks = Blocks(corner=env.corner, codes=codes, table=table, isum=isum, idac=dac,
                    ring=ring, ring_isum=ring_isum, icp_up=icp_up, icp_dn=icp_dn, r=r, c=c,
                    kp_direct=kp_direct, copy=copy, seconds=seconds)
    for ratio, (band, code) in points.items():
        kdac = float(_curve(codes, table[band]).deriv()(code))
        blocks.cases[ratio] = Case(ratio=ratio, band=band, code=code, isum=currents[ratio],
                                   kf=copy * float(gain(currents[ratio])), kdac=kdac,
                                   transfer=transfers[ratio])
    return blocks
