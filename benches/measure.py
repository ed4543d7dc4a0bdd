# ==============================================================================
# measure.py -- bench figures from ngspice wrdata tables
# ==============================================================================
"""Bench figures from ngspice wrdata tables.

usage: measure.py KIND ARGS...
  boxtc  FILE --x COL --y COL [--nominal 27] [--target 0.6] [--span -40 125]
  line   FILE --x COL --y COL --nominal VDD [--target 0.6]
  tian   FILE_V FILE_I --v COL --i COL --name NAME [--f frequency]
  worst  --min|--max NAME=VALUE NAME=VALUE ... --out NAME
  settle FILE --x time --y COL --window T --max REL [--name NAME]
  tran   FILE --ramp-end T [--target 0.6] [--settle-window 5e-6]
         [--settle-max 2e-4] [--after-ready 30e-6] [--idd-window 10e-6]
         [--time time] [--vref v(vref)] [--vdd v(vddr)] [--ready v(ready)]
         [--cal v(caln)] [--bits v(t5n),v(t4n),v(t3n),v(t2n),v(t1n),v(t0n)]
         [--idd i(vramp)] [--at-cal NAME=COL ...]
  search FILE [--sar CODE] [--window 2e-6] [--time time] [--cal v(cal)]
         [--reset v(cmprst)] [--cmp v(cmp)] [--vdd v(vdd)]
         [--bits v(t5),v(t4),v(t3),v(t2),v(t1),v(t0)]
  psrr   FILE [--y v(vref)] [--f frequency] [--at F] [--input 1]
  noise  FILE --from F --to F [--y onoise_spectrum] [--f frequency] [--name vn]
  agree  FILE FILE_HELD --y COL --max REL --name NAME
  final  FILE --y COL --name NAME
  startup --temp C --end T --reference LABEL=FILE ... NAME=LABEL:FILE ...
         [--vref v(vref)] [--vbe v(xw.x)] [--band 0.02] [--share 0.25]
         [--window 20e-6] [--settle-max 2e-4] [--time time]

Tables are written by ngspice's wrdata after `set wr_singlescale` and
`set wr_vecnames`: one header line of names, then one row a point. A complex
vector takes two adjacent columns under the same name (real, imaginary).
Figures go to stdout as `name = number`; a failure exits non-zero with one
line on stderr, after the figures that could be made.
"""
import cmath
import math
import re
import sys

# ------------------------------------------------------------------------------
# Failures and output
# ------------------------------------------------------------------------------
USAGE_EXIT   = 2
FAILURE_EXIT = 1
NUMBER       = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FIGURE_NAME  = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
REQUIRED     = object()    # an option without a default


class Failure(Exception):
    """A figure that cannot be made, or input that cannot be read."""


class Report:
    """Figures to stdout; notes and failures to stderr."""

    def __init__(self, kind, program="measure"):
        self.kind     = kind
        self.program  = program
        self.failures = []

    def figure(self, name, value):
        if not math.isfinite(value):
            raise Failure("%s is not a finite number" % name)
        if value == 0:
            value = 0.0
        print("%s = %s" % (name, "%.10g" % value), flush=True)

    def integer(self, name, value):
        print("%s = %d" % (name, value), flush=True)

    def note(self, text):
        print("%s %s: note: %s" % (self.program, self.kind, text), file=sys.stderr, flush=True)

    def fail_later(self, text):
        self.failures.append(text)

    def finish(self):
        if self.failures:
            print("%s %s: %s" % (self.program, self.kind, "; ".join(self.failures)),
                  file=sys.stderr, flush=True)
            return FAILURE_EXIT
        return 0


def number(text, what):
    if not NUMBER.match(text):
        raise Failure("%s: '%s' is not a number" % (what, text))
    value = float(text)
    if not math.isfinite(value):
        raise Failure("%s: '%s' is not a finite number" % (what, text))
    return value


def fmt(value):
    return "%.6g" % value

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
class Table:
    """One wrdata file: header names and rows of numbers."""

    def __init__(self, path):
        self.path = path
        try:
            with open(path, encoding="ascii", errors="replace") as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise Failure("cannot read %s: %s" % (path, error.strerror or error))
        while lines and not lines[-1].strip():
            lines.pop()
        if not lines:
            raise Failure("%s is empty" % path)
        self.names = lines[0].split()
        if all(NUMBER.match(name) for name in self.names):
            raise Failure("%s: the first line holds numbers, not column names "
                          "(set wr_vecnames)" % path)
        self.rows = []
        for index, line in enumerate(lines[1:], start=2):
            cells = line.split()
            if len(cells) != len(self.names):
                raise Failure("%s line %d: %d values under %d column names"
                              % (path, index, len(cells), len(self.names)))
            self.rows.append([number(cell, "%s line %d column %s"
                                     % (path, index, self.names[col]))
                              for col, cell in enumerate(cells)])
        if not self.rows:
            raise Failure("%s holds no rows" % path)

    def _indices(self, name):
        wanted  = name.lower()
        indices = [i for i, n in enumerate(self.names) if n.lower() == wanted]
        if not indices:
            raise Failure("%s has no column %s (columns: %s)"
                          % (self.path, name, " ".join(self.names)))
        return indices

    def real(self, name):
        indices = self._indices(name)
        columns = [[row[i] for row in self.rows] for i in indices]
        # a plot without a scale writes its first vector twice, as scale and as
        # itself; two differing columns are a complex vector
        if any(column != columns[0] for column in columns[1:]):
            raise Failure("%s: column %s is complex or named twice; a real "
                          "value is needed" % (self.path, name))
        return columns[0]

    def complex(self, name):
        indices = self._indices(name)
        if len(indices) != 2 or indices[1] != indices[0] + 1 or indices[0] == 0:
            raise Failure("%s: column %s is not complex (one name over two "
                          "adjacent columns, not the scale)" % (self.path, name))
        return [complex(row[indices[0]], row[indices[1]]) for row in self.rows]

    def need_rows(self, count, what):
        if len(self.rows) < count:
            raise Failure("%s: %d rows, %s needs at least %d"
                          % (self.path, len(self.rows), what, count))

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------
def parse_options(arguments, spec, positional_count):
    """spec: option -> (values taken, default); values taken 0 is a flag and
    'many' a repeatable single value. Returns (positionals, options)."""
    options     = {key: None if default is REQUIRED else default
                   for key, (_, default) in spec.items()}
    positionals = []
    index       = 0
    while index < len(arguments):
        token = arguments[index]
        if token.startswith("--"):
            key = token[2:]
            if key not in spec:
                raise Failure("unknown option %s" % token)
            taken = spec[key][0]
            if taken == 0:
                options[key] = True
                index += 1
                continue
            width  = 1 if taken == "many" else taken
            values = arguments[index + 1:index + 1 + width]
            if len(values) < width:
                raise Failure("option %s needs %d value%s"
                              % (token, width, "s" if width > 1 else ""))
            if taken == "many":
                options[key] = (options[key] or []) + values
            else:
                options[key] = values[0] if width == 1 else values
            index += 1 + width
        else:
            positionals.append(token)
            index += 1
    if positional_count is not None and len(positionals) != positional_count:
        raise Failure("%d file%s expected, %d given"
                      % (positional_count, "s" if positional_count > 1 else "",
                         len(positionals)))
    for key, value in options.items():
        if value is None and spec[key][1] is REQUIRED:
            raise Failure("option --%s is required" % key)
    return positionals, options


def option_number(options, key):
    return number(options[key], "option --" + key)


def figure_name(text, what):
    if not FIGURE_NAME.match(text):
        raise Failure("%s '%s' is not a plain name" % (what, text))
    return text

# ------------------------------------------------------------------------------
# Piecewise-linear traces
# ------------------------------------------------------------------------------
def check_ascending(xs, what):
    for k in range(1, len(xs)):
        if xs[k] < xs[k - 1]:
            raise Failure("%s goes backwards at row %d (%s after %s)"
                          % (what, k + 1, fmt(xs[k]), fmt(xs[k - 1])))


def interpolate(xs, ys, x):
    """y at x on the trace; xs ascending and x within it."""
    if x < xs[0] or x > xs[-1]:
        raise Failure("%s lies outside the trace (%s to %s)"
                      % (fmt(x), fmt(xs[0]), fmt(xs[-1])))
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    if xs[high] == xs[low]:
        return ys[high]
    share = (x - xs[low]) / (xs[high] - xs[low])
    return ys[low] + share * (ys[high] - ys[low])


def crossings(ts, ds, rising):
    """Times where d passes zero upward (rising) or downward, linear between
    rows; a row exactly at zero counts as the low (rising) or high side."""
    found = []
    for k in range(1, len(ts)):
        a, b = ds[k - 1], ds[k]
        if (rising and a <= 0 < b) or (not rising and a >= 0 > b):
            found.append(ts[k - 1] + (0 - a) / (b - a) * (ts[k] - ts[k - 1]))
    return found


def window(ts, ys, start):
    """The trace from start to its end: (times, values), start interpolated."""
    if start < ts[0]:
        raise Failure("the window from %s s starts before the run (%s s)"
                      % (fmt(start), fmt(ts[0])))
    first = next(k for k, t in enumerate(ts) if t > start) if ts[-1] > start else len(ts)
    times  = [start] + ts[first:]
    values = [interpolate(ts, ys, start)] + ys[first:]
    if len(times) - 1 < 2:
        raise Failure("fewer than 2 rows in the last %s s" % fmt(ts[-1] - start))
    return times, values


def mean(times, values):
    """Time-weighted mean (trapezoids); the rows need not be equally spaced."""
    area = sum((times[k] - times[k - 1]) * (values[k] + values[k - 1]) / 2
               for k in range(1, len(times)))
    span = times[-1] - times[0]
    if span <= 0:
        raise Failure("a window of zero length")
    return area / span

# ------------------------------------------------------------------------------
# boxtc: box-method temperature coefficient
# ------------------------------------------------------------------------------
TEMPERATURE_TOLERANCE = 1e-3    # C, a row's temperature against a named one


def kind_boxtc(arguments, report):
    files, options = parse_options(arguments, {
        "x": (1, REQUIRED), "y": (1, REQUIRED), "nominal": (1, "27"),
        "target": (1, "0.6"), "span": (2, ["-40", "125"])}, 1)
    nominal = option_number(options, "nominal")
    target  = option_number(options, "target")
    low     = number(options["span"][0], "option --span")
    high    = number(options["span"][1], "option --span")
    if not low < high:
        raise Failure("--span %s %s is not ascending" % (fmt(low), fmt(high)))
    table = Table(files[0])
    temps = table.real(options["x"])
    vrefs = table.real(options["y"])
    table.need_rows(2, "boxtc")
    for k, t in enumerate(temps):
        if t < low - TEMPERATURE_TOLERANCE or t > high + TEMPERATURE_TOLERANCE:
            raise Failure("row %d at %s C lies outside the span %s to %s C"
                          % (k + 2, fmt(t), fmt(low), fmt(high)))
        for u in temps[:k]:
            if abs(t - u) <= TEMPERATURE_TOLERANCE:
                raise Failure("temperature %s C appears twice" % fmt(t))

    def at(temperature, what):
        for t, v in zip(temps, vrefs):
            if abs(t - temperature) <= TEMPERATURE_TOLERANCE:
                return v
        raise Failure("no row at %s %s C (the rows span %s to %s C)"
                      % (what, fmt(temperature), fmt(min(temps)), fmt(max(temps))))

    vref_low  = at(low, "the span's end")
    vref_high = at(high, "the span's end")
    vref_nom  = at(nominal, "the nominal")
    if vref_nom <= 0:
        raise Failure("VREF at %s C is not positive" % fmt(nominal))
    report.figure("tc_ppm", (max(vrefs) - min(vrefs)) / vref_nom / (high - low) * 1e6)
    report.figure("vref_nom_v", vref_nom)
    report.figure("vref_lo_v", vref_low)
    report.figure("vref_hi_v", vref_high)
    report.figure("vref_dev_mv", max(abs(v - target) for v in vrefs) * 1000)

# ------------------------------------------------------------------------------
# line: line regulation
# ------------------------------------------------------------------------------
SUPPLY_TOLERANCE = 1e-3    # V, the nominal row's supply against --nominal


def kind_line(arguments, report):
    files, options = parse_options(arguments, {
        "x": (1, REQUIRED), "y": (1, REQUIRED), "nominal": (1, REQUIRED),
        "target": (1, "0.6")}, 1)
    nominal  = option_number(options, "nominal")
    target   = option_number(options, "target")
    table    = Table(files[0])
    supplies = table.real(options["x"])
    vrefs    = table.real(options["y"])
    table.need_rows(2, "line")
    for k, s in enumerate(supplies):
        for u in supplies[:k]:
            if abs(s - u) <= SUPPLY_TOLERANCE / 10:
                raise Failure("supply %s V appears twice" % fmt(s))
    nearest = min(range(len(supplies)), key=lambda k: abs(supplies[k] - nominal))
    if abs(supplies[nearest] - nominal) > SUPPLY_TOLERANCE:
        raise Failure("no row within 1 mV of the nominal %s V" % fmt(nominal))
    vref_nom = vrefs[nearest]
    if vref_nom <= 0:
        raise Failure("VREF at %s V is not positive" % fmt(nominal))
    report.figure("line_pct", (max(vrefs) - min(vrefs)) / vref_nom * 100)
    report.figure("vref_dev_mv", max(abs(v - target) for v in vrefs) * 1000)

# ------------------------------------------------------------------------------
# tian: loop gain by double injection
# ------------------------------------------------------------------------------
def kind_tian(arguments, report):
    files, options = parse_options(arguments, {
        "v": (1, REQUIRED), "i": (1, REQUIRED), "name": (1, REQUIRED),
        "f": (1, "frequency")}, 2)
    name    = figure_name(options["name"], "--name")
    voltage = Table(files[0])
    current = Table(files[1])
    freq_v  = voltage.real(options["f"])
    freq_i  = current.real(options["f"])
    v_u, i_u = voltage.complex(options["v"]), voltage.complex(options["i"])
    v_v, i_v = current.complex(options["v"]), current.complex(options["i"])
    voltage.need_rows(2, "tian")
    if len(freq_v) != len(freq_i) or any(
            abs(a - b) > 1e-6 * abs(a) for a, b in zip(freq_v, freq_i)):
        raise Failure("%s and %s are not on the same frequencies" % tuple(files))
    freqs = freq_v
    for k, f in enumerate(freqs):
        if f <= 0 or (k and f <= freqs[k - 1]):
            raise Failure("frequencies are not positive and ascending (row %d)" % (k + 2))

    gains, phases = [], []
    for k, f in enumerate(freqs):
        try:
            loop = -1 / (1 - 1 / (2 * (i_u[k] * v_v[k] - v_u[k] * i_v[k])
                                  + v_u[k] + i_v[k]))
        except ZeroDivisionError:
            raise Failure("T is undefined at %s Hz" % fmt(f))
        if loop == 0:
            raise Failure("T is zero at %s Hz" % fmt(f))
        gains.append(20 * math.log10(abs(loop)))
        phase = math.degrees(cmath.phase(loop))
        if phases:
            step   = (phase - phases[-1]) % 360
            step  -= 360 if step > 180 else 0
            phase  = phases[-1] + step
        phases.append(phase)

    report.figure(name + "_t0_db", gains[0])
    if gains[0] <= 0:
        raise Failure("|T| starts at %s dB, not above 0 dB" % fmt(gains[0]))
    logs = [math.log10(f) for f in freqs]
    # every passage of |T| through 0 dB, falling or rising: a notch or a
    # resonance can bring |T| back to 0 dB, and each passage has its own margin
    passages = [k for k in range(1, len(freqs))
                if (gains[k - 1] > 0) != (gains[k] > 0)]
    if not passages:
        raise Failure("|T| never falls through 0 dB (%s dB at %s Hz)"
                      % (fmt(gains[-1]), fmt(freqs[-1])))
    if gains[-1] > 0:
        raise Failure("|T| ends above 0 dB (%s dB at %s Hz): the last crossover "
                      "is beyond the sweep" % (fmt(gains[-1]), fmt(freqs[-1])))
    margins = []
    for k in passages:
        share   = gains[k - 1] / (gains[k - 1] - gains[k])
        log_k   = logs[k - 1] + share * (logs[k] - logs[k - 1])
        phase_k = phases[k - 1] + share * (phases[k] - phases[k - 1])
        margins.append((180 + phase_k, log_k, phase_k))
    margin, _, _ = min(margins)
    _, log_c, phase_c = margins[-1]
    cross = passages[-1]
    report.integer(name + "_crossings", len(passages))
    report.figure(name + "_fc_hz", 10 ** log_c)
    report.figure(name + "_pm_deg", margin)

    # gain margin: where the phase first reaches -180 after fc; with no phase
    # margin the phase passed -180 before fc, and that passage is taken
    if phase_c > -180:
        trace = [(log_c, phase_c, 0.0)] + list(zip(logs, phases, gains))[cross:]
        reach = next((k for k in range(1, len(trace)) if trace[k][1] <= -180), None)
    else:
        report.note("%s: the phase is at or below -180 deg at fc; the gain margin "
                    "is taken where it passed -180 before fc" % name)
        trace = list(zip(logs, phases, gains))[:cross] + [(log_c, phase_c, 0.0)]
        reach = next((k for k in range(len(trace) - 1, 0, -1)
                      if trace[k][1] <= -180 < trace[k - 1][1]), None)
    if reach is None and phase_c > -180:
        report.note("%s: the phase never reaches -180 deg after fc (up to %s Hz): "
                    "no gain margin" % (name, fmt(freqs[-1])))
        return
    if reach is None:
        report.note("%s: the phase is below -180 deg from the first point: "
                    "no gain margin" % name)
        return
    (_, p0, g0), (_, p1, g1) = trace[reach - 1], trace[reach]
    share = (p0 + 180) / (p0 - p1) if p0 != p1 else 1.0
    report.figure(name + "_gm_db", -(g0 + share * (g1 - g0)))

# ------------------------------------------------------------------------------
# worst: the smallest or largest of named values
# ------------------------------------------------------------------------------
def kind_worst(arguments, report):
    pairs, options = parse_options(arguments, {
        "min": (0, False), "max": (0, False), "out": (1, REQUIRED)}, None)
    if options["min"] == options["max"]:
        raise Failure("give one of --min and --max")
    out = figure_name(options["out"], "--out")
    if len(pairs) < 2:
        raise Failure("%d value%s given, at least 2 needed"
                      % (len(pairs), "" if len(pairs) == 1 else "s"))
    values = []
    for pair in pairs:
        label, equals, text = pair.partition("=")
        if not equals or not label:
            raise Failure("'%s' is not NAME=VALUE" % pair)
        values.append(number(text, label))
    pick = min if options["min"] else max
    best = pick(range(len(values)), key=lambda k: values[k])
    report.figure(out, values[best])
    report.integer(out + "_from", best + 1)

# ------------------------------------------------------------------------------
# settle: has a trace settled over its last window
# ------------------------------------------------------------------------------
def default_name(column):
    inner = re.sub(r"^[vi]\((.*)\)$", r"\1", column, flags=re.IGNORECASE)
    return re.sub(r"[^A-Za-z0-9_]", "_", inner)


def kind_settle(arguments, report):
    files, options = parse_options(arguments, {
        "x": (1, "time"), "y": (1, REQUIRED), "window": (1, REQUIRED),
        "max": (1, REQUIRED), "name": (1, None)}, 1)
    span    = option_number(options, "window")
    limit   = option_number(options, "max")
    name    = figure_name(options["name"] or default_name(options["y"]), "--name")
    if span <= 0:
        raise Failure("--window must be positive")
    table   = Table(files[0])
    times   = table.real(options["x"])
    values  = table.real(options["y"])
    table.need_rows(3, "settle")
    check_ascending(times, options["x"])
    _, tail = window(times, values, times[-1] - span)
    last    = values[-1]
    if last == 0:
        raise Failure("the final value is zero: no relative change")
    change  = max(abs(v - last) for v in tail) / abs(last)
    report.figure(name + "_settle_ppm", change * 1e6)
    if change > limit:
        raise Failure("%s moved %s ppm over the last %s s, above %s ppm: not settled"
                      % (options["y"], fmt(change * 1e6), fmt(span), fmt(limit * 1e6)))

# ------------------------------------------------------------------------------
# tran: start-up and calibration transient
# ------------------------------------------------------------------------------
SETTLE_BAND    = 0.005    # VREF within 0.5 % of its final value
BIT_LOW_SHARE  = 0.2      # trim bit levels, shares of the supply
BIT_HIGH_SHARE = 0.8
BITS_DEFAULT   = "v(t5n),v(t4n),v(t3n),v(t2n),v(t1n),v(t0n)"


def kind_tran(arguments, report):
    files, options = parse_options(arguments, {
        "ramp-end": (1, REQUIRED), "target": (1, "0.6"),
        "settle-window": (1, "5e-6"), "settle-max": (1, "2e-4"),
        "after-ready": (1, "30e-6"), "idd-window": (1, "10e-6"),
        "time": (1, "time"), "vref": (1, "v(vref)"), "vdd": (1, "v(vddr)"),
        "ready": (1, "v(ready)"), "cal": (1, "v(caln)"),
        "bits": (1, BITS_DEFAULT), "idd": (1, "i(vramp)"),
        "at-cal": ("many", None)}, 1)
    ramp_end      = option_number(options, "ramp-end")
    target        = option_number(options, "target")
    settle_window = option_number(options, "settle-window")
    settle_max    = option_number(options, "settle-max")
    after_ready   = option_number(options, "after-ready")
    idd_window    = option_number(options, "idd-window")
    probes = []
    for pair in options["at-cal"] or []:
        label, equals, column = pair.partition("=")
        if not equals or not column:
            raise Failure("--at-cal '%s' is not NAME=COL" % pair)
        probes.append((figure_name(label, "--at-cal"), column))

    table  = Table(files[0])
    times  = table.real(options["time"])
    vref   = table.real(options["vref"])
    vdd    = table.real(options["vdd"])
    ready  = table.real(options["ready"])
    cal    = table.real(options["cal"])
    bits   = [table.real(column) for column in options["bits"].split(",")]
    idd    = table.real(options["idd"])
    probed = [(label, table.real(column)) for label, column in probes]
    table.need_rows(3, "tran")
    check_ascending(times, options["time"])
    end  = times[-1]
    late = report.fail_later

    # logic levels against half of the supply at that instant
    def edges(trace, rising):
        return crossings(times, [v - s / 2 for v, s in zip(trace, vdd)], rising)

    ready_rises = edges(ready, True)
    t_ready = None
    if not ready_rises:
        late("READY never rises")
    else:
        t_ready = ready_rises[-1]
        if len(ready_rises) > 1:
            report.note("READY rose %d times (%s us); the last rise is used"
                        % (len(ready_rises), ", ".join(fmt(t * 1e6) for t in ready_rises)))
        if ready[-1] <= vdd[-1] / 2:
            late("READY is low at the end of the run")
            t_ready = None
        elif end - t_ready < after_ready:
            late("the run ends %s us after READY rose, less than %s us"
                 % (fmt((end - t_ready) * 1e6), fmt(after_ready * 1e6)))

    # final VREF: mean over the last settle window, which must be still
    settle_times, settle_values = window(times, vref, end - settle_window)
    vref_final = mean(settle_times, settle_values)
    if vref_final <= 0:
        raise Failure("final VREF %s V is not positive" % fmt(vref_final))
    moved = (max(settle_values) - min(settle_values)) / vref_final
    report.figure("vref_v", vref_final)
    report.figure("vref_settle_ppm", moved * 1e6)
    if moved > settle_max:
        late("VREF moved %s ppm over the last %s us, above %s ppm: not settled"
             % (fmt(moved * 1e6), fmt(settle_window * 1e6), fmt(settle_max * 1e6)))
    report.figure("vref_error_mv", abs(vref_final - target) * 1000)

    # the last time VREF is outside 0.5 % of its final value
    band   = SETTLE_BAND * vref_final
    errors = [v - vref_final for v in vref]
    outside = [k for k, e in enumerate(errors) if abs(e) > band]
    t_band = None
    if outside and outside[-1] == len(times) - 1:
        late("VREF ends outside 0.5 % of its final value")
    elif outside:
        k    = outside[-1]
        edge = math.copysign(band, errors[k])
        t_band = times[k] + (errors[k] - edge) / (errors[k] - errors[k + 1]) \
            * (times[k + 1] - times[k])
    else:
        t_band = times[0]
    if t_ready is not None and t_band is not None:
        report.figure("t_ready_us", (max(t_ready, t_band) - ramp_end) * 1e6)
        report.figure("vref_ready_err_pct",
                      (interpolate(times, vref, t_ready) - vref_final) / vref_final * 100)

    # trim code at the end, MSB first
    code, undecided = 0, []
    for column, trace in zip(options["bits"].split(","), bits):
        share = trace[-1] / vdd[-1] if vdd[-1] > 0 else float("nan")
        if not BIT_LOW_SHARE >= share and not share >= BIT_HIGH_SHARE:
            undecided.append("%s at %s of the supply" % (column, fmt(share)))
        code = 2 * code + (1 if share >= BIT_HIGH_SHARE else 0)
    if undecided:
        late("trim bits undecided at the end: " + ", ".join(undecided))
    else:
        report.integer("code", code)

    # supply current over the last window, after READY
    idd_start = end - idd_window
    idd_times, idd_values = window(times, idd, idd_start)
    if t_ready is not None and idd_start < t_ready:
        late("the supply-current window starts at %s us, before READY (%s us)"
             % (fmt(idd_start * 1e6), fmt(t_ready * 1e6)))
    elif t_ready is not None:
        report.figure("idd_ua", -mean(idd_times, idd_values) * 1e6)

    # CAL: its first rise and its length
    cal_rises = edges(cal, True)
    if not cal_rises:
        late("CAL never rises")
        return
    t_cal = cal_rises[0]
    if len(cal_rises) > 1:
        report.note("CAL rose %d times (%s us); the first rise is used"
                    % (len(cal_rises), ", ".join(fmt(t * 1e6) for t in cal_rises)))
    report.figure("vref_cal_err_pct",
                  (interpolate(times, vref, t_cal) - vref_final) / vref_final * 100)
    report.figure("t_cal_us", (t_cal - ramp_end) * 1e6)
    for label, trace in probed:
        report.figure(label, interpolate(times, trace, t_cal))
    cal_falls = [t for t in edges(cal, False) if t > t_cal]
    if not cal_falls:
        late("CAL does not fall after its first rise")
    else:
        report.figure("cal_us", (cal_falls[0] - t_cal) * 1e6)

# ------------------------------------------------------------------------------
# search: the DC trim search, one transient stepped like the SAR logic
# ------------------------------------------------------------------------------
LEVEL_LOW_SHARE  = 0.2    # CMP and trim-bit levels, shares of the supply
LEVEL_HIGH_SHARE = 0.8
SEARCH_BITS      = "v(t5),v(t4),v(t3),v(t2),v(t1),v(t0)"


def kind_search(arguments, report):
    files, options = parse_options(arguments, {
        "time": (1, "time"), "cal": (1, "v(cal)"), "reset": (1, "v(cmprst)"),
        "cmp": (1, "v(cmp)"), "vdd": (1, "v(vdd)"), "bits": (1, SEARCH_BITS),
        "window": (1, "2e-6"), "edge": (1, "0.1e-6"), "sar": (1, None)}, 1)
    span    = option_number(options, "window")
    guard   = option_number(options, "edge")
    columns = options["bits"].split(",")
    if span <= 0:
        raise Failure("--window must be positive")
    if guard < 0:
        raise Failure("--edge must not be negative")
    sar = None
    if options["sar"] is not None:
        sar = option_number(options, "sar")
        if sar != int(sar) or not 0 <= sar < 2 ** len(columns):
            raise Failure("--sar %s is not a %d-bit code" % (options["sar"], len(columns)))
        sar = int(sar)
    table  = Table(files[0])
    times  = table.real(options["time"])
    cal    = table.real(options["cal"])
    reset  = table.real(options["reset"])
    cmp    = table.real(options["cmp"])
    supply = table.real(options["vdd"])
    bits   = [table.real(column) for column in columns]
    table.need_rows(3, "search")
    check_ascending(times, options["time"])

    # logic edges once the supply is up (at rest every level sits at half of 0 V)
    def edges(trace, rising):
        return [t for t in crossings(times, [v - s / 2 for v, s in zip(trace, supply)],
                                     rising)
                if interpolate(times, supply, t) >= LEVEL_HIGH_SHARE * supply[-1]]

    def shares(trace, start, end):
        """levels against the supply on the rows from start to end"""
        rows = [k for k, t in enumerate(times) if start <= t <= end]
        if not rows or supply[rows[0]] <= 0:
            raise Failure("no rows with a supply from %s to %s us"
                          % (fmt(start * 1e6), fmt(end * 1e6)))
        return [trace[k] / supply[k] for k in rows]

    def code_over(start, end, what):
        code = 0
        for column, trace in zip(columns, bits):
            levels = shares(trace, start, end)
            if min(levels) >= LEVEL_HIGH_SHARE:
                code = 2 * code + 1
            elif max(levels) <= LEVEL_LOW_SHARE:
                code = 2 * code
            else:
                raise Failure("%s is not a steady logic level %s" % (column, what))
        return code

    cal_rises, cal_falls = edges(cal, True), edges(cal, False)
    if len(cal_rises) != 1 or len(cal_falls) != 1 or cal_falls[0] < cal_rises[0]:
        raise Failure("CAL must rise once and then fall once (%d rises, %d falls)"
                      % (len(cal_rises), len(cal_falls)))
    start, end = cal_rises[0], cal_falls[0]
    releases = [t for t in edges(reset, False) if start < t < end]
    closes   = [t for t in edges(reset, True) if start < t]
    if len(releases) != len(columns):
        raise Failure("%d comparator releases in CAL, one a bit (%d) expected"
                      % (len(releases), len(columns)))

    # MSB first: each trial is the bits kept so far plus the bit under test;
    # CMP high over the end of the trial keeps it, as in the SAR logic
    code = 0
    for index, release in enumerate(releases):
        weight = 2 ** (len(columns) - 1 - index)
        close  = min([t for t in closes if t > release] + [end])
        if close - release <= span:
            raise Failure("trial %d lasts %s us, not longer than the %s us window"
                          % (index + 1, fmt((close - release) * 1e6), fmt(span * 1e6)))
        # the bits of the next trial start to move with the reset that closes
        # this one: they are judged up to an edge's length before it
        trial = code_over(release, close - guard, "in trial %d" % (index + 1))
        if trial != code + weight:
            raise Failure("trial %d ran code %d, the search's rule gives %d"
                          % (index + 1, trial, code + weight))
        levels = shares(cmp, close - span, close)
        if min(levels) >= LEVEL_HIGH_SHARE:
            code += weight
        elif max(levels) > LEVEL_LOW_SHARE:
            raise Failure("CMP undecided over the last %s us of trial %d (%s to %s "
                          "of the supply)" % (fmt(span * 1e6), index + 1,
                                               fmt(min(levels)), fmt(max(levels))))
    final = code_over(times[-1] - span, times[-1], "at the end of the run")
    if final != code:
        raise Failure("the run ends at code %d, the search found %d" % (final, code))
    report.integer("dc_code", code)
    if sar is not None:
        report.integer("code_err", abs(sar - code))

# ------------------------------------------------------------------------------
# psrr: supply rejection from an .ac run with a unit source on the supply
# ------------------------------------------------------------------------------
FREQUENCY_TOLERANCE = 1e-6    # relative, a row's frequency against --at


def kind_psrr(arguments, report):
    files, options = parse_options(arguments, {
        "y": (1, "v(vref)"), "f": (1, "frequency"), "at": (1, None),
        "input": (1, "1")}, 1)
    amplitude = option_number(options, "input")
    if amplitude <= 0:
        raise Failure("--input must be positive")
    table = Table(files[0])
    freqs = table.real(options["f"])
    outs  = table.complex(options["y"])
    row   = 0
    if options["at"] is not None:
        at   = option_number(options, "at")
        rows = [k for k, f in enumerate(freqs)
                if abs(f - at) <= FREQUENCY_TOLERANCE * abs(at)]
        if not rows:
            raise Failure("no row at %s Hz (rows from %s to %s Hz)"
                          % (fmt(at), fmt(min(freqs)), fmt(max(freqs))))
        row = rows[0]
    gain = abs(outs[row]) / amplitude
    if gain == 0:
        raise Failure("%s is zero at %s Hz" % (options["y"], fmt(freqs[row])))
    report.figure("psrr_db", -20 * math.log10(gain))

# ------------------------------------------------------------------------------
# noise: output noise integrated over a band
# ------------------------------------------------------------------------------
def power_law_area(f0, p0, f1, p1):
    """Area under a power density that is a power of f between two points
    (exact for white and 1/f^n noise); a zero end falls back to a trapezoid."""
    if p0 <= 0 or p1 <= 0:
        return (f1 - f0) * (p0 + p1) / 2
    slope = math.log(p1 / p0) / math.log(f1 / f0)
    if abs(slope + 1) < 1e-9:
        return p0 * f0 * math.log(f1 / f0)
    return p0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)


def power_law_at(f0, p0, f1, p1, f):
    if p0 <= 0 or p1 <= 0:
        return p0 + (p1 - p0) * (f - f0) / (f1 - f0)
    return p0 * (f / f0) ** (math.log(p1 / p0) / math.log(f1 / f0))


def kind_noise(arguments, report):
    files, options = parse_options(arguments, {
        "y": (1, "onoise_spectrum"), "f": (1, "frequency"), "from": (1, REQUIRED),
        "to": (1, REQUIRED), "name": (1, "vn")}, 1)
    name = figure_name(options["name"], "--name")
    low  = option_number(options, "from")
    high = option_number(options, "to")
    if not 0 < low < high:
        raise Failure("--from %s --to %s is not a positive, ascending band"
                      % (fmt(low), fmt(high)))
    table = Table(files[0])
    freqs = table.real(options["f"])
    dens  = table.real(options["y"])
    table.need_rows(2, "noise")
    for k, f in enumerate(freqs):
        if f <= 0 or (k and f <= freqs[k - 1]):
            raise Failure("frequencies are not positive and ascending (row %d)" % (k + 2))
    for k, d in enumerate(dens):
        if d < 0:
            raise Failure("%s is negative at %s Hz: a density in V/sqrt(Hz) is "
                          "expected" % (options["y"], fmt(freqs[k])))
    if low < freqs[0] * (1 - FREQUENCY_TOLERANCE) or \
            high > freqs[-1] * (1 + FREQUENCY_TOLERANCE):
        raise Failure("the band %s to %s Hz is not within the table's %s to %s Hz"
                      % (fmt(low), fmt(high), fmt(freqs[0]), fmt(freqs[-1])))
    low, high = max(low, freqs[0]), min(high, freqs[-1])
    powers = [d * d for d in dens]
    total  = 0.0
    for k in range(1, len(freqs)):
        f0, f1 = freqs[k - 1], freqs[k]
        if f1 <= low or f0 >= high:
            continue
        a, b   = max(f0, low), min(f1, high)
        pa     = power_law_at(f0, powers[k - 1], f1, powers[k], a)
        pb     = power_law_at(f0, powers[k - 1], f1, powers[k], b)
        total += power_law_area(a, pa, b, pb)
    report.figure(name + "_uv", math.sqrt(total) * 1e6)

# ------------------------------------------------------------------------------
# final: the last value of a trace
# ------------------------------------------------------------------------------
def kind_final(arguments, report):
    files, options = parse_options(arguments, {
        "y": (1, REQUIRED), "name": (1, REQUIRED)}, 1)
    name   = figure_name(options["name"], "--name")
    values = Table(files[0]).real(options["y"])
    report.figure(name, values[-1])

# ------------------------------------------------------------------------------
# agree: an operating point against the transient that it holds
# ------------------------------------------------------------------------------
def kind_agree(arguments, report):
    files, options = parse_options(arguments, {
        "y": (1, REQUIRED), "max": (1, REQUIRED), "name": (1, REQUIRED)}, 2)
    name  = figure_name(options["name"], "--name")
    limit = option_number(options, "max")
    value = Table(files[0]).real(options["y"])[-1]
    held  = Table(files[1]).real(options["y"])[-1]
    if held == 0:
        raise Failure("%s ends at zero in %s: no relative difference"
                      % (options["y"], files[1]))
    apart = abs(value - held) / abs(held)
    report.figure(name + "_ppm", apart * 1e6)
    if apart > limit:
        raise Failure("%s is %s V in %s against %s V in %s: %s ppm apart, above "
                      "%s ppm" % (options["y"], fmt(value), files[0], fmt(held),
                                  files[1], fmt(apart * 1e6), fmt(limit * 1e6)))

# ------------------------------------------------------------------------------
# startup: cases from zero states against a normal start
# ------------------------------------------------------------------------------
BOLTZMANN_PER_CHARGE = 8.617333262e-5    # V/K
END_TOLERANCE        = 1e-9              # relative, a run's last time against --end


def kind_startup(arguments, report):
    cases, options = parse_options(arguments, {
        "temp": (1, REQUIRED), "end": (1, REQUIRED), "reference": ("many", None),
        "time": (1, "time"), "vref": (1, "v(vref)"), "vbe": (1, "v(xw.x)"),
        "band": (1, "0.02"), "share": (1, "0.25"), "window": (1, "20e-6"),
        "settle-max": (1, "2e-4")}, None)
    temp       = option_number(options, "temp")
    end        = option_number(options, "end")
    band       = option_number(options, "band")
    least      = option_number(options, "share")
    span       = option_number(options, "window")
    settle_max = option_number(options, "settle-max")
    if temp <= -273.15:
        raise Failure("--temp %s C is below absolute zero" % fmt(temp))
    if span <= 0 or end <= span:
        raise Failure("--window must be positive and shorter than --end")
    thermal = BOLTZMANN_PER_CHARGE * (temp + 273.15)

    def trace(path):
        table = Table(path)
        times = table.real(options["time"])
        vrefs = table.real(options["vref"])
        vbes  = table.real(options["vbe"])
        table.need_rows(3, "startup")
        check_ascending(times, options["time"])
        _, tail = window(times, vrefs, times[-1] - span)
        last    = vrefs[-1]
        moved   = max(abs(v - last) for v in tail) / abs(last) if last else math.inf
        return times, vrefs[-1], vbes[-1], moved

    references = {}
    for pair in options["reference"] or []:
        label, equals, path = pair.partition("=")
        if not equals or not path:
            raise Failure("--reference '%s' is not LABEL=FILE" % pair)
        figure_name(label, "--reference")
        if label in references:
            raise Failure("reference %s given twice" % label)
        _, vref, vbe, moved = trace(path)
        report.figure(label + "_vref_v", vref)
        report.figure(label + "_settle_ppm", moved * 1e6)
        if moved > settle_max:
            raise Failure("the normal start %s moved %s ppm over its last %s us, above "
                          "%s ppm: no working point to compare with"
                          % (label, fmt(moved * 1e6), fmt(span * 1e6),
                             fmt(settle_max * 1e6)))
        if vref <= 0:
            raise Failure("the normal start %s ends at VREF %s V" % (label, fmt(vref)))
        references[label] = (vref, vbe)
    if not cases:
        raise Failure("no case given")

    stuck, seen = [], set()
    for spec in cases:
        name, equals, rest = spec.partition("=")
        label, colon, path = rest.partition(":")
        if not equals or not colon or not path:
            raise Failure("case '%s' is not NAME=LABEL:FILE" % spec)
        figure_name(name, "case")
        if name in seen:
            raise Failure("case %s given twice" % name)
        seen.add(name)
        if label not in references:
            raise Failure("case %s names reference %s, which is not given" % (name, label))
        vref_ref, vbe_ref = references[label]
        times, vref, vbe, moved = trace(path)
        if times[-1] < end * (1 - END_TOLERANCE):
            raise Failure("case %s ends at %s us, before %s us: the run stopped"
                          % (name, fmt(times[-1] * 1e6), fmt(end * 1e6)))
        off   = (vref - vref_ref) / vref_ref
        share = math.exp((vbe - vbe_ref) / thermal)
        report.figure(name + "_vref_v", vref)
        report.figure(name + "_q1_share", share)
        report.figure(name + "_settle_ppm", moved * 1e6)
        reasons = []
        if abs(off) > band:
            reasons.append("VREF %s %% from the working point" % fmt(off * 100))
        if share < least:
            reasons.append("Q1 at %s of its current" % fmt(share))
        if moved > settle_max:
            reasons.append("VREF moved %s ppm over the last %s us"
                           % (fmt(moved * 1e6), fmt(span * 1e6)))
        if reasons:
            stuck.append(name)
            report.note("%s is stuck: %s" % (name, ", ".join(reasons)))
    report.integer("stuck_cases", len(stuck))

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
KINDS = {"boxtc": kind_boxtc, "line": kind_line, "tian": kind_tian,
         "worst": kind_worst, "settle": kind_settle, "tran": kind_tran,
         "search": kind_search, "psrr": kind_psrr, "noise": kind_noise,
         "agree": kind_agree, "startup": kind_startup, "final": kind_final}


def run(kinds, arguments, program):
    """One kind's figures from the command line: its exit status."""
    if not arguments or arguments[0] not in kinds:
        print("%s: usage: %s.py {%s} ARGS... (see the file's head)"
              % (program, program, "|".join(kinds)), file=sys.stderr)
        return USAGE_EXIT
    report = Report(arguments[0], program)
    try:
        kinds[arguments[0]](arguments[1:], report)
    except Failure as failure:
        report.fail_later(str(failure))
    return report.finish()


def main(arguments):
    return run(KINDS, arguments, "measure")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
