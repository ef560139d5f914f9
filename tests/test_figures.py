# Datasheet figure tables

import csv
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import figures  # noqa: E402
from figures import FigureError, Line, Point, summarize  # noqa: E402

GAIN = Line("Gain", "at least 10 dB", "schematic", "rf", unit="dB", digits=".1f")
WINDOW = Line("Step", "1.5% to 1.8%", "schematic", "headroom", unit="%", digits=".2f")


def points(*pairs):
    return [Point(where, value, "dB") for where, value in pairs]


def lines_by_row():
    return {(line.configuration, row): line
            for _, lines in figures.GROUPS for line in lines for row in line.rows}


def write_run(folder, drop=None, given=None):
    """Write a run of every configured row at its corners, all figures 1 but
    the readings that the tables withdraw and those given by (row, corner)."""
    owners = lines_by_row()
    given = given or {}
    for name in figures.CONFIGURATIONS:
        configuration = figures.read_configuration(ROOT / "signoff" / f"{name}.toml")
        spec_folder = folder / name / "spec"
        spec_folder.mkdir(parents=True)
        with open(spec_folder / "values.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(figures.HEADER)
            for row, spec in configuration.rows.items():
                if row == drop:
                    continue
                line = owners[(name, row)]
                readings = {withdrawal.corner: withdrawal.reading for withdrawal in line.withdrawn}
                for where in places(spec, configuration):
                    corner = where.split()[0]
                    value = given.get((row, corner), readings.get(corner, "1.0"))
                    writer.writerow([row, where, value, line.expected_unit, "schematic"])
        report = {"checks": {check: {"status": "pass", "items": []} for check in ("drc", "lvs")}}
        (folder / name / "report.json").write_text(json.dumps(report))

        for _, lines in figures.GROUPS:
            for line in lines:
                if line.printed and line.configuration == name:
                    bench, figure = line.printed.split(".")
                    no_corners = "no_corners" in configuration.benches[bench]
                    for corner in ("tt",) if no_corners else configuration.corners:
                        log = spec_folder / bench / corner / "command.log"
                        log.parent.mkdir(parents=True, exist_ok=True)
                        with open(log, "a") as handle:
                            handle.write(f"{figure} = 1.0\n")


def places(spec, configuration):
    if spec["figure"].split(".")[0] not in configuration.benches:
        return ["the bounding box"]
    wheres = []
    for corner in spec.get("corners", configuration.corners):
        settings = [f"{key}={values[0]}" for key, values in spec.get("at", {}).items()
                    if key != "temp"]
        for temperature in spec.get("at", {}).get("temp", [None]):
            temperatures = [] if temperature is None else [f"temp={temperature}"]
            where = " ".join([corner] + temperatures + settings)
            if "statistic" in spec:
                wheres.append(f"{where}, {spec['statistic']} of {spec['samples']} samples")
            elif "samples" in spec:
                wheres += [f"{where} sample {seed}" for seed in range(1, spec["samples"] + 1)]
            else:
                wheres.append(where)
    return wheres


# Worst on the wrong side of the limit

@pytest.mark.parametrize("order", [1, -1])
def test_lower_limit_takes_least(order):
    given = points(("tt", 14.0), ("slow_hot", 10.6), ("fast_cold", 17.2))[::order]
    assert summarize(GAIN, given, True, False) == ("14.0 dB", "10.6 dB", "slow_hot")
    print("least picked for a lower limit")


@pytest.mark.parametrize("order", [1, -1])
def test_upper_limit_takes_greatest(order):
    given = points(("tt", 14.0), ("slow_hot", 10.6), ("fast_cold", 17.2))[::order]
    assert summarize(GAIN, given, False, True) == ("14.0 dB", "17.2 dB", "fast_cold")
    print("greatest picked for an upper limit")


def test_window_gives_both_ends():
    given = points(("tt", 1.65), ("slow_hot", 1.43), ("fast_cold", 1.89), ("slow_cold", 1.51))
    assert summarize(WINDOW, given, True, True) == ("1.65%", "1.43% to 1.89%",
                                                   "slow_hot, fast_cold")
    print("both ends given for a window")


def test_tt_note_replaces_the_tt_figure(tmp_path):
    write_run(tmp_path)
    out = tmp_path / "electrical.rst"
    assert figures.main(["test run", "--runs", str(tmp_path), "--out", str(out)]) == 0
    text = out.read_text().split("   * - Least K, code 0 with vdd_lo off")[1].split("   * -")[0]
    assert "not stated, see Figures not stated" in text
    assert "- 1.00" in text
    print("tt figure withheld, worst kept")


def crossing_cells(text, figure):
    return text.split("Crossings\n~~~~~~~~~")[1].split(f"   * - {figure}")[1].split("   * -")[0]


def test_withdrawn_figure_gives_way(tmp_path):
    raised = {(row, corner): "2.0" for row in ("k_min", "k_budget")
              for corner in ("slow_cold_high", "fast_hot_low", "slow_bcs_hot")}
    write_run(tmp_path, given=raised)
    out = tmp_path / "electrical.rst"
    assert figures.main(["test run", "--runs", str(tmp_path), "--out", str(out)]) == 0
    text = out.read_text()
    assert "- 1.23, second reading\n     - fast_wcs_cold" in crossing_cells(text, "Least K")
    assert "| fast_wcs_cold not stated" in crossing_cells(text, "Least B1")
    assert "Worst figures marked second reading" in text.split("Channel model")[0]
    print("withdrawn K replaced by its second reading, withdrawn B1 not stated")


def test_other_reading_stops_the_tables(tmp_path):
    write_run(tmp_path, given={("b1_min", "fast_wcs_cold"): "0.2"})
    with pytest.raises(FigureError, match="withdraw"):
        figures.build(tmp_path, allow_missing=False)
    print("a run that reads another figure where one is withdrawn refused")


# Whole runs

def test_complete_run_writes_every_table(tmp_path):
    write_run(tmp_path)
    out = tmp_path / "electrical.rst"
    assert figures.main(["test run", "--runs", str(tmp_path), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith(".. Generated by doc/figures.py from the test run.")
    assert figures.NOT_MEASURED not in text
    print(f"wrote {len(text.splitlines())} lines")


def test_missing_values_fails(tmp_path):
    with pytest.raises(FigureError, match="cannot read"):
        figures.build(tmp_path, allow_missing=True)
    print("missing values.csv refused")


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ns21,tt,13.965,dB,schematic\ns21,slow_hot,dB\n")
    with pytest.raises(FigureError, match=r"values.csv:3"):
        figures.read_values(path)
    path.write_text("row,where,value,unit,netlist\ns21,tt,fourteen,dB,schematic\n")
    with pytest.raises(FigureError, match=r"values.csv:2"):
        figures.read_values(path)
    print("garbled lines refused")


def test_row_without_figure_fails(tmp_path):
    write_run(tmp_path, drop="knee_margin")
    with pytest.raises(FigureError, match="knee_margin"):
        figures.build(tmp_path, allow_missing=False)
    print("row with no figure refused")


def test_unlisted_row_fails(tmp_path):
    write_run(tmp_path)
    with open(tmp_path / "rielna" / "spec" / "values.csv", "a") as handle:
        handle.write("spare_gain,tt,1.0,dB,schematic\n")
    with pytest.raises(FigureError, match="spare_gain"):
        figures.build(tmp_path, allow_missing=False)
    print("row with no line refused")
