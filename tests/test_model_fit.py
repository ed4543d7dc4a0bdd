# ==============================================================================
# test_model_fit.py -- known answers for the model's fit and check
# ==============================================================================
"""Known answers and bad input for benches/model_fit.py, and the Icarus model
against the same equations.

usage: /usr/bin/python3 tests/test_model_fit.py
Synthetic block runs are made from known parameters and written to
build/model-tests/; the fit must give the parameters back, and the model
(model/wetgap_model.sv with the logic) must give VREF back. Prints one line a
case and `N passed, N failed`; exits non-zero on any failure.
"""
import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIT  = os.path.join(ROOT, "benches", "model_fit.py")
WORK = os.path.join(ROOT, "build", "model-tests")

sys.path.insert(0, os.path.join(ROOT, "tests"))
from harness import Outcome, case, run_cases  # noqa: E402

K_OVER_Q   = 8.617333e-5
T0         = 300.15
R2         = 400.3e3
RF         = 1329.0 / 2308.0 * R2
TEMPS      = (-40.0, 27.0, 125.0)
ENDS       = (300e-6, 450e-6, 600e-6)
CODES      = (20, 32, 44)
VDD        = 1.2
LINE_VDD   = 1.32

# the truth that the synthetic runs are made from
TRUTH = {"vbe0": 0.5225, "vg0": 0.94, "eta": 6.2, "r1": 312.9e3, "v_sys": -15.4e-3,
         "v_sys2": 0.375e-6, "g0": -20.8, "g1": 2.3e-3, "g2": 1.2e-5,
         "h0": 2.0e3, "h1": 5.0, "h2": 0.02, "v_lsb": 106.5e-6, "v_cal": -0.3 * 106.5e-6, "gm1": 79.3e-6,
         "k_line": 0.98e-3, "t_up": 16.8e-6, "tau_up": 8.9e-6, "tau_cal": 10.0e-6}
NOMINAL_WEIGHTS = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0]

# ------------------------------------------------------------------------------
# The model's equations, written out again
# ------------------------------------------------------------------------------
def v_trim(code, truth, weights):
    return truth["v_lsb"] * (sum(w for k, w in enumerate(weights) if code >> k & 1) - 32)


def vref_of(temp, code, truth, weights=NOMINAL_WEIGHTS, supply=VDD):
    kelvin = temp + 273.15
    vt     = K_OVER_Q * kelvin
    dt     = kelvin - T0
    vbe    = truth["vg0"] - (truth["vg0"] - truth["vbe0"]) * kelvin / T0 \
        - (truth["eta"] - 1) * vt * math.log(kelvin / T0)
    gain   = truth["g0"] * (1 + truth["g1"] * dt + truth["g2"] * dt * dt)
    bend   = truth["h0"] + truth["h1"] * dt + truth["h2"] * dt * dt
    x      = v_trim(code, truth, weights)
    return RF * (vbe / R2 + vt * math.log(8) / (truth["r1"] * 0.125)) + truth["v_sys"] \
        + truth["v_sys2"] * dt * dt + gain * x + bend * x * x \
        + truth["k_line"] * (supply - VDD), vbe

# ------------------------------------------------------------------------------
# Synthetic tables
# ------------------------------------------------------------------------------
def write_table(name, names, rows):
    path = os.path.join(WORK, name)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join("%.12e" % x for x in row) + "\n")
    return path


def core_run(name, temp, truth, weights, codes=CODES, supply=VDD, step=0.5e-6,
             unsettled=False):
    """From rest: the supply's 10 us ramp, UP at t_up after it passes 90 %, VREF
    settling at tau_up on the first code, then at tau_cal on each next one."""
    levels = [vref_of(temp, code, truth, weights, supply)[0] for code in codes]
    vbe    = vref_of(temp, codes[0], truth, weights, supply)[1]
    t_up   = 0.9 * 10e-6 + truth["t_up"]
    rows   = []
    for k in range(int(round(ENDS[-1] / step)) + 1):
        t    = k * step
        ramp = supply * min(t / 10e-6, 1)
        up   = supply if t >= t_up else 0.0
        if t < t_up:
            vref = 0.0
        elif t <= ENDS[0]:
            vref = levels[0] * (1 - math.exp(-(t - t_up) / truth["tau_up"]))
        else:
            n    = 1 if t <= ENDS[1] else 2
            vref = levels[n - 1] + (levels[n] - levels[n - 1]) \
                * (1 - math.exp(-(t - ENDS[n - 1]) / truth["tau_cal"]))
        if unsettled and ENDS[0] - 30e-6 < t <= ENDS[0]:
            vref *= 1 + 1e-3 * (t - (ENDS[0] - 30e-6)) / 30e-6
        xt, pg, sg = (0.20, 0.63, 0.33) if t <= ENDS[0] else (0.21, 0.64, 0.34)
        rows.append([t, vref, ramp, up, vbe, xt, pg, sg])
    return write_table(name, ["time", "v(vref)", "v(vdd)", "v(up)", "v(xw.x)", "v(xw.xt)",
                              "v(xw.pg)", "v(xw.sg)"], rows)


def op1_tables(prefix, truth, weights, codes=64):
    drive = [truth["gm1"] * (v_trim(c, truth, weights) + truth["v_cal"]) for c in range(codes)]
    op1 = write_table(prefix + "_op1.txt", ["code", "i_src"], [[c, i] for c, i in enumerate(drive)])
    base = v_trim(32, truth, weights) + truth["v_cal"]
    gm = write_table(prefix + "_gm.txt", ["dv", "i_gm"],
                     [[dv, truth["gm1"] * (base + dv)] for dv in (-0.25e-3, 0.25e-3)])
    return op1, gm


def fit_set(prefix, truth=TRUTH, weights=NOMINAL_WEIGHTS, line_truth=None, unsettled=False):
    cores = [core_run("%s_core%d.txt" % (prefix, k), t, truth, weights,
                      unsettled=unsettled and t == 27.0)
             for k, t in enumerate(TEMPS)]
    line  = core_run(prefix + "_line.txt", 27.0, line_truth or truth, weights, supply=LINE_VDD)
    op1, gm = op1_tables(prefix, truth, weights)
    return ["--core"] + cores + ["--line", line, "--op1", op1, "--gm", gm,
                                 "--codes", "20", "32", "44",
                                 "--ends", "300e-6", "450e-6", "600e-6", "--vdd", "1.2",
                                 "--line-vdd", "1.32", "--corner-temp", "27",
                                 "--params", os.path.join(WORK, prefix + "_params.txt")]

# ------------------------------------------------------------------------------
# Harness
# ------------------------------------------------------------------------------
class Run(Outcome):
    """One model_fit.py run."""

    def __init__(self, arguments):
        super().__init__([sys.executable, FIT] + arguments)


def params_of(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            name, _, value = line.strip().lstrip("+").partition("=")
            values[name] = float(value)
    return values


def close(values, name, expected, relative):
    got = values[name]
    if not abs(got - expected) <= relative * abs(expected):
        raise AssertionError("%s = %.9g, expected %.9g (+- %.1g relative)"
                             % (name, got, expected, relative))

# ------------------------------------------------------------------------------
# fit
# ------------------------------------------------------------------------------
@case
def fit_gives_the_parameters_back():
    arguments = fit_set("known")
    run = Run(["fit"] + arguments).passes()
    run.near("trim_dnl_lsb", 0.0, 1e-6).near("v_lsb_uv", 106.5, 1e-3)
    run.near("lsb_mv", TRUTH["g0"] * TRUTH["v_lsb"] * 1e3, 1e-5)
    run.near("t_up_us", 16.8, 0.3).near("tau_up_us", 8.9, 0.1).near("tau_cal_us", 10.0, 0.1)
    run.near("line_mv_per_v", 0.98, 1e-3)
    values = params_of(arguments[-1])
    for name in ("vbe0", "vg0", "eta", "r1", "v_sys", "v_sys2", "g0", "g1", "g2", "h0",
                 "h1", "h2", "v_lsb", "gm1", "v_cal", "k_line"):
        close(values, name, TRUTH[name], 1e-4)
    for k in range(6):
        close(values, "w%d" % k, NOMINAL_WEIGHTS[k], 1e-9)


@case
def fit_codes_too_close_fail():
    # the MSB with the units of bit 4 makes codes 16 and 32 one offset
    weights = [1.0, 2.0, 4.0, 8.0, 16.0, 16.0]
    arguments = fit_set("close", weights=weights)
    arguments[arguments.index("--codes") + 1:arguments.index("--codes") + 4] = ["16", "32", "48"]
    Run(["fit"] + arguments).fails("within half an LSB")


@case
def fit_doubled_code_step_doubles_the_gain():
    # a code step twice as large in VREF is op1's offset gain twice as large
    truth = dict(TRUTH, g0=2 * TRUTH["g0"])
    arguments = fit_set("double", truth=truth)
    Run(["fit"] + arguments).passes()
    close(params_of(arguments[-1]), "g0", 2 * TRUTH["g0"], 1e-4)


@case
def fit_line_slope_sign():
    # VREF falling with supply gives a negative slope
    line_truth = dict(TRUTH, k_line=-2.0e-3)
    Run(["fit"] + fit_set("line", line_truth=line_truth)).passes() \
        .near("line_mv_per_v", -2.0, 1e-3)


@case
def fit_msb_of_sixteen_units():
    # the MSB drawn as 16 units: the step from 31 to 32 is -15 units against a
    # mean step of 47/63 units
    weights = [1.0, 2.0, 4.0, 8.0, 16.0, 16.0]
    arguments = fit_set("msb16", weights=weights)
    run = Run(["fit"] + arguments).passes()
    run.near("trim_dnl_lsb", 15.0 / (47.0 / 63.0) + 1, 1e-6).near("trim_dnl_code", 31, 0)
    close(params_of(arguments[-1]), "w5", 16.0 * 63.0 / 47.0, 1e-9)


def bumped_op1(arguments, bumps):
    """The fit's op1 table with unit steps except the given ones (code: step)."""
    path, drive = arguments[arguments.index("--op1") + 1], [0.0]
    for code in range(63):
        drive.append(drive[-1] + 8e-9 * bumps.get(code, 1.0))
    offset = -drive[32]
    write_table(os.path.basename(path), ["code", "i_src"],
                [[c, d + offset] for c, d in enumerate(drive)])


@case
def fit_worst_dnl_both_orders():
    # steps 1.6 and 0.2 against a mean of 62.8/63: DNL +0.6051 and -0.7994
    arguments = fit_set("bumps_a")
    bumped_op1(arguments, {10: 1.6, 50: 0.2})
    Run(["fit"] + arguments).passes().near("trim_dnl_lsb", 1 - 0.2 * 63 / 62.8, 1e-6) \
        .near("trim_dnl_code", 50, 0)
    arguments = fit_set("bumps_b")
    bumped_op1(arguments, {10: 0.2, 50: 1.6})
    Run(["fit"] + arguments).passes().near("trim_dnl_lsb", 1 - 0.2 * 63 / 62.8, 1e-6) \
        .near("trim_dnl_code", 10, 0)


@case
def fit_unsettled_run_fails():
    Run(["fit"] + fit_set("unsettled", unsettled=True)).fails("not settled")


@case
def fit_short_code_table_fails():
    arguments = fit_set("short")
    op1 = arguments[arguments.index("--op1") + 1]
    with open(op1) as handle:
        lines = handle.read().splitlines()
    with open(op1, "w") as handle:
        handle.write("\n".join(lines[:-1]) + "\n")
    Run(["fit"] + arguments).fails("codes 0 to 63")


@case
def fit_falling_trim_fails():
    truth = dict(TRUTH, gm1=-TRUTH["gm1"])
    Run(["fit"] + fit_set("falling", truth=truth)).fails("does not rise")


@case
def fit_corner_temperature_not_run_fails():
    arguments = fit_set("corner")
    arguments[arguments.index("--corner-temp") + 1] = "85"
    Run(["fit"] + arguments).fails("is not one of the block runs")


@case
def fit_garbled_table_fails():
    arguments = fit_set("garbled")
    with open(arguments[2], "a") as handle:
        handle.write("4.5e-4 0.6 1.2 x 0.5 0.2 0.6 0.3\n")
    Run(["fit"] + arguments).fails("is not a number")


@case
def fit_missing_table_fails():
    arguments = fit_set("missing")
    arguments[arguments.index("--line") + 1] = os.path.join(WORK, "no_such_table.txt")
    Run(["fit"] + arguments).fails("cannot read")

# ------------------------------------------------------------------------------
# point
# ------------------------------------------------------------------------------
@case
def point_at_the_end_of_a_segment():
    path = core_run("point_core.txt", 27.0, TRUTH, NOMINAL_WEIGHTS)
    Run(["point", path, "--at", "450e-6"]).passes() \
        .near("xt", 0.21, 1e-9).near("pg", 0.64, 1e-9).near("sg", 0.34, 1e-9)
    Run(["point", path, "--at", "300e-6"]).passes().near("pg", 0.63, 1e-9)

# ------------------------------------------------------------------------------
# compare
# ------------------------------------------------------------------------------
def model_log(name, values):
    path = os.path.join(WORK, name)
    with open(path, "w") as handle:
        for key, value in values.items():
            handle.write("%s = %s\n" % (key, value))
    return path


def flat_run(name, vref):
    return write_table(name, ["time", "v(vref)", "v(vdd)"],
                       [[k * 1e-6, vref, 1.2] for k in range(401)])


MODEL = {"model_code": 32, "model_t_ready_us": 116.5, "model_vref_ready": 0.6,
         "model_vref_final": 0.6, "model_vref_m40": 0.6015, "model_vref_27": 0.6000,
         "model_vref_125": 0.5993}


@case
def compare_worst_of_three_both_orders():
    circuit = [flat_run("flat_%d.txt" % k, v) for k, v in enumerate((0.6000, 0.6000, 0.6000))]
    Run(["compare", "--model", model_log("model_a.log", MODEL), "--circuit"] + circuit
        + ["--circuit-code", "32"]).passes() \
        .near("err_mv", 1.5, 1e-6).near("err_mv_m40", 1.5, 1e-6).near("err_mv_125", -0.7, 1e-6)
    swapped = dict(MODEL, model_vref_m40=0.5993, model_vref_125=0.6015)
    Run(["compare", "--model", model_log("model_b.log", swapped), "--circuit"] + circuit
        + ["--circuit-code", "31"]).passes() \
        .near("err_mv", 1.5, 1e-6).near("err_mv_125", 1.5, 1e-6) \
        .near("model_code", 32, 0).near("circuit_code", 31, 0)


@case
def compare_missing_model_line_fails():
    circuit = [flat_run("flat_%d.txt" % k, 0.6) for k in range(3)]
    partial = {k: v for k, v in MODEL.items() if k != "model_vref_125"}
    Run(["compare", "--model", model_log("model_c.log", partial), "--circuit"] + circuit
        + ["--circuit-code", "32"]).fails("model_vref_125")


@case
def compare_garbled_model_line_fails():
    circuit = [flat_run("flat_%d.txt" % k, 0.6) for k in range(3)]
    garbled = dict(MODEL, model_vref_27="0.6x")
    Run(["compare", "--model", model_log("model_d.log", garbled), "--circuit"] + circuit
        + ["--circuit-code", "32"]).fails("is not a number")

# ------------------------------------------------------------------------------
# The Icarus model against the same equations
# ------------------------------------------------------------------------------
@case
def model_gives_vref_back():
    # v_cal = -0.3 LSB: CMP is high below code 32.3, so the SAR ends on 32
    arguments = fit_set("icarus")
    Run(["fit"] + arguments).passes()
    vvp = os.path.join(WORK, "model.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp,
                    os.path.join(ROOT, "rtl", "wetgap_ctrl.sv"),
                    os.path.join(ROOT, "model", "wetgap_model.sv"),
                    os.path.join(ROOT, "model", "wetgap_pair.sv"),
                    os.path.join(ROOT, "model", "wetgap_system.sv")], check=True)
    with open(arguments[-1]) as handle:
        plusargs = handle.read().split()
    done = subprocess.run(["vvp", "-n", vvp] + plusargs + ["+vdd=1.2", "+temp_c=27", "+vos=0"],
                          capture_output=True, text=True, timeout=120, check=True)
    got = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            got[name] = float(value)
    if got.get("model_code") != 32:
        raise AssertionError("model_code %s, 32 expected" % got.get("model_code"))
    for name, temp in zip(("model_vref_m40", "model_vref_27", "model_vref_125"), TEMPS):
        expected = vref_of(temp, 32, TRUTH)[0]
        if not abs(got.get(name, 0) - expected) <= 2e-6:
            raise AssertionError("%s = %s, expected %.7f" % (name, got.get(name), expected))
    # an op1 offset of +4.4 LSB moves the code to 27 or 28 and VREF by under an LSB
    done = subprocess.run(["vvp", "-n", vvp] + plusargs
                          + ["+vdd=1.2", "+temp_c=27", "+vos=%g" % (4.4 * TRUTH["v_lsb"])],
                          capture_output=True, text=True, timeout=120, check=True)
    code = [float(line.split(" = ")[1]) for line in done.stdout.splitlines()
            if line.startswith("model_code = ")]
    if code != [27.0]:
        raise AssertionError("with +4.4 LSB of offset the code is %s, 27 expected" % code)

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    return run_cases(WORK)


if __name__ == "__main__":
    sys.exit(main())
