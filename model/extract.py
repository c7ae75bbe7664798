"""The ring model's parameters from ngspice runs of the first stage (benches/model.py)."""
import numpy as np

from model import ring

FIT_LOW, FIT_HIGH = 5e9, 50e9       # stage-transfer fit band (Hz), around the ring's own 17-41 GHz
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


def steering(vd, da, db):
    """The injection pair's steering s = (IA - IB) / (IA + IB) against the differential base
    voltage, from a DC sweep: vd the base voltage, da and db each ring pair's drop below VCC
    (proportional to its tail). Returned sorted in vd, for interpolation."""
    vd, da, db = (np.asarray(x, float) for x in (vd, da, db))
    if vd.size < 8:
        raise ValueError("fewer than 8 points in the steering sweep")
    order = np.argsort(vd)
    vd, share = vd[order], ((da - db) / (da + db))[order]
    if np.any(np.diff(vd) <= 0):
        raise ValueError("the steering sweep repeats a base voltage")
    # fully steered, the share wanders in its fourth digit
    if np.any(np.diff(share) < -1e-3) or not (share[0] < -0.5 and share[-1] > 0.5):
        raise ValueError("the steering does not rise through zero with the base voltage")
    return vd, share


def degeneration(share, gain, swing, vt):
    """rho = I0 RE from the stage gains A0 at tail currents `share` (of I0):
    A0 = swing x / (2 VT + x rho), least squares on 1/A0."""
    share, gain = np.asarray(share, float), np.asarray(gain, float)
    rest = 1 / gain - 2 * vt / (swing * share)
    rho = float(swing * np.mean(rest))
    if not rho >= 0:
        raise ValueError(f"negative emitter degeneration ({rho:.3g} V)")
    return rho


def current_line(share, tau, what):
    """(value at zero current, slope per I0) of a time constant as a straight line in a tail
    current `share` (of I0), fitted over TRANSIT_RANGE."""
    share, tau = np.asarray(share, float), np.asarray(tau, float)
    used = (share >= TRANSIT_RANGE[0]) & (share <= TRANSIT_RANGE[1])
    if used.sum() < 3:
        raise ValueError(f"fewer than 3 {what} points inside the fitted range of tail currents")
    slope, offset = np.polyfit(share[used], tau[used], 1)
    return float(offset), float(slope)


def transit(share, tau_fast):
    """(tau2, tau2 per I0): the fast pole's time constant as a straight line in the tail current."""
    offset, slope = current_line(share, tau_fast, "transit")
    if not offset > 0:
        raise ValueError(f"the transit lag extrapolates to {offset:.3g} s at zero current")
    return offset, slope


def slow_load(next_share, tau_slow):
    """The collector pole's rise per I0 of the next pair's tail: that pair's diffusion charge
    loads the node. From the slow poles at the steering points, against the next pair's share."""
    return current_line(next_share, tau_slow, "collector-pole")[1]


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


def calibrate(p, f0, swing, kappas=np.linspace(0.6, 1.2, 13), taus=np.linspace(0.0, 30e-12, 31)):
    """(kappa, tau_e) at which the model's ring runs free at f0 (Hz) with a peak swing `swing`
    (V) at the next base, as the transistors' ring does. For each kappa the tau_e that gives f0
    is interpolated from a grid, all in one run; the swing then picks kappa. Raises ValueError
    when the grid does not reach both figures."""
    grid_k, grid_t = np.meshgrid(kappas, taus, indexing="ij")
    trial = dict(p, kappa=grid_k.ravel(), tau_e_s_per_v=grid_t.ravel())
    frequency = ring.run(trial, np.full(grid_k.size, 60e9), np.zeros(grid_k.size), free=True)[1]
    frequency = frequency.reshape(grid_k.shape)
    tau_at = np.full(kappas.size, np.nan)
    for row, kappa in enumerate(kappas):
        f = frequency[row]
        if np.all(np.diff(f) > 0) and f[0] <= f0 <= f[-1]:
            tau_at[row] = np.interp(f0, f, taus)
    usable = ~np.isnan(tau_at)
    if usable.sum() < 2:
        raise ValueError(f"f0 {f0 / 1e9:.3f} GHz is out of the model's reach over the grid")
    kappas, tau_at = kappas[usable], tau_at[usable]
    trial = dict(p, kappa=kappas, tau_e_s_per_v=tau_at)
    peak = ring.run(trial, np.full(kappas.size, 60e9), np.zeros(kappas.size), free=True)[2]
    order = np.argsort(peak)
    if not peak[order[0]] <= swing <= peak[order[-1]]:
        raise ValueError(f"swing {swing * 1e3:.1f} mV is out of the model's reach "
                         f"({peak.min() * 1e3:.1f}-{peak.max() * 1e3:.1f} mV) at f0")
    kappa = float(np.interp(swing, peak[order], kappas[order]))
    return kappa, float(np.interp(kappa, kappas, tau_at))
