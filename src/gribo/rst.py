# ----------------------------------------------------------------------------
# rst.py : reStructuredText grid tables for the datasheets
# ----------------------------------------------------------------------------


def grid_table(header, rows):
    """A reStructuredText grid table."""
    widths = [max(len(str(row[k])) for row in [header] + rows) for k in range(len(header))]

    def line(char):
        return "+" + "+".join(char * (width + 2) for width in widths) + "+"

    def cells(row):
        return "|" + "|".join(f" {str(value):<{width}} " for value, width in zip(row, widths)) + "|"

    out = [line("-"), cells(header), line("=")]
    for row in rows:
        out += [cells(row), line("-")]
    return "\n".join(out) + "\n"
