"""Orders of matched devices."""


def spread(counts: list[int]) -> list[int]:
    """Group indices of a palindromic row: every group's centroid lies on the row's centre.

    At most one group may have an odd count; its odd unit takes the centre.
    """
    if any(not isinstance(count, int) or count < 0 for count in counts):
        raise ValueError(f"counts must be whole numbers, got {counts}")
    if sum(count % 2 for count in counts) > 1:
        raise ValueError(f"more than one odd count in {counts}, so no common centroid")
    halves = [count // 2 for count in counts]
    slots = sorted(((index + 0.5) / half, group) for group, half in enumerate(halves) for index in range(half))
    half = [group for _, group in slots]
    middle = [group for group, count in enumerate(counts) if count % 2]
    return half + middle + half[::-1]
