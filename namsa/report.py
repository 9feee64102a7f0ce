# ---------------------------------------------------------------------------
# report.py    aligned text tables for the terminal
# ---------------------------------------------------------------------------
import sys


def aligned(lines):
    """Rows of text cells as right-aligned columns, two spaces apart."""
    lines = [list(line) for line in lines]
    if not lines:
        return ""
    widths = [max(len(line[k]) for line in lines) for k in range(len(lines[0]))]
    return "\n".join("  ".join(text.rjust(width) for text, width in zip(line, widths))
                     for line in lines)


def noted_rows_status(rows, tool, what):
    """1 where a row carries a note, with one line naming them on stderr; else 0.

    A condition without figures fails the run, after the table that names it.
    """
    noted = [row["condition"] for row in rows if row["note"]]
    if not noted:
        return 0
    print(f"{tool}: {len(noted)} of {len(rows)} conditions without {what}: "
          f"{' '.join(noted)}", file=sys.stderr)
    return 1
