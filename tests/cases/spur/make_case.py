# ============================================================================
# make_case.py   synthetic spur bench output for tests/test_spur_post.py
# ============================================================================
#
# Writes spur_info.txt, spur_wave.txt, spur_kp_low.txt and spur_kp_high.txt
# as benches/spur.sp would, with the
# windows of that deck: a held vp ripple of known amplitude at a chosen
# harmonic of fref, and a ring whose frequency follows the transconductor's
# input with a known gain, so that spur_dbc, q_net_fc, lock_skew_ps and
# kp_mhz_per_v have known answers.
#
#   python3 tests/cases/spur/make_case.py FOLDER [amplitude_v [harmonic]]

import sys
from pathlib import Path

import numpy as np

VDD      = 1.8
VCM      = 0.9
PERIOD   = 20e-9
R_FILTER = 34.5e3
F_RING   = 850e6
START    = 70e-9
STOP     = 115e-9
STEP     = 10e-12
DKP      = 15e-3

WINDOWS = {
    "dft_start": 95e-9, "dft_stop": 115e-9,
    "kp_start": 4e-9, "kp_stop": 12e-9,
}


def clock(time, first, period, width, edge=50e-12):
    """Trapezoidal clock between 0 and VDD, rising at first + k*period."""
    phase = np.mod(time - first, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - width) / edge, 0, 1)
    return VDD * (rise - fall) * (time >= first)


def ring_wave(time, vg, vcm, kp):
    frequency = F_RING + kp * (vg - vcm)
    step = np.diff(time)
    cycles = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * step)])
    return VCM + VCM * np.sin(2 * np.pi * cycles)


def waves(amplitude=10e-3, harmonic=1, offset=2e-3, kp=100e6, skew=-6e-12, phase=0.7):
    """Time and the seven vectors of spur_wave.txt, in the deck's order."""
    time = np.arange(START, STOP + STEP / 2, STEP)
    fref = 1 / PERIOD
    vcm = np.full_like(time, VCM)
    vp = vcm + offset + amplitude * np.cos(2 * np.pi * harmonic * fref * time + phase)
    vg = vp.copy()
    ring = ring_wave(time, vg, vcm, kp)
    ref = clock(time, 40e-9, PERIOD, 9.95e-9)
    div = clock(time, 40e-9 + skew, PERIOD, 9.95e-9)
    lead = np.zeros_like(time)
    return time, [vp, vcm, vg, ring, ref, div, lead]


def kp_waves(offset=2e-3, kp=100e6, sign=-1):
    """Time and the three vectors of spur_kp_low.txt (sign -1) or
    spur_kp_high.txt (sign +1): the transconductor's input held at
    offset + sign*DKP."""
    time = np.arange(0.0, 12e-9 + STEP / 2, STEP)
    vcm = np.full_like(time, VCM)
    vg = vcm + offset + sign * DKP
    return time, [vg, vcm, ring_wave(time, vg, vcm, kp)]


def info_text(**changes):
    info = {"vdd": VDD, "r_filter": R_FILTER, "period": PERIOD, **WINDOWS,
            "held_skew_ps": 1.5}
    info.update(changes)
    return "".join(f"{name} {value:.10g}\n" for name, value in info.items())


def _save(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def write(folder, amplitude=10e-3, harmonic=1, info=None, offset=2e-3, kp=100e6, **options):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _save(folder / "spur_wave.txt", *waves(amplitude, harmonic, offset=offset, kp=kp, **options))
    _save(folder / "spur_kp_low.txt", *kp_waves(offset=offset, kp=kp, sign=-1))
    _save(folder / "spur_kp_high.txt", *kp_waves(offset=offset, kp=kp, sign=1))
    (folder / "spur_info.txt").write_text(info_text(**(info or {})))
    return folder


if __name__ == "__main__":
    args = sys.argv[1:]
    if not args:
        sys.exit("usage: make_case.py FOLDER [amplitude_v [harmonic]]")
    write(args[0], *(float(a) for a in args[1:2]), *(int(a) for a in args[2:3]))
