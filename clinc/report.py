import csv
import json
import math
from pathlib import Path


class ReportError(RuntimeError):
    pass


def _rows(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing, so its histogram can't be drawn")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
            raise ReportError(f"{path}:1: columns {reader.fieldnames} lack {columns}")
        rows = list(reader)
    if not rows:
        raise ReportError(f"{path}: no rows")
    return rows


def reference_errors(path):
    """Relative error in percent of each own entry against the kit's, from signoff's reference table."""
    found = []
    for number, row in enumerate(_rows(path, ["own_ps", "kit_ps"]), 2):
        try:
            own, kit = float(row["own_ps"]), float(row["kit_ps"])
        except (TypeError, ValueError):
            raise ReportError(f"{path}:{number}: cannot read {row}") from None
        if kit == 0:
            raise ReportError(f"{path}:{number}: kit value is zero")
        found.append(100 * (own - kit) / kit)
    return found


def compared_corners(path):
    """Corners that signoff's reference check compared with the kit's tables, from the items of its report."""
    path = Path(path)
    try:
        items = json.loads(path.read_text())["checks"]["reference"]["items"]
        names = [item["name"] for item in items]
    except FileNotFoundError:
        raise ReportError(f"{path}: missing, so the corners that signoff compared are not known") from None
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: no items of the reference check ({error!r})") from None
    if not all(isinstance(name, str) and "/" in name for name in names):
        raise ReportError(f"{path}: reference items {names} are not named CORNER/NETLIST")
    return {name.split("/")[0] for name in names}


def attempted_noise(path):
    """The noise tables that the Liberty stage says the run tried to build at one kit and corner; a
    missing or garbled list stops the histograms."""
    from .pending import PendingError, read_left_out

    try:
        return read_left_out(path)[1]
    except PendingError as error:
        raise ReportError(str(error)) from None


def noise_shares(path):
    """Each judged noise row's signed error over its bound, by (table kind, band); narrow rows in mV.

    Rows that could not be judged count as not a number."""
    from .verify import RowError, read_rows

    try:
        rows = read_rows(path)
    except RowError as error:
        raise ReportError(str(error)) from None
    if not rows:
        raise ReportError(f"{path}: no rows")
    found = {}
    for row in rows:
        kind = "immunity" if row.table.startswith("noise_immunity") else row.table.removeprefix("propagated_noise_").rsplit("_", 1)[0]
        if row.error is None:
            share = math.nan
        elif row.bound:
            share = row.error / row.bound
        else:
            share = row.error * 1e3
        found.setdefault((kind, row.band), []).append(share)
    return found


def noise_means(path):
    """Signed mean error of the judged rows, by (table kind, band), in mV, ps or plain."""
    from .verify import RowError, read_rows

    try:
        rows = read_rows(path)
    except RowError as error:
        raise ReportError(str(error)) from None
    sums = {}
    for row in rows:
        if row.error is None or not math.isfinite(row.error):
            continue
        kind = "immunity" if row.table.startswith("noise_immunity") else row.table.removeprefix("propagated_noise_").rsplit("_", 1)[0]
        scale = {"V": 1e3, "s": 1e12}.get(row.unit, 1.0)
        total, count = sums.get((kind, row.band), (0.0, 0))
        sums[(kind, row.band)] = (total + row.error * scale, count + 1)
    return {key: total / count for key, (total, count) in sums.items()}


def worst_of(band, values):
    """The largest error either way; on the safe-side rows the most below the run, on the narrow rows the
    least margin."""
    if band == "narrow":
        return max(values)
    if band == "safe":
        return min(values)
    return max(values, key=abs)


UNITS = {"immunity": "mV", "height": "mV", "width": "ps", "peak_time_ratio": ""}


def histograms(root, kit_names, corner_names, suffix=""):
    """PNG histograms of the reference errors and of the noise errors, and a short summary; suffix names
    the signoff configuration of each kit (kit plus suffix)."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    folder = Path(root, "build", "report")
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for kit_name in kit_names:
        signoff = Path(root, "build", "signoff", kit_name + suffix)
        compared = compared_corners(signoff / "report.json")
        for corner_name in corner_names:
            # the kits ship no tables of the skewed corners, so signoff compares none there
            if corner_name in compared:
                errors = reference_errors(signoff / "models" / f"reference.{corner_name}.csv")
                figure, axes = plt.subplots(figsize=(6, 4))
                axes.hist(errors, bins=40)
                axes.set_xlabel("own table against the kit's table (%)")
                axes.set_ylabel("entries")
                axes.set_title(f"{kit_name} {corner_name}: delay and slew against the kit")
                figure.savefig(folder / f"reference_{kit_name}_{corner_name}.png", dpi=100)
                plt.close(figure)
                low, high = np.percentile(errors, [5, 95])
                lines.append(f"{kit_name}/{corner_name} reference: {len(errors)} entries, 90% of them from "
                             f"{low:+.1f}% to {high:+.1f}%")
            else:
                lines.append(f"{kit_name}/{corner_name} reference: not compared, signoff's reference check has no "
                             f"item at {corner_name}")

            if not attempted_noise(Path(root, "build", "verify", f"left_out_{kit_name}_{corner_name}.json")):
                lines.append(f"{kit_name}/{corner_name} noise: no table, because the run built none at {corner_name}")
                continue
            path = Path(root, "build", "verify", f"noise_{kit_name}_{corner_name}.csv")
            shares, means = noise_shares(path), noise_means(path)
            figure, (shared, margins) = plt.subplots(1, 2, figsize=(11, 4))
            for (kind, band), values in sorted(shares.items()):
                finite = [value for value in values if np.isfinite(value)]
                axes = margins if band == "narrow" else shared
                axes.hist(finite, bins=30, alpha=0.5, label=f"{kind} {band} ({len(finite)})")
            shared.set_xlabel("table less direct run, over its bound")
            margins.set_xlabel("table less direct run (mV), narrower widths")
            shared.set_ylabel("points")
            figure.suptitle(f"{kit_name} {corner_name}: noise tables against direct runs at unseen points")
            shared.legend(fontsize=7)
            margins.legend(fontsize=7)
            figure.savefig(folder / f"noise_{kit_name}_{corner_name}.png", dpi=100)
            plt.close(figure)
            for (kind, band), values in sorted(shares.items()):
                finite = [value for value in values if np.isfinite(value)]
                unjudged = sum(1 for value in values if np.isnan(value))
                unbounded = len(values) - len(finite) - unjudged
                worst = f"worst {worst_of(band, finite):+.3f} of its bound" if finite else "none judged"
                if band == "narrow" and finite:
                    worst = f"least margin {worst_of(band, finite):+.1f} mV"
                mean = means.get((kind, band))
                signed = f", signed mean {mean:+.4g} {UNITS[kind]}".rstrip() if mean is not None else ""
                lines.append(f"{kit_name}/{corner_name} noise {kind} {band}: {len(values)} points, {worst}{signed}"
                             + (f", {unbounded} with no failure up to twice the supply" if unbounded else "")
                             + (f", {unjudged} not judged" if unjudged else ""))
    (folder / "summary.txt").write_text("\n".join(lines) + "\n")
    return lines


KINDS = {"clinc.characterise.task": "timing and power", "clinc.characterise.noise_task": "noise",
         "clinc.verify.noise.task": "verify noise"}
STAGES = ("characterise", "verify noise", "liberty")


def read_tasks(path):
    """Every attempt of every task that build/report/tasks.csv lists; CPU is None for a killed worker."""
    found = []
    for number, row in enumerate(_rows(path, ["name", "kind", "status", "start", "end", "cpu_seconds"]), 2):
        try:
            start, end = float(row["start"]), float(row["end"])
            cpu = float(row["cpu_seconds"]) if row["cpu_seconds"] != "" else None
        except (TypeError, ValueError):
            raise ReportError(f"{path}:{number}: cannot read {row}") from None
        if end < start or row["status"] not in ("done", "failed", "crashed"):
            raise ReportError(f"{path}:{number}: cannot read {row}")
        found.append({"name": row["name"], "kind": KINDS.get(row["kind"], row["kind"]), "status": row["status"],
                      "start": start, "end": end, "cpu": cpu})
    return found


def read_stages(path):
    path = Path(path)
    try:
        stages = json.loads(path.read_text())
        spans = {stage: (float(stages[stage][0]), float(stages[stage][1])) for stage in STAGES}
    except FileNotFoundError:
        raise ReportError(f"{path}: missing, so the run can't be reported") from None
    except (ValueError, KeyError, TypeError, IndexError) as error:
        raise ReportError(f"{path}: cannot read the stage times ({error!r})") from None
    return stages, spans


def task_figures(tasks, spans):
    """CPU and task count of each kind, and for each stage its wall time, its longest task and that task's
    share of the stage."""
    kinds = {}
    for task in tasks:
        count, cpu, unknown = kinds.get(task["kind"], (0, 0.0, 0))
        kinds[task["kind"]] = (count + 1, cpu + (task["cpu"] or 0.0), unknown + (task["cpu"] is None))
    stages = {}
    for stage, (begin, end) in spans.items():
        inside = [task for task in tasks if begin <= task["start"] and task["end"] <= end + 1e-3]
        longest = max(inside, key=lambda task: task["end"] - task["start"], default=None)
        wall = end - begin
        share = (longest["end"] - longest["start"]) / wall if longest and wall > 0 else None
        stages[stage] = (wall, longest, share)
    return kinds, stages


def minutes(seconds):
    if seconds < 59.95:
        return f"{seconds:.1f} s"
    whole = round(seconds)
    return f"{whole // 60} min {whole % 60} s"


def task_lines(tasks, spans):
    kinds, stages = task_figures(tasks, spans)
    lines = []
    for kind, (count, cpu, unknown) in sorted(kinds.items()):
        lines.append(f"{kind}: {count} tasks, {minutes(cpu)} of CPU"
                     + (f", {unknown} without a CPU figure (worker killed)" if unknown else ""))
    for stage, (wall, longest, share) in stages.items():
        held = (f", longest task {longest['name']} {minutes(longest['end'] - longest['start'])} "
                f"({100 * share:.0f}% of the stage)") if longest else ", no tasks"
        lines.append(f"stage {stage}: {minutes(wall)}{held}")
    return lines


def signoff_verdict(root, name):
    path = Path(root, "build", "signoff", name, "report.json")
    try:
        return json.loads(path.read_text())["verdict"]
    except FileNotFoundError:
        raise ReportError(f"{path}: missing, so signoff run signoff/{name}.toml has not run") from None
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: no verdict ({error!r})") from None


def run_report(root, pending_lines):
    """The short report of a full run under runs/, named by the commit that ran, from what the run and
    signoff left under build/; pending_lines are the findings of clinc pending --shards."""
    folder = Path(root, "build", "report")
    stages, spans = read_stages(folder / "run.json")
    tasks = read_tasks(folder / "tasks.csv")
    summary_path = folder / "runs.txt"
    if not summary_path.is_file():
        raise ReportError(f"{summary_path}: missing, so the run can't be reported")
    suffix = "-sample" if stages.get("sample") else ""
    verdicts = [(f"{kit}{suffix}", signoff_verdict(root, f"{kit}{suffix}")) for kit in stages["chosen"]]
    kinds, timed = task_figures(tasks, spans)
    total = spans["liberty"][1] - spans["characterise"][0]
    cpu = sum(figure[1] for figure in kinds.values())
    commit = stages["commit"]

    rows = [("command", f"``{stages['command']}``, {stages['jobs']} workers"),
            ("started", stages["started"]),
            ("cells", "; ".join(f"{kit} {len(cells)}" for kit, cells in stages["chosen"].items())),
            ("corners", ", ".join(stages["corners"])),
            ("wall time, three stages", f"{minutes(total)} ({minutes(cpu)} of CPU in tasks)")]
    for kind, (count, seconds, unknown) in sorted(kinds.items()):
        rows.append((f"CPU, {kind}", f"{minutes(seconds)} in {count} tasks"
                     + (f", {unknown} without a CPU figure" if unknown else "")))
    for stage, (wall, longest, share) in timed.items():
        rows.append((f"stage {stage}", minutes(wall) + (f", longest task {longest['name']} {minutes(longest['end'] - longest['start'])}, "
                                                          f"{100 * share:.0f}% of the stage" if longest else "")))
    for name, verdict in verdicts:
        rows.append((f"``signoff run signoff/{name}.toml``", f"SIGNOFF {verdict}"))
    rows.append(("``clinc pending --shards``", "; ".join(pending_lines) if pending_lines else "every left-out table has "
                 "its row, and no row names a written table"))

    width = max(len(label) for label, _ in rows)
    rule = "=" * width + "  " + "=" * 60
    title = f"{'Sample' if suffix else 'Full'} run of {commit}"
    text = [title, "=" * len(title), "",
            "Written by ``python -m clinc record`` from what the run and ``signoff`` left under ``build/``.", "",
            rule, f"{'figure':<{width}}  value", rule]
    text += [f"{label:<{width}}  {value}" for label, value in rows]
    text += [rule, "", "Runs and noise tables of each library (``build/report/runs.txt``):", "", "::", ""]
    text += ["   " + line for line in summary_path.read_text().splitlines()]
    path = Path(root, "runs", f"{commit}.rst")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")
    return path
