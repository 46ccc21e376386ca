"""Two-point correction and worst error; DNL and missing codes from a ramp."""


def two_point_error(points):
    """Worst code error after a two-point correction from the end points.

    points: [(pH, code)] with distinct pH, at least three. The line runs through the codes at the
    lowest and the highest pH; the error at each point is its code less the line. Returns
    (worst signed error of largest magnitude, the pH where it is, [(pH, error)]).
    """
    pts = sorted((float(ph), float(code)) for ph, code in points)
    if len(pts) < 3:
        raise ValueError(f"a two-point correction needs at least three points, got {len(pts)}")
    if len({ph for ph, _ in pts}) != len(pts):
        raise ValueError("two points at the same pH")
    (x0, y0), (x1, y1) = pts[0], pts[-1]
    if y1 == y0:
        raise ValueError(f"the end codes are equal ({y0:g}): no line to correct against")
    slope = (y1 - y0) / (x1 - x0)
    errors = [(ph, code - (y0 + slope * (ph - x0))) for ph, code in pts]
    ph, worst = max(errors, key=lambda e: abs(e[1]))
    return worst, ph, errors


def dnl(codes, first=None, last=None):
    """DNL of each code and the missing codes, from codes of a ramp uniform in the converter's input.

    The end codes (first and last, the lowest and highest seen unless given) are left out of the
    DNL, since the ramp's ends cut them. Returns (dnl_max, dnl_min, missing count, {code: dnl}).
    """
    codes = list(codes)
    if not codes:
        raise ValueError("no codes")
    if any(int(c) != c or c < 0 or c > 255 for c in codes):
        raise ValueError("a code is not an integer in 0..255")
    first = min(codes) if first is None else first
    last = max(codes) if last is None else last
    if last - first < 3:
        raise ValueError(f"the ramp covers codes {first}..{last} only")
    counts = {c: 0 for c in range(first, last + 1)}
    for c in codes:
        if first <= c <= last:
            counts[c] += 1
    inner = range(first + 1, last)
    mean = sum(counts[c] for c in inner) / len(inner)
    if mean < 4:
        raise ValueError(f"{mean:.1f} samples a code: the ramp is too coarse for a DNL")
    table = {c: counts[c] / mean - 1 for c in inner}
    missing = sum(1 for c in range(first, last + 1) if counts[c] == 0)
    return max(table.values()), min(table.values()), missing, table
