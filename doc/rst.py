"""Pieces of the generated pages."""


def list_table(header, rows):
    """An RST list-table with one header row."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}" for cell in row[1:]]
    return out + [""]
