"""Check report text"""

from pathlib import Path


def aligned(rows):
    """Lines of a plain-text table, each column as wide as its widest cell."""
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def append_bench(path, title, costs):
    """Add one line a corner to a bench file: one ngspice run and its CPU time."""
    rows = [("corner", "instances", "transients", "model loads", "CPU s")]
    rows += [(corner, str(count), "1", "1", f"{seconds:.1f}") for corner, count, seconds in costs]
    rows.append(("all", str(sum(count for _, count, _ in costs)), str(len(costs)), str(len(costs)),
                 f"{sum(seconds for _, _, seconds in costs):.1f}"))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("a") as bench:
        bench.write(f"\n{title}\n\n" + "\n".join(aligned(rows)) + "\n")
