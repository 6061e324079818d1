"""Post-processing of the noise bench (comparator/xschem/tb_noise.sch), called by CACE 2.13 and by
the project's runner as `postprocess(collated_values, condition_set)` once per condition set (the
bench's runs of one condition set, one per seed, collated: tool config `collate: seed`).

The Q-function fit (Comparators in Nanometer CMOS Technology, Section 2.4.2.2, eq. 2.30-2.32): with
input-referred Gaussian noise of standard deviation sigma, the probability that outp wins at input
vid is P(vid) = Phi((vid - mu) / sigma) = 1 - Q((vid - mu) / sigma). The fit is a probit regression
P = Phi(a + b * vid) by maximum likelihood over the decisions (binomial counts per input value;
the log-likelihood is concave in (a, b), Newton's method with step halving); sigma = 1 / b,
mu = -a / b. sigma's confidence interval is the profile-likelihood interval at 95 %: the b where
2 * (l_max - l_profile(b)) = chi2(1 dof, 0.95) = 3.841, mapped to sigma = 1 / b.

collated_values (the data file's columns, one entry per decision, SI units):
  vid     the decision's input inp - inn (V): the bench's noiseless trip point plus a grid offset
  dec_p   1 when outp is high (> vdd/2) and outn low at the end of the evaluation phase, else 0
  dec_n   1 when outn is high and outp low at the end of the evaluation phase, else 0
  prev_p  dec_p of the decision before (the bench's continuous clocking)
  hyst    the noiseless trip point after a forced outp decision minus that after a forced outn
          decision (V; the same on every line of a run)
  vres    the largest |v - vlat| of latn, latp, sn, sp at the end of the reset phase that follows
          those forced decisions (V; the same on every line of a run)
condition_set: the conditions as the bench got them (text), here `ndec` (decisions per input value
per run) and `seed` (the list of the collated runs' seeds, or one seed).

Returns one value per result (SI):
  noise        sigma (V), the specification's row figure
  noise_lo     lower end of sigma's 95 % profile-likelihood interval (V)
  noise_hi     upper end (V)
  noise_mu     mu, the fitted trip point (V)
  noise_hyst   |hyst| / sigma (the reset check: an incomplete reset leaves a memory of the last
               decision, which shows as hysteresis)
  noise_memory the shift of the trip point with the previous decision, from the noisy decisions:
               the fit P = Phi(a + b * vid + c * s), s = +1 after outp, -1 after outn, gives
               h = c / b (V); returned as h / se(h) (a z-score, Fisher information); +-1e6 when
               the decisions after one outcome leave the shift unresolved (memory_fit)
  noise_undecided  the share of decisions with neither or both outputs high at the read-out (the
               evaluation phase too short for them); those decisions are left out of the fit
  noise_decisions  the count of decided decisions in the fit
A fit that cannot decide raises ValueError (never a figure): a missing or garbled column, an
input value without exactly ndec decisions per seed, fewer than MIN_VALUES input values, fewer than
MIN_INTERIOR input values with 0 < P < 1 (all at 0 or 1: sigma unresolved), P falling with vid
(b <= 0: the other output, or the sign of vid reversed), no convergence, a confidence interval
without an upper end.
"""
import math

import numpy as np
from scipy.special import log_ndtr
from scipy.optimize import brentq
from scipy.stats import chi2

MIN_VALUES = 7  # the bench's input values (the issue: >= 7 around the trip point)
MIN_INTERIOR = 2  # input values with 0 < P < 1: with fewer the likelihood has no maximum
LEVEL = 0.95
CHI2_1 = float(chi2.ppf(LEVEL, 1))  # 3.841
COLUMNS = ("vid", "dec_p", "dec_n", "prev_p", "hyst", "vres")
_MAX_ITER = 200
_PHI0 = 1.0 / math.sqrt(2.0 * math.pi)


def _loglik(a, b, x, k, n):
    """Binomial log-likelihood of P = Phi(a + b x) for k successes of n at each x (no constant)."""
    z = a + b * x
    return float(np.sum(k * log_ndtr(z) + (n - k) * log_ndtr(-z)))


def _mills(z):
    """phi(z) / Phi(z), computed stably for large negative z."""
    return np.exp(-0.5 * z * z - log_ndtr(z)) * _PHI0


def _dz(z, k, n):
    """First and second derivative of the log-likelihood in z = a + b x, per input value."""
    lam1 = _mills(z)  # phi/Phi
    lam0 = _mills(-z)  # phi/(1-Phi)
    g = k * lam1 - (n - k) * lam0
    h = -k * lam1 * (z + lam1) - (n - k) * lam0 * (lam0 - z)  # negative: concave
    return g, h


def _newton(X, k, n, start, what):
    """Maximise sum k log Phi(X c) + (n-k) log Phi(-X c) over c; X: (m, p). Returns (c, l, cov)."""
    c = np.array(start, dtype=float)

    def ll(cc):
        z = X @ cc
        return float(np.sum(k * log_ndtr(z) + (n - k) * log_ndtr(-z)))

    cur = ll(c)
    for _ in range(_MAX_ITER):
        z = X @ c
        g, h = _dz(z, k, n)
        grad = X.T @ g
        hess = X.T @ (X * h[:, None])
        try:
            step = np.linalg.solve(hess, -grad)
        except np.linalg.LinAlgError as exc:
            raise ValueError(f"{what}: the fit's Hessian is singular (no maximum)") from exc
        t = 1.0
        while True:
            new = c + t * step
            val = ll(new)
            if np.isfinite(val) and val >= cur - 1e-12:
                break
            t *= 0.5
            if t < 1e-12:
                raise ValueError(f"{what}: the fit did not converge (no ascent along Newton's step)")
        c, prev, cur = new, cur, val
        if np.max(np.abs(t * step)) < 1e-10 * (1.0 + np.max(np.abs(c))) and abs(cur - prev) < 1e-10:
            z = X @ c
            g, h = _dz(z, k, n)
            hess = X.T @ (X * h[:, None])
            cov = np.linalg.inv(-hess)
            if not np.all(np.isfinite(cov)) or np.any(np.diag(cov) <= 0):
                raise ValueError(f"{what}: the fit's information matrix is not positive definite")
            return c, cur, cov
    raise ValueError(f"{what}: the fit did not converge in {_MAX_ITER} Newton steps")


def _column(collated, name):
    if name not in collated:
        raise ValueError(f"the data file has no column {name}")
    try:
        col = np.array([float(v) for v in collated[name]], dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"column {name} holds a value that is not a number") from exc
    if not np.all(np.isfinite(col)):
        raise ValueError(f"column {name} holds a value that is not finite")
    return col


def _count(value, name):
    try:
        num = float(value)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"condition {name} = {value!r} is not a number") from exc
    if not num.is_integer() or num < 1:
        raise ValueError(f"condition {name} = {value!r} is not a positive integer")
    return int(num)


def _scale(vid):
    """A scale for vid (its spread) so that the fit works on numbers of order 1."""
    spread = float(np.max(vid) - np.min(vid))
    if spread <= 0:
        raise ValueError("all decisions at one input value: sigma unresolved")
    return spread


def probit_fit(vid, win, level=LEVEL):
    """Probit fit of decisions `win` (1 = outp won, 0 = outn won) at inputs `vid` (V).

    Returns dict(sigma, lo, hi, mu, se_mu, values, interior, n). Raises ValueError when the fit
    cannot decide (see the module's docstring)."""
    vid = np.asarray(vid, dtype=float)
    win = np.asarray(win, dtype=float)
    if vid.shape != win.shape or vid.ndim != 1 or vid.size == 0:
        raise ValueError("vid and the decisions differ in length or are empty")
    if not np.all((win == 0) | (win == 1)):
        raise ValueError("a decision that is neither 0 nor 1")
    xs, inv = np.unique(vid, return_inverse=True)
    if xs.size < MIN_VALUES:
        raise ValueError(f"{xs.size} input value(s): the fit needs at least {MIN_VALUES}")
    n = np.bincount(inv).astype(float)
    k = np.bincount(inv, weights=win).astype(float)
    interior = int(np.sum((k > 0) & (k < n)))
    if interior < MIN_INTERIOR:
        raise ValueError(f"{interior} input value(s) with 0 < P < 1 (P at 0 or 1 elsewhere): "
                         f"sigma unresolved (the fit needs at least {MIN_INTERIOR})")
    centre = float(np.median(xs))
    s = _scale(xs)
    x = (xs - centre) / s  # scaled input
    X = np.column_stack([np.ones_like(x), x])
    c, lmax, cov = _newton(X, k, n, [0.0, 1.0], "probit fit")
    a, b = float(c[0]), float(c[1])
    if not b > 0:
        raise ValueError(f"P(outp wins) falls as vid rises (slope {b / s:.4g} per V): the other "
                         f"output, or the sign of vid reversed")
    sigma = s / b
    mu = centre - a / b * s
    # se(mu) by the delta method (for the report only)
    jac = np.array([-1.0 / b, a / b ** 2]) * s
    se_mu = float(math.sqrt(jac @ cov @ jac))
    thr = float(chi2.ppf(level, 1))

    def prof(bb):
        """max over a of the log-likelihood at slope bb (1-D concave: Newton)."""
        aa = a * bb / b
        for _ in range(_MAX_ITER):
            z = aa + bb * x
            g, h = _dz(z, k, n)
            G, H = float(np.sum(g)), float(np.sum(h))
            if H >= 0:
                raise ValueError("probit fit: the profile likelihood is not concave")
            st = -G / H
            t = 1.0
            cur = _loglik(aa, bb, x, k, n)
            while _loglik(aa + t * st, bb, x, k, n) < cur - 1e-12:
                t *= 0.5
                if t < 1e-12:
                    raise ValueError("probit fit: the profile likelihood did not converge")
            aa += t * st
            if abs(t * st) < 1e-11 * (1 + abs(aa)):
                return _loglik(aa, bb, x, k, n)
        raise ValueError("probit fit: the profile likelihood did not converge")

    def f(bb):
        return 2.0 * (lmax - prof(bb)) - thr

    # lower end of b (upper end of sigma): between 0 and b
    tiny = b * 1e-6
    if f(tiny) <= 0:
        raise ValueError("sigma's confidence interval has no upper end: the decisions do not "
                         "resolve sigma (too few decisions, or the input values too close together)")
    b_lo = brentq(f, tiny, b, xtol=b * 1e-9)
    hi_b = 2.0 * b
    while f(hi_b) <= 0:
        hi_b *= 2.0
        if hi_b > b * 1e6:
            raise ValueError("sigma's confidence interval has no lower end (decisions separated)")
    b_hi = brentq(f, b, hi_b, xtol=b * 1e-9)
    return {"sigma": sigma, "lo": s / b_hi, "hi": s / b_lo, "mu": mu, "se_mu": se_mu,
            "values": int(xs.size), "interior": interior, "n": int(n.sum()),
            "counts": [(float(xv), int(nn), int(kk)) for xv, nn, kk in zip(xs, n, k)]}


UNRESOLVED_Z = 1e6  # memory z-score when the shift is too large to resolve (past any limit)


def memory_fit(vid, win, prev):
    """The trip point's shift with the previous decision: P = Phi(a + b vid + c s), s = 2 prev - 1.

    Returns (h, se_h) with h = c / b in V (positive: the comparator repeats its last decision).
    When the decisions after one outcome have no input value with 0 < P < 1 (a shift too large for
    the grid, or decisions that all repeat), the shift is unresolved: (+-UNRESOLVED_Z, 1.0), the sign
    that of (share of decisions equal to the previous one) - 1/2, so that the z-score fails any limit."""
    vid = np.asarray(vid, dtype=float)
    win = np.asarray(win, dtype=float)
    s_prev = 2.0 * np.asarray(prev, dtype=float) - 1.0
    if not np.all(np.abs(s_prev) == 1):
        raise ValueError("a previous decision that is neither 0 nor 1")
    keys = np.column_stack([vid, s_prev])
    uk, inv = np.unique(keys, axis=0, return_inverse=True)
    inv = inv.ravel()
    n = np.bincount(inv).astype(float)
    k = np.bincount(inv, weights=win).astype(float)
    for sv in (-1.0, 1.0):
        sel = uk[:, 1] == sv
        if not np.any(sel & (k > 0) & (k < n)):
            repeat = float(np.mean(win == (s_prev > 0)))
            return (UNRESOLVED_Z if repeat >= 0.5 else -UNRESOLVED_Z), 1.0
    centre = float(np.median(np.unique(vid)))
    s = _scale(vid)
    x = (uk[:, 0] - centre) / s
    X = np.column_stack([np.ones_like(x), x, uk[:, 1]])
    c, _, cov = _newton(X, k, n, [0.0, 1.0, 0.0], "memory fit")
    b, cc = float(c[1]), float(c[2])
    if not b > 0:
        raise ValueError("memory fit: P(outp wins) falls as vid rises")
    h = cc / b * s
    jac = np.array([0.0, -cc / b ** 2, 1.0 / b]) * s
    se = float(math.sqrt(jac @ cov @ jac))
    return h, se


def postprocess(collated_values, condition_set):
    cols = {name: _column(collated_values, name) for name in COLUMNS}
    lengths = {name: c.size for name, c in cols.items()}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"the data file's columns differ in length: {lengths}")
    total = lengths["vid"]
    ndec = _count(condition_set.get("ndec"), "ndec")
    seeds = condition_set.get("seed")
    nseed = len(seeds) if isinstance(seeds, (list, tuple)) else 1
    for name in ("dec_p", "dec_n", "prev_p"):
        if not np.all((cols[name] == 0) | (cols[name] == 1)):
            raise ValueError(f"column {name} holds a value that is neither 0 nor 1")
    xs, counts = np.unique(cols["vid"], return_counts=True)
    if np.any(counts != ndec * nseed):
        raise ValueError(f"the data file has {total} decision line(s) at {xs.size} input values, "
                         f"{counts.min()} to {counts.max()} each; the bench runs {nseed} seed(s) x "
                         f"{ndec} decisions at each value")
    dp, dn, pp = cols["dec_p"], cols["dec_n"], cols["prev_p"]
    decided = (dp + dn) == 1
    undecided = int(total - np.count_nonzero(decided))
    fit = probit_fit(cols["vid"][decided], dp[decided])
    sigma = fit["sigma"]
    h, se_h = memory_fit(cols["vid"][decided], dp[decided], pp[decided])
    hyst = float(np.max(np.abs(cols["hyst"])))
    return {
        "noise": [sigma],
        "noise_lo": [fit["lo"]],
        "noise_hi": [fit["hi"]],
        "noise_mu": [fit["mu"]],
        "noise_hyst": [hyst / sigma],
        "noise_memory": [h / se_h],
        "noise_undecided": [undecided / total],
        "noise_decisions": [float(fit["n"])],
    }
