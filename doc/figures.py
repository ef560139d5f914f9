#!/usr/bin/env python3
# Datasheet figure tables

import argparse
import csv
import json
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
OUTPUT = ROOT / "doc" / "electrical.rst"
CONFIGURATIONS = ("rielna", "rielna_macro", "rielna_crossings")
HEADER = ["row", "where", "value", "unit", "netlist"]
LOGS = ("command.log", "post.log", "run.log")
NOT_MEASURED = "not measured"
COLUMNS = ("Figure", "Limit", "tt", "Worst", "Corner", "Source", "Bench")
WIDTHS = "28 14 12 12 12 12 10"


class FigureError(Exception):
    pass


def say(message):
    print(f"figures: {message}", flush=True)


@dataclass(frozen=True)
class Line:
    figure: str
    limit: str
    source: str
    bench: str
    rows: tuple = ()
    printed: str = ""
    check: str = ""
    configuration: str = "rielna"
    unit: str = ""
    csv_unit: str | None = None
    digits: str = ".3g"
    scale: float = 1.0
    words: dict | None = None
    corner: str | None = None
    tt_note: str = ""
    withdrawn: tuple = ()

    @property
    def expected_unit(self):
        return self.unit if self.csv_unit is None else self.csv_unit


TRIM_FLAG = {0: "low", 1: "raised"}


@dataclass(frozen=True)
class Withdrawal:
    """A run's figure at one corner that the tables do not print."""
    corner: str
    reading: str  # the figure withdrawn, as many digits as were read
    second: float | None = None  # the second reading printed in its place, if one was taken


# The trimmed rf run at fast_wcs_cold in the CI run of commit 5726186 reads S21
# 1.5 dB low and K 0.46 high against the same deck with vb2's divider plate
# drawn 42 or 44 um tall, which agree with each other (Design failures, section
# One rf run at a crossing read 1.5 dB low and K 0.46 high). Its figures are
# withdrawn. Each Withdrawal names the figure that it withdraws, so a run that
# reads another figure there stops the tables until it is looked at.
WRONG_READING = "fast_wcs_cold"
SECOND_READING = ("Worst figures marked second reading replace the run's trimmed rf figures "
                  "at fast_wcs_cold, which are withdrawn. They are from scratch runs of the "
                  "CI run of commit 5726186's rf deck with vb2's divider plate drawn 42 and "
                  "44 um tall, which agree. The least S21 from 57 to 64 GHz, the NF and B1 "
                  "have no second reading at that crossing and are not stated there "
                  "(Crossings document, section What the runs gave).")


def withdraw(reading, second=None):
    return (Withdrawal(WRONG_READING, reading, second),)

rf = partial(Line, source="extracted layout", bench="rf")
model = partial(Line, source="model", bench="model")
headroom = partial(Line, source="extracted layout", bench="headroom")
supply_stress = partial(Line, source="extracted layout", bench="supply_stress")
function = partial(Line, source="extracted layout", bench="function")
trim = partial(Line, source="extracted layout", bench="trim")
reference = partial(Line, source="extracted layout", bench="reference")
comparator = partial(Line, source="schematic", bench="comparator")
layout = partial(Line, source="layout", configuration="rielna_macro", corner="")
flow = partial(Line, source="routed layout", bench="logic_flow", corner="no corner")
crossing = partial(Line, source="extracted layout", bench="rf", configuration="rielna_crossings")

# Wording, limit and format of every line. A line's first row gives its
# figures; further rows are the same figure under another limit, and they must
# agree with it point for point.
GROUPS = (
    ("RF", (
        rf("S21 at 60 GHz", "at least 10 dB", rows=("s21",), unit="dB", digits=".1f"),
        rf("S21 at 60 GHz, against the plan's budget", "at least 12 dB", rows=("s21_budget",),
           unit="dB", digits=".1f"),
        rf("Least S21, 57 to 64 GHz", "at least 10 dB", rows=("s21_band",), unit="dB", digits=".1f"),
        rf("NF at 60 GHz, 50 ohm source at 290 K", "at most 7 dB", rows=("nf",), unit="dB",
           digits=".2f"),
        rf("Largest S11, 58 to 62 GHz", "at most -8 dB", rows=("s11",), unit="dB", digits=".1f"),
        rf("Largest S11, 57 to 64 GHz", "at most -10 dB", rows=("s11_wide",), unit="dB",
           digits=".1f"),
        rf("Least K, 1 to 120 GHz, trimmed", "above 1 (plan 1.2)", rows=("k_min", "k_budget"),
           digits=".2f"),
        rf("Least B1, 1 to 120 GHz, trimmed", "above 0 (plan 0.1)", rows=("b1_min", "b1_budget"),
           digits=".3f"),
        rf("Least K, code 0 with vdd_lo off", "above 1 (plan 1.2)",
           rows=("k_min_code0", "k_budget_code0"), digits=".2f",
           tt_note="not stated, see Figures not stated"),
        rf("Least B1, code 0 with vdd_lo off", "above 0 (plan 0.1)",
           rows=("b1_min_code0", "b1_budget_code0"), digits=".3f"),
        rf("S21 at 60 GHz, code stored at 2.5 V and 27 C", "at least 10 dB", rows=("s21_stored",),
           unit="dB", digits=".1f"),
        rf("NF at 60 GHz, code stored at 2.5 V and 27 C", "at most 7 dB", rows=("nf_stored",),
           unit="dB", digits=".2f"),
        rf("Largest S11, 58 to 62 GHz, code stored at 2.5 V and 27 C", "at most -8 dB",
           rows=("s11_stored",), unit="dB", digits=".1f"),
    )),
    ("Crossings", (
        crossing("S21 at 60 GHz", "at least 10 dB", rows=("s21",), unit="dB", digits=".1f",
                 withdrawn=withdraw("18.82", 20.35)),
        crossing("Least S21, 57 to 64 GHz", "at least 10 dB", rows=("s21_band",), unit="dB",
                 digits=".1f", withdrawn=withdraw("17.49")),
        crossing("NF at 60 GHz, 50 ohm source at 290 K", "at most 7 dB", rows=("nf",), unit="dB",
                 digits=".2f", withdrawn=withdraw("2.36")),
        crossing("Largest S11, 58 to 62 GHz", "at most -8 dB", rows=("s11",), unit="dB",
                 digits=".2f", withdrawn=withdraw("-11.80", -9.98)),
        crossing("Least K, 1 to 120 GHz, trimmed", "above 1 (plan 1.2)", rows=("k_min", "k_budget"),
                 digits=".2f", withdrawn=withdraw("1.684", 1.228)),
        crossing("Least B1, 1 to 120 GHz, trimmed", "above 0", rows=("b1_min",), digits=".3f",
                 withdrawn=withdraw("0.136")),
        crossing("S21 at 60 GHz, code stored at 2.5 V and 27 C", "at least 10 dB",
                 rows=("s21_stored",), unit="dB", digits=".1f"),
        crossing("Gain of a 60 GHz burst after the search", "at least 10 dB", rows=("burst_gain",),
                 bench="function", unit="dB", digits=".1f"),
        crossing("Largest Vce of Q1 and Q2, 20 ns power-up and vcc_rf dropout", "at most 1.6 V",
                 rows=("vce_supply_steps",), bench="supply_stress", unit="V", digits=".2f"),
    )),
    ("Channel model", (
        model("S21 of the model against the extracted transistors at 60 GHz", "at most 1 dB",
              rows=("model_agreement",), unit="dB", digits=".2f"),
        model("S21 of the model at 60 GHz", "at least 10 dB", rows=("model_gain",), unit="dB",
              digits=".1f"),
        model("S21 of the model against the extracted transistors, 57 to 64 GHz", "at most 1 dB",
              rows=("model_band_err_db",), unit="dB", digits=".2f"),
        model("Input 1 dB compression point", "at least -20 dBm", rows=("ip1db",), unit="dBm",
              digits=".1f"),
        model("S21 of the extracted transistors at 60 GHz, model bench", "none",
              printed="model.s21_transistor_db", source="extracted layout", unit="dB",
              digits=".1f"),
        model("NF of the extracted transistors at 60 GHz, model bench", "none",
              printed="model.nf_transistor_db", source="extracted layout", unit="dB",
              digits=".2f"),
        model("NF of the model at 60 GHz", "none", printed="model.nf_model_db", unit="dB",
              digits=".2f"),
    )),
    ("Whole circuit, headroom and power", (
        function("Gain of a 60 GHz burst after the search", "at least 10 dB",
                 rows=("function_corners", "function_tt"), unit="dB", digits=".1f"),
        function("Output before the burst", "at most -60 dBm", rows=("quiet_output",), unit="dBm",
                 digits=".1f"),
        function("Power on both rails after the search", "at most 18 mW", rows=("power",),
                 unit="mW", digits=".1f"),
        headroom("Largest Vce of Q1 and Q2", "at most 1.6 V", rows=("vce_max",), unit="V",
                 digits=".2f"),
        supply_stress("Largest Vce of Q1 and Q2, 20 ns power-up and vcc_rf dropout",
                      "at most 1.6 V", rows=("vce_supply_steps",), unit="V", digits=".2f"),
        supply_stress("The same at 2.75 V, tt and ss transistors", "at most 1.6 V",
                      rows=("vce_supply_steps_high",), unit="V", digits=".2f"),
        headroom("Least Vce above the fT knee", "at least 0 V", rows=("knee_margin",), unit="V",
                 digits=".2f"),
        headroom("Largest Vce, untrimmed states", "at most 1.6 V", rows=("vce_max_untrimmed",),
                 unit="V", digits=".2f"),
        headroom("Largest lv NMOS Vds in the DAC", "at most 1.32 V", rows=("dac_lv_vds",),
                 unit="V", digits=".2f"),
    )),
    ("Trim", (
        trim("Core current error after the search", "at most 7%", rows=("trim_error",), unit="%",
             digits=".1f"),
        trim("Search length", "at most 20 cycles", rows=("trim_cycles",), digits="d"),
        trim("Core current error before the search", "none", rows=("pretrim_spread",), unit="%",
             csv_unit="", digits=".1f"),
        trim("Final code", "2 to 29", rows=("trim_code_range",), digits="d"),
        trim("trim_fail with no tester current", "raised", rows=("trim_missing_reference",),
             words=TRIM_FLAG),
        trim("Core current after a power cycle and trim_load", "within 7%", rows=("trim_restore",),
             unit="%", csv_unit="", digits=".2f"),
        trim("trim_fail, fast process at 2.75 V and 85 C", "low", rows=("trim_fast_hot",),
             words=TRIM_FLAG),
        headroom("Core current error, stored code held over supply and temperature, nominal "
                 "part (the held code was not run over mismatch seeds)", "within 7%",
                 rows=("stored_code",), unit="%", digits=".1f"),
        headroom("One DAC LSB, share of 3 mA", "1.5% to 1.8%", rows=("dac_lsb",), unit="%",
                 digits=".2f"),
        Line("Trial bit at its strobe against its final value", "within 0.5 LSB",
             "extracted layout", "settle", rows=("trial_settle_lsb",), unit="LSB", digits=".2g"),
        Line("Core current where vsense meets vref, against 3 mA (macro alone)", "within 0.5%",
             "extracted layout", "macro_dc", rows=("trim_point",), configuration="rielna_macro",
             unit="%", digits=".2f"),
    )),
    ("Bias reference", (
        reference("ibias over 2.25 to 2.75 V", "at most 1%", rows=("ref_supply",), unit="%",
                  digits=".2f"),
        reference("ibias over -20 to 85 C", "at most 3%", rows=("ref_temperature",), unit="%",
                  digits=".2f"),
        Line("Mirror loop gain, T at 1 kHz and largest abs(T)", "0.05 to 0.5", "schematic",
             "reference_loop", rows=("ref_loop_gain", "ref_loop_sign"), digits=".3f"),
        reference("Start-up on a 20 ns supply ramp", "at most 60 ns", rows=("ref_startup",),
                  unit="ns"),
        reference("Start-up on a 100 us supply ramp", "at most 60 ns", rows=("ref_startup_slow",),
                  unit="ns"),
        reference("ibias sigma over mean, 20 seeds", "at most 1.5%", rows=("ref_sigma",), unit="%",
                  csv_unit="", scale=100, digits=".2f"),
        reference("Own current, with idac", "at most 350 uA", rows=("ref_current",), unit="uA"),
    )),
    ("Comparator", (
        comparator("Offset sigma, 20 seeds", "at most 1.5 mV", rows=("comparator_offset",),
                   unit="mV", digits=".2f"),
        comparator("Decision with 1 mV overdrive", "at most 5 ns", rows=("comparator_decision",),
                   unit="ns", digits=".1f"),
        comparator("Polarity errors", "0", rows=("comparator_polarity",), digits="d"),
    )),
    ("Macro layout", (
        layout("Area", "at most 100,000 um2", bench="LVS", rows=("macro_area",), unit="um2",
               digits=",.0f"),
        layout("DRC errors, kit deck", "0", bench="DRC", check="drc"),
        layout("LVS", "match", bench="LVS", check="lvs"),
    )),
    ("Logic", (
        Line("Testbench failures", "0", "RTL", "logic_bench", rows=("logic_bench",), digits="d",
             corner="no corner"),
        Line("Outputs unknown after reset", "0", "RTL", "logic_reset", rows=("logic_reset",),
             digits="d", corner="no corner"),
        flow("Worst setup or hold slack, slow corner, 5% derate", "at least 0 ns",
             rows=("logic_slack_slow",), unit="ns", digits=".2f"),
        flow("Worst setup or hold slack, fast corner, 5% derate", "at least 0 ns",
             rows=("logic_slack_fast",), unit="ns", digits=".2f"),
        flow("Violations left by the detailed router", "0", rows=("logic_route",), digits="d"),
        flow("Block area, routed", "none", printed="logic_flow.area_um2", unit="um2",
             digits=",.0f"),
        flow("Core area, routed", "none", printed="logic_flow.core_area_um2", unit="um2",
             digits=",.0f"),
        flow("Standard cells", "none", printed="logic_flow.cell_count", digits="d"),
    )),
)


@dataclass(frozen=True)
class Point:
    where: str
    value: float
    unit: str


@dataclass(frozen=True)
class Configuration:
    path: Path
    rows: dict
    corners: tuple
    benches: dict


# Inputs

def read_configuration(path, root=ROOT):
    try:
        with open(path, "rb") as handle:
            text = tomllib.load(handle)
        included = {}
        if "include" in text:
            with open(root / text["include"], "rb") as handle:
                included = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FigureError(f"cannot read the configuration {path}: {error}") from error

    def merged(key):
        return included.get(key, []) + text.get(key, [])

    return Configuration(
        path=Path(path),
        rows={spec["name"]: spec for spec in merged("spec")},
        corners=tuple(corner["name"] for corner in merged("corner")),
        benches={bench["name"]: bench for bench in merged("bench")},
    )


def read_values(path):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from error
    if not lines or lines[0] != HEADER:
        raise FigureError(f"{path}: the header is not {','.join(HEADER)}")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise FigureError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        row, where, text, unit, _ = fields
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not row or not where or not math.isfinite(value):
            raise FigureError(f"{path}:{number}: cannot read {','.join(fields)!r}")
        if any(point.where == where for point in values.get(row, [])):
            raise FigureError(f"{path}:{number}: {row} at {where} is given twice")
        values.setdefault(row, []).append(Point(where, value, unit))
    return values


def read_printed(folder, name):
    for log in LOGS:
        path = folder / log
        if not path.is_file():
            continue
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"),
                           re.MULTILINE)
        if len(found) > 1:
            raise FigureError(f"{path}: {name} is printed {len(found)} times")
        if found:
            try:
                return float(found[0])
            except ValueError:
                raise FigureError(f"{path}: {name} = {found[0]} is not a number") from None
    return None


def read_check(report_path, check):
    try:
        report = json.loads(Path(report_path).read_text())
        status = report["checks"][check]["status"]
        items = report["checks"][check]["items"]
    except OSError as error:
        raise FigureError(f"cannot read {report_path}: {error.strerror}") from error
    except (ValueError, KeyError, TypeError) as error:
        raise FigureError(f"{report_path}: no {check} verdict ({error})") from error
    if status == "pass":
        return "0" if check == "drc" else "match", False
    if status == "fail":
        text = "; ".join(str(item.get("text", "")) for item in items) or "failed"
        return text, True
    raise FigureError(f"{report_path}: {check} has the status {status!r}, not pass or fail")


# Places

def place(where):
    match = re.match(r"([A-Za-z0-9_]+)", where)
    corner = match.group(1) if match else where
    temperature = re.search(r"\btemp=(-?[0-9.]+)", where)
    seed = re.search(r"\bsample (\d+)\b", where)
    return (corner, temperature.group(1) if temperature else None,
            int(seed.group(1)) if seed else None)


def describe(wheres, seeds=True):
    groups = {}
    for where in wheres:
        corner, temperature, seed = place(where)
        detail = []
        if temperature is not None:
            detail.append(f"{temperature} C")
        if seeds and seed is not None:
            detail.append(f"seed {seed}")
        corners = groups.setdefault(", ".join(detail), [])
        if corner not in corners:
            corners.append(corner)
    return " and ".join(" and ".join(corners) + (f", {detail}" if detail else "")
                        for detail, corners in groups.items())


# Numbers

def number(line, value):
    if line.words is not None:
        if value not in line.words:
            raise FigureError(f"{line.figure}: {value:g} is none of {sorted(line.words)}")
        return line.words[value]
    value *= line.scale
    if line.digits == "d":
        if value != round(value):
            raise FigureError(f"{line.figure}: {value:g} is not a whole number")
        return str(int(round(value)))
    text = format(value, line.digits)
    if float(text.replace(",", "")) == 0:
        text = text.lstrip("-")
    return text


def quantity(line, low, high=None):
    texts = [number(line, low)]
    if high is not None and number(line, high) != texts[0]:
        texts.append(number(line, high))
    if line.words is not None or not line.unit:
        return " to ".join(texts)
    if line.unit == "%":
        return " to ".join(text + "%" for text in texts)
    return " to ".join(texts) + f" {line.unit}"


# Summaries

def limits(line, configuration):
    specs = [configuration.rows[row] for row in line.rows]
    return any("min" in spec for spec in specs), any("max" in spec for spec in specs)


def missed(line, configuration, values):
    for row in line.rows:
        spec = configuration.rows[row]
        for point in values.get(row, []):
            if "min" in spec and point.value < spec["min"]:
                return True
            if "max" in spec and point.value > spec["max"]:
                return True
    return False


def extremes(points, pick):
    value = pick(point.value for point in points)
    return value, [point.where for point in points if point.value == value]


def join_places(first, second):
    if first == second:
        return first
    if "," in first or "," in second:
        return [first, second]
    return f"{first}, {second}"


def summarize(line, points, low_limit, high_limit):
    """Return the tt, worst and corner cells of a line from its points."""
    typical = [point.value for point in points if place(point.where)[0] == "tt"]
    tt = quantity(line, min(typical), max(typical)) if typical else ""

    # Show a figure with no corner as it stands
    if line.corner is not None:
        if len(points) != 1:
            raise FigureError(f"{line.figure}: {len(points)} figures where one was expected")
        return quantity(line, points[0].value), "", line.corner

    if all(place(point.where)[0] == "tt" for point in points):
        return tt, "", "tt only"

    # Say where a value holds in every run rather than list the runs
    values = {point.value for point in points}
    if len(values) == 1 and len(points) > 1:
        value = values.pop()
        corners = {place(point.where)[0] for point in points}
        if len(corners) == 1:
            seeded = all(place(point.where)[2] is not None for point in points)
            runs = "seeds" if seeded else "runs"
            return (tt, f"{quantity(line, value)} in {len(points)} {runs}",
                    describe([point.where for point in points], seeds=False))
        varied = any(place(point.where)[1:] != (None, None) for point in points)
        return tt, quantity(line, value), "every run" if varied else "every corner"

    # Give both ends of a window or of a reported figure. Their seeds are left
    # out because ties over many seeds would not fit a cell.
    if low_limit == high_limit:
        least, least_places = extremes(points, min)
        greatest, greatest_places = extremes(points, max)
        return (tt, quantity(line, least, greatest),
                join_places(describe(least_places, seeds=False),
                            describe(greatest_places, seeds=False)))

    # Name every place that ties on the worst value
    value, wheres = extremes(points, min if low_limit else max)
    return tt, quantity(line, value), describe(wheres)


# Tables

def check_rows(configurations, values):
    placed = {}
    for _, lines in GROUPS:
        for line in lines:
            for row in line.rows:
                key = (line.configuration, row)
                if key in placed:
                    raise FigureError(f"row {row} is placed twice, in '{placed[key]}' and "
                                      f"'{line.figure}'")
                placed[key] = line.figure

    for name, configuration in configurations.items():
        rows = set(configuration.rows)
        listed = {row for configuration_name, row in placed if configuration_name == name}
        unplaced = sorted(rows - listed)
        if unplaced:
            raise FigureError(f"rows of {configuration.path} with no line in the tables: "
                              f"{', '.join(unplaced)}")
        stale = sorted(listed - rows)
        if stale:
            raise FigureError(f"lines for rows that {configuration.path} no longer has: "
                              f"{', '.join(stale)}")
        unknown = sorted(set(values[name]) - rows)
        if unknown:
            raise FigureError(f"values.csv of {name} has rows that neither the tables nor "
                              f"{configuration.path} list: {', '.join(unknown)}")


def check_limit_text(line, configuration):
    # Hold the numbers of a written limit to the configuration's, so that a
    # changed limit cannot leave the old one in the datasheet. Limits written
    # as words (raised, low) are not checked.
    if not re.search(r"\d", line.limit):
        return
    written = sorted({abs(float(text.replace(",", "")))
                      for text in re.findall(r"(?<![\w.])-?\d+(?:,\d{3})*(?:\.\d+)?", line.limit)})
    configured = sorted({abs(spec[key] * line.scale)
                         for spec in (configuration.rows[row] for row in line.rows)
                         for key in ("min", "max") if key in spec})
    if len(written) != len(configured) or not all(
            math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12) for a, b in zip(written, configured)):
        raise FigureError(f"{line.figure}: the limit '{line.limit}' does not match "
                          f"{configuration.path}, which gives {configured}")


def check_points(line, row, points, configuration):
    if not points:
        return
    spec = configuration.rows[row]
    for point in points:
        if point.unit != line.expected_unit:
            raise FigureError(f"{row} at {point.where} is in {point.unit!r}, "
                              f"the table expects {line.expected_unit!r}")
    bench = spec["figure"].split(".")[0]
    if bench not in configuration.benches:
        return
    if bench != line.bench:
        raise FigureError(f"{row} comes from the bench {bench}, the table names {line.bench}")
    expected = set(spec.get("corners", configuration.corners))
    found = {place(point.where)[0] for point in points}
    if found != expected:
        raise FigureError(f"{row} has figures at {', '.join(sorted(found))}, "
                          f"{configuration.path} asks for {', '.join(sorted(expected))}")


def check_agreement(line, values):
    first = {point.where: point.value for point in values[line.rows[0]]}
    for row in line.rows[1:]:
        for point in values[row]:
            if point.where not in first or not math.isclose(first[point.where], point.value,
                                                            rel_tol=1e-9, abs_tol=1e-15):
                raise FigureError(f"rows {line.rows[0]} and {row} share the line "
                                  f"'{line.figure}' but differ at {point.where}")


def printed_points(line, configuration, runs):
    bench, name = line.printed.split(".", 1)
    settings = configuration.benches.get(bench)
    if settings is None:
        raise FigureError(f"{configuration.path} has no bench {bench} for {line.printed}")
    corners = ("tt",) if "no_corners" in settings else configuration.corners
    folder = runs / line.configuration / "spec" / bench
    found = {corner: read_printed(folder / corner, name) for corner in corners}
    points = [Point(corner, value, line.expected_unit)
              for corner, value in found.items() if value is not None]
    if points and len(points) != len(corners):
        absent = [corner for corner, value in found.items() if value is None]
        raise FigureError(f"{line.printed} is missing at {', '.join(absent)} in {folder}")
    return points


def line_cells(line, configuration, values, runs, allow_missing):
    """Return the cells of one line and the figures that the run lacks."""
    tags = []

    # Take a layout check's verdict from the report
    if line.check:
        report = runs / line.configuration / "report.json"
        say(f"reading the {line.check} verdict from {report}")
        verdict, failed = read_check(report, line.check)
        return row_cells(line, ["unmet"] if failed else [], verdict, "", line.corner), []

    # Collect the points of a printed figure or of the line's rows
    if line.printed:
        say(f"reading {line.printed} from the bench logs")
        points = printed_points(line, configuration, runs)
        low_limit = high_limit = False
        absent = [] if points else [line.printed]
    else:
        check_limit_text(line, configuration)
        for row in line.rows:
            check_points(line, row, values.get(row, []), configuration)
        points = values.get(line.rows[0], [])
        low_limit, high_limit = limits(line, configuration)
        if configuration.rows[line.rows[0]].get("stretch"):
            tags.append("stretch" if low_limit or high_limit else "reported")
        absent = [row for row in line.rows if row not in values]

    # Refuse a missing figure unless the run is known to lack it
    if absent:
        if not allow_missing:
            raise FigureError(f"no figure for {', '.join(absent)} ('{line.figure}') in {runs}")
        return row_cells(line, tags, NOT_MEASURED, "", ""), absent

    seconds, unstated = (), ()
    if line.rows:
        check_agreement(line, values)
        values, seconds, unstated = withdrawn_values(line, values)
        points = values[line.rows[0]]
        if missed(line, configuration, values):
            tags.append("unmet")
    tt, worst, corner = summarize(line, points, low_limit, high_limit)
    # A tt figure that the datasheet does not state gives its reason instead
    if line.tt_note:
        tt = line.tt_note
    # Say which worst figure is a second reading and where none is stated
    if any(place(point.where)[0] in seconds and number(line, point.value) in worst.split()
           for point in points):
        worst += ", second reading"
    places = corner if isinstance(corner, list) else [corner]
    if unstated:
        places = ["the other corners" if text == "every corner" else text for text in places]
        corner = places + [f"{name} not stated" for name in unstated]
    return row_cells(line, tags, tt, worst, corner), []


def withdrawn_values(line, values):
    """Return the line's rows with each withdrawn figure replaced by its second
    reading or left out, and the corners given a second reading and left out."""
    values = dict(values)
    seconds, unstated = [], []
    for withdrawal in line.withdrawn:
        decimals = len(withdrawal.reading.partition(".")[2])
        for row in line.rows:
            kept = [point for point in values[row] if place(point.where)[0] != withdrawal.corner]
            withdrawn = [point for point in values[row] if point not in kept]
            if not withdrawn:
                raise FigureError(f"'{line.figure}' withdraws {row} at {withdrawal.corner}, "
                                  f"which the run does not give")
            for point in withdrawn:
                if format(point.value, f".{decimals}f") != withdrawal.reading:
                    raise FigureError(f"{row} at {point.where} reads {point.value:g} where the "
                                      f"tables withdraw the reading {withdrawal.reading}; look "
                                      f"at the withdrawal in doc/figures.py")
                if withdrawal.second is not None:
                    kept.append(Point(point.where, withdrawal.second, point.unit))
            values[row] = kept
        (seconds if withdrawal.second is not None else unstated).append(withdrawal.corner)
    return values, tuple(seconds), tuple(unstated)


def build(runs, allow_missing, root=ROOT):
    runs = Path(runs)
    configurations = {}
    values = {}

    # Read both configurations and their runs
    for name in CONFIGURATIONS:
        configurations[name] = read_configuration(root / "signoff" / f"{name}.toml", root)
        path = runs / name / "spec" / "values.csv"
        say(f"reading {path}")
        values[name] = read_values(path)
        say(f"{sum(len(points) for points in values[name].values())} figures "
            f"of {len(values[name])} rows")
    check_rows(configurations, values)

    # Fill every group's table
    tables = []
    unmeasured = []
    for title, lines in GROUPS:
        cells = []
        for line in lines:
            row, absent = line_cells(line, configurations[line.configuration],
                                     values[line.configuration], runs, allow_missing)
            cells.append(row)
            unmeasured += absent
        note = SECOND_READING if any(line.withdrawn for line in lines) else ""
        tables.append((title, cells, note))
    return tables, unmeasured


def row_cells(line, tags, tt, worst, corner):
    figure = line.figure + (f" ({', '.join(tags)})" if tags else "")
    return [figure, line.limit, tt, worst, corner, line.source, line.bench]


# Output

def cell_text(cell, indent):
    if isinstance(cell, list):
        return "\n".join(("| " if index == 0 else f"{indent}| ") + part
                         for index, part in enumerate(cell))
    return cell


def render(label, tables, unmeasured):
    text = [f".. Generated by doc/figures.py from the {label}. Do not edit.", ""]
    opening = f"The figures below are from the {label}."
    if unmeasured:
        opening += " The rows marked not measured have no figure in that run."
    text += textwrap.wrap(opening, 78) + [""]
    for title, cells, note in tables:
        text += [title, "~" * len(title), "", ".. list-table::", "   :header-rows: 1",
                 f"   :widths: {WIDTHS}", ""]
        for row in [list(COLUMNS)] + cells:
            for index, cell in enumerate(row):
                value = cell_text(cell, "       ")
                text.append(("   * -" if index == 0 else "     -") + (f" {value}" if value else ""))
        text.append("")
        if note:
            text += textwrap.wrap(note, 78) + [""]
    return "\n".join(text)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's figure tables "
                                     "from the values that signoff run leaves.")
    parser.add_argument("label", help="the run that made the figures, as the tables name it "
                        "(for example 'CI run of commit 05a3ad8')")
    parser.add_argument("--runs", default=str(RUNS),
                        help="folder that holds rielna/ and rielna_macro/ (default %(default)s)")
    parser.add_argument("--out", default=str(OUTPUT), help="output file (default %(default)s)")
    parser.add_argument("--allow-missing", action="store_true",
                        help="print a row or figure absent from the run as not measured")
    options = parser.parse_args(arguments)

    if not options.label.strip() or "\n" in options.label:
        parser.error("the run label must be one line of text")
    try:
        tables, unmeasured = build(options.runs, options.allow_missing)
    except FigureError as error:
        print(f"figures: error: {error}", file=sys.stderr, flush=True)
        return 1

    if unmeasured:
        say(f"not measured in this run: {', '.join(unmeasured)}")
    Path(options.out).write_text(render(options.label, tables, unmeasured))
    count = sum(len(cells) for _, cells, _ in tables)
    say(f"wrote {options.out}: {len(tables)} tables, {count} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
