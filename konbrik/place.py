"""Orders of matched devices."""


def spread(counts: list[int]) -> list[int]:
    """Group indices of a palindromic row: every group's centroid lies on the row's centre.

    At most one group may have an odd count; its odd unit takes the centre.
    """
    if any(not isinstance(count, int) or count < 0 for count in counts):
        raise ValueError(f"counts must be whole numbers, got {counts}")
    if sum(count % 2 for count in counts) > 1:
        raise ValueError(f"more than one odd count in {counts}, so no common centroid")
    half = interleave([count // 2 for count in counts])
    middle = [group for group, count in enumerate(counts) if count % 2]
    return half + middle + half[::-1]


def interleave(counts: list[int]) -> list[int]:
    """Group indices with each group's members spread evenly along the sequence."""
    slots = sorted(((index + 0.5) / count, group) for group, count in enumerate(counts) for index in range(count))
    return [group for _, group in slots]


def point_symmetric(rows: int, columns: int, counts: list[int]) -> dict:
    """{(row, column): group} on an odd grid, each group in point-mirrored pairs about the centre.

    A group with an odd count takes the centre; the grid must hold exactly the counts.
    """
    if rows % 2 == 0 or columns % 2 == 0:
        raise ValueError(f"the grid must be odd in both directions, got {rows} x {columns}")
    if sum(counts) != rows * columns:
        raise ValueError(f"{sum(counts)} units do not fill {rows} x {columns}")
    odd = [group for group, count in enumerate(counts) if count % 2]
    if len(odd) != 1:
        raise ValueError(f"exactly one group must take the centre, got odd counts in {odd}")
    centre = (rows // 2, columns // 2)
    cells = [(row, column) for row in range(rows // 2 + 1)
             for column in (range(columns) if row % 2 == 0 else reversed(range(columns)))
             if (row, column) < centre]
    order = interleave([count // 2 for count in counts])
    placed = {centre: odd[0]}
    for (row, column), group in zip(cells, order):
        placed[(row, column)] = group
        placed[(rows - 1 - row, columns - 1 - column)] = group
    return placed
