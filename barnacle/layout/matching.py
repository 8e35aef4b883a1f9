"""Common-centroid orders of two-finger slots along one row."""


class PlacementError(ValueError):
    pass


def interleave(counts):
    """Spread counts[i] copies of each index i evenly along a sequence."""
    total = sum(counts)
    placed = [0] * len(counts)
    order = []
    for position in range(1, total + 1):
        deficit = [position * count / total - done for count, done in zip(counts, placed)]
        pick = max(range(len(counts)), key=lambda index: (deficit[index], -index))
        placed[pick] += 1
        order.append(pick)
    return order


def common_centroid(counts):
    """Symmetric order of slots: each index i appears counts[i] times.

    The order reads the same from both ends, so every device's centroid is the
    row's centre. At most one device may have an odd count; its odd slot takes
    the centre.
    """
    if any(count <= 0 for count in counts):
        raise PlacementError("every device needs at least one slot")
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise PlacementError(
            f"{len(odd)} devices have an odd number of two-finger slots ({counts}); "
            "a symmetric row allows one")
    half = interleave([count // 2 for count in counts]) if any(count // 2 for count in counts) else []
    middle = odd[:1]
    return half + middle + half[::-1]
