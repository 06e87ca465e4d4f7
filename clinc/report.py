import csv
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


def noise_shares(path):
    """Each verify noise row's error as a share of its bound, by the kind of row."""
    found = {}
    for number, row in enumerate(_rows(path, ["table", "error", "bound"]), 2):
        try:
            error, bound = float(row["error"]), float(row["bound"])
        except (TypeError, ValueError):
            raise ReportError(f"{path}:{number}: cannot read {row}") from None
        kind = row["table"].split()[-1] if " " in row["table"] else "accuracy"
        found.setdefault(kind, []).append(error / bound if bound else error * 1e3)
    return found


def worst_of(kind, values):
    """The largest error either way, or on the safe-side rows the least margin below the run."""
    return max(values) if kind == "narrow" else max(values, key=abs)


def histograms(root, kit_names, corner_names):
    """PNG histograms of the reference errors and of the noise errors, and a short summary."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    folder = Path(root, "build", "report")
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for kit_name in kit_names:
        for corner_name in corner_names:
            errors = reference_errors(Path(root, "build", "signoff", kit_name, "models", f"reference.{corner_name}.csv"))
            figure, axes = plt.subplots(figsize=(6, 4))
            axes.hist(errors, bins=40)
            axes.set_xlabel("own table against the kit's table (%)")
            axes.set_ylabel("entries")
            axes.set_title(f"{kit_name} {corner_name}: delay and slew against the kit")
            figure.savefig(folder / f"reference_{kit_name}_{corner_name}.png", dpi=100)
            plt.close(figure)
            low, high = np.percentile(errors, [5, 95])
            lines.append(f"{kit_name}/{corner_name} reference: {len(errors)} entries, 90% of them from {low:+.1f}% "
                         f"to {high:+.1f}%")

            shares = noise_shares(Path(root, "build", "verify", f"noise_{kit_name}_{corner_name}.csv"))
            figure, (shared, margins) = plt.subplots(1, 2, figsize=(10, 4))
            for kind, values in sorted(shares.items()):
                finite = [value for value in values if np.isfinite(value)]
                axes = margins if kind == "narrow" else shared
                axes.hist(finite, bins=30, alpha=0.6, label=f"{kind} ({len(finite)})")
            shared.set_xlabel("error over its bound")
            margins.set_xlabel("table less direct run (mV), narrower widths")
            shared.set_ylabel("points")
            figure.suptitle(f"{kit_name} {corner_name}: noise tables against direct runs")
            shared.legend()
            margins.legend()
            figure.savefig(folder / f"noise_{kit_name}_{corner_name}.png", dpi=100)
            plt.close(figure)
            for kind, values in sorted(shares.items()):
                finite = [value for value in values if np.isfinite(value)]
                unbounded = len(values) - len(finite)
                worst = f"worst {worst_of(kind, finite):+.3f}" if finite else "none finite"
                lines.append(f"{kit_name}/{corner_name} noise {kind}: {len(values)} points, {worst}"
                             + (f", {unbounded} where no glitch up to twice the supply fails" if unbounded else ""))
    (folder / "summary.txt").write_text("\n".join(lines) + "\n")
    return lines
