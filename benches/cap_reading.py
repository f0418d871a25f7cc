#!/usr/bin/env python3
"""Capacitive readings through the counter.

The `cap_function` and `cap_bad_inputs` command benches of the sign-off (signoff/jujora.toml), run
by signoff once a corner from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST
and SIGNOFF_CORNER set. Each runs two whole-channel conversions in the capacitive mode, side by
side (two ngspice processes, one thread each), composed as model/model_bench.py composes its
decks: the header, the cells, then the deck from benches/. Each deck is one conversion of
benches/cap_case.inc (the channel with the extracted core, its logic through d_cosim, CTRL.MODE
set by the bench's microcontroller) with its own sensor on CS, and prints n_per, n_clk and the
status that the microcontroller read.

    cap_reading.py function   cap_sensor (10 pF on CS) and cap_open (nothing on CS):
        t_sensor_us t_open_us  each period as read, n_clk x 100 ns / n_per
        cs_read_pf             Cs = (T - T_open) / alpha_C, alpha_C = 0.5 us/pF
        cs_err_pct             the reading against the 10 pF sensor, in %
        open_pf                the open CS's own reading, T_open / alpha_C (untrimmed: the pad,
                               the core's node and the delays), a true reading
    cap_reading.py bad        cap_short_vss and cap_short_vdd (CS shorted to VSS, to VDD):
        status_vss status_vdd  the status codes read (0 ok, 1 no_osc, 2 over_range, 3 overflow)
        n_good                 how many of the two ended with status ok (row: at most 0)
    cap_reading.py mode       cap_mode_rc and cap_mode_cr (R at 10 kOhm to C at 1 nF, and back;
                              no counter: each deck takes OSC_D's edges as the counter would):
        rc_err_pct cr_err_pct  the first counted period after each change against the settled one
        mode_err_pct           the larger magnitude of the two (row: at most 0.1 %)

A deck that fails (see model_bench.check_log), prints no count, or a function conversion that
ends with a status other than ok fails the bench (exit status 1, the cause on stderr).
"""

import concurrent.futures
import os
import shutil
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import model_bench as mb  # noqa: E402  (its deck composition, log check and reader)

ALPHA_C_S_PER_F = 0.5e-6 / 1e-12   # T = 2 Cs dV / Im: 2 x 0.5 V / 2 uA = 0.5 us/pF
CLK_PERIOD_S = 100e-9              # the counter's reference clock, 10 MHz
SENSOR_F = 10e-12                  # the sensor of benches/cap_sensor.sp
STATUS_OK = 0


def expanded(path, vvp):
    """The deck's lines with each `.include $ROOT/...` written out in place (recursively) and
    the logic's image at VVP: ngspice reads $ROOT in an .include line but not inside d_cosim's
    sim_args (which signoff rewrites for the deck benches only)."""
    out = []
    with open(path) as handle:
        for line in handle.read().splitlines():
            if line.lower().startswith(".include $root/"):
                inner = os.path.join(ROOT, line.split("/", 1)[1].strip())
                out += [f"* --- {line.split(None, 1)[1]}"] + expanded(inner, vvp)[1:]
            else:
                out.append(line.replace('"$ROOT/build/rtl/jujora_top_host.vvp"', f'"{vvp}"'))
    return out


def conversions(names):
    """Run the decks side by side; {name: (n_per, n_clk, status)}."""
    folder = mb.environment()[0]
    decks = os.path.join(folder, "decks")
    os.makedirs(decks, exist_ok=True)
    # the logic's image, copied into the run's folder so that sim_args names it with no $ROOT
    vvp = "jujora_top_host.vvp"
    shutil.copyfile(os.path.join(ROOT, "build", "rtl", vvp), os.path.join(folder, vvp))
    for name in names:
        with open(os.path.join(decks, f"{name}.sp"), "w") as handle:
            handle.write("\n".join(expanded(os.path.join(HERE, f"{name}.sp"), f"./{vvp}")) + "\n")
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(names)) as pool:
        logs = dict(zip(names, pool.map(lambda name: mb.run_deck(name, decks=decks), names)))
    out = {}
    for name, log in logs.items():
        n_per, n_clk, status = (mb.printed(log, key, name) for key in ("n_per", "n_clk", "status"))
        out[name] = (n_per, n_clk, int(status))
    return out


def period(name, n_per, n_clk, status):
    if status != STATUS_OK:
        raise mb.BenchError(f"{name}: the conversion ended with status {status}, not ok")
    if not n_per > 0 or not n_clk > 0:
        raise mb.BenchError(f"{name}: n_per {n_per:g}, n_clk {n_clk:g}: no period was counted")
    return n_clk * CLK_PERIOD_S / n_per


def function():
    print("cap_reading: the 10 pF sensor and the open CS, two conversions side by side")
    counts = conversions(["cap_sensor", "cap_open"])
    t_sensor = period("cap_sensor", *counts["cap_sensor"])
    t_open = period("cap_open", *counts["cap_open"])
    cs = (t_sensor - t_open) / ALPHA_C_S_PER_F
    for name, (n_per, n_clk, status) in counts.items():
        print(f"{name}: n_per {n_per:g}, n_clk {n_clk:g}, status {status}")
    print(f"t_sensor_us = {t_sensor * 1e6:.5f}")
    print(f"t_open_us = {t_open * 1e6:.5f}")
    print(f"cs_read_pf = {cs * 1e12:.5f}")
    print(f"cs_err_pct = {100 * (cs / SENSOR_F - 1):.5f}")
    print(f"open_pf = {t_open / ALPHA_C_S_PER_F * 1e12:.5f}")


def bad():
    print("cap_reading: CS shorted to VSS and to VDD, two conversions side by side")
    counts = conversions(["cap_short_vss", "cap_short_vdd"])
    for name, (n_per, n_clk, status) in counts.items():
        print(f"{name}: n_per {n_per:g}, n_clk {n_clk:g}, status {status}")
    print(f"status_vss = {counts['cap_short_vss'][2]}")
    print(f"status_vdd = {counts['cap_short_vdd'][2]}")
    print(f"n_good = {sum(status == STATUS_OK for _, _, status in counts.values())}")


def mode():
    print("cap_reading: R to C mode and C to R mode, two runs side by side")
    names = ["cap_mode_rc", "cap_mode_cr"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(names)) as pool:
        logs = dict(zip(names, pool.map(lambda name: mb.run_deck(name, decks=HERE), names)))
    errors = []
    for name, key in zip(names, ("rc", "cr")):
        first, settled, err = (mb.printed(logs[name], k, name)
                               for k in ("first_us", "settled_us", "err_pct"))
        print(f"{key}_first_us = {first:.6f}")
        print(f"{key}_settled_us = {settled:.6f}")
        print(f"{key}_err_pct = {err:.6f}")
        errors.append(abs(err))
    print(f"mode_err_pct = {max(errors):.6f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("function", "bad", "mode"):
        print(__doc__, file=sys.stderr)
        return 2
    start = time.time()
    {"function": function, "bad": bad, "mode": mode}[argv[1]]()
    for name, seconds in mb.SECONDS.items():
        print(f"time_{name}_s = {seconds:.1f}")
    print(f"time_s = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except mb.BenchError as failure:
        print(f"cap_reading.py: {failure}", file=sys.stderr)
        sys.exit(1)
