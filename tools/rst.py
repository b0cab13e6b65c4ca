def simple_table(header, body):
    """A reStructuredText simple table of text cells, each column as wide as its longest cell."""
    widths = [max(len(line[column]) for line in (header, *body)) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def row(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, row(header), rule, *map(row, body), rule])
