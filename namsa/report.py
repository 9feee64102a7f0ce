# ---------------------------------------------------------------------------
# report.py    aligned text tables for the terminal
# ---------------------------------------------------------------------------


def aligned(lines):
    """Rows of text cells as right-aligned columns, two spaces apart."""
    lines = [list(line) for line in lines]
    if not lines:
        return ""
    widths = [max(len(line[k]) for line in lines) for k in range(len(lines[0]))]
    return "\n".join("  ".join(text.rjust(width) for text, width in zip(line, widths))
                     for line in lines)
