"""Text report of a characterisation: tables, pass-fail values, bracket errors and run counts."""

import numpy as np


def _table(title, index_1, index_2, rows, scale=1000.0, unit="ps"):
    lines = [f"{title} ({unit}; rows clock slew, columns data slew, ns)",
             "        " + " ".join(f"{value:>8.4g}" for value in index_2)]
    for slew, row in zip(index_1, rows):
        cells = " ".join(f"{value * scale:8.1f}" if value is not None else "       -" for value in row)
        lines.append(f"{slew:>7.4g} {cells}")
    return lines


def render(results):
    lines = []
    for result in results:
        lines.append(f"== {result['cell']} at {result['corner']}, run {result['run_id']}")
        for group in result["pass_fail"] + result["constraints"]:
            for edge in ("rise", "fall"):
                rows = group.get(f"{edge}_constraint")
                title = f"{group['timing_type']} {group['pin']} {edge} data, {group['criterion']}"
                if rows is None:
                    lines.append(f"{title}: left out, see bracket errors")
                    continue
                lines += _table(title, group["index_1"], group["index_2"], rows)
        for criterion, counts in sorted(result["runs_per_entry"].items()):
            counts = np.array(counts)
            lines.append(f"runs per entry, {criterion}: mean {counts.mean():.1f}, max {counts.max()}")
        runs = result["runs"]
        if runs["simulated"]:
            lines.append(f"time per run: {runs['seconds'] / runs['simulated']:.3f} s over {runs['simulated']} runs")
        for error in result["bracket_errors"]:
            lines.append(f"bracket error: {error}")
    return "\n".join(lines)
