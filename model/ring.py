"""ilfd1 as a ring of two degenerated differential pairs whose tails the injection pair steers.

Each stage k (pair A, then pair B) follows

    tau2(m_k) dw_k/dt = x_k - w_k                  internal base, transit lag
    n_k = m_k + tau_e/2 tanh(w_k/V_k) dw_k/dt      tail current reaching the pair
    tau1_k dy_k/dt = -y_k - S n_k tanh(w_k/V_k)    collector node, seen at the next base

with V_k = 2 VT + m_k rho the width of the degenerated pair's transition, x_A = -y_B (the
cross-over) and x_B = y_A. The collector node carries the next pair's bases, whose diffusion
charge follows that pair's current while it conducts in its linear region:

    tau1_k = kappa (tau1 + c (m_j sech^2(w_j/V_j) - 1))    j the next pair

where c is the slow pole's rise per I0 of the next pair's tail in the stage transfers. At rest
it gives the small-signal pole, the node feeding a starved pair runs fast, and a fully switched
next pair loads its node with nothing. Currents are in units of the balanced tail current I0
and S = RL I0.
The tail node follows the larger base, so its capacitance Ce adds Ce dv_e/dt to the pair's
current, with tau_e = Ce/I0. The injection pair steers the two tails in antiphase,

    m_A = 1 + mu(t),  m_B = 1 - mu(t),  mu = s(a sin(2 pi fin t)) g(fin)

where s is the pair's steering against its differential base voltage at DC, a the differential
peak at the injection bases and g the roll-off of the tail current against frequency. The
collector capacitance is the small-signal one scaled by kappa: the swing moves it.
"""
import numpy as np

BOLTZMANN_OVER_Q = 8.617333e-5     # V/K

STEPS_PER_PERIOD = 64               # RK4 steps per input period
LEAD_PERIODS = 200                  # input periods before the lock is judged
WINDOW_PERIODS = 64                 # input periods over which it is judged
LOCK_TOLERANCE = 0.03               # largest spread of (-1)^n y(n) over the swing, sampled once an input period
LEAST_SWING = 1e-3                  # V: a smaller ring counts as stopped


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def run(p, fin, vpad, periods=LEAD_PERIODS, window=WINDOW_PERIODS, free=False):
    """Integrate the ring for every element of fin (Hz) and vpad (V peak-to-peak at the pad).

    Returns (samples, frequency, swing): y_A once an input period over the last `window`
    periods, the ring's own frequency over that window from its rising zero crossings, and the
    peak of |y_A| there. With free=True the injection is off and fin only sets the time step.
    """
    fin, vpad = np.broadcast_arrays(np.asarray(fin, float), np.asarray(vpad, float))
    fin, vpad = fin.copy(), vpad.copy()
    vt = thermal_voltage(p["temp_c"])
    amplitude = np.interp(fin, p["base_freq_hz"], p["base_per_pad"]) * vpad / 2
    rolloff = np.interp(fin, p["tail_freq_hz"], p["tail_rolloff"])
    if free:
        amplitude = np.zeros_like(fin)
    step = 1.0 / (STEPS_PER_PERIOD * fin)
    tau1 = [tau * p["kappa"] for tau in p["tau1_s"]]
    load = [c * p["kappa"] for c in p["tau1_per_i0_s"]]
    tau2a, tau2b = p["tau2_s"], p["tau2_per_i0_s"]
    swing, rho, tau_e = p["swing_v"], p["rho_v"], p["tau_e_s_per_v"]

    def slopes(t, state):
        wa, ya, wb, yb = state
        mu = rolloff * np.interp(amplitude * np.sin(2 * np.pi * fin * t), p["steer_v"], p["steer_share"])
        ma, mb = 1 + mu, 1 - mu
        dwa = (-yb - wa) / (tau2a[0] + tau2b[0] * ma)
        dwb = (ya - wb) / (tau2a[1] + tau2b[1] * mb)
        sa = np.tanh(wa / (2 * vt + ma * rho))
        sb = np.tanh(wb / (2 * vt + mb * rho))
        na = ma + tau_e / 2 * sa * dwa
        nb = mb + tau_e / 2 * sb * dwb
        ta = tau1[0] + load[0] * (mb * (1 - sb ** 2) - 1)
        tb = tau1[1] + load[1] * (ma * (1 - sa ** 2) - 1)
        return (dwa, (-ya - swing * na * sa) / ta, dwb, (-yb - swing * nb * sb) / tb)

    state = (np.full(fin.shape, 0.01), np.zeros(fin.shape), np.zeros(fin.shape), np.zeros(fin.shape))
    t = np.zeros(fin.shape)
    samples = []
    count = np.zeros(fin.shape)
    peak = np.zeros(fin.shape)
    first = np.full(fin.shape, np.nan)
    last = np.full(fin.shape, np.nan)
    for period in range(periods + window):
        judged = period >= periods
        for _ in range(STEPS_PER_PERIOD):
            before = state[1]
            k1 = slopes(t, state)
            k2 = slopes(t + step / 2, [s + step / 2 * d for s, d in zip(state, k1)])
            k3 = slopes(t + step / 2, [s + step / 2 * d for s, d in zip(state, k2)])
            k4 = slopes(t + step, [s + step * d for s, d in zip(state, k3)])
            state = tuple(s + step / 6 * (a + 2 * b + 2 * c + d)
                          for s, a, b, c, d in zip(state, k1, k2, k3, k4))
            t = t + step
            if judged:
                up = (before < 0) & (state[1] >= 0)
                crossing = t - step * state[1] / np.where(up, state[1] - before, 1.0)
                first = np.where(up & np.isnan(first), crossing, first)
                last = np.where(up, crossing, last)
                count += up
                peak = np.maximum(peak, np.abs(state[1]))
        if judged:
            samples.append(state[1])
    with np.errstate(invalid="ignore", divide="ignore"):
        frequency = np.where(count >= 2, (count - 1) / (last - first), 0.0)
    return np.array(samples), frequency, peak


def locked(samples):
    """True where the ring runs at exactly half the input: sampled once an input period, it
    changes sign and keeps its value, (-1)^n y(n) constant over the whole window. A ring that
    beats slowly against the input drifts over the window and is caught."""
    swing = np.abs(samples).max(axis=0)
    parity = np.where(np.arange(samples.shape[0]) % 2 == 0, 1.0, -1.0)
    strobe = samples * parity.reshape((-1,) + (1,) * (samples.ndim - 1))
    return (np.ptp(strobe, axis=0) < LOCK_TOLERANCE * swing) & (swing > LEAST_SWING)


def divides(p, fin, vpad):
    return locked(run(p, fin, vpad)[0])


def free_frequency(p):
    """The ring's free-running frequency (Hz)."""
    frequency = run(p, np.array([60e9]), np.array([0.0]), free=True)[1][0]
    if not frequency > 0:
        raise ValueError("the model's ring does not oscillate")
    return frequency


def edges(p, vpad, inner, outer, resolution=0.02e9):
    """Lower and upper lock edges (Hz) at vpad: for each side the frequency between `inner`
    (which must divide) and `outer` (which must not) where division stops, by bisection of
    both sides at once. Raises ValueError when a bracket does not hold an edge."""
    inside = np.array(inner, float)
    outside = np.array(outer, float)
    ends = divides(p, np.concatenate([inside, outside]), vpad)
    for side in range(2):
        if not ends[side]:
            raise ValueError(f"the model does not divide at {inside[side] / 1e9:.2f} GHz")
        if ends[2 + side]:
            raise ValueError(f"the model still divides at {outside[side] / 1e9:.2f} GHz: "
                             "the edge lies outside the search")
    while np.max(np.abs(outside - inside)) > resolution:
        middle = (inside + outside) / 2
        good = divides(p, middle, vpad)
        inside = np.where(good, middle, inside)
        outside = np.where(good, outside, middle)
    return (inside + outside) / 2


def least_amplitude(p, fin, high=0.5, resolution=0.002):
    """Least pad amplitude (V peak-to-peak) that divides, for each fin, by bisection between 0
    and `high`; nan where even `high` does not divide."""
    fin = np.asarray(fin, float)
    low = np.zeros(fin.shape)
    top = np.full(fin.shape, high)
    reachable = divides(p, fin, top)
    while np.max(top - low) > resolution:
        middle = (low + top) / 2
        good = divides(p, fin, middle)
        top = np.where(good, middle, top)
        low = np.where(good, low, middle)
    return np.where(reachable, top, np.nan)
