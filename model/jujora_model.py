#!/usr/bin/env python3
"""The Jujora channel's model: its period against the sensor's R, the two-point trim and the
error after it, the conversion time and counts of each gate code, and the spread of a conversion.

The period (design review R21; "Oscillator-Based CMOS Readout Interfaces for Gas Sensing
Applications", section 2.2.2 for which errors calibrate out):

    T(R) = 2 Cint (dV + Vshift) R / (delta g (VREF + Vos) (1 + I_L R / VREF))
           + 2 (td_H(s) + td_L(s)) + 4 Cint / Gm(I)

    dV       VH - VL, the thresholds as the bench applies them
    Vshift   the comparators' static trips less VH and VL (offsets and hysteresis: the upper
             one's with the ramp rising, the lower one's with it falling), and the charge that
             each reversal leaves on Cint (Q_H, Q_L: the switches' and the comparators' charge
             kicks, not traced to their devices), which shifts the thresholds by
             (Q_H + Q_L) / (2 Cint)
    delta    0.1 times the mirror's ratio at the sensor current, the harmonic mean of the source's
             and the sink's (the period sums Cint dV / I over each), measured at each current with
             its bow and its own junctions' leakage
    g        the V2I's current gain: the pass device's drain over its source current (its
             substrate current), with the same harmonic mean
    Vos      the pad's offset from VREF: the V2I's input offset and its loop's finite gain
    I_L      the leakage into the selected input: the pad's clamps and the off switches, and ten
             times the steering switches' junctions on the mirror's outputs
    td(s)    each reversal's delay, from the ramp passing the comparator's static trip to the
             current reversing (comparator, latch and steering), against the ramp's slope
             s = I / Cint
    Gm(I)    the integrator's transconductance at the current that it takes,
             I = delta g (VREF + Vos) (1 + I_L R / VREF) / R: the summing node steps by 2 I / Gm
             at each reversal and the ramp carries it

Each reversal of the drawn core costs l = 2 td + 2 Cint / Gm + Q / I, taken from a run of the core
itself (l, and the summing node's step 2 I / Gm) at the currents of 1 k, 10 k, 100 k and 1 MOhm.
Q, the charge per reversal, comes from the two lowest currents, where it is most of l; what is
left of l less the step is 2 td. So the model meets the core's reversals at the four currents
exactly, and interpolates between them.

Tables (td against log s; log Gm and delta against log I; g and Vos against log R) are read
piecewise linearly between their points and extended along their end segments beyond them: at
100 Ohm (the stretch row) the model extrapolates what was measured at 1 k .. 1 MOhm; the channel
is not simulated there (2 mA through the V2I and 200 uA into a 60 uA integrator).

The trim: T = a R + b through T(1 k) and T(1 M); the error at R is (T(R) - b) / (a R) - 1.

The counter (rtl/jujora_counter.sv): a 10 MHz CLK; gate codes 00 = 25 us after a 50 us wait,
01 = 2.5 ms, 10 = 25 ms, 11 = 250 ms after a 0.5 ms wait; the first rising edge after the wait
arms, the next begins the count, and the conversion ends at the first rising edge at or after the
gate time: n_per = ceil(gate / T) whole periods in n_clk = n_per T / T_CLK clocks. The conversion
time given is the longest, from a start right after a channel change: the wait, up to one period
to the arming edge, the dropped period, the n_per counted periods and the synchroniser's 3 CLK.
A period under 4 CLK is over_range.

The spread of a conversion is an estimate from .noise spectra, not a transient with noise:
ngspice's devices are silent in a transient and it has no periodic noise analysis. Three parts,
as relative 1-sigma errors of the conversion's mean period, taken as the two-sample (Allan)
deviation at the counted time tau = n_per T, so that flicker noise gives a finite spread:
  - the current into the integrator (sensor, mux, V2I and mirror: the .noise of the mean of the
    two mirror outputs at each R), S_y = S_I / I^2, weighted by the linear part of the period:
        sigma^2 = (T_lin / T)^2 Int S_y(f) 2 sin^4(pi f tau) / (pi f tau)^2 df
  - each comparator's input-referred noise v (its first stage's output noise over that stage's
    gain: what the decision sees, band-limited by the first stage): v at a reversal moves the
    threshold by v for the two segments beside it, so the period moves by 2 Cint v / I;
    sampled once a period, the noise below half the oscillation frequency is averaged as above
    and what lies above it is aliased into independent samples, whose mean over n_per periods
    has the variance sigma_v^2 / n_per
  - the reciprocal count's quantisation: the first and last counted edges each fall anywhere in
    a CLK period, T_CLK / sqrt(6) over the counted time.
The integrator's own noise and that of the references (VH, VL, VCM, VREF's sources) is not in
the estimate beyond what the spectra above hold (VREF's 10 kOhm and the thresholds' 10 kOhm are in
them).

Parameters come in a JSON file that the model bench writes (model/model_bench.py), with the keys
that check_params() names; each is required, and a missing, unknown, non-numeric or inconsistent
one is an error (ModelError), never a default.

    python3 model/jujora_model.py PARAMS.json [--csv CURVES.csv] [--r OHM ...]
"""

import argparse
import json
import math
import sys

T_CLK_S = 100e-9                                  # the counter's reference clock, 10 MHz
GATE_CLK = {0: 250, 1: 25_000, 2: 250_000, 3: 2_500_000}   # gate time in CLK, per gate code
WAIT_CLK = {0: 500, 1: 5_000, 2: 5_000, 3: 5_000}          # settling wait in CLK, per gate code
MIN_PERIOD_CLK = 4                                # shorter counted periods are over_range
SYNC_CLK = 3                                      # the synchroniser's latency, at most
CURVE_R_OHM = [m * 10.0 ** e for e in range(2, 6) for m in (1, 2, 5)] + [1e6]   # 1-2-5 steps
SPREAD_R_OHM = (1e3, 1e6)                         # the conversion_spread row's range
ALPHA_S_PER_OHM = 0.5e-9                          # 2 Cint dV / (delta VREF), nominal


class ModelError(Exception):
    """The parameters can't give a model: missing, extra, garbled or inconsistent."""


# --- parameters ------------------------------------------------------------------------------

def _number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ModelError(f"{where}: {value!r} is not finite")
    if positive and not value > 0:
        raise ModelError(f"{where}: {value!r} is not positive")
    return float(value)


def _numbers(value, where, count=None, positive=False, rising=False):
    if not isinstance(value, list) or not value:
        raise ModelError(f"{where}: not a list of numbers")
    values = [_number(v, f"{where}[{k}]", positive) for k, v in enumerate(value)]
    if count is not None and len(values) != count:
        raise ModelError(f"{where}: {len(values)} values where {count} were expected")
    if rising and any(b <= a for a, b in zip(values, values[1:])):
        raise ModelError(f"{where}: not rising")
    return values


def _table(data, where, keys):
    """A dict holding exactly `keys` (name: kind), each checked; kind is 'number', 'positive',
    'list', 'positive list', 'rising list' or 'string'."""
    if not isinstance(data, dict):
        raise ModelError(f"{where}: not a table")
    missing = [k for k in keys if k not in data]
    if missing:
        raise ModelError(f"{where}: missing {', '.join(missing)}")
    extra = [k for k in data if k not in keys]
    if extra:
        raise ModelError(f"{where}: unknown {', '.join(extra)}")
    out = {}
    for key, kind in keys.items():
        name = f"{where}.{key}" if where else key
        value = data[key]
        if kind == "string":
            if not isinstance(value, str) or not value:
                raise ModelError(f"{name}: not a string")
            out[key] = value
        elif kind in ("number", "positive"):
            out[key] = _number(value, name, kind == "positive")
        elif kind == "table":
            out[key] = value
        else:
            out[key] = _numbers(value, name, positive="positive" in kind or "rising" in kind,
                                rising="rising" in kind)
    return out


def read_params(path):
    """The model's parameters from the bench's JSON file, checked."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON: {error}") from None
    return check_params(data)


def check_params(data):
    top = _table(data, "", {
        "corner": "string", "vref_v": "positive", "vh_v": "positive", "vl_v": "positive",
        "trip_h_v": "positive", "trip_l_v": "positive", "cint_f": "positive",
        "mirror": "table", "v2i": "table", "leakage": "table", "reversals": "table",
        "noise_path": "table", "noise_mirror": "table", "noise_comparators": "table"})
    if not top["trip_h_v"] > top["trip_l_v"]:
        raise ModelError("trip_h_v is not above trip_l_v")
    mirror = _table(top["mirror"], "mirror", {
        "i_a": "rising list", "ratio_src": "positive list", "ratio_snk": "positive list"})
    v2i = _table(top["v2i"], "v2i", {
        "r_ohm": "rising list", "vos_v": "list", "gain_src": "positive list",
        "gain_snk": "positive list"})
    leakage = _table(top["leakage"], "leakage", {
        "mux_a": "number", "steer_src_a": "number", "steer_snk_a": "number"})
    rev = _table(top["reversals"], "reversals", {
        "iin_a": "rising list", "upper_l_s": "list", "upper_step_v": "positive list",
        "lower_l_s": "list", "lower_step_v": "positive list"})
    spectra = {}
    for name in ("noise_path", "noise_mirror"):
        spectra[name] = _table(top[name], name, {
            "r_ohm": "rising list", "i_a": "positive list", "f_hz": "rising list",
            "density_a": "table"})
    comp = _table(top["noise_comparators"], "noise_comparators", {
        "f_hz": "rising list", "upper_v": "positive list", "lower_v": "positive list",
        "gain_upper": "positive", "gain_lower": "positive"})
    for table, length_key in ((mirror, "i_a"), (v2i, "r_ohm"), (rev, "iin_a"),
                              (spectra["noise_path"], "r_ohm"),
                              (spectra["noise_mirror"], "r_ohm"), (comp, "f_hz")):
        n = len(table[length_key])
        for key, value in table.items():
            if isinstance(value, list) and len(value) != n and key not in ("density_a", "f_hz"):
                raise ModelError(f"{key}: {len(value)} values where {n} were expected")
    if len(rev["iin_a"]) < 3:
        raise ModelError("reversals: fewer than three currents")
    for name, table in (("mirror", mirror), ("v2i", v2i), ("noise_path", spectra["noise_path"]),
                        ("noise_mirror", spectra["noise_mirror"])):
        if len(table[next(iter(table))]) < 2:
            raise ModelError(f"{name}: fewer than two points")
    for name, table in spectra.items():
        density = table["density_a"]
        if not isinstance(density, list) or len(density) != len(table["r_ohm"]):
            raise ModelError(f"{name}.density_a: one spectrum per resistance expected")
        table["density_a"] = [_numbers(row, f"{name}.density_a[{k}]", len(table["f_hz"]),
                                       positive=True) for k, row in enumerate(density)]
    for key in ("upper_v", "lower_v"):
        if len(comp[key]) != len(comp["f_hz"]):
            raise ModelError(f"noise_comparators.{key}: not one value per frequency")
    top.update(mirror=mirror, v2i=v2i, leakage=leakage, reversals=rev, noise_comparators=comp,
               **spectra)
    return top


# --- tables ----------------------------------------------------------------------------------

def interpolate(x, xs, ys):
    """ys against xs, piecewise linear, extended along the end segments."""
    if len(xs) < 2:
        raise ModelError("a table of fewer than two points")
    k = 1
    while k < len(xs) - 1 and x > xs[k]:
        k += 1
    x0, x1, y0, y1 = xs[k - 1], xs[k], ys[k - 1], ys[k]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def log_interpolate(x, xs, ys):
    """ys against log xs."""
    return interpolate(math.log(x), [math.log(v) for v in xs], ys)


def harmonic(a, b):
    return 2.0 / (1.0 / a + 1.0 / b)


# --- the model -------------------------------------------------------------------------------

class JujoraModel:
    """The period, trim, counts and spread of the channel at one corner, from its parameters."""

    def __init__(self, params):
        p = self.params = params
        self.vref, self.cint = p["vref_v"], p["cint_f"]
        self.dv = p["vh_v"] - p["vl_v"]
        self.vshift_trips = (p["trip_h_v"] - p["vh_v"]) - (p["trip_l_v"] - p["vl_v"])

        # mirror: each output over a tenth of the sensor current, as the mirror run measured it
        m = p["mirror"]
        self.mirror_i = m["i_a"]
        self.ratio_h = [harmonic(a, b) for a, b in zip(m["ratio_src"], m["ratio_snk"])]

        # V2I: the path's gain to the outputs over the mirror's own ratio at the same current
        v = p["v2i"]
        self.v2i_r = v["r_ohm"]
        self.vos = v["vos_v"]
        self.g = []
        for r, gs, gk in zip(v["r_ohm"], v["gain_src"], v["gain_snk"]):
            self.g.append(harmonic(gs, gk) / self.mirror_ratio(self.vref / r))

        # leakage into the selected input: the mux, and ten times the steering junctions'
        # currents on the outputs (the mean of the source's and the sink's, as the period sees
        # them; positive where they add to the output)
        lk = p["leakage"]
        self.i_leak_mux = lk["mux_a"]
        self.i_leak_steer = 10 * (lk["steer_src_a"] + lk["steer_snk_a"]) / 2
        self.i_leak = self.i_leak_mux + self.i_leak_steer

        # reversals of the core: current on the integrator at each ideal sensor current
        rev = p["reversals"]
        self.rev_iin = rev["iin_a"]
        self.rev_i = [self.mirror_ratio(i) * i / 10 for i in rev["iin_a"]]
        steps = [(a + b) / 2 for a, b in zip(rev["upper_step_v"], rev["lower_step_v"])]
        # the step is (I_src + I_snk) / Gm, 2 I / Gm with I their mean
        self.gm_i = self.rev_i
        self.gm = [2 * i / s for i, s in zip(self.rev_i, steps)]
        # charge per reversal from the two lowest currents: l = A + Q / I, A alike at both
        order = sorted(range(len(self.rev_i)), key=lambda k: self.rev_i[k])
        lo, hi = order[0], order[1]
        self.q = {}
        for side in ("upper", "lower"):
            l = rev[f"{side}_l_s"]
            self.q[side] = (l[lo] - l[hi]) / (1 / self.rev_i[lo] - 1 / self.rev_i[hi])
        self.vshift_charge = (self.q["upper"] + self.q["lower"]) / (2 * self.cint)
        self.vshift = self.vshift_trips + self.vshift_charge
        # td at each slope: what is left of l after the charge and the step
        self.td_s = [i / self.cint for i in self.rev_i]
        self.td = {}
        for side in ("upper", "lower"):
            l = rev[f"{side}_l_s"]
            self.td[side] = [(lk_ - self.q[side] / i) / 2 - self.cint / self.gm_at(i)
                             for lk_, i in zip(l, self.rev_i)]
        self._sorted_td = sorted(range(len(self.td_s)), key=lambda k: self.td_s[k])

    # --- the parts --------------------------------------------------------------------------
    def mirror_ratio(self, i_sensor):
        """The mirror's ratio (harmonic mean of source and sink) at a sensor current."""
        return log_interpolate(i_sensor, self.mirror_i, self.ratio_h)

    def v2i_offset(self, r):
        return log_interpolate(r, self.v2i_r, self.vos)

    def v2i_gain(self, r):
        return log_interpolate(r, self.v2i_r, self.g)

    def gm_at(self, i):
        order = sorted(range(len(self.gm_i)), key=lambda k: self.gm_i[k])
        xs = [self.gm_i[k] for k in order]
        ys = [math.log(self.gm[k]) for k in order]
        return math.exp(log_interpolate(i, xs, ys))

    def td_at(self, side, s):
        xs = [self.td_s[k] for k in self._sorted_td]
        ys = [self.td[side][k] for k in self._sorted_td]
        return log_interpolate(s, xs, ys)

    def delta_g(self, r):
        """delta g: 0.1 x the mirror's ratio x the V2I's current gain, at R."""
        i_sensor = (self.vref + self.v2i_offset(r)) / r
        return 0.1 * self.mirror_ratio(i_sensor) * self.v2i_gain(r)

    def current(self, r):
        """The current that the integrator takes at R (the mean of source and sink)."""
        return (self.delta_g(r) * (self.vref + self.v2i_offset(r))
                * (1 + self.i_leak * r / self.vref) / r)

    # --- the period --------------------------------------------------------------------------
    def parts(self, r):
        """The period's terms at R, in s: linear, delays, step, and the whole."""
        if not r > 0:
            raise ModelError(f"R = {r!r} is not positive")
        vos = self.v2i_offset(r)
        linear = (2 * self.cint * (self.dv + self.vshift) * r
                  / (self.delta_g(r) * (self.vref + vos) * (1 + self.i_leak * r / self.vref)))
        i = self.current(r)
        s = i / self.cint
        delays = 2 * (self.td_at("upper", s) + self.td_at("lower", s))
        step = 4 * self.cint / self.gm_at(i)
        return {"linear": linear, "delays": delays, "step": step, "period": linear + delays + step}

    def period(self, r):
        return self.parts(r)["period"]

    # --- the trim ----------------------------------------------------------------------------
    def trim(self, r1=1e3, r2=1e6):
        """(a, b) of T = a R + b through the periods at r1 and r2."""
        t1, t2 = self.period(r1), self.period(r2)
        a = (t2 - t1) / (r2 - r1)
        if not a > 0:
            raise ModelError("the period does not rise with R between the trim points")
        return a, t1 - a * r1

    def trim_error(self, r, r1=1e3, r2=1e6):
        """Relative error after the two-point trim at R (a fraction)."""
        a, b = self.trim(r1, r2)
        return (self.period(r) - b) / (a * r) - 1

    # --- the counter ---------------------------------------------------------------------------
    def conversion(self, r, code):
        """(longest conversion time in s, n_per, n_clk, over_range) at R for a gate code."""
        if code not in GATE_CLK:
            raise ModelError(f"gate code {code!r} is not 0..3")
        t = self.period(r)
        n_per = math.ceil(GATE_CLK[code] * T_CLK_S / t)
        n_clk = n_per * t / T_CLK_S
        t_conv = WAIT_CLK[code] * T_CLK_S + 2 * t + n_per * t + SYNC_CLK * T_CLK_S
        return t_conv, n_per, n_clk, t < MIN_PERIOD_CLK * T_CLK_S

    # --- the spread ----------------------------------------------------------------------------
    def spread(self, r, code=3):
        """Relative 1-sigma spread of a conversion at R (a fraction), and its parts."""
        parts = self.parts(r)
        t, t_lin = parts["period"], parts["linear"]
        _, n_per, _, _ = self.conversion(r, code)
        tau = n_per * t
        i = self.current(r)
        # current noise: the two-sample variance of the current's mean over tau, at each R of
        # the spectra; between them log sigma^2 against log R
        weight = (t_lin / t) ** 2
        var_current = weight * self._current_variance("noise_path", r, tau)
        var_mirror = weight * self._current_variance("noise_mirror", r, tau)
        # comparators: threshold noise, (2 Cint / (I T)) v for each
        comp = self.params["noise_comparators"]
        f_nyq = 1 / (2 * t)
        scale = (2 * self.cint / (i * t)) ** 2
        var_comp = 0.0
        for key, gain in (("upper_v", comp["gain_upper"]), ("lower_v", comp["gain_lower"])):
            psd = [(d / gain) ** 2 for d in comp[key]]
            low = allan_variance(comp["f_hz"], psd, tau, f_max=f_nyq)
            high = band_power(comp["f_hz"], psd, f_nyq) / n_per
            var_comp += scale * (low + high)
        var_quant = (T_CLK_S / math.sqrt(6) / tau) ** 2
        total = math.sqrt(var_current + var_comp + var_quant)
        return total, {"current": math.sqrt(var_current), "comparators": math.sqrt(var_comp),
                       "quantisation": math.sqrt(var_quant), "mirror": math.sqrt(var_mirror)}

    def _current_variance(self, name, r, tau):
        spectra = self.params[name]
        var = []
        for i_out, density in zip(spectra["i_a"], spectra["density_a"]):
            psd = [(d / i_out) ** 2 for d in density]
            var.append(allan_variance(spectra["f_hz"], psd, tau))
        return math.exp(log_interpolate(r, spectra["r_ohm"], [math.log(v) for v in var]))


# --- noise folding -----------------------------------------------------------------------------

def _psd_at(f, fs, psd):
    """A spectrum at f, log-log between its points (f inside fs)."""
    return math.exp(log_interpolate(f, fs, [math.log(p) for p in psd]))


def allan_variance(fs, psd, tau, f_max=None):
    """Int_0^f_max S(f) 2 sin^4(pi f tau) / (pi f tau)^2 df for a one-sided spectrum S given at
    fs (log-log between points). Below fs[0] S is extended along its lowest two points' slope
    (the kernel goes as f^2 there); above fs[-1] or f_max nothing is counted. The kernel is
    exact up to f tau = 3 and its mean over the oscillation, 0.75 / (pi f tau)^2, above."""
    f_top = fs[-1] if f_max is None else min(f_max, fs[-1])
    if not tau > 0:
        raise ModelError("tau is not positive")
    total = 0.0
    f_lo = fs[0]
    if f_top > f_lo:
        steps = max(2, int(200 * math.log10(f_top / f_lo)))
        ratio = (f_top / f_lo) ** (1 / steps)
        prev_f, prev_g = None, None
        for k in range(steps + 1):
            f = f_lo * ratio ** k
            x = math.pi * f * tau
            kernel = 2 * math.sin(x) ** 4 / x ** 2 if f * tau < 3 else 0.75 / x ** 2
            g = _psd_at(f, fs, psd) * kernel
            if prev_f is not None:
                total += (g + prev_g) / 2 * (f - prev_f)
            prev_f, prev_g = f, g
    # below the lowest point: S = S0 (f / f0)^-a, kernel 2 (pi f tau)^2
    f0 = fs[0]
    slope = -math.log(psd[1] / psd[0]) / math.log(fs[1] / fs[0])
    if slope >= 3:
        raise ModelError("the spectrum rises too steeply at its low end to be integrated")
    top = min(f0, f_top)
    total += 2 * (math.pi * tau) ** 2 * psd[0] * f0 ** slope * top ** (3 - slope) / (3 - slope)
    return total


def band_power(fs, psd, f_from):
    """Int_f_from^fs[-1] S(f) df, log-log between points."""
    if f_from >= fs[-1]:
        return 0.0
    f_from = max(f_from, fs[0])
    steps = max(2, int(50 * math.log10(fs[-1] / f_from)))
    ratio = (fs[-1] / f_from) ** (1 / steps)
    total, prev = 0.0, None
    for k in range(steps + 1):
        f = f_from * ratio ** k
        value = _psd_at(f, fs, psd)
        if prev is not None:
            total += (value + prev[1]) / 2 * (f - prev[0])
        prev = (f, value)
    return total


# --- figures -----------------------------------------------------------------------------------

def figures(model):
    """The model's figures: a dict of name -> value, and the curve rows for the datasheet."""
    out = {}
    parts = model.parts(1e4)
    out["period_10k_us"] = parts["period"] * 1e6
    out["linear_10k_us"] = parts["linear"] * 1e6
    out["delays_10k_ns"] = parts["delays"] * 1e9
    out["step_10k_ns"] = parts["step"] * 1e9
    out["err_10k_pct"] = 100 * model.trim_error(1e4)
    out["err_100k_pct"] = 100 * model.trim_error(1e5)
    out["err_max_pct"] = max(abs(out["err_10k_pct"]), abs(out["err_100k_pct"]))
    out["err_100ohm_pct"] = abs(100 * model.trim_error(100.0))
    rows = []
    for r in CURVE_R_OHM:
        t_conv, _, _, _ = model.conversion(r, 3)
        sigma, _ = model.spread(r, 3)
        rows.append({"r_ohm": r, "period_us": model.period(r) * 1e6,
                     "err_trim_pct": 100 * model.trim_error(r), "spread_pct": 100 * sigma,
                     "conv_ms_gate11": t_conv * 1e3})
    in_range = [row for row in rows if SPREAD_R_OHM[0] <= row["r_ohm"] <= SPREAD_R_OHM[1]]
    worst = max(in_range, key=lambda row: row["spread_pct"])
    out["spread_pct"] = worst["spread_pct"]
    out["spread_worst_r_ohm"] = worst["r_ohm"]
    _, sp = model.spread(worst["r_ohm"], 3)
    out["spread_current_pct"] = 100 * sp["current"]
    out["spread_comparators_pct"] = 100 * sp["comparators"]
    out["spread_quantisation_pct"] = 100 * sp["quantisation"]
    out["spread_mirror_pct"] = 100 * sp["mirror"]
    out["err_trim_max_1k_1m_pct"] = max(abs(row["err_trim_pct"]) for row in in_range)
    for code in range(4):
        t_conv, n_per, n_clk, _ = model.conversion(1e4, code)
        out[f"conv_10k_gate{code:02b}_ms"] = t_conv * 1e3
        out[f"n_per_10k_gate{code:02b}"] = n_per
        out[f"n_clk_10k_gate{code:02b}"] = round(n_clk)
    out["r_min_count_ohm"] = min(row["r_ohm"] for row in rows
                                 if not model.conversion(row["r_ohm"], 3)[3])
    out["cint_pf"] = model.cint * 1e12
    out["vshift_mv"] = model.vshift * 1e3
    out["vshift_trips_mv"] = model.vshift_trips * 1e3
    out["vshift_charge_mv"] = model.vshift_charge * 1e3
    out["q_upper_fc"] = model.q["upper"] * 1e15
    out["q_lower_fc"] = model.q["lower"] * 1e15
    out["i_leak_na"] = model.i_leak * 1e9
    out["i_leak_mux_na"] = model.i_leak_mux * 1e9
    out["i_leak_steer_na"] = model.i_leak_steer * 1e9
    out["v2i_gain_10k_ppm"] = (model.v2i_gain(1e4) - 1) * 1e6
    out["v2i_gain_1m_ppm"] = (model.v2i_gain(1e6) - 1) * 1e6
    out["vos_10k_uv"] = model.v2i_offset(1e4) * 1e6
    out["gm_10k_ms"] = model.gm_at(model.current(1e4)) * 1e3
    s = model.current(1e4) / model.cint
    out["td_upper_10k_ns"] = model.td_at("upper", s) * 1e9
    out["td_lower_10k_ns"] = model.td_at("lower", s) * 1e9
    return out, rows


CSV_HEADER = "r_ohm,period_us,err_trim_pct,spread_pct,conv_ms_gate11"


def write_curves(rows, path):
    with open(path, "w") as handle:
        handle.write(CSV_HEADER + "\n")
        for row in rows:
            handle.write(f"{row['r_ohm']:g},{row['period_us']:.6f},{row['err_trim_pct']:.5f},"
                         f"{row['spread_pct']:.6f},{row['conv_ms_gate11']:.4f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("params", help="the model bench's JSON parameter file")
    parser.add_argument("--csv", help="write the datasheet's curves here")
    parser.add_argument("--r", type=float, action="append", default=[],
                        help="also print the period and trim error at this R (Ohm)")
    args = parser.parse_args(argv)
    model = JujoraModel(read_params(args.params))
    out, rows = figures(model)
    print("note: the spread is an estimate from .noise spectra; "
          "at 100 Ohm the model extrapolates its 1 k .. 1 MOhm tables")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    for r in args.r:
        print(f"period_{r:g}_us = {model.period(r) * 1e6:.6g}")
        print(f"err_{r:g}_pct = {100 * model.trim_error(r):.6g}")
    if args.csv:
        write_curves(rows, args.csv)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        print(f"jujora_model.py: error: {error}", file=sys.stderr)
        sys.exit(1)
