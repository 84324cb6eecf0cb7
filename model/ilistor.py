#!/usr/bin/env python3
# ilistor behavioural model

import argparse
import json
import math
import os
import shlex
import sys
from pathlib import Path

# Keep the BLAS to one thread before numpy loads. Its idle threads spin for
# most of a CPU-second on every start, and the bench shares cores with ngspice.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

REFERENCE_VDD = 0.75
RETENTION_VDD = 0.60
YIELD_VDD = 0.70
YIELD_BITS = 2048
VMIN_FLOOR_MV = 300
NOT_WRITTEN = 10.0
MIN_SAMPLES = 2
MIN_SUPPLIES = 3
VT_MARGIN = 0.010
VT_STEP = 1e-3
SWEEP_RESOLUTION_MV = 10.0

MARGIN_COLUMNS = ["corner", "vdd", "temp", "seed", "hold_mv", "half_select_mv", "trip_mv", "write1_mv",
                  "write0_mv", "neighbour0_mv", "neighbour1_mv", "read_ua"]
TIMING_COLUMNS = ["corner", "vdd", "temp", "wl_ns", "lat_ns", "write1_ns", "write0_ns", "read_ns", "errors"]
SWEEP_COLUMNS = ["vdd", "errors"]

VOLT_MARGINS = ("hold", "half_select", "neighbour", "static_write1", "static_write0")
TIMES = ("wl", "lat", "write1", "write0", "read")
MAX_SEED = 50

# ratio name: (margin column, access time, time it must beat)
RATIOS = {
    "write1": ("write1_mv", "write1", "wl"),
    "write0": ("write0_mv", "write0", "wl"),
    "read": ("read_ua", "read", "lat"),
}
MECHANISMS = ("write", "read", "neighbour", "half_select", "hold")


class ModelInputError(Exception):
    pass


def say(text):
    print(f"model: {text}", flush=True)


# Normal tail and failure probabilities

def phi(x):
    """Standard normal distribution function, Phi(x) = erfc(-x / sqrt 2) / 2."""
    return 0.5 * math.erfc(-x / math.sqrt(2.0))


def failure_probability(mu, sigma):
    """P = Phi(-mu / sigma), with an infinitely negative margin failing for certain."""
    if math.isnan(mu) or math.isnan(sigma):
        raise ModelInputError("a margin or its spread is not a number")
    if mu == -math.inf:
        return 1.0
    if sigma < 0:
        raise ModelInputError(f"a fitted spread is negative ({sigma:.4g}), so its line runs below zero here")
    if sigma == 0:
        return 0.0 if mu > 0 else (0.5 if mu == 0 else 1.0)
    return phi(-mu / sigma)


def any_failure(probabilities):
    """1 - prod(1 - p), kept exact for very small p."""
    probabilities = list(probabilities)
    if any(p >= 1 for p in probabilities):
        return 1.0
    return 0.0 - math.expm1(sum(math.log1p(-p) for p in probabilities))


def yield_pct(p_bit, bits=YIELD_BITS):
    """100 (1 - p_bit)^bits."""
    return 100.0 * math.exp(bits * math.log1p(-p_bit)) if p_bit < 1 else 0.0


def worst(probabilities):
    """Name and value of the largest probability, the first one on a tie."""
    if not probabilities:
        raise ValueError("no probabilities to compare")
    for name, value in probabilities.items():
        if math.isnan(value):
            raise ValueError(f"the probability of {name} is not a number")
    name = max(probabilities, key=probabilities.get)
    return name, probabilities[name]


# Lines in supply and temperature

def line(level, slopes, vdd, temp, reference_temp):
    """level + a (V - 0.75) + b (T - Tc)."""
    return level + slopes["a"] * (vdd - REFERENCE_VDD) + slopes["b"] * (temp - reference_temp)


def fit_slopes(points, reference_temp, what):
    """Least-squares a and b of value = c + a (V - 0.75) + b (T - Tc) over (V, T, value) points."""
    data = np.array(points, dtype=float)
    design = np.column_stack([np.ones(len(data)), data[:, 0] - REFERENCE_VDD, data[:, 1] - reference_temp])
    solution, _, rank, _ = np.linalg.lstsq(design, data[:, 2], rcond=None)
    if rank < 3:
        raise ModelInputError(f"the conditions of {what} do not span both supply and temperature")
    return {"a": float(solution[1]), "b": float(solution[2])}


# Alpha-power law

def alpha_power(vdd, k, vt, alpha):
    """t = k V / (V - Vt)^alpha, infinite at or below Vt."""
    if vdd <= vt:
        return math.inf
    return k * vdd / (vdd - vt) ** alpha


def fit_alpha_power(supplies, times):
    """Fit k, Vt and alpha by least squares on log t.

    Vt is searched on a 1 mV grid from 0 to the lowest supply less 10 mV and
    then on a 0.01 mV grid around the best point. At each Vt, log k and alpha
    are the linear least-squares solution of log(t / V) = log k - alpha log(V - Vt).
    """
    supplies = np.asarray(supplies, dtype=float)
    times = np.asarray(times, dtype=float)
    if np.unique(supplies).size < MIN_SUPPLIES:
        raise ModelInputError(f"{np.unique(supplies).size} supplies, at least {MIN_SUPPLIES} are needed")
    if np.any(times <= 0) or not np.all(np.isfinite(times)):
        raise ModelInputError("a time is not a positive number")
    top = supplies.min() - VT_MARGIN
    if top <= 0:
        raise ModelInputError(f"the lowest supply {supplies.min():.3f} V leaves no room for a threshold")
    target = np.log(times / supplies)

    def solve(thresholds):
        logs = np.log(supplies[None, :] - thresholds[:, None])
        centred = logs - logs.mean(axis=1, keepdims=True)
        alpha = -(centred * (target - target.mean())).sum(axis=1) / (centred ** 2).sum(axis=1)
        log_k = target.mean() + alpha * logs.mean(axis=1)
        residual = target[None, :] - (log_k[:, None] - alpha[:, None] * logs)
        return (residual ** 2).sum(axis=1), log_k, alpha

    # search a coarse grid, then a fine one around its best point
    coarse = np.linspace(0.0, top, int(round(top / VT_STEP)) + 1)
    best = coarse[np.argmin(solve(coarse)[0])]
    fine = np.linspace(max(0.0, best - VT_STEP), min(top, best + VT_STEP), 201)
    error, log_k, alpha = solve(fine)
    index = int(np.argmin(error))
    return float(math.exp(log_k[index])), float(fine[index]), float(alpha[index])


# Input files

def read_table(path, columns):
    """Rows of a CSV file with exactly the given header, as (line number, {column: text})."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) else "not text"
        raise ModelInputError(f"{path}: cannot read it: {reason}")
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise ModelInputError(f"{path}: empty file, no header")

    header = [field.strip() for field in lines[0].split(",")]
    if header != columns:
        raise ModelInputError(f"{path}, line 1: header {','.join(header)!r}, expected {','.join(columns)!r}")

    rows = []
    for line_number, line_text in enumerate(lines[1:], 2):
        if not line_text.strip():
            continue
        fields = [field.strip() for field in line_text.split(",")]
        if len(fields) != len(columns):
            raise ModelInputError(f"{path}, line {line_number}: {len(fields)} fields, expected {len(columns)}")
        rows.append((line_number, dict(zip(columns, fields))))
    if not rows:
        raise ModelInputError(f"{path}: a header and no data")
    return rows


def number(path, line_number, column, text):
    try:
        value = float(text)
    except ValueError:
        raise ModelInputError(f"{path}, line {line_number}: {column} is {text!r}, not a number")
    if not math.isfinite(value):
        raise ModelInputError(f"{path}, line {line_number}: {column} is {text!r}, not a finite number")
    return value


def integer(path, line_number, column, text, low, high):
    try:
        value = int(text)
    except ValueError:
        raise ModelInputError(f"{path}, line {line_number}: {column} is {text!r}, not a whole number")
    if not low <= value <= high:
        raise ModelInputError(f"{path}, line {line_number}: {column} is {value}, outside {low} to {high}")
    return value


def condition(vdd, temp):
    return (round(vdd, 4), round(temp, 2))


def check_corner(path, line_number, text, corner):
    if text != corner:
        raise ModelInputError(f"{path}, line {line_number}: corner {text!r}, expected {corner!r}")


def read_margins(path, corner):
    """Margin samples by condition: {(V, T): {"nominal": {column: value}, "samples": {column: array}}}."""
    values = MARGIN_COLUMNS[4:]
    groups = {}
    for line_number, fields in read_table(path, MARGIN_COLUMNS):
        check_corner(path, line_number, fields["corner"], corner)
        key = condition(number(path, line_number, "vdd", fields["vdd"]),
                        number(path, line_number, "temp", fields["temp"]))
        seed = integer(path, line_number, "seed", fields["seed"], 0, MAX_SEED)
        group = groups.setdefault(key, {})
        if seed in group:
            raise ModelInputError(f"{path}, line {line_number}: seed {seed} repeats at {key[0]} V, {key[1]} C")
        group[seed] = {column: number(path, line_number, column, fields[column]) for column in values}

    # split the nominal row from the samples
    conditions = {}
    for key, group in sorted(groups.items()):
        if 0 not in group:
            raise ModelInputError(f"{path}: no nominal row (seed 0) at {key[0]} V, {key[1]} C")
        seeds = sorted(seed for seed in group if seed > 0)
        if len(seeds) < MIN_SAMPLES:
            raise ModelInputError(f"{path}: {len(seeds)} mismatch samples at {key[0]} V, {key[1]} C, "
                                  f"at least {MIN_SAMPLES} are needed")
        conditions[key] = {
            "nominal": group[0],
            "samples": {column: np.array([group[seed][column] for seed in seeds]) for column in values},
        }
    return conditions


def read_timing(path, corner):
    """Transients by condition: {(V, T): {"errors": n, "times": {name: ns or None}}}."""
    transients = {}
    for line_number, fields in read_table(path, TIMING_COLUMNS):
        check_corner(path, line_number, fields["corner"], corner)
        key = condition(number(path, line_number, "vdd", fields["vdd"]),
                        number(path, line_number, "temp", fields["temp"]))
        if key in transients:
            raise ModelInputError(f"{path}, line {line_number}: a second transient at {key[0]} V, {key[1]} C")
        errors = integer(path, line_number, "errors", fields["errors"], 0, 10 ** 6)

        # A failed access may leave its measures empty, and only then.
        times = {}
        for name in TIMES:
            column = f"{name}_ns"
            text = fields[column]
            if errors > 0 and text.lower() in ("", "nan"):
                times[name] = None
                continue
            value = number(path, line_number, column, text)
            if value <= 0:
                raise ModelInputError(f"{path}, line {line_number}: {column} is {text}, not a positive time")
            times[name] = value
        transients[key] = {"errors": errors, "times": times}
    return transients


def read_sweep(path):
    """Errors by supply of the nominal sweep, {V: errors}."""
    sweep = {}
    for line_number, fields in read_table(path, SWEEP_COLUMNS):
        vdd = round(number(path, line_number, "vdd", fields["vdd"]), 4)
        errors = integer(path, line_number, "errors", fields["errors"], 0, 10 ** 6)
        if vdd in sweep and (sweep[vdd] > 0) != (errors > 0):
            raise ModelInputError(f"{path}, line {line_number}: {vdd} V repeats with a different outcome")
        sweep[vdd] = max(errors, sweep.get(vdd, 0))
    return sweep


def vmin_sweep(sweep, path="sweep.csv"):
    """Lowest swept supply with no errors above which every swept supply has none."""
    supplies = sorted(sweep)
    failing = [vdd for vdd in supplies if sweep[vdd] > 0]
    if not failing:
        raise ModelInputError(f"{path}: no swept supply has errors, so the edge is not bracketed")
    passing = [vdd for vdd in supplies if vdd > failing[-1]]
    if not passing:
        raise ModelInputError(f"{path}: the highest swept supply {failing[-1]} V has errors")
    step_mv = (passing[0] - failing[-1]) * 1e3
    if step_mv > SWEEP_RESOLUTION_MV + 0.5:
        raise ModelInputError(f"{path}: the edge lies between {failing[-1]} V and {passing[0]} V, "
                              f"wider than {SWEEP_RESOLUTION_MV:g} mV")
    return passing[0]


# Samples at one condition

def volt_margin(values, name):
    if name == "neighbour":
        return np.minimum(values["neighbour0_mv"], values["neighbour1_mv"])

    # A write whose static Q stays short of the trip point never finishes,
    # whatever its window, so the minimum supply also holds these at zero.
    if name.startswith("static_"):
        return values[f"{name.removeprefix('static_')}_mv"]
    return values[f"{name}_mv"]


def ratios(nominal, samples):
    """r = nominal / sample, and NOT_WRITTEN where the sample (or the nominal) has no positive margin."""
    samples = np.asarray(samples, dtype=float)
    if nominal <= 0:
        return np.full(samples.shape, NOT_WRITTEN)
    positive = samples > 0
    return np.where(positive, nominal / np.where(positive, samples, 1.0), NOT_WRITTEN)


def statistics(samples):
    """Mean and sample standard deviation (ddof = 1)."""
    return float(np.mean(samples)), float(np.std(samples, ddof=1))


def margin_statistics(group, name):
    """Nominal, mu and sigma of a volt margin at one condition."""
    nominal = float(volt_margin(group["nominal"], name))
    mu, sigma = statistics(volt_margin(group["samples"], name))
    return nominal, mu, sigma


def ratio_statistics(group, name):
    """E[r] and SD[r] of an access ratio at one condition."""
    column = RATIOS[name][0]
    return statistics(ratios(group["nominal"][column], group["samples"][column]))


# Slopes fitted at tt

def required(conditions, keys, path):
    for key in keys:
        if key not in conditions:
            raise ModelInputError(f"{path}: no data at {key[0]} V, {key[1]} C, which the fit needs")


def tt_margin_conditions(temp):
    return [condition(vdd, temp) for vdd in (0.60, 0.75, 0.90)] + [condition(0.75, 0), condition(0.75, 85)]


def tt_slopes(margins, timing, temp, margins_path="margins.csv", timing_path="timing.csv"):
    """Slopes a, b of every margin and ratio line and the temperature coefficient c of every time, at tt."""
    keys = tt_margin_conditions(temp)
    required(margins, keys, margins_path)
    slopes = {"margins": {}, "ratios": {}, "temperature": {}}

    # fit mu and sigma of each volt margin
    for name in VOLT_MARGINS:
        rows = [(key[0], key[1], *margin_statistics(margins[key], name)[1:]) for key in margins]
        slopes["margins"][name] = {
            "mu": fit_slopes([row[:3] for row in rows], temp, f"{name} mu"),
            "sigma": fit_slopes([(*row[:2], row[3]) for row in rows], temp, f"{name} sigma"),
        }

    # fit E[r] and SD[r] of each access ratio
    for name in RATIOS:
        rows = [(key[0], key[1], *ratio_statistics(margins[key], name)) for key in margins]
        slopes["ratios"][name] = {
            "mean": fit_slopes([row[:3] for row in rows], temp, f"{name} E[r]"),
            "sd": fit_slopes([(*row[:2], row[3]) for row in rows], temp, f"{name} SD[r]"),
        }

    # fit each time's temperature coefficient at 0.75 V
    points = [condition(REFERENCE_VDD, value) for value in (0, temp, 85)]
    required(timing, points, timing_path)
    for key in points:
        if timing[key]["errors"] > 0:
            raise ModelInputError(f"{timing_path}: the transient at {key[0]} V, {key[1]} C has errors, "
                                  "so the temperature coefficients cannot be fitted")
    for name in TIMES:
        reference = timing[condition(REFERENCE_VDD, temp)]["times"][name]
        offsets = np.array([key[1] - temp for key in points])
        changes = np.array([timing[key]["times"][name] / reference - 1.0 for key in points])
        slopes["temperature"][name] = float(offsets @ changes / (offsets @ offsets))
    return slopes


def write_slopes(path, slopes, command="python3 model/ilistor.py"):
    document = {
        "generated": f"by model/ilistor.py from the model bench at tt (make model_slopes copies it to model/tt_slopes.json), with: {command}",
        "corner": "tt",
        "reference_vdd": REFERENCE_VDD,
        "units": {"margins": "mV per V and mV per C", "ratios": "per V and per C", "temperature": "per C"},
        **slopes,
    }
    Path(path).write_text(json.dumps(document, indent=2) + "\n")


def read_slopes(path):
    try:
        document = json.loads(Path(path).read_text())
    except OSError as error:
        raise ModelInputError(f"{path}: cannot read it: {error.strerror}")
    except (ValueError, UnicodeDecodeError) as error:
        raise ModelInputError(f"{path}: not JSON: {error}")

    # check every entry the model reads
    expected = [("margins", name, part, key) for name in VOLT_MARGINS for part in ("mu", "sigma") for key in "ab"]
    expected += [("ratios", name, part, key) for name in RATIOS for part in ("mean", "sd") for key in "ab"]
    expected += [("temperature", name) for name in TIMES]
    if not isinstance(document, dict) or document.get("corner") != "tt":
        raise ModelInputError(f"{path}: not a slopes file fitted at tt")
    for keys in expected:
        value = document
        for key in keys:
            value = value.get(key) if isinstance(value, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelInputError(f"{path}: {'.'.join(keys)} is missing or not a finite number")
    return {part: document[part] for part in ("margins", "ratios", "temperature")}


# The model of one corner

class Model:
    def __init__(self, margins, timing, slopes, temp, margins_path="margins.csv", timing_path="timing.csv"):
        self.temp = temp
        self.slopes = slopes
        key = condition(REFERENCE_VDD, temp)
        required(margins, [key], margins_path)

        # Take every line's level from the corner's own samples at 0.75 V, at tt
        # too, so that all corners are anchored alike. tt's fit gives only slopes.
        self.margins = {}
        for name in VOLT_MARGINS:
            nominal, mu, sigma = margin_statistics(margins[key], name)
            self.margins[name] = {"nominal": nominal, "mu": mu, "sigma": sigma}
        self.ratios = {}
        for name in RATIOS:
            mean, sd = ratio_statistics(margins[key], name)
            self.ratios[name] = {"mean": mean, "sd": sd}

        # fit each time's alpha-power law at the corner's temperature
        here = [vdd for vdd, temperature in timing if temperature == key[1]]
        usable = sorted(vdd for vdd in here if timing[(vdd, key[1])]["errors"] == 0)
        self.excluded = sorted(vdd for vdd in here if timing[(vdd, key[1])]["errors"] > 0)
        if len(usable) < MIN_SUPPLIES:
            raise ModelInputError(f"{timing_path}: {len(usable)} transients without errors at {temp:g} C, "
                                  f"at least {MIN_SUPPLIES} supplies are needed")
        self.fits = {}
        self.residuals = {}
        for name in TIMES:
            times = [timing[condition(vdd, temp)]["times"][name] for vdd in usable]
            try:
                self.fits[name] = fit_alpha_power(usable, times)
            except ModelInputError as error:
                raise ModelInputError(f"{timing_path}: {name}: {error}")
            self.residuals[name] = max(abs(alpha_power(vdd, *self.fits[name]) / time - 1)
                                       for vdd, time in zip(usable, times))

    def time(self, name, vdd, temp):
        return alpha_power(vdd, *self.fits[name]) * (1.0 + self.slopes["temperature"][name] * (temp - self.temp))

    def volt_margin(self, name, vdd, temp):
        level = self.margins[name]
        slopes = self.slopes["margins"][name]
        return (line(level["mu"], slopes["mu"], vdd, temp, self.temp),
                line(level["sigma"], slopes["sigma"], vdd, temp, self.temp))

    def access_margin(self, name, vdd, temp, nominal=False):
        """mu = t_limit - t_access E[r] and sigma = t_access SD[r], with E[r] = 1 and SD[r] = 0 when nominal."""
        _, access, limit = RATIOS[name]
        level = self.ratios[name]
        slopes = self.slopes["ratios"][name]
        mean = 1.0 if nominal else line(level["mean"], slopes["mean"], vdd, temp, self.temp)
        sd = 0.0 if nominal else line(level["sd"], slopes["sd"], vdd, temp, self.temp)
        access_time = self.time(access, vdd, temp)
        limit_time = self.time(limit, vdd, temp)
        if not (math.isfinite(access_time) and math.isfinite(limit_time)):
            return -math.inf, math.inf
        return limit_time - access_time * mean, access_time * sd

    def margin(self, name, vdd, temp):
        if name in RATIOS:
            return self.access_margin(name, vdd, temp)
        return self.volt_margin(name, vdd, temp)

    def nominal_margin(self, name, vdd, temp):
        if name in RATIOS:
            return self.access_margin(name, vdd, temp, nominal=True)[0]

        # The nominal line takes the mean's slopes, because a corner other than
        # tt has its nominal at 0.75 V alone and the slopes file holds no others.
        return line(self.margins[name]["nominal"], self.slopes["margins"][name]["mu"], vdd, temp, self.temp)

    def probability(self, name, vdd, temp):
        mu, sigma = self.margin(name, vdd, temp)
        try:
            return failure_probability(mu, sigma)
        except ModelInputError as error:
            raise ModelInputError(f"{name} at {vdd:.3f} V, {temp:g} C: {error}")

    def probabilities(self, vdd, temp):
        """Per-bit probability of each mechanism at vdd, with hold judged at the retention supply."""
        return {
            "write": any_failure([self.probability("write1", vdd, temp), self.probability("write0", vdd, temp)]),
            "read": self.probability("read", vdd, temp),
            "neighbour": self.probability("neighbour", vdd, temp),
            "half_select": self.probability("half_select", vdd, temp),
            "hold": self.probability("hold", RETENTION_VDD, temp),
        }

    def p_bit(self, vdd, temp):
        return any_failure(self.probabilities(vdd, temp).values())

    def vmin(self, temp):
        """Lowest supply on the 1 mV grid up to which every nominal margin holds from 0.75 V, or None,
        and the margin that goes negative just below it."""
        # The margin lines are fitted from 0.6 to 0.9 V, so the scan starts at
        # 0.75 V and goes down, and the lines are not trusted up to 1.32 V.
        names = VOLT_MARGINS + tuple(RATIOS)
        lowest, limiting = None, None
        for millivolts in range(round(REFERENCE_VDD * 1000), VMIN_FLOOR_MV - 1, -1):
            vdd = millivolts / 1000.0
            failing = [name for name in names if self.nominal_margin(name, vdd, temp) < 0]
            if failing:
                limiting = failing[0]
                break
            lowest = vdd
        return lowest, limiting


def arguments_parser():
    parser = argparse.ArgumentParser(description="ilistor behavioural model")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--margins", required=True)
    parser.add_argument("--timing", required=True)
    parser.add_argument("--sweep")
    parser.add_argument("--slopes")
    parser.add_argument("--write-slopes")
    return parser


def check_options(options):
    if options.corner == "tt":
        if options.slopes:
            raise ModelInputError("--slopes is for the other corners, tt fits its own")
        if not options.sweep:
            raise ModelInputError("tt needs --sweep, the nominal transistor sweep")
    else:
        if not options.slopes:
            raise ModelInputError(f"{options.corner} needs --slopes, the slopes fitted at tt")
        if options.write_slopes or options.sweep:
            raise ModelInputError("--write-slopes and --sweep are for tt only")


def describe(model, temp):
    """Print each mechanism's mu and sigma at 0.75 V, hold at 0.6 V."""
    for name in ("write1", "write0", "read", "neighbour", "half_select", "hold"):
        vdd = RETENTION_VDD if name == "hold" else REFERENCE_VDD
        mu, sigma = model.margin(name, vdd, temp)
        distance = mu / sigma if sigma > 0 and math.isfinite(mu) else math.nan
        if name in RATIOS:
            _, access, limit = RATIOS[name]
            level, slopes = model.ratios[name], model.slopes["ratios"][name]
            mean = line(level["mean"], slopes["mean"], vdd, temp, model.temp)
            sd = line(level["sd"], slopes["sd"], vdd, temp, model.temp)
            say(f"{name} at {vdd:.2f} V, {temp:g} C: {limit} {model.time(limit, vdd, temp):.4f} ns, "
                f"{access} {model.time(access, vdd, temp):.4f} ns, E[r] {mean:.4f}, SD[r] {sd:.4f}, "
                f"mu {mu:.4f} ns, sigma {sigma:.4f} ns, {distance:.3f} sigma")
        else:
            say(f"{name} at {vdd:.2f} V, {temp:g} C: mu {mu:.2f} mV, sigma {sigma:.2f} mV, {distance:.3f} sigma")


def run(options):
    check_options(options)
    corner, temp = options.corner, options.temp
    say(f"corner {corner}, {temp:g} C")

    # read and check the inputs
    margins = read_margins(options.margins, corner)
    counts = sorted({len(group["samples"]["hold_mv"]) for group in margins.values()})
    span = f"{counts[0]}" if len(counts) == 1 else f"{counts[0]} to {counts[-1]}"
    say(f"{options.margins}: {len(margins)} conditions, {span} mismatch samples each")
    for (vdd, temperature), group in margins.items():
        for name, (column, _, _) in RATIOS.items():
            if group["nominal"][column] <= 0:
                say(f"nominal {column} at {vdd:g} V {temperature:g} C is not positive, "
                    f"so every sample there counts as failing {name} (r {NOT_WRITTEN:g})")
    timing = read_timing(options.timing, corner)
    say(f"{options.timing}: {len(timing)} transients, {sum(1 for t in timing.values() if t['errors'])} with errors")
    swept = None
    if options.sweep:
        sweep = read_sweep(options.sweep)
        swept = vmin_sweep(sweep, options.sweep)
        say(f"{options.sweep}: {len(sweep)} supplies, first clean supply above the edge {swept * 1e3:.1f} mV")

    # fit the slopes at tt, read them elsewhere
    if corner == "tt":
        slopes = tt_slopes(margins, timing, temp, options.margins, options.timing)
        say(f"slopes fitted at tt from {len(margins)} margin conditions")
        if options.write_slopes:
            command = shlex.join(["python3", "model/ilistor.py", *sys.argv[1:]])
            write_slopes(options.write_slopes, slopes, command)
            say(f"slopes written to {options.write_slopes}")
    else:
        slopes = read_slopes(options.slopes)
        say(f"slopes read from {options.slopes}")
        unused = [key for key in margins if key != condition(REFERENCE_VDD, temp)]
        unused += [key for key in timing if key[1] != condition(REFERENCE_VDD, temp)[1]]
        if unused:
            listed = ", ".join(f"{vdd:g} V {temperature:g} C" for vdd, temperature in unused)
            say(f"conditions not used at {corner}: {listed}")

    # fit the corner
    model = Model(margins, timing, slopes, temp, options.margins, options.timing)
    if model.excluded:
        say(f"transients with errors left out of the timing fit: {', '.join(f'{v:.3f} V' for v in model.excluded)}")
    for name in TIMES:
        k, vt, alpha = model.fits[name]
        residual = model.residuals[name]
        say(f"{name} time: k {k:.4g}, Vt {vt * 1e3:.2f} mV, alpha {alpha:.4f}, worst residual {residual * 100:.3f} %, "
            f"temperature coefficient {slopes['temperature'][name]:.4e} per C")
    describe(model, temp)

    # print the figures
    at_reference = model.probabilities(REFERENCE_VDD, temp)
    mechanism, p_worst = worst(at_reference)
    p_yield = yield_pct(model.p_bit(YIELD_VDD, temp))
    vmin, limiting = model.vmin(temp)
    say(f"worst mechanism at 0.75 V: {mechanism}")
    if limiting:
        say(f"the nominal {limiting} margin is the first below zero under the minimum supply")
    for name in MECHANISMS:
        label = "p_hold_0v60" if name == "hold" else f"p_{name}_0v75"
        print(f"{label} = {at_reference[name]:.3e}")
    print(f"p_worst_0v75 = {p_worst:.3e}")
    print(f"yield_2kb_0v70_pct = {p_yield:.4f}")
    if vmin is None:
        raise ModelInputError(f"some nominal margin is negative at {REFERENCE_VDD * 1000:g} mV, so there is no minimum supply")
    if vmin * 1e3 <= VMIN_FLOOR_MV:
        say(f"every nominal margin holds down to the grid's floor, {VMIN_FLOOR_MV} mV")
    print(f"vmin_mv = {vmin * 1e3:.1f}")
    if swept is not None:
        print(f"vmin_sweep_mv = {swept * 1e3:.1f}")
        print(f"vmin_model_mv = {vmin * 1e3:.1f}")
        print(f"vmin_error_mv = {abs(vmin - swept) * 1e3:.1f}")
    return 0


def main(arguments=None):
    options = arguments_parser().parse_args(arguments)
    try:
        return run(options)
    except ModelInputError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
