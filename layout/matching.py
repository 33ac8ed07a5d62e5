"""Centroids of matched fingers and distances between drawn boxes, from a layout script's own positions."""


class MatchingError(ValueError):
    pass


def centroid(points):
    if not points:
        raise MatchingError("no fingers in the group")
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def offset(first, second):
    """Centroid of the first fingers less that of the second, in x and y."""
    (x1, y1), (x2, y2) = centroid(first), centroid(second)
    return x1 - x2, y1 - y2


def distance(a, b):
    """Edge-to-edge distance of two boxes (x1, y1, x2, y2), zero where they touch or overlap."""
    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def nearest(first, second):
    """Smallest distance between any box of the first list and any of the second, and the pair."""
    if not first or not second:
        raise MatchingError("no boxes to compare")
    return min(((distance(a, b), a, b) for a in first for b in second), key=lambda found: found[0])
