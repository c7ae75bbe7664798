"""The ring model's parameters from ngspice runs of the first stage (benches/model.py)."""
import numpy as np

from model import ring

FIT_LOW, FIT_HIGH = 1e9, 100e9      # band of the stage-transfer fit (Hz)
STEERING_FIT = 0.9                  # steering points used for VTi: |s| under this
TRANSIT_RANGE = (0.25, 1.75)        # tail currents (of I0) where the fast pole is fitted


def stage_poles(frequency, transfer):
    """(A0, tau_slow, tau_fast) of T = +-A0 / ((1 + s tau_slow)(1 + s tau_fast)), fitted to a
    stage's measured complex transfer by linear least squares on A0/T in the fit band, each
    point weighted by |T| so the fit holds relative error. A0 is |T| at the lowest frequency,
    the sign that of its real part there (a pair inverts, the cross-over inverts again)."""
    frequency = np.asarray(frequency, float)
    transfer = np.asarray(transfer, complex)
    lowest = transfer[np.argmin(frequency)]
    gain, sign = abs(lowest), np.sign(lowest.real)
    band = (frequency >= FIT_LOW) & (frequency <= FIT_HIGH)
    if band.sum() < 4:
        raise ValueError("fewer than 4 points of the stage transfer inside the fit band")
    scale = 2 * np.pi * 30e9
    s = 2j * np.pi * frequency[band] / scale
    inverse = sign * gain / transfer[band]     # 1 + a1 s + a2 s^2
    weight = np.abs(transfer[band]) / gain
    terms = np.stack([s, s ** 2], axis=1) * weight[:, None]
    target = (inverse - 1) * weight
    (a1, a2), *_ = np.linalg.lstsq(np.vstack([terms.real, terms.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)
    a1, a2 = a1 / scale, a2 / scale ** 2
    roots = np.roots([a2, a1, 1.0])
    if np.any(np.abs(roots.imag) > 1e-6 * np.abs(roots.real)) or np.any(roots.real >= 0):
        raise ValueError(f"the stage transfer has no two real stable poles (a1={a1:.3g}, a2={a2:.3g})")
    taus = np.sort(-1 / roots.real)
    return gain, taus[1], taus[0]


def steering_width(vd, da, db):
    """VTi of the injection pair, s = tanh(vd / (2 VTi)), from a DC sweep: vd the differential
    base voltage and da, db each ring pair's drop below VCC (proportional to its tail)."""
    vd, da, db = (np.asarray(x, float) for x in (vd, da, db))
    share = (da - db) / (da + db)
    used = (np.abs(share) < STEERING_FIT) & (np.abs(vd) > 1e-4)
    if used.sum() < 4:
        raise ValueError("fewer than 4 usable points in the steering sweep")
    if np.any(np.sign(share[used]) != np.sign(vd[used])):
        raise ValueError("the steering sweep turns the wrong tail up")
    x = 2 * np.arctanh(share[used])
    return float(np.sum(x * vd[used]) / np.sum(x * x))


def degeneration(share, gain, swing, vt):
    """rho = I0 RE from the stage gains A0 at tail currents `share` (of I0):
    A0 = swing x / (2 VT + x rho), least squares on 1/A0."""
    share, gain = np.asarray(share, float), np.asarray(gain, float)
    rest = 1 / gain - 2 * vt / (swing * share)
    rho = float(swing * np.mean(rest))
    if not rho >= 0:
        raise ValueError(f"negative emitter degeneration ({rho:.3g} V)")
    return rho


def transit(share, tau_fast):
    """(tau2, tau2 per I0): the fast pole's time constant as a straight line in the tail current."""
    share, tau_fast = np.asarray(share, float), np.asarray(tau_fast, float)
    used = (share >= TRANSIT_RANGE[0]) & (share <= TRANSIT_RANGE[1])
    if used.sum() < 3:
        raise ValueError("fewer than 3 transit points inside the fitted range of tail currents")
    slope, offset = np.polyfit(share[used], tau_fast[used], 1)
    if not offset > 0:
        raise ValueError(f"the transit lag extrapolates to {offset:.3g} s at zero current")
    return float(offset), float(slope)


def loop_gain(frequency, transfer_a, transfer_b):
    """(|L|, frequency) where the broken ring's loop L = Ta Tb crosses 0 degrees going down."""
    loop = np.asarray(transfer_a) * np.asarray(transfer_b)
    phase = np.unwrap(np.angle(loop))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi) - 0.5)   # starts near +180 degrees
    crossing = np.nonzero((phase[:-1] > 0) & (phase[1:] <= 0))[0]
    if crossing.size == 0:
        raise ValueError("the loop phase never crosses 0 degrees")
    i = crossing[0]
    share = phase[i] / (phase[i] - phase[i + 1])
    at = frequency[i] + share * (frequency[i + 1] - frequency[i])
    gain = abs(loop[i]) + share * (abs(loop[i + 1]) - abs(loop[i]))
    return float(gain), float(at)


def tail_node(p, f0, low=0.0, high=40e-12, points=41):
    """tau_e = Ce/I0 (s/V) at which the model runs free at f0 (Hz): the model's ring is swept
    over a grid of tau_e in one run and the crossing interpolated. Raises ValueError when f0 lies
    outside what the grid reaches."""
    grid = np.linspace(low, high, points)
    trial = dict(p, tau_e_s_per_v=grid)
    frequency = ring.run(trial, np.full(points, 60e9), np.zeros(points), free=True)[1]
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the model's free-running frequency does not rise with the tail capacitance")
    if not frequency[0] <= f0 <= frequency[-1]:
        raise ValueError(f"f0 {f0 / 1e9:.3f} GHz outside the model's reach "
                         f"{frequency[0] / 1e9:.3f}-{frequency[-1] / 1e9:.3f} GHz")
    return float(np.interp(f0, frequency, grid))
