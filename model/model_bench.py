#!/usr/bin/env python3
"""The `model` command bench of the sign-off: block runs at one corner give the model its
parameters; one transistor run of the whole channel at 10 kOhm checks its period.

Run by signoff (signoff/jujora.toml, bench `model`) once a corner, from the project's root, with
SIGNOFF_DIR (the run's folder, where it works), SIGNOFF_HEADER (models, temperature, options and
the corner's parameters) and SIGNOFF_NETLIST (the cells, the drawn core and mirror extracted)
set. Each deck in model/ is composed as the header, the cells and the deck, and run by ngspice in
SIGNOFF_DIR, one thread each: channel_10k.sp beside the others, which run one after another:

    comparators.sp     the comparators' static trips and input-referred noise (schematic)
    core_reversals.sp  the drawn core's reversals at 1 k .. 1 MOhm: l, the summing node's step,
                       the ramp's slopes (needs the trips)
    mirror.sp          the mirror's ratios, its outputs at zero current, its noise
    v2i.sp             the V2I's offset and current gain at each sensor, the input path's noise
    leakage.sp         the mux's leakage, the steering switches' junctions on the outputs
    channel_10k.sp     the whole channel as transistors at 10 kOhm: the period to meet

A deck whose ngspice exits with an error, prints an error, a failed measure, a time step too
small or an operating point that fell back to a transient one, or leaves out a figure or a file
that the model needs, fails the bench (exit status 1, the cause on stderr). The parameters go to
$SIGNOFF_DIR/model_params.json, the model (model/jujora_model.py) reads them back, and the bench
prints its figures as `name = number` (signoff reads them as model.NAME) and writes
$SIGNOFF_DIR/model_curves.csv for the datasheet:

    period_err_pct   |model - transistor| / transistor period at 10 kOhm, in %
    spread_pct       worst 1-sigma spread of a 250 ms conversion over 1 k .. 1 MOhm, in %
                     (an estimate from .noise spectra)
    err_100ohm_pct   |error after the two-point trim| at 100 Ohm, in % (the model extrapolates)
and, for information, the model's other figures and its parameters.
"""

import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import jujora_model as jm  # noqa: E402
import measure as bench_measure  # noqa: E402  (benches/measure.py: its file reader)

R_POINTS = (1e3, 1e4, 1e5, 1e6)            # the sensors of the block runs
IIN_POINTS = (2e-4, 2e-5, 2e-6, 2e-7)      # their currents at VREF = 0.2 V
VREF_V, VH_V, VL_V = 0.2, 1.3, 0.8         # the references as the fixtures apply them

# lines of an ngspice log that void its results (a pause that a deck's `stop when` asked for
# does not: benches/cap_case.inc ends its run so)
BAD_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|"
                      r"interrupted due to error|[Tt]imestep too small|failed!|"
                      r"doAnalyses:(?! pause requested$)|"
                      r"no such vector|Unable to open|is not a valid .* line|"
                      r"^Undefined parameter|Too (few|many) parameters")
# an operating point that ngspice found only by its transient fallback may leave a latch or a
# loop unsettled: it fails a deck, except inside a DC sweep that the deck marks (a comparator's
# snap, where the sweep's next point starts from it)
FALLBACK = "Transient op finished"
SWEEPS, SWEEPS_DONE = "model: dc sweeps", "model: dc sweeps done"


SECONDS = {}                               # each deck's wall time, for the report


class BenchError(Exception):
    """A run failed or left out what the model needs."""


def environment():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set: run this bench through signoff")
    return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def run_deck(name, params=None, decks=HERE):
    """Compose DECKS/NAME.sp (model/ unless named) with the header and the cells, run it in
    SIGNOFF_DIR, return its log's text."""
    folder, header, netlist = environment()
    with open(os.path.join(decks, f"{name}.sp")) as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    text = [f"* {name} at {os.environ['SIGNOFF_CORNER']}: {lines[0]}",
            f'.include "{header}"', f'.include "{netlist}"']
    text += [f".param {key}={value!r}" for key, value in (params or {}).items()]
    text += body + [".end", ""]
    deck = os.path.join(folder, f"{name}.cir")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write("\n".join(text))
    env = dict(os.environ, ROOT=ROOT)
    start = time.time()
    with open(log, "w") as out:
        # stdbuf: a message on stderr must not land inside a printed number
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck], cwd=folder, env=env,
                              stdout=out, stderr=subprocess.STDOUT)
    SECONDS[name] = time.time() - start
    with open(log) as handle:
        result = handle.read()
    return check_log(name, result, done.returncode, log)


def check_log(name, text, returncode, log):
    """The log's text if the run is good; BenchError with the first cause if not."""
    bad, sweeping = [], False
    for line in text.splitlines():
        if line.strip() in (SWEEPS, SWEEPS_DONE):
            sweeping = line.strip() == SWEEPS
        elif BAD_LINE.search(line) or FALLBACK in line and not sweeping:
            bad.append(line.strip())
    if returncode != 0 or bad:
        cause = bad[0] if bad else f"ngspice exit status {returncode}"
        raise BenchError(f"{name}: {cause} (see {log})")
    return text


def printed(log_text, name, deck):
    """The value of `name = number` as ngspice's print left it in a log (the last one)."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log_text)
    if not found:
        raise BenchError(f"{deck}: printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise BenchError(f"{deck}: {name} = {found[-1]!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{deck}: {name} is not finite")
    return value


def rows(path, columns, count):
    """A file of whitespace-separated numbers that a deck wrote: `count` rows (any number if
    None) of `columns` values (read by benches/measure.py's reader)."""
    try:
        out = bench_measure.numbers(path, columns)
    except bench_measure.BadInput as error:
        raise BenchError(str(error)) from None
    if count is not None and len(out) != count:
        raise BenchError(f"{path}: {len(out)} rows where {count} were expected")
    return out


def spectrum(path):
    """(f, density) from a wrdata of one noise spectrum."""
    data = rows(path, 2, None)
    fs = [f for f, _ in data]
    if len(data) < 20 or any(b <= a for a, b in zip(fs, fs[1:])) or fs[0] <= 0:
        raise BenchError(f"{path}: not a rising frequency sweep of at least 20 points")
    if any(d <= 0 for _, d in data):
        raise BenchError(f"{path}: a density that is not positive")
    return fs, [d for _, d in data]


def by_key(table, key, where):
    """{key: row} of rows whose first column is the key, each once."""
    out = {}
    for row in table:
        if row[0] in out:
            raise BenchError(f"{where}: {row[0]:g} given twice")
        out[row[0]] = row
    missing = [k for k in key if k not in out]
    if missing:
        raise BenchError(f"{where}: nothing at {', '.join(f'{k:g}' for k in missing)}")
    return out


def harmonic(a, b):
    return 2.0 / (1.0 / a + 1.0 / b)


def measure():
    """Run the block decks and the channel; return (params, transistor period, extras)."""
    folder = environment()[0]

    def here(name):
        return os.path.join(folder, name)

    def spectra(stem):
        """The four spectra STEM_1e3.txt .. STEM_1e6.txt that a deck wrote, in R_POINTS' order."""
        return [spectrum(here(f"{stem}_{r:.0e}.txt".replace("e+0", "e"))) for r in R_POINTS]

    extras = {}
    # the whole channel runs beside the block runs (a second ngspice process, one thread each):
    # it needs nothing from them, and the two long runs (it and the core's reversals) overlap
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    channel = pool.submit(run_deck, "channel_10k")
    try:
        return block_runs(here, spectra, extras, channel)
    finally:
        pool.shutdown(wait=True)


def block_runs(here, spectra, extras, channel):
    """The block runs in sequence, then the channel's run (started by measure())."""
    # comparators: trips, noise
    log = run_deck("comparators")
    trip_h = printed(log, "trh_r", "comparators")
    trip_l = printed(log, "trl_f", "comparators")
    gain_h = printed(log, "gain_h", "comparators")
    gain_l = printed(log, "gain_l", "comparators")
    f_h, noise_h = spectrum(here("noise_h.txt"))
    f_l, noise_l = spectrum(here("noise_l.txt"))
    if f_h != f_l:
        raise BenchError("noise_h.txt and noise_l.txt: different frequencies")

    # mirror: ratios (ppm less 1), zero-current outputs, noise
    log = run_deck("mirror")
    ratio = by_key(rows(here("mirror_ratio.txt"), 3, 4), R_POINTS, "mirror_ratio.txt")
    zero_src = printed(log, "isrc0", "mirror")
    zero_snk = printed(log, "isnk0", "mirror")
    mirror_noise = spectra("mirror_noise")

    # V2I: offset, path gain, noise
    run_deck("v2i")
    pads = by_key(rows(here("v2i_pads.txt"), 4, 4), R_POINTS, "v2i_pads.txt")
    path_noise = spectra("v2i_noise")

    # leakage
    log = run_deck("leakage")
    i_mux = printed(log, "i_mux", "leakage")
    i_src0 = printed(log, "i_src0", "leakage")
    i_snk0 = printed(log, "i_snk0", "leakage")

    # the core's reversals at the comparators' trips
    run_deck("core_reversals", {"vth": trip_h, "vtl": trip_l})
    rev = rows(here("reversals.txt"), 8, 2 * len(IIN_POINTS))
    upper = by_key([[r[1]] + r for r in rev if r[0] == 1], IIN_POINTS, "reversals.txt, upper")
    lower = by_key([[r[1]] + r for r in rev if r[0] == 0], IIN_POINTS, "reversals.txt, lower")

    # the whole channel
    log = channel.result()
    period_tran = printed(log, "period_s", "channel_10k")
    if not 1e-6 < period_tran < 1e-4:
        raise BenchError(f"channel_10k: a period of {period_tran:g} s at 10 kOhm")

    # Cint from the 10 k reversals: each line's slope with the mirror's current on it
    r_src = {r: 1 + ratio[r][1] * 1e-6 for r in R_POINTS}
    r_snk = {r: 1 + ratio[r][2] * 1e-6 for r in R_POINTS}
    i_src, i_snk = r_src[1e4] * 2e-6, r_snk[1e4] * 2e-6
    u, lo = upper[2e-5], lower[2e-5]
    # upper: sa rising (the sink), sb falling (the source); lower: the other way round
    estimates = [i_snk / u[5], i_src / u[6], i_src / lo[5], i_snk / lo[6]]
    cint = sum(estimates) / len(estimates)
    extras["cint_spread_pct"] = 100 * (max(estimates) - min(estimates)) / cint

    for k, iin in zip(("1k", "10k", "100k", "1m"), IIN_POINTS):
        extras[f"td_cmp_upper_{k}_ns"] = upper[iin][7] * 1e9
        extras[f"td_cmp_lower_{k}_ns"] = lower[iin][7] * 1e9
        extras[f"l_upper_{k}_ns"] = upper[iin][3] * 1e9
        extras[f"l_lower_{k}_ns"] = lower[iin][3] * 1e9

    iins = sorted(IIN_POINTS)
    rs = sorted(R_POINTS)
    params = {
        "corner": os.environ["SIGNOFF_CORNER"],
        "vref_v": VREF_V, "vh_v": VH_V, "vl_v": VL_V,
        "trip_h_v": trip_h, "trip_l_v": trip_l, "cint_f": cint,
        "mirror": {
            "i_a": [VREF_V / r for r in reversed(rs)],
            "ratio_src": [r_src[r] for r in reversed(rs)],
            "ratio_snk": [r_snk[r] for r in reversed(rs)]},
        "v2i": {
            "r_ohm": rs,
            "vos_v": [pads[r][1] * 1e-6 for r in rs],
            "gain_src": [1 + pads[r][2] * 1e-6 for r in rs],
            "gain_snk": [1 + pads[r][3] * 1e-6 for r in rs]},
        # the steering switches' junctions: the outputs at zero current with them, less without
        "leakage": {"mux_a": i_mux, "steer_src_a": i_src0 - zero_src,
                    "steer_snk_a": i_snk0 - zero_snk},
        "reversals": {
            "iin_a": iins,
            "upper_l_s": [upper[i][3] for i in iins], "upper_step_v": [upper[i][4] for i in iins],
            "lower_l_s": [lower[i][3] for i in iins], "lower_step_v": [lower[i][4] for i in iins]},
        "noise_path": {
            "r_ohm": rs,
            "i_a": [(VREF_V + pads[r][1] * 1e-6) / r / 10
                    * harmonic(1 + pads[r][2] * 1e-6, 1 + pads[r][3] * 1e-6) for r in rs],
            "f_hz": path_noise[0][0],
            "density_a": [path_noise[R_POINTS.index(r)][1] for r in rs]},
        "noise_mirror": {
            "r_ohm": rs,
            "i_a": [VREF_V / r / 10 * harmonic(r_src[r], r_snk[r]) for r in rs],
            "f_hz": mirror_noise[0][0],
            "density_a": [mirror_noise[R_POINTS.index(r)][1] for r in rs]},
        "noise_comparators": {
            "f_hz": f_h, "upper_v": noise_h, "lower_v": noise_l,
            "gain_upper": gain_h, "gain_lower": gain_l},
    }
    for name, found in (("noise_path", path_noise), ("noise_mirror", mirror_noise)):
        if any(fs != found[0][0] for fs, _ in found):
            raise BenchError(f"{name}: the spectra have different frequencies")
    return params, period_tran, extras


def main():
    start = time.time()
    folder, _, _ = environment()
    params, period_tran, extras = measure()
    path = os.path.join(folder, "model_params.json")
    with open(path, "w") as handle:
        json.dump(params, handle, indent=1)
    model = jm.JujoraModel(jm.read_params(path))
    out, curve = jm.figures(model)
    jm.write_curves(curve, os.path.join(folder, "model_curves.csv"))
    period_model = model.period(1e4)
    print("note: model figures; the spread is an estimate from .noise spectra; at 100 Ohm the "
          "model extrapolates its 1 k .. 1 MOhm tables")
    print(f"period_err_pct = {100 * abs(period_model - period_tran) / period_tran:.5f}")
    print(f"period_signed_pct = {100 * (period_model / period_tran - 1):.5f}")
    print(f"period_transistor_us = {period_tran * 1e6:.6f}")
    print(f"period_model_us = {period_model * 1e6:.6f}")
    for name, value in list(out.items()) + list(extras.items()):
        print(f"{name} = {value:.6g}")
    for name, seconds in SECONDS.items():
        print(f"time_{name}_s = {seconds:.1f}")
    print(f"time_s = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, jm.ModelError) as failure:
        print(f"model_bench.py: {failure}", file=sys.stderr)
        sys.exit(1)
