# ============================================================================
# tap.py : tap pitch from the latch-up rules
# ============================================================================

import math
import sys

from omvote import template as tp


class PitchError(Exception):
    pass


def reach(pitch, tie, zone):
    """Farthest distance in um from device Activ to the nearest tie.

    Taps stand at a constant pitch along the row. The worst device point lies
    halfway between the facing edges of two ties, at the edge of the device
    zone that is farther from the tie in y.
    """
    x0, y0, x1, y1 = tie
    low, high = zone
    if pitch <= 0 or x1 <= x0 or y1 <= y0 or high <= low:
        raise PitchError(f"no reach for pitch {pitch}, tie {tie}, zone {zone}")
    if pitch < tp.TAP_SITES * tp.SITE_WIDTH:
        raise PitchError(f"pitch {pitch} um is less than the tap itself")
    gap = (pitch - (x1 - x0)) / 2
    rise = max(0.0, high - y1, y0 - low)
    return math.hypot(gap, rise)


def rules():
    """Each latch-up rule with its tie, device zone and limit."""
    return [
        ("LU.a", tp.NTAP_BOX, tp.PMOS_ZONE, tp.LU_A),
        ("LU.b", tp.PTAP_BOX, tp.NMOS_ZONE, tp.LU_B),
    ]


def worst(pitch, checks=None):
    """The rule with the least margin at this pitch: (name, reach, limit)."""
    found = [(name, reach(pitch, tie, zone), limit) for name, tie, zone, limit in (checks or rules())]
    return min(found, key=lambda row: row[2] - row[1])


def check(sites, checks=None):
    """Raise unless taps every `sites` sites meet every latch-up rule."""
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
        raise PitchError(f"a pitch is a whole number of sites, not {sites!r}")
    pitch = sites * tp.SITE_WIDTH
    name, distance, limit = worst(pitch, checks)
    if distance > limit:
        raise PitchError(f"{sites} sites ({pitch:.2f} um): {name} reach {distance:.3f} um over {limit} um")
    return name, distance, limit


def pitch_sites(checks=None):
    """Greatest whole number of sites between tap origins that meets every rule."""
    sites = tp.TAP_SITES
    try:
        check(sites, checks)
    except PitchError as error:
        raise PitchError(f"even abutted taps miss: {error}") from None
    while True:
        try:
            check(sites + 1, checks)
        except PitchError:
            return sites
        sites += 1


def main(argv=None):
    if argv:
        print(f"omvote.tap takes no arguments, not {' '.join(argv)}", file=sys.stderr)
        return 2
    sites = pitch_sites()
    pitch = sites * tp.SITE_WIDTH
    print(f"{'rule':6} {'tie width':>10} {'rise':>6} {'reach':>8} {'limit':>6}")
    for name, tie, zone, limit in rules():
        rise = max(0.0, zone[1] - tie[3], tie[1] - zone[0])
        print(f"{name:6} {tie[2] - tie[0]:10.3f} {rise:6.3f} {reach(pitch, tie, zone):8.3f} {limit:6.1f}")
    print(f"tap pitch {sites} sites = {pitch:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
