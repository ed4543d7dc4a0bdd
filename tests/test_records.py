# ==============================================================================
# test_records.py -- known answers for the model records
# ==============================================================================
"""Known answers and bad input for model/records.py, model/records.sh,
model/records_tb.sv and doc/write_records.py.

usage: /usr/bin/python3 tests/test_records.py
Synthetic bench tables are written to build/records-tests/; the bench runs a
few power-ups on tests/cases/records/tt_params.txt. Prints one line a case
and `N passed, N failed`; exits non-zero on any failure.
"""
import csv
import math
import os
import shutil
import subprocess
import sys

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECORDS = os.path.join(ROOT, "model", "records.py")
SCRIPT  = os.path.join(ROOT, "model", "records.sh")
WRITER  = os.path.join(ROOT, "doc", "write_records.py")
CASES   = os.path.join(ROOT, "tests", "cases", "records")
TT      = os.path.join(CASES, "tt_params.txt")
WORK    = os.path.join(ROOT, "build", "records-tests")

sys.path.insert(0, os.path.join(ROOT, "tests"))
from harness import Outcome, case, run_cases  # noqa: E402

K_OVER_Q = 8.617333e-5
T0       = 300.15

# ------------------------------------------------------------------------------
# Harness
# ------------------------------------------------------------------------------
class Run(Outcome):
    """One records.py run."""

    def __init__(self, arguments):
        super().__init__([sys.executable, RECORDS] + arguments)


def work(name):
    return os.path.join(WORK, name)


def write_csv(name, head, rows):
    path = work(name)
    with open(path, "w") as handle:
        handle.write(",".join(head) + "\n")
        for row in rows:
            handle.write(",".join("" if cell is None else str(cell) for cell in row) + "\n")
    return path


def read_csv(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def params_file(name, **changes):
    """tests/cases/records/tt_params.txt with some values replaced."""
    lines = []
    with open(TT) as handle:
        for line in handle.read().split():
            key = line[1:].split("=")[0]
            lines.append("+%s=%s" % (key, changes[key]) if key in changes else line)
    path = work(name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path

# ------------------------------------------------------------------------------
# trim
# ------------------------------------------------------------------------------
def trim_rows(overrides=None):
    """VREF in mV: k at -40 and 27 C, 100 - 2k at 125 C, then the overrides."""
    overrides = overrides or {}
    rows = []
    for temp in (-40.0, 27.0, 125.0):
        for code in range(64):
            mv = 100 - 2 * code if temp == 125.0 else code
            mv = overrides.get((temp, code), mv)
            rows.append([temp, code, "%.12e" % (mv * 1e-3)])
    return rows


# -40 C: +0.5 at 9 before -0.8 at 39; 27 C: +0.9 at 19 before -0.6 at 20;
# 125 C: falling, 29 -> 30 a step of 2.3 LSB, 30 -> 31 of -0.25 LSB
KNOWN_TRIM = {(-40.0, 10): 10.5, (-40.0, 40): 39.2, (-40.0, 41): 40.9,
              (27.0, 20): 20.9, (27.0, 21): 21.3, (27.0, 50): 49.6,
              (125.0, 30): 37.4, (125.0, 31): 37.9}


@case
def trim_known_linearity():
    bench = write_csv("trim_bench.csv", ("temp_c", "code", "vref_v"), trim_rows(KNOWN_TRIM))
    run = Run(["trim", bench, "--table", work("trim.csv")]).passes()
    run.near("lsb_mv_m40", 1.0, 1e-9).near("dnl_worst_lsb_m40", -0.8, 1e-9)
    run.near("dnl_worst_code_m40", 39, 0).near("inl_worst_lsb_m40", -0.8, 1e-9)
    run.near("inl_worst_code_m40", 40, 0).near("step_min_lsb_m40", 0.2, 1e-9)
    run.near("step_max_lsb_m40", 1.7, 1e-9).near("monotonic_m40", 1, 0)
    run.near("dnl_worst_lsb_27", 0.9, 1e-9).near("dnl_worst_code_27", 19, 0)
    run.near("inl_worst_lsb_27", 0.9, 1e-9).near("inl_worst_code_27", 20, 0)
    run.near("lsb_mv_125", -2.0, 1e-9).near("dnl_worst_lsb_125", 1.3, 1e-9)
    run.near("dnl_worst_code_125", 29, 0).near("inl_worst_lsb_125", 1.3, 1e-9)
    run.near("inl_worst_code_125", 30, 0).near("step_min_lsb_125", -0.25, 1e-9)
    run.near("monotonic_125", 0, 0).near("monotonic", 0, 0)
    run.near("dnl_worst_lsb", 1.3, 1e-9).near("inl_worst_lsb", 1.3, 1e-9)
    table = read_csv(work("trim.csv"))
    row = [r for r in table if float(r["temp_c"]) == 27.0 and r["code"] == "19"][0]
    if abs(float(row["step_lsb"]) - 1.9) > 1e-9 or abs(float(row["inl_lsb"])) > 1e-9:
        raise AssertionError("27 C code 19: step %s, INL %s; 1.9 and 0 expected"
                             % (row["step_lsb"], row["inl_lsb"]))


@case
def trim_short_sweep_fails():
    rows = trim_rows()
    del rows[70]
    Run(["trim", write_csv("trim_short.csv", ("temp_c", "code", "vref_v"), rows),
         "--table", work("trim_short_out.csv")]).fails("rows")


@case
def trim_garbled_cell_fails():
    rows = trim_rows()
    rows[5][2] = "0.6x"
    Run(["trim", write_csv("trim_garbled.csv", ("temp_c", "code", "vref_v"), rows),
         "--table", work("trim_garbled_out.csv")]).fails("is not a number")


@case
def trim_flat_sweep_fails():
    rows = [[t, c, "0.6"] for t, c, _ in trim_rows()]
    Run(["trim", write_csv("trim_flat.csv", ("temp_c", "code", "vref_v"), rows),
         "--table", work("trim_flat_out.csv")]).fails("no LSB")


@case
def trim_missing_table_fails():
    Run(["trim", work("no_such_table.csv"), "--table", work("x.csv")]).fails("cannot read")

# ------------------------------------------------------------------------------
# offsets
# ------------------------------------------------------------------------------
OFFSET_HEAD = ("sigmas", "vos_v", "ready", "code", "t_ready_us", "vref_ready_v", "vref_final_v",
               "vref_code32_v")


def offset_row(sigmas, ready, code, t_ready, vref_ready, vref_final):
    return [sigmas, "%.12e" % (sigmas * 0.7e-3), ready, code,
            t_ready if ready else None, vref_ready if ready else None, vref_final, 0.6]


# v_lsb 100 uV, v_cal +30 uV: the residual's zero lies at 32 - (vos + 30 uV)/100 uV
OFFSET_PARAMS = dict(v_lsb=100e-6, v_cal=30e-6, w0=1, w1=2, w2=4, w3=8, w4=16, w5=32)
OFFSET_ROWS = [
    offset_row(1.0, 1, 24, 116.5, 0.6, 0.6),        # zero at 24.7: ideal 25, code -1
    offset_row(-2.0, 1, 48, 116.5, 0.6, 0.6),       # zero at 45.7: ideal 46, code +2: miss
    offset_row(6.0, 1, 3, 116.5, 0.5, 0.5),         # zero below 0: out of range, 100 mV low
    offset_row(0.5, 0, 28, None, None, 0.6),        # ideal 28, no READY: two misses
    offset_row(-0.5, 1, 35, 120.5, 0.6036, 0.6),    # ideal 35; +0.6 % at READY: miss
    offset_row(0.0, 1, 31, 110.0, 0.60258, 0.605),  # ideal 32 (31.7); -0.4 %
]


@case
def offsets_known_misses():
    params = params_file("offsets_params.txt", **OFFSET_PARAMS)
    bench  = write_csv("offsets_bench.csv", OFFSET_HEAD, OFFSET_ROWS)
    run = Run(["offsets", bench, "--params", params, "--table", work("offsets.csv")]).passes()
    run.near("cases", 6, 0).near("cases_in_range", 5, 0).near("v_cal_lsb", 0.3, 1e-9)
    run.near("no_ready", 1, 0).near("code_misses", 2, 0).near("ready_misses", 2, 0)
    run.near("code_error_worst", 2, 0).near("code_error_worst_sigmas", -2.0, 1e-9)
    run.near("codes_below_ideal", 2, 0).near("codes_above_ideal", 1, 0)
    run.near("ready_error_worst_pct", 0.6, 1e-9).near("ready_error_worst_sigmas", -0.5, 1e-9)
    run.near("t_ready_min_us", 110.0, 1e-9).near("t_ready_max_us", 120.5, 1e-9)
    run.near("vref_error_min_mv", -100.0, 1e-9).near("vref_error_max_mv", 5.0, 1e-9)
    run.near("vref_error_worst_in_range_mv", 5.0, 1e-9)
    run.near("vref_misses", 1, 0).near("vref_misses_in_range", 0, 0)
    table = read_csv(work("offsets.csv"))
    ideal = [int(r["ideal_code"]) for r in table]
    inside = [int(r["in_range"]) for r in table]
    if ideal != [25, 46, 0, 28, 35, 32] or inside != [1, 1, 0, 1, 1, 1]:
        raise AssertionError("ideal codes %s, in range %s" % (ideal, inside))


@case
def offsets_worst_other_order():
    # the larger READY error negative and last, the larger code error negative and first
    rows = [offset_row(1.0, 1, 22, 116.5, 0.6018, 0.6),     # ideal 25: code -3, +0.3 %
            offset_row(0.0, 1, 31, 116.5, 0.5958, 0.6)]     # ideal 32: code -1, -0.7 %
    params = params_file("offsets_params_b.txt", **OFFSET_PARAMS)
    Run(["offsets", write_csv("offsets_bench_b.csv", OFFSET_HEAD, rows), "--params", params,
         "--table", work("offsets_b.csv")]).passes() \
        .near("ready_error_worst_pct", -0.7, 1e-9).near("ready_error_worst_sigmas", 0.0, 1e-9) \
        .near("code_error_worst", -3, 0).near("code_misses", 1, 0).near("ready_misses", 1, 0)


@case
def offsets_ideal_code_follows_the_weights():
    # op1's offset -0.42 mV: nominal weights put the zero at 36.2; an MSB of 30
    # units moves every code from 32 up by two units, so the zero moves to 38.2
    rows = [offset_row(-0.6, 1, 36, 116.5, 0.6, 0.6)]
    bench = write_csv("offsets_bench_w.csv", OFFSET_HEAD, rows)
    for name, weight, expected in (("nominal", 32, 36), ("msb30", 30, 38)):
        params = params_file("offsets_params_%s.txt" % name, **dict(OFFSET_PARAMS, v_cal=0, w5=weight))
        Run(["offsets", bench, "--params", params, "--table", work("offsets_w.csv")]).passes()
        got = int(read_csv(work("offsets_w.csv"))[0]["ideal_code"])
        if got != expected:
            raise AssertionError("w5 = %d: ideal code %d, %d expected" % (weight, got, expected))


@case
def offsets_ready_without_time_fails():
    rows = [offset_row(0.0, 1, 31, 116.5, 0.6, 0.6)]
    rows[0][4] = None
    Run(["offsets", write_csv("offsets_bench_c.csv", OFFSET_HEAD, rows), "--params", TT,
         "--table", work("offsets_c.csv")]).fails("if and only if")


@case
def offsets_offset_column_disagrees_fails():
    rows = [offset_row(1.0, 1, 24, 116.5, 0.6, 0.6)]
    rows[0][1] = "1.4e-3"
    Run(["offsets", write_csv("offsets_bench_d.csv", OFFSET_HEAD, rows), "--params", TT,
         "--table", work("offsets_d.csv")]).fails("sigma is not")

# ------------------------------------------------------------------------------
# mismatch
# ------------------------------------------------------------------------------
MISMATCH_HEAD = ("sample",) + OFFSET_HEAD[1:]


def mismatch_rows(finals, plains=(0.59, 0.595, 0.6, 0.605, 0.61), codes=(31, 32, 32, 63, 0)):
    vos = (-1e-3, -0.5e-3, 0.0, 0.5e-3, 1e-3)
    return [[k, vos[k], 1, codes[k], 116.5, finals[k], finals[k], plains[k]] for k in range(5)]


@case
def mismatch_known_spread():
    # VREF - 600 mV: -2, -1, 0, 1, 2.5 mV: mean 600.1 mV, squares about it 12.2 uV^2
    finals = (0.598, 0.599, 0.6, 0.601, 0.6025)
    bench = write_csv("mismatch_bench.csv", MISMATCH_HEAD, mismatch_rows(finals))
    run = Run(["mismatch", bench, "--table", work("mismatch.csv"),
               "--histogram", work("mismatch_codes.csv")]).passes()
    run.near("samples", 5, 0).near("no_ready", 0, 0)
    run.near("vos_mean_mv", 0.0, 1e-12).near("vos_sigma_mv", math.sqrt(0.625), 1e-9)
    run.near("vref_mean_v", 0.6001, 1e-12).near("vref_sigma_mv", math.sqrt(3.05), 1e-9)
    run.near("sigma_over_mean", math.sqrt(3.05) * 1e-3 / 0.6001, 1e-9)
    run.near("vref_code32_mean_v", 0.6, 1e-12).near("vref_code32_sigma_mv", math.sqrt(62.5), 1e-9)
    run.near("sigma_over_mean_code32", math.sqrt(62.5) * 1e-3 / 0.6, 1e-9)
    run.near("code_min", 0, 0).near("code_max", 63, 0).near("rail_codes", 2, 0)
    run.near("vref_error_worst_mv", 2.5, 1e-9)
    counts = {int(r["code"]): int(r["count"]) for r in read_csv(work("mismatch_codes.csv"))}
    if len(counts) != 64 or counts[32] != 2 or counts[31] != 1 or sum(counts.values()) != 5:
        raise AssertionError("histogram %s" % {k: v for k, v in counts.items() if v})


@case
def mismatch_worst_other_order():
    finals = (0.5975, 0.599, 0.6, 0.601, 0.602)
    bench = write_csv("mismatch_bench_b.csv", MISMATCH_HEAD, mismatch_rows(finals))
    Run(["mismatch", bench, "--table", work("mismatch_b.csv"),
         "--histogram", work("mismatch_codes_b.csv")]).passes() \
        .near("vref_error_worst_mv", -2.5, 1e-9)


@case
def mismatch_samples_out_of_order_fails():
    rows = mismatch_rows((0.6,) * 5)
    rows[1][0], rows[2][0] = 2, 1
    Run(["mismatch", write_csv("mismatch_bench_c.csv", MISMATCH_HEAD, rows), "--table",
         work("mismatch_c.csv"), "--histogram", work("mismatch_codes_c.csv")]).fails("in order")


@case
def mismatch_missing_column_fails():
    rows = [row[:-1] for row in mismatch_rows((0.6,) * 5)]
    Run(["mismatch", write_csv("mismatch_bench_d.csv", MISMATCH_HEAD[:-1], rows), "--table",
         work("mismatch_d.csv"), "--histogram", work("mismatch_codes_d.csv")]).fails("columns")

# ------------------------------------------------------------------------------
# params
# ------------------------------------------------------------------------------
@case
def params_checked():
    Run(["params", TT, "--vdd", "1.2"]).passes().near("parameters", 28, 0) \
        .near("v_lsb_uv", 106.559812, 1e-6)
    Run(["params", TT, "--vdd", "1.08"]).fails("fitted at 1.2 V")
    lines = open(TT).read().split()
    with open(work("params_short.txt"), "w") as handle:
        handle.write("\n".join(l for l in lines if not l.startswith("+w3=")) + "\n")
    Run(["params", work("params_short.txt"), "--vdd", "1.2"]).fails("lacks w3")
    with open(work("params_garbled.txt"), "w") as handle:
        handle.write("\n".join(lines[:3] + ["+r1 = 3e5"] + lines[4:]) + "\n")
    Run(["params", work("params_garbled.txt"), "--vdd", "1.2"]).fails("is not +name=value")

# ------------------------------------------------------------------------------
# records.sh
# ------------------------------------------------------------------------------
def script(arguments):
    environment = dict(os.environ, RECORDS_OUT=work("out"))
    return subprocess.run(["bash", SCRIPT] + arguments, capture_output=True, text=True,
                          timeout=300, cwd=ROOT, env=environment)


@case
def script_without_params_fails():
    done = script(["--record", "trim", "tt", work("no_such_{corner}_params.txt")])
    if done.returncode == 0 or "no parameter set at %s" % work("no_such_tt_params.txt") not in done.stderr:
        raise AssertionError("exit %d: %s" % (done.returncode, done.stderr.strip()))
    with open(work("out/tt/trim.failed")) as handle:
        if "no parameter set" not in handle.read():
            raise AssertionError("trim.failed lacks the reason")


@case
def script_unknown_corner_fails():
    done = script(["--record", "trim", "nokit_corner", TT])
    if done.returncode == 0 or "no corner" not in done.stderr:
        raise AssertionError("exit %d: %s" % (done.returncode, done.stderr.strip()))


@case
def script_wrong_corner_set_fails():
    done = script(["--record", "trim", "ff_hot", TT])
    if done.returncode == 0 or "fitted at 1.2 V" not in done.stderr:
        raise AssertionError("exit %d: %s" % (done.returncode, done.stderr.strip()))

# ------------------------------------------------------------------------------
# The bench in Icarus
# ------------------------------------------------------------------------------
def vvp(arguments, params=TT):
    binary = work("records.vvp")
    if not os.path.exists(binary):
        subprocess.run(["iverilog", "-g2012", "-o", binary,
                        os.path.join(ROOT, "rtl", "wetgap_ctrl.sv"),
                        os.path.join(ROOT, "model", "wetgap_model.sv"),
                        os.path.join(ROOT, "model", "wetgap_pair.sv"),
                        os.path.join(ROOT, "model", "records_tb.sv")], check=True)
    with open(params) as handle:
        plusargs = handle.read().split()
    return subprocess.run(["vvp", "-n", binary] + plusargs + arguments, capture_output=True,
                          text=True, timeout=300)


def model_vref(p, temp, code, vdd):
    """The model's static equation, written out again."""
    kelvin = temp + 273.15
    vt, dt = K_OVER_Q * kelvin, kelvin - T0
    vbe = p["vg0"] - (p["vg0"] - p["vbe0"]) * kelvin / T0 - (p["eta"] - 1) * vt * math.log(kelvin / T0)
    trim = p["v_lsb"] * (sum(p["w%d" % k] for k in range(6) if code >> k & 1) - 32)
    gain = p["g0"] * (1 + p["g1"] * dt + p["g2"] * dt * dt)
    bend = p["h0"] + p["h1"] * dt + p["h2"] * dt * dt
    return p["rf"] * (vbe / p["r2"] + vt * math.log(8) / (p["r1"] * 0.125)) + p["v_sys"] \
        + p["v_sys2"] * dt * dt + gain * trim + bend * trim * trim + p["k_line"] * (vdd - p["vdd0"])


@case
def bench_trim_is_the_model_equation():
    # at 1.26 V, off the set's 1.2 V, so the supply term counts too
    done = vvp(["+record=trim", "+vdd=1.26", "+out=" + work("bench_trim.csv")])
    if done.returncode != 0:
        raise AssertionError("vvp exit %d: %s" % (done.returncode, done.stdout[-300:]))
    p = {}
    for line in open(TT).read().split():
        key, _, value = line[1:].partition("=")
        p[key] = float(value)
    rows = read_csv(work("bench_trim.csv"))
    if len(rows) != 192:
        raise AssertionError("%d rows, 192 expected" % len(rows))
    for row in rows:
        temp, code = float(row["temp_c"]), int(row["code"])
        expected = model_vref(p, temp, code, 1.26)
        if abs(float(row["vref_v"]) - expected) > 1e-8:
            raise AssertionError("%s C code %d: %s V, %.9f V expected"
                                 % (temp, code, row["vref_v"], expected))


@case
def bench_offsets_ends_and_middle():
    # -8, 0 and +8 sigma on the tt set (LSB 106.6 uV, v_cal -0.13 LSB): the
    # ends lie beyond the trim's 32 LSB, so codes 63 and 0; no offset, code 32
    done = vvp(["+record=offsets", "+steps=3", "+vdd=1.2", "+temp_c=27",
                "+out=" + work("bench_offsets.csv")])
    if done.returncode != 0:
        raise AssertionError("vvp exit %d: %s" % (done.returncode, done.stdout[-300:]))
    rows = read_csv(work("bench_offsets.csv"))
    got = [(float(r["sigmas"]), int(r["ready"]), int(r["code"])) for r in rows]
    if got != [(-8.0, 1, 63), (0.0, 1, 32), (8.0, 1, 0)]:
        raise AssertionError("(sigma, ready, code): %s" % got)
    # READY 116.5 us after the ramp: 16.8 us core up from 90 % of the ramp, then
    # 2 + 30 + 18 + 50 clock cycles (wetgap_system.sv gives the same)
    if any(abs(float(r["t_ready_us"]) - 116.5) > 1e-6 for r in rows):
        raise AssertionError("READY times %s" % [r["t_ready_us"] for r in rows])
    Run(["offsets", work("bench_offsets.csv"), "--params", TT, "--table",
         work("bench_offsets_out.csv")]).passes().near("code_misses", 0, 0)


@case
def bench_mismatch_draw_is_fixed():
    draws = []
    for name in ("a", "b"):
        done = vvp(["+record=mismatch", "+samples=2", "+vdd=1.2", "+temp_c=27",
                    "+out=" + work("bench_mismatch_%s.csv" % name)])
        if done.returncode != 0:
            raise AssertionError("vvp exit %d: %s" % (done.returncode, done.stdout[-300:]))
        draws.append(read_csv(work("bench_mismatch_%s.csv" % name)))
    if draws[0] != draws[1] or draws[0][0]["vos_v"] == draws[0][1]["vos_v"]:
        raise AssertionError("draws %s" % [[r["vos_v"] for r in d] for d in draws])


@case
def bench_unknown_record_fails():
    done = vvp(["+record=spectrum", "+out=" + work("bench_none.csv")])
    if done.returncode == 0 or "not trim, offsets or mismatch" not in done.stdout:
        raise AssertionError("exit %d: %s" % (done.returncode, done.stdout[-300:]))

# ------------------------------------------------------------------------------
# doc/write_records.py
# ------------------------------------------------------------------------------
def record_folder(name):
    """One corner (tt) of records from the known-answer tables above."""
    folder = work(name)
    shutil.rmtree(folder, ignore_errors=True)
    tt = os.path.join(folder, "tt")
    os.makedirs(tt)
    params = params_file("doc_params.txt", **OFFSET_PARAMS)
    runs = {
        "trim": ["trim", write_csv("doc_trim.csv", ("temp_c", "code", "vref_v"),
                                   trim_rows(KNOWN_TRIM))],
        "offsets": ["offsets", write_csv("doc_offsets.csv", OFFSET_HEAD, OFFSET_ROWS),
                    "--params", params],
        "mismatch": ["mismatch", write_csv("doc_mismatch.csv", MISMATCH_HEAD,
                                           mismatch_rows((0.598, 0.599, 0.6, 0.601, 0.6025))),
                     "--histogram", os.path.join(tt, "mismatch_codes.csv")],
    }
    for record, arguments in runs.items():
        run = Run(arguments + ["--table", os.path.join(tt, record + ".csv")]).passes()
        with open(os.path.join(tt, record + ".txt"), "w") as handle:
            handle.write(run.stdout)
        with open(os.path.join(tt, record + ".run"), "w") as handle:
            handle.write("corner = tt\nvdd = 1.2\ntemp_c = 27\n"
                         "params = /x/build/runs/model-tt/spec/model/tt/model_params.txt\n"
                         "params_sha256 = %s\ncommit = %s\ndate = 2026-01-01T00:00:00Z\n"
                         "wall_s = 1\n" % ("a" * 64, "b" * 40))
    os.makedirs(os.path.join(folder, "ss_cold"))
    with open(os.path.join(folder, "ss_cold", "trim.failed"), "w") as handle:
        handle.write("no parameter set at nowhere\n")
    return folder


@case
def writer_lists_misses_and_failures():
    folder = record_folder("doc_records")
    out = work("doc.md")
    done = subprocess.run([sys.executable, WRITER, folder, out], capture_output=True, text=True)
    if done.returncode != 0:
        raise AssertionError("exit %d: %s" % (done.returncode, done.stderr.strip()))
    text = open(out).read()
    for wanted in ("run `build/runs/model-tt` at corner tt", "| tt | 125 | -2 | -0.25 to 2.3 |",
                   "1.3 at 29", "**no**", "Not monotonic: tt at 125 C.",
                   "| tt | -2 | -1.4 | 46 | 48 | 1 | 0 |", "| tt | 0.5 | 0.35 | 28 | 28 | 0 | no READY |",
                   "trim at ss_cold: no parameter set at nowhere", "offsets at ss_cold: not run."):
        if wanted not in text:
            raise AssertionError("doc lacks '%s'" % wanted)


@case
def writer_names_the_run_given():
    folder = record_folder("doc_records_named")
    out = work("doc_named.md")
    done = subprocess.run([sys.executable, WRITER, folder, out, "the CI run on commit abc1234"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise AssertionError("exit %d: %s" % (done.returncode, done.stderr.strip()))
    text = open(out).read()
    if "parameters from the CI run on commit abc1234 at corner tt" not in text:
        raise AssertionError("doc does not name the run given")
    if "build/runs/model-tt" in text:
        raise AssertionError("doc names the folder in place of the run given")


@case
def writer_missing_figure_fails():
    folder = record_folder("doc_records_bad")
    path = os.path.join(folder, "tt", "offsets.txt")
    lines = [l for l in open(path).read().splitlines() if not l.startswith("code_misses ")]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    done = subprocess.run([sys.executable, WRITER, folder, work("doc_bad.md")],
                          capture_output=True, text=True)
    if done.returncode == 0 or "lacks code_misses" not in done.stderr:
        raise AssertionError("exit %d: %s" % (done.returncode, done.stderr.strip()))
    with open(path, "a") as handle:
        handle.write("code_misses = two\n")
    done = subprocess.run([sys.executable, WRITER, folder, work("doc_bad.md")],
                          capture_output=True, text=True)
    if done.returncode == 0 or "is not 'name = number'" not in done.stderr:
        raise AssertionError("exit %d: %s" % (done.returncode, done.stderr.strip()))

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    return run_cases(WORK, fresh=True)


if __name__ == "__main__":
    sys.exit(main())
