#!/usr/bin/env python3
"""Figures that the benches derive from what ngspice wrote: the project's measurement code.

Each command reads one file that a deck wrote with ngspice's wrdata or print into its run folder,
and prints figures as `name = number` for signoff. Any missing, empty, short or garbled input is an
error (exit status 1), never a figure.

    measure.py pm FILE...         phase margin of a loop gain T(f) (wrdata of real(T) and imag(T));
                                  with several files (one loop each), the worst of them
    measure.py trim FILE          two-point trim at 1 k and 1 M, errors at 10 k and 100 k
    measure.py spread FILE NAME   largest change of a period over a set of conditions, in %
    measure.py reading FILE       resistance read from the counter's n_per and n_clk
    measure.py startup T0 THRESHOLD FILE...
                                  start-up time: from T0 to the end of the first period that is
                                  within 1 % of the final period, with every later one; with
                                  several files (one start-up case each), the slowest
    measure.py settle T0 FILE     settling time: from T0 until a signal stays within 1 % of its
                                  final value (the mean of the record's last tenth)
"""

import math
import os
import sys

ALPHA_S_PER_OHM = 0.5e-9      # T = alpha R: 2 Cint dV / (delta VREF) = 2 x 10 pF x 0.5 V / (0.1 x 0.2 V)
CLK_PERIOD_S = 100e-9         # the counter's reference clock, 10 MHz


class BadInput(Exception):
    """The file can't give the figure: missing, empty, short or garbled."""


def numbers(path, columns):
    """The rows of a whitespace-separated file of numbers, each with exactly `columns` values."""
    try:
        text = open(path).read()
    except OSError as error:
        raise BadInput(f"{path}: {error.strerror}") from None
    rows = []
    for count, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            raise BadInput(f"{path}:{count}: {len(words)} values where {columns} were expected")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BadInput(f"{path}:{count}: not a number: {line.strip()!r}") from None
        if not all(map(math.isfinite, row)):
            raise BadInput(f"{path}:{count}: not a finite number: {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise BadInput(f"{path}: no data")
    return rows


def named(path):
    """`name value` pairs, one a line (as a deck's echo writes them), as a dict."""
    found = {}
    for row_text in open_lines(path):
        words = row_text.split()
        if len(words) != 2:
            raise BadInput(f"{path}: expected 'name value', got {row_text!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise BadInput(f"{path}: not a number: {row_text!r}") from None
        if not math.isfinite(value):
            raise BadInput(f"{path}: not a finite number: {row_text!r}")
        if words[0] in found:
            raise BadInput(f"{path}: {words[0]} given twice")
        found[words[0]] = value
    if not found:
        raise BadInput(f"{path}: no data")
    return found


def open_lines(path):
    try:
        with open(path) as f:
            return [line.strip() for line in f if line.strip()]
    except OSError as error:
        raise BadInput(f"{path}: {error.strerror}") from None


def phase_margin(points):
    """(pm_deg, f_cross_hz, a0_db) of a loop gain given as (f, re, im) rows, f rising.

    T is the return ratio, positive and large at low frequency. The phase is unwrapped from the
    first point; the margin is 180 deg plus the phase where |T| falls through 1, taken at the
    lowest margin if |T| crosses 1 more than once.
    """
    if len(points) < 3:
        raise BadInput("fewer than three frequencies")
    freqs = [f for f, _, _ in points]
    if any(b <= a for a, b in zip(freqs, freqs[1:])) or freqs[0] <= 0:
        raise BadInput("frequencies are not positive and rising")
    mags = [math.hypot(re, im) for _, re, im in points]
    if min(mags) <= 0:
        raise BadInput("a zero loop gain")
    phases, last = [], None
    for _, re, im in points:
        angle = math.degrees(math.atan2(im, re))
        if last is not None:
            angle += 360 * round((last - angle) / 360)
        phases.append(angle)
        last = angle
    if mags[0] <= 1:
        raise BadInput(f"|T| = {mags[0]:.3g} at the lowest frequency: no loop gain to cross over")
    if abs(phases[0]) > 45:
        raise BadInput(f"T has a phase of {phases[0]:.0f} deg at the lowest frequency: not a return ratio")
    crossings = []
    for i in range(len(points) - 1):
        if mags[i] >= 1 > mags[i + 1]:
            share = math.log(mags[i]) / (math.log(mags[i]) - math.log(mags[i + 1]))
            f_cross = math.exp(math.log(freqs[i]) + share * (math.log(freqs[i + 1]) - math.log(freqs[i])))
            phase = phases[i] + share * (phases[i + 1] - phases[i])
            crossings.append((180 + phase, f_cross))
    if not crossings:
        raise BadInput("|T| never falls through 1 in the swept range")
    pm, f_cross = min(crossings)
    return pm, f_cross, 20 * math.log10(mags[0])


def worst_margin(loops):
    """(pm_deg, f_cross_hz, a0_db) of the loop with the lowest phase margin among several."""
    if not loops:
        raise BadInput("no loop given")
    return min((phase_margin(points) for points in loops), key=lambda result: result[0])


def loop_points(path):
    """Rows (f, re, im) from wrdata of real(T) and imag(T): columns f re f im."""
    rows = numbers(path, 4)
    for row in rows:
        if row[0] != row[2]:
            raise BadInput(f"{path}: the two columns of frequency differ ({row[0]:g}, {row[2]:g})")
    return [(f, re, im) for f, re, f2, im in rows]


def trim(periods):
    """Errors in % at 10 k and 100 k after a two-point trim T = a R + b at 1 k and 1 M.

    periods: {resistance in Ohm: period in s} holding 1e3, 1e4, 1e5 and 1e6.
    """
    for r in (1e3, 1e4, 1e5, 1e6):
        if r not in periods:
            raise BadInput(f"no period at {r:g} Ohm")
        if not periods[r] > 0:
            raise BadInput(f"period at {r:g} Ohm is not positive")
    a = (periods[1e6] - periods[1e3]) / (1e6 - 1e3)
    if not a > 0:
        raise BadInput("the period does not rise with R between 1 k and 1 M")
    b = periods[1e3] - a * 1e3
    errors = {r: 100 * ((periods[r] - b) / a / r - 1) for r in (1e4, 1e5)}
    return errors[1e4], errors[1e5], max(abs(errors[1e4]), abs(errors[1e5]))


def spread(values, reference):
    """Largest minus smallest of the values, in % of the reference value."""
    if len(values) < 2:
        raise BadInput("fewer than two values")
    if not reference > 0:
        raise BadInput("the reference value is not positive")
    return 100 * (max(values) - min(values)) / reference


def waveform(path):
    """Rows (t, v) from wrdata of one vector (columns t v), t rising."""
    rows = [(t, v) for t, v in numbers(path, 2)]
    times = [t for t, _ in rows]
    if len(rows) < 3 or any(b <= a for a, b in zip(times, times[1:])):
        raise BadInput(f"{path}: fewer than three points, or time not rising")
    return rows


def rising_edges(rows, threshold):
    """Times at which v rises through the threshold, by linear interpolation."""
    edges = []
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        if v0 < threshold <= v1:
            edges.append(t0 + (threshold - v0) / (v1 - v0) * (t1 - t0))
    return edges


START_BAND = 0.01             # a period counts as started within 1 % of the final one


def start_time(edges, t0):
    """Time from t0 to the end of the first period within 1 % of the final period, all later
    periods within it too. The final period is the mean of the last two."""
    if len(edges) < 5:
        raise BadInput(f"{len(edges)} rising edges: too few to find a final period")
    periods = [b - a for a, b in zip(edges, edges[1:])]
    final = (periods[-1] + periods[-2]) / 2
    first_good = len(periods)
    for k in range(len(periods) - 1, -1, -1):
        if abs(periods[k] / final - 1) > START_BAND:
            break
        first_good = k
    if first_good > len(periods) - 3:
        raise BadInput("the last periods are not within 1 % of each other: not started in the record")
    return edges[first_good + 1] - t0


def settle_time(rows, t0, band=0.01, spike=0.0):
    """Time from t0 until v stays within band of its final value (the median of the record's
    last tenth). An excursion out of the band that is back inside it within `spike` seconds (a
    switching spike of the circuit around, not a settling) is passed over."""
    t_end = rows[-1][0]
    tail = sorted(v for t, v in rows if t >= t_end - 0.1 * (t_end - rows[0][0]))
    final = tail[len(tail) // 2]
    if final == 0:
        raise BadInput("the final value is zero: no band to settle in")
    last_out = None
    out_since = None
    for t, v in rows:
        if t < t0:
            continue
        if abs(v / final - 1) > band:
            if out_since is None:
                out_since = t
        elif out_since is not None:
            if t - out_since > spike:
                last_out = t
            out_since = None
    if out_since is not None:
        raise BadInput("still outside the band at the record's end: not settled")
    if last_out is None:
        return 0.0, final
    if last_out >= t_end - 0.1 * (t_end - rows[0][0]):
        raise BadInput("still outside the band in the record's last tenth: not settled")
    return last_out - t0, final


def reading(n_per, n_clk, r_true):
    """Relative error in % of R = n_clk T_clk / (n_per alpha) against the sensor's R."""
    if n_per < 1 or n_clk < 1 or n_per != int(n_per) or n_clk != int(n_clk):
        raise BadInput(f"counts must be whole and positive: n_per = {n_per:g}, n_clk = {n_clk:g}")
    r_read = n_clk * CLK_PERIOD_S / (n_per * ALPHA_S_PER_OHM)
    return r_read, 100 * (r_read / r_true - 1)


def main(argv):
    if len(argv) < 3:
        raise BadInput(__doc__.strip())
    command, path = argv[1], argv[2]
    if command == "pm":
        pm, f_cross, a0 = worst_margin([loop_points(name) for name in argv[2:]])
        print(f"pm_deg = {pm:.4f}\nugf_khz = {f_cross / 1e3:.4f}\na0_db = {a0:.3f}")
    elif command == "trim":
        given = named(path)
        periods = {float(name[1:]): value for name, value in given.items() if name.startswith("t")}
        err_10k, err_100k, err_max = trim(periods)
        print(f"err_10k_pct = {err_10k:.5f}\nerr_100k_pct = {err_100k:.5f}\nerr_max_pct = {err_max:.5f}")
    elif command == "spread":
        if len(argv) != 4:
            raise BadInput("spread FILE NAME: NAME is the figure to print")
        given = named(path)
        if "ref" not in given:
            raise BadInput(f"{path}: no 'ref' line")
        values = [value for name, value in given.items() if name != "ref"]
        print(f"{argv[3]} = {spread(values, given['ref']):.5f}")
    elif command == "reading":
        given = named(path)
        for name in ("n_per", "n_clk", "r_ohm", "status"):
            if name not in given:
                raise BadInput(f"{path}: no {name} line")
        if given["status"] != 0:
            raise BadInput(f"{path}: the conversion ended with status {given['status']:g}, not ok")
        r_read, err = reading(given["n_per"], given["n_clk"], given["r_ohm"])
        print(f"r_read_ohm = {r_read:.2f}\nr_err_pct = {err:.5f}")
    elif command == "startup":
        if len(argv) < 5:
            raise BadInput("startup T0 THRESHOLD FILE...")
        t0, threshold = float(argv[2]), float(argv[3])
        worst = max(start_time(rising_edges(waveform(name), threshold), t0) for name in argv[4:])
        print(f"t_start_us = {worst * 1e6:.4f}")
    elif command == "settle":
        args = argv[3:]
        spike = 0.0
        if args[:1] == ["--spikes"]:
            if len(args) < 2:
                raise BadInput("settle T0 [--spikes SECONDS] FILE [FILE ...]")
            spike, args = float(args[1]), args[2:]
        if not args:
            raise BadInput("settle T0 [--spikes SECONDS] FILE [FILE ...]")
        times = []
        for name in args:
            t_settle, final = settle_time(waveform(name), float(argv[2]), spike=spike)
            stem = os.path.splitext(os.path.basename(name))[0]
            if len(args) > 1:
                print(f"t_settle_{stem}_us = {t_settle * 1e6:.4f}\nfinal_{stem} = {final:.6g}")
            times.append(t_settle)
        print(f"t_settle_us = {max(times) * 1e6:.4f}")
        if len(args) == 1:
            print(f"final = {final:.6g}")
    else:
        raise BadInput(f"unknown command {command!r}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BadInput as error:
        print(f"measure.py: error: {error}", file=sys.stderr)
        sys.exit(1)
