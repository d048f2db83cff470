#!/usr/bin/env python3
import argparse
import glob
import json
import math
import os
import re
import sys

STAGES = ["packages", "tables", "tests", "sizes", "netlists", "layouts", "guard", "signoff"]
CHECKS = ["lock", "drc", "lvs", "pex", "spec", "faults"]
SAMPLE = re.compile(r"(.+_sample)_\d+")
HEADING = ["part", "name", "runs", "cpu s", "wall s", "post s", "share", "note"]


class TableError(Exception):
    pass


# the name and the numbers of each line, in the given layout; with comments,
# '#' starts one and a blank line is skipped
def numeric_lines(path, what, layout, comments=False):
    if not os.path.isfile(path):
        raise TableError(f"no {what} file {path}")
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("#", 1)[0].strip() if comments else line.strip()
            if comments and not text:
                continue
            fields = text.split()
            if len(fields) != len(layout.split()):
                raise TableError(f"{path} line {number} is not '{layout}': {line.strip()}")
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise TableError(f"{path} line {number} is not numeric: {line.strip()}")
            yield number, line.strip(), fields[0], values


def read_stages(path):
    stages = {}
    for number, line, name, values in numeric_lines(path, "stage", "NAME USER_S SYSTEM_S WALL_S"):
        if name not in STAGES:
            raise TableError(f"{path} line {number} names no stage of CI: {name}")
        if name in stages:
            raise TableError(f"{path} gives {name} twice")
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise TableError(f"{path} line {number} holds a negative or non-finite time: {line}")
        stages[name] = values
    if not stages:
        raise TableError(f"{path} is empty")
    return stages


def read_checks(path):
    if not os.path.isfile(path):
        raise TableError(f"no sign-off report {path}")
    try:
        with open(path) as handle:
            checks = json.load(handle)["checks"]
    except (ValueError, KeyError, TypeError):
        raise TableError(f"{path} is not a sign-off report with checks")
    if not isinstance(checks, dict):
        raise TableError(f"{path} is not a sign-off report with checks")
    missing = [name for name in CHECKS if name not in checks]
    if missing:
        raise TableError(f"{path} has no check {' '.join(missing)}")
    for name, check in checks.items():
        seconds = check.get("seconds") if isinstance(check, dict) else None
        if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) \
                or not math.isfinite(seconds) or seconds < 0:
            raise TableError(f"{path} gives check {name} no time in seconds")
    return checks


# CPU seconds on top of the run, low and high
def read_forecast(path):
    items = []
    for number, line, name, (low, high) in numeric_lines(path, "forecast", "ITEM LOW_S HIGH_S", comments=True):
        if not (math.isfinite(low) and math.isfinite(high) and 0 <= low <= high):
            raise TableError(f"{path} line {number} is not a range of seconds from low to high: {line}")
        items.append((name, low, high))
    if not items:
        raise TableError(f"{path} holds no item")
    return items


def mtime(path):
    return os.stat(path).st_mtime


# seconds from STEP.log.cmd, written as the step starts, to STEP.log, last
# written as it ends; None for a step that never started
def span(folder, step):
    command = os.path.join(folder, f"{step}.log.cmd")
    log = os.path.join(folder, f"{step}.log")
    if not os.path.isfile(command):
        return None
    if not os.path.isfile(log):
        raise TableError(f"{command} has no {step}.log: the step did not end")
    seconds = mtime(log) - mtime(command)
    if seconds < 0:
        raise TableError(f"{log} is {-seconds:.1f} s older than its {step}.log.cmd")
    return seconds


def folders(path):
    return sorted(name for name in os.listdir(path) if os.path.isdir(os.path.join(path, name)))


# {bench: [(corner, run span, post span or None)]} of a spec folder
def read_benches(path):
    if not os.path.isdir(path):
        raise TableError(f"no run folder {path}")
    benches = {}
    for bench in folders(path):
        corners = folders(os.path.join(path, bench))
        if not corners:
            raise TableError(f"bench folder {os.path.join(path, bench)} holds no corner folder")
        runs = []
        for corner in corners:
            folder = os.path.join(path, bench, corner)
            run = span(folder, "run")
            if run is None:
                raise TableError(f"{folder} holds no run.log.cmd")
            runs.append((corner, run, span(folder, "post")))
        benches[bench] = runs
    if not benches:
        raise TableError(f"{path} holds no bench folder")
    return benches


# the samples of a bench are joined into one row, tt_sample_1 to _40 into
# tt_sample_*
def bench_rows(benches, prefix=""):
    rows = []
    for bench, runs in benches.items():
        groups = {}
        for corner, run, post in runs:
            match = SAMPLE.fullmatch(corner)
            key = f"{match[1]}_*" if match else corner
            groups.setdefault(key, []).append((run, post))
        for key, group in groups.items():
            spans = [run for run, post in group]
            posts = [post for run, post in group if post is not None]
            note = f"{min(spans):.1f} to {max(spans):.1f} s a run" if len(group) > 1 else ""
            rows.append(["bench", f"{prefix}{bench} {key}", len(group), None, sum(spans),
                         sum(posts) if posts else None, "", note])
    return rows


def read_fault(path):
    build = span(path, "build")
    if build is None:
        raise TableError(f"{path} holds no build.log.cmd")
    starts = []
    ends = []
    for command in glob.glob(os.path.join(path, "*.log.cmd")):
        step = os.path.basename(command)[:-len(".log.cmd")]
        span(path, step)
        starts.append(mtime(command))
        ends.append(mtime(os.path.join(path, f"{step}.log")))
    reruns = os.path.join(path, "run", "spec")
    benches = read_benches(reruns) if os.path.isdir(reruns) else {}
    return build, benches, max(ends) - min(starts)


def seconds(value):
    return "" if value is None else f"{value:.1f}"


def table(rows):
    cells = [HEADING] + [[part, name, str(runs), seconds(cpu), seconds(wall), seconds(post), share, note]
                         for part, name, runs, cpu, wall, post, share, note in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(HEADING))]
    lines = []
    for row in cells:
        fields = []
        for column, text in enumerate(row):
            if column < 2 or column == len(HEADING) - 1:
                fields.append(text.ljust(widths[column]))
            else:
                fields.append(text.rjust(widths[column]))
        lines.append("  ".join(fields).rstrip())
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="CPU and wall seconds of the CI stages and the sign-off's runs")
    parser.add_argument("--build", default="build", help="the build folder of the run")
    parser.add_argument("--stages", help="stage file (default BUILD/ci/stages.txt)")
    parser.add_argument("--design", default="tha", help="name of the sign-off folder under BUILD/signoff")
    parser.add_argument("--forecast", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".ci",
                                                           "forecast.txt"),
                        help="forecast of the blocks to come (default .ci/forecast.txt)")
    options = parser.parse_args()
    signoff = os.path.join(options.build, "signoff", options.design)

    stages = read_stages(options.stages or os.path.join(options.build, "ci", "stages.txt"))
    forecast = read_forecast(options.forecast)
    checks = read_checks(os.path.join(signoff, "report.json"))
    benches = read_benches(os.path.join(signoff, "spec"))

    faults_folder = os.path.join(signoff, "faults")
    if not os.path.isdir(faults_folder):
        raise TableError(f"no fault folder {faults_folder}")
    try:
        names = [item["name"] for item in checks["faults"]["items"]]
    except (KeyError, TypeError):
        raise TableError("the faults check of the report names no fault")
    unlisted = [name for name in folders(faults_folder) if name not in names]
    if unlisted:
        raise TableError(f"{faults_folder} holds {' '.join(unlisted)}, which the report does not list")
    faults = {}
    for name in names:
        path = os.path.join(faults_folder, name)
        if not os.path.isdir(path):
            raise TableError(f"no folder of fault {name} in {faults_folder}")
        faults[name] = read_fault(path)

    # stages
    rows = []
    total_cpu = sum(user + system for user, system, wall in stages.values())
    total_wall = sum(wall for user, system, wall in stages.values())
    if total_cpu <= 0:
        raise TableError("the stages took no CPU time")
    for name in STAGES:
        if name not in stages:
            rows.append(["stage", name, "", None, None, None, "", "not recorded"])
            continue
        user, system, wall = stages[name]
        rows.append(["stage", name, "", user + system, wall, None, f"{100 * (user + system) / total_cpu:.1f}%", ""])
    rows.append(["stage", "all", "", total_cpu, total_wall, None, "100.0%", ""])

    # sign-off checks
    for name, check in checks.items():
        rows.append(["check", name, "", None, check["seconds"], None, "", ""])

    # benches of the spec check
    rows += bench_rows(benches)
    run_spans = [run for runs in benches.values() for corner, run, post in runs]
    post_spans = [post for runs in benches.values() for corner, run, post in runs if post is not None]

    # faults
    for name, (build, reruns, whole) in faults.items():
        spans = [run for runs in reruns.values() for corner, run, post in runs]
        posts = [post for runs in reruns.values() for corner, run, post in runs if post is not None]
        run_spans += spans
        post_spans += posts
        rows.append(["fault", f"{name} build", 1, None, build, None, "", ""])
        rows.append(["fault", f"{name} runs", len(spans), None, sum(spans), sum(posts) if posts else None, "",
                     " ".join(reruns)])
        rows.append(["fault", name, "", None, whole, None, "", "whole fault"])

    # run spans against the sign-off's CPU time
    run_sum = sum(run_spans)
    rows.append(["total", "ngspice runs", len(run_spans), None, run_sum, sum(post_spans), "", ""])
    if "signoff" not in stages:
        rows.append(["total", "runs over signoff CPU", "", None, None, None, "", "no signoff stage recorded"])
    else:
        cpu = sum(stages["signoff"][:2])
        if cpu <= 0:
            raise TableError("the signoff stage took no CPU time")
        rows.append(["total", "signoff stage", "", cpu, stages["signoff"][2], None, "", ""])
        rows.append(["total", "runs over signoff CPU", "", None, None, None, f"{run_sum / cpu:.2f}", ""])

    # forecast on top of this run, in minutes at this run's CPU over wall
    for name, low, high in forecast:
        rows.append(["forecast", name, "", low, None, None, "", f"to {high:.1f}" if high > low else ""])
    low = total_cpu + sum(item[1] for item in forecast)
    high = total_cpu + sum(item[2] for item in forecast)
    rate = total_cpu / total_wall if total_wall > 0 else 0
    if rate <= 0:
        raise TableError("the stages took no wall time")
    rows.append(["forecast", "whole run", "", low, None, None, "",
                 f"to {high:.1f}, {low / rate / 60:.0f} to {high / rate / 60:.0f} min at this run's CPU over wall"])

    print(table(rows))


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"ci_times: {error}", file=sys.stderr)
        sys.exit(1)
