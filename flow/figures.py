# Figures of the routed trim logic

import json
import re
import sys
from pathlib import Path


class MissingFigure(Exception):
    pass


def read_metrics(path):
    if not path.is_file():
        raise MissingFigure(f"no metrics file {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MissingFigure(f"cannot parse {path}: {error}")


def metric(metrics, key, path):
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise MissingFigure(f"no number for {key} in {path}")
    return value


def corner_slack(path):
    if not path.is_file():
        raise MissingFigure(f"no timing log {path}")
    text = path.read_text()
    slacks = {}
    for name in ("setup_slack", "hold_slack"):
        found = re.findall(rf"^{name} = (-?\d+(?:\.\d+)?)$", text, re.MULTILINE)
        if len(found) != 1:
            raise MissingFigure(f"expected one {name} line in {path}, found {len(found)}")
        slacks[name] = float(found[0])
    return min(slacks.values())


def route_violations(logs, reports):
    path = logs / "5_2_route.json"
    count = metric(read_metrics(path), "detailedroute__route__drc_errors", path)

    # Check the count against the router's own report
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        raise MissingFigure(f"no detailed routing report {report}")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))
    if listed != count:
        raise MissingFigure(f"{report} lists {listed} violations, the metrics {count}")
    return count


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: figures.py WORK_FOLDER")
    work = Path(sys.argv[1])
    design = Path("ihp-sg13g2") / "trim_sar" / "base"
    logs = work / "logs" / design
    reports = work / "reports" / design

    try:
        figures = {
            "slack_slow_ns": corner_slack(work / "sta_slow.log"),
            "slack_fast_ns": corner_slack(work / "sta_fast.log"),
            "route_violations": route_violations(logs, reports),
        }
        final_path = logs / "6_report.json"
        final = read_metrics(final_path)
        figures["area_um2"] = metric(final, "finish__design__die__area", final_path)
        figures["core_area_um2"] = metric(final, "finish__design__core__area", final_path)
        figures["cell_count"] = metric(final, "finish__design__instance__count__stdcell", final_path)
    except MissingFigure as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)

    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
