# ============================================================================
# noise_decks.py   ngspice decks of the noise estimate
# ============================================================================

import os
import re
from pathlib import Path

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

DAC_BITS  = 10
RING_LOAD = 10e-15       # ring output wire, as cw_ring_out in the analog top
EDGE      = 100e-12      # source edge ahead of a kit buffer
NOISE_LOW = 1e3
NOISE_TOP = 100e6

# band sweep windows, from a probe's edges
SWEEP_PROBE = 20e-9
SWEEP_TRIES = 3


# ----------------------------------------------------------------------------
# Common pieces
# ----------------------------------------------------------------------------

def kit_cells(env, workdir):
    """The kit cells that these decks use and the given netlist lacks."""
    cells = Path(env["netlist"]).read_text()
    wanted = set(re.findall(r"sky130_fd_sc_hd__\w+", cells)) | {"sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__buf_2"}
    wanted -= set(re.findall(r"^\.subckt\s+(\S+)", cells, re.M | re.I))
    kept, keep = [], False
    for line in KIT_CELLS.read_text().splitlines():
        match = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if match:
            keep = match.group(1) in wanted
        if keep:
            kept.append(line)
        if re.match(r"\.ends", line, re.I):
            keep = False
    path = Path(workdir) / "kit_cells.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def preamble(env, workdir, title):
    return f"""* {title}
.include {env['header']}
.include {env['netlist']}
.include {kit_cells(env, workdir)}
.options method=trap
vvdd vdd 0 {env['vdd']}
vvss vss 0 0
"""


def bits(vdd, band, code):
    """Static band and code lines; static lines need no kit buffer."""
    lines = [f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(3)]
    lines += [f"vcode{bit} code{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(DAC_BITS)]
    return "\n".join(lines) + "\n"


def alter_bits(vdd, band=None, code=None):
    lines = []
    if band is not None:
        lines += [f"alter vband{bit} dc={vdd * ((band >> bit) & 1)}" for bit in range(3)]
    if code is not None:
        lines += [f"alter vcode{bit} dc={vdd * ((code >> bit) & 1)}" for bit in range(DAC_BITS)]
    return "\n".join(lines) + "\n"


def code_pins():
    return " ".join(f"code{bit}" for bit in range(DAC_BITS - 1, -1, -1))


def ring_load():
    # stand-in for the first divider cell and the mux input on ring_out
    return f"""xload ring_out vss vss vdd vdd load sky130_fd_sc_hd__inv_4
cw_ring_out ring_out vss {RING_LOAD:.3g}
"""


def noise_run(command, name):
    """One .noise run written to two raw files.

    The run leaves its integrated plot current, and its spectrum is the
    plot before it; plot numbers are shared with other analyses.
    """
    return f"""{command}
write {name}_devices.raw all
setplot previous
write {name}_spectrum.raw frequency onoise_spectrum
setplot const
"""


def control(body):
    return f".control\nset num_threads=1\n{body}quit\n.endc\n.end\n"


# ----------------------------------------------------------------------------
# Quiet loop: bias, DAC, pump idle, transconductor, ring nodes held
# ----------------------------------------------------------------------------

def idle_lines(vdd):
    """Bias enabled with its filters in, the pump's inputs idle."""
    return f"""ven   en   0 {vdd}
vfast fast 0 0
vup   up   0 0
vupb  upb  0 {vdd}
vdn   dn   0 0
vdnb  dnb  0 {vdd}
"""


def quiet_circuit(vdd, band, code):
    """The analog top without its clocks, for operating points and .noise.

    The ring's three nodes are held at mid supply, so that the stage devices
    deliver their noise into the holding sources and only the mirrors and
    bias reach the ring's starving gates. esum weighs the NMOS and PMOS
    starving gates equally and is scaled to read the isum current.
    """
    return bits(vdd, band, code) + idle_lines(vdd) + f"""xbias en fast iunit_bias icp_ref idac_ref vcm vbn vbp vdd vss bias
viunit iunit_bias iunit 0
xidac idac_ref fast {code_pins()} idac_out vdd vss idac
vidac idac_out isum 0
xpump up upb dn dnb icp_ref vcm vp vdd vss chargepump
xgm   vp vcm itrack iprop vdd vss gm
xring iunit fast band2 band1 band0 isum iprop itrack ring_out vdd vss ring
{ring_load()}vhold1 xring.r1 0 {vdd / 2}
vhold2 xring.r2 0 {vdd / 2}
vhold3 xring.r3 0 {vdd / 2}
itest 0 isum dc 0 ac 0
ifilter vcm vp dc 0 ac 0
esum_n sum_n 0 iprop 0 1
esum_p sum 0 xring.pgate sum_n 1
"""


def quiet_points(env, workdir, band, codes):
    """Operating points of the quiet loop at several codes."""
    vdd = env["vdd"]
    deck = preamble(env, workdir, f"quiet loop at {env['corner']}") + quiet_circuit(vdd, band, codes[0])
    body = ""
    for index, code in enumerate(codes):
        body += alter_bits(vdd, code=code) + "op\n"
        body += (f'echo "op {index} {code} $&i(vidac) $&i(viunit) $&v(vcm) $&v(icp_ref) '
                 f'$&v(iprop) $&v(xring.pgate)"\n')
    return deck + control(body)


def quiet_noise(env, workdir, band, code, edges):
    """.noise of the quiet loop with the pump idle, then with UP and DN on.

    The gains from isum to the two starving gates are measured first and
    set esum to read the isum current. Each sub-band between edges is its
    own run, so that the device totals give each group's share of it. The
    sparse solver is kept, because KLU breaks .noise.
    """
    vdd = env["vdd"]
    deck = preamble(env, workdir, f"quiet loop noise at {env['corner']}") + quiet_circuit(vdd, band, code)
    body = """alter itest acmag=1
ac lin 1 1k 1k
let gain_n = real(v(iprop))
let gain_p = real(v(xring.pgate))
let weight_n = 0.5 / gain_n
let weight_p = 0.5 / gain_p
echo "gain $&gain_n $&gain_p"
alter esum_n gain=$&weight_n
alter esum_p gain=$&weight_p
alter itest acmag=0
alter ifilter acmag=1
ac dec 20 1k 1g
let impedance = v(vp) - v(vcm)
wrdata filter_impedance.txt real(impedance) imag(impedance)
alter ifilter acmag=0
alter itest acmag=1
set filetype=ascii
"""
    for state, level in (("idle", 0), ("pumping", 1)):
        body += f"""alter vup dc={vdd * level}
alter vupb dc={vdd * (1 - level)}
alter vdn dc={vdd * level}
alter vdnb dc={vdd * (1 - level)}
"""
        for index in range(len(edges) - 1):
            command = f"noise v(sum) itest dec 10 {edges[index]:.6g} {edges[index + 1]:.6g} 1"
            body += noise_run(command, f"noise_{state}_{index}")
    return deck + control(body)


# ----------------------------------------------------------------------------
# Band sweep on the bias and DAC cells
# ----------------------------------------------------------------------------

def sweep_circuit(vdd, band, code):
    """The ring fed by the bias and DAC cells, the pump idle and the
    transconductor's input held at an offset from vcm."""
    return bits(vdd, band, code) + idle_lines(vdd) + f"""xbias en fast iunit icp_ref idac_ref vcm vbn vbp vdd vss bias
xidac idac_ref fast {code_pins()} isum vdd vss idac
xpump up upb dn dnb icp_ref vcm vp vdd vss chargepump
vdelta vp vcm 0
xgm   vp vcm itrack iprop vdd vss gm
xring iunit fast band2 band1 band0 isum iprop itrack ring_out vdd vss ring
{ring_load()}.ic v(xring.r1)=0
"""


def sized_edges(level, first, last, probe=SWEEP_PROBE, tries=SWEEP_TRIES):
    """Control lines that time rising edges first and last of ring_out.

    A probe run that shows four rising edges times edges 2 and 4; one that
    shows fewer is run again four times longer, at most tries times. The
    edges are counted before they are timed, since the noise estimate takes
    any failed measure as a failed run. The measuring run then ends two
    periods after the edge last expected from the probe, and is left out
    where the probe already reaches that far. tfirst and tlast stay 0 where
    no edge was found.
    """
    return f"""set probe = {probe:.4e}
set found = 0
repeat {tries}
  tran 25p $probe 0 25p
  let high = v(ring_out) gt {level:.6g}
  let count = length(high)
  let rises = mean((high[1,count-1] - high[0,count-2]) gt 0.5) * (count - 1)
  if rises >= 4
    let edge_a = 0
    let edge_b = 0
    meas tran edge_a when v(ring_out)={level:.6g} rise=2
    meas tran edge_b when v(ring_out)={level:.6g} rise=4
    set found = 1
    break
  end
  let next = $probe * 4
  set probe = "$&next"
  destroy all
end
let tfirst = 0
let tlast = 0
if $found = 1
  let window = edge_b + {last - 2} * (edge_b - edge_a) / 2
  if window > $probe
    set window = "$&window"
    destroy all
    tran 25p $window 0 25p
    let tfirst = 0
    let tlast = 0
  end
  meas tran tfirst when v(ring_out)={level:.6g} rise={first}
  meas tran tlast when v(ring_out)={level:.6g} rise={last}
end
"""


def band_sweep(env, workdir, settings, first=5, last=15):
    """One transient for each (band, DAC code, vp offset)."""
    vdd = env["vdd"]
    deck = preamble(env, workdir, f"band sweep at {env['corner']}")
    deck += sweep_circuit(vdd, settings[0][0], settings[0][1])
    body = "option noinit\n"
    for index, (band, code, offset) in enumerate(settings):
        body += alter_bits(vdd, band=band, code=code)
        body += f"alter vdelta dc={offset:.6g}\n"
        body += sized_edges(vdd / 2, first, last)
        body += f'echo "point {index} $&tfirst $&tlast"\ndestroy all\n'
    return deck + control(body)


# ----------------------------------------------------------------------------
# Ring alone with measured bias currents
# ----------------------------------------------------------------------------

def ring_circuit(vdd, band, iunit, idac, vcm):
    """The ring, its transconductor at balance and its load.

    The bias and DAC are replaced by their currents, measured at the corner's
    operating point, because their 120 devices would triple the time of the
    long transient while carrying only DC.
    """
    lines = [f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(3)]
    return "\n".join(lines) + f"""
isource_unit vdd iunit dc {iunit:.6e}
isource_dac  vdd isum  dc {idac:.6e}
vcm   vcm 0 {vcm:.6f}
vdelta vp vcm 0
xgm   vp vcm itrack iprop vdd vss gm
xring iunit vss band2 band1 band0 isum iprop itrack ring_out vdd vss ring
{ring_load()}.ic v(xring.r1)=0
"""


def ring_sweep(env, workdir, iunit, vcm, settings, stop=SWEEP_PROBE, first=5, last=15):
    """One transient for each (band, DAC current, vp offset), on the measured
    currents; stop is the length of each setting's first probe."""
    vdd = env["vdd"]
    deck = preamble(env, workdir, f"ring sweep at {env['corner']}")
    deck += ring_circuit(vdd, settings[0][0], iunit, settings[0][1], vcm)
    body = "option noinit\n"
    for index, (band, idac, offset) in enumerate(settings):
        body += alter_bits(vdd, band=band)
        body += f"alter isource_dac dc={idac:.6e}\nalter vdelta dc={offset:.6g}\n"
        body += sized_edges(vdd / 2, first, last, probe=stop)
        body += f'echo "point {index} $&tfirst $&tlast"\ndestroy all\n'
    return deck + control(body)


def ring_kicks(env, workdir, band, iunit, idac, vcm, kicks, stop, step):
    """One transient of the ring with small charge kicks into its first node.

    kicks is a list of (start time, peak current, width) triangles.
    """
    vdd = env["vdd"]
    deck = preamble(env, workdir, f"ring impulse sensitivity at {env['corner']}")
    deck += ring_circuit(vdd, band, iunit, idac, vcm)
    points = ["0 0"]
    for start, peak, width in kicks:
        points += [f"{start:.6e} 0", f"{start + width / 2:.6e} {peak:.6e}", f"{start + width:.6e} 0"]
    deck += "ikick 0 xring.r1 pwl(" + " ".join(points) + ")\n"
    body = f"""option noinit
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata kicks.txt v(xring.r1) v(xring.r2) v(xring.r3) v(iprop) v(xring.pgate)
rusage all
"""
    return deck + control(body)


# ----------------------------------------------------------------------------
# Ring stage noise at frozen points of the cycle
# ----------------------------------------------------------------------------

def stage_noise(env, workdir, band, iunit, idac, vcm, gates, points):
    """.noise of the first stage's current into its held output node.

    Every ring node is held at its value at each point of the cycle, and
    the two starving gates at their mean, so that no mirror noise enters.
    """
    vdd = env["vdd"]
    deck = preamble(env, workdir, f"ring stage noise at {env['corner']}")
    deck += ring_circuit(vdd, band, iunit, idac, vcm).replace(".ic v(xring.r1)=0\n", "")
    first = points[0]
    deck += f"""vhold1 xring.r1 0 dc {first[0]:.6f} ac 1
vhold2 xring.r2 0 {first[1]:.6f}
vhold3 xring.r3 0 {first[2]:.6f}
vgate_n iprop 0 {gates[0]:.6f}
vgate_p xring.pgate 0 {gates[1]:.6f}
hsense sense 0 vhold1 1
"""
    body = "set filetype=ascii\n"
    for index, (r1, r2, r3) in enumerate(points):
        body += f"""alter vhold1 dc={r1:.6f}
alter vhold2 dc={r2:.6f}
alter vhold3 dc={r3:.6f}
"""
        command = f"noise v(sense) vhold1 dec 10 {NOISE_LOW:.3g} {NOISE_TOP:.3g} 1"
        body += noise_run(command, f"stage_{index}")
    return deck + control(body)


# ----------------------------------------------------------------------------
# Pump pulse width in lock
# ----------------------------------------------------------------------------

def pump_pulse(env, workdir, icp_ref, vcm, edge_at, stop=14e-9):
    """PFD and pump with the reference and divider edges aligned.

    The bias lines are held at their operating point, since only the
    pump's gate load on the PFD matters here. A second pump with its
    output held at vcm reads the UP and DN currents first.
    """
    vdd = env["vdd"]
    ramp = f"pwl(0 0 {edge_at:.4e} 0 {edge_at + EDGE:.4e} {vdd})"
    deck = preamble(env, workdir, f"pump pulse at {env['corner']}")
    deck += f"""vref_src ref_src 0 {ramp}
vdiv_src div_src 0 {ramp}
xbuf_ref ref_src vss vss vdd vdd ref sky130_fd_sc_hd__buf_2
xbuf_div div_src vss vss vdd vdd div sky130_fd_sc_hd__buf_2
ven en 0 {vdd}
vicp icp_ref 0 {icp_ref:.6f}
vcm vcm 0 {vcm:.6f}
xpfd ref div en up upb dn dnb vdd vss pfd
xpump up upb dn dnb icp_ref vcm vp vdd vss chargepump

vprobe_up   probe_up   0 {vdd}
vprobe_upb  probe_upb  0 0
vprobe_dn   probe_dn   0 0
vprobe_dnb  probe_dnb  0 {vdd}
vprobe_out  probe_vp   vcm 0
xpump_probe probe_up probe_upb probe_dn probe_dnb icp_ref vcm probe_vp vdd vss chargepump
.ic v(xpfd.qup)=0 v(xpfd.qdn)=0
"""
    body = f"""op
let pump_up = i(vprobe_out)
echo "pump $&pump_up"
alter vprobe_up dc=0
alter vprobe_upb dc={vdd}
alter vprobe_dn dc={vdd}
alter vprobe_dnb dc=0
op
let pump_dn = -i(vprobe_out)
echo "pump $&pump_dn"
alter vprobe_dn dc=0
alter vprobe_dnb dc={vdd}
tran 5p {stop:.4e} 0 5p
wrdata pulse.txt v(up) v(dn)
"""
    return deck + control(body)
