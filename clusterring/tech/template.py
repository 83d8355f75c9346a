"""The clusterring row template: a 19-track row of our own, derived from the rule table.

Every vertical coordinate of a row (rails, tie band, transistor bands, NWell
and pSD edges, pin tracks) is computed here from rules.py and the few design
choices below; layout code asks this module, never the rule numbers.
Coordinates are integer nanometres, origin at the cell's lower-left corner,
VSS rail on y = 0, VDD rail on y = height. See docs/template.md for why.
"""
from dataclasses import dataclass

from .rules import nm, rule

# --- design choices (not rules) -------------------------------------------
TRACK = 420          # horizontal routing pitch: Metal1 tracks of the kit's tech LEF
SITE_W = 480         # site width = vertical routing pitch (Metal2 tracks)
TRACKS = 19          # row height in tracks (sg13g2_stdcell has 9)
RAIL_W = 480         # Metal1 rail width, centred on the row edge
NBAND = 2000         # height of the nmos band: an unfolded NAND4_1 stack (4 x Wn)
PBAND = 3000         # height of the pmos band: an unfolded NOR4_1 stack (4 x Wp)
WIRE_W = 240         # Metal1 wire width on a track (wide enough for a Via1 landing)
STUB_W = nm("Cnt.a") + 2 * nm("M1.c")  # vertical Metal1 over a contact column
SITE_NAME = "clusterring_site"
# the block router's Via1 on a pin, with its Metal2 stretched along the track to the minimum
# area (Mn.a wide, Mn.d / Mn.a long, on the grid: 0.20 x 0.72 um, the tech LEF's Via1_YY_s);
# the cell generator keeps room for it and verify/pin_access.py measures landings with it
VIA1_PATCH_HALF_W = nm("Mn.a") // 2
_PATCH_L = -(-round(rule("Mn.d") * 1e6) // nm("Mn.a"))
VIA1_PATCH_HALF_L = -(-_PATCH_L // (2 * nm("grid"))) * nm("grid")

# unit inverter widths, chosen by clusterring.characterise.unit_inverter
WN_UNIT = 500
WP_UNIT = 750
L_MIN = nm("Gat.a")


def _snap(v: int, grid: int = None) -> int:
    g = grid or nm("grid")
    return (v // g) * g


@dataclass(frozen=True)
class Template:
    height: int
    rail_w: int
    tie_h: int          # height of a tie Activ under a rail (tap cell)
    n_lo: int           # nmos band: Activ lies in [n_lo, n_hi], devices top-aligned at n_hi
    n_hi: int
    p_lo: int           # pmos band: devices bottom-aligned at p_lo
    p_hi: int
    nwell_lo: int       # NWell from nwell_lo to nwell_hi (beyond the row top, shared with the flipped row)
    nwell_hi: int
    psd_lo: int         # pSD band over the pmos band
    psd_hi: int
    ptap_psd: int       # half-height of the pSD over the substrate tie, centred on y = 0
    pad_tracks: tuple   # track indices in the gap where a gate contact may sit

    def track_y(self, k: int) -> int:
        return k * TRACK

    @property
    def tracks(self) -> int:
        return self.height // TRACK


def build_template() -> Template:
    height = TRACKS * TRACK
    tie_h = nm("Cnt.a") + 2 * nm("Cnt.c")
    ptap_psd = tie_h // 2 + nm("pSD.c1")
    # nmos band bottom: clear of the substrate tie's pSD (pSD.j to the gate, pSD.d
    # to N+ Activ) and of the tie Activ itself (gate endcap Gat.c, then Gat.d)
    n_lo = max(ptap_psd + nm("pSD.j"),
               ptap_psd + nm("pSD.d"),
               tie_h // 2 + nm("Gat.d") + nm("Gat.c"))
    n_hi = n_lo + NBAND
    # pmos band top: the pSD over the gate (pSD.i) must stop pSD.d1 short of the
    # NWell tie under the VDD rail; the endcap must keep Gat.d from that tie
    ntap_lo = height - tie_h // 2
    p_hi = min(ntap_lo - nm("pSD.d1") - nm("pSD.i"),
               ntap_lo - nm("Gat.d") - nm("Gat.c"))
    p_lo = p_hi - PBAND
    psd_lo, psd_hi = p_lo - nm("pSD.i"), p_hi + nm("pSD.i")
    # NWell edge: NW.d from N+ Activ below, NW.c enclosure of P+ Activ above; take the middle
    lo, hi = n_hi + nm("NW.d"), p_lo - nm("NW.c")
    if lo > hi:
        raise ValueError("template: the gap cannot hold the NWell edge")
    nwell_lo = _snap((lo + hi) // 2)
    nwell_hi = height + tie_h // 2 + nm("NW.e")
    # gate contacts sit in the gap, Cnt.e away from both bands
    half = nm("Cnt.a") // 2
    pads = tuple(k for k in range(TRACKS + 1)
                 if k * TRACK - half >= n_hi + nm("Cnt.e") and k * TRACK + half <= p_lo - nm("Cnt.e"))
    t = Template(height, RAIL_W, tie_h, n_lo, n_hi, p_lo, p_hi, nwell_lo, nwell_hi,
                 psd_lo, psd_hi, ptap_psd, pads)
    _check(t)
    return t


def _check(t: Template):
    """The template's own consistency with the rules (fails at import on a bad choice)."""
    assert t.psd_lo - t.n_hi >= max(nm("pSD.j"), nm("pSD.d")), "pSD band too close to the nmos band"
    assert t.psd_hi <= t.height - t.tie_h // 2 - nm("pSD.d1"), "pSD band touches the NWell tie"
    assert t.nwell_hi - t.nwell_lo >= nm("NW.a")
    assert t.psd_hi - t.psd_lo >= nm("pSD.a")
    assert len(t.pad_tracks) >= 3, "too few gate-contact tracks in the gap"
    assert t.height % TRACK == 0 and SITE_W % 2 == 0


TEMPLATE = build_template()


def activ_edge() -> int:
    """Activ keeps half its space (Act.b) from a cell edge, on the grid: two cells abut cleanly."""
    g = nm("grid")
    return -(-nm("Act.b") // 2 // g) * g


def antenna_diode(sites: int) -> int:
    """Side of the square n+ diode of an antenna cell `sites` wide: as wide as the Activ
    edge clearance allows, and no taller than the nmos band. A diode that cannot hold a
    contact with its enclosure (Cnt.a + 2 Cnt.c) does not fit: ValueError."""
    side = min(sites * SITE_W - 2 * activ_edge(), TEMPLATE.n_hi - TEMPLATE.n_lo)
    if side < nm("Cnt.a") + 2 * nm("Cnt.c"):
        raise ValueError(f"an antenna diode does not fit in {sites} site(s)")
    return side
