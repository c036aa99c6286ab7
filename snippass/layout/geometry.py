"""Every coordinate the cell generator uses, derived from the rule table (integers in dbu).

Nothing here is a literal spacing: each figure is a max() of the kit rules that bind it, so a
change of the table moves the layout with it.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..errors import StageError
from ..rules import Rules, load_rules


@dataclass(frozen=True)
class Geometry:
    r: Rules
    height: int
    site: int
    rail_half: int
    h: int              # distance between neighbouring D and G columns
    x0: int             # first D column from the left cell edge (and last from the right)
    wm1: int            # width of every Metal1 column wire
    cont: int
    cont_pitch: int
    act_ext: int        # Activ beyond a contact centre line, in x
    yn0: int            # NMOS Activ bottom
    yp1: int            # PMOS Activ top
    pad_w: int          # poly pad around a gate contact
    pad_lo: tuple[int, int]    # poly pad of an NMOS-only gate (y range)
    pad_hi: tuple[int, int]    # poly pad of a PMOS-only gate
    pad_mid: tuple[int, int]   # poly pad of a shared N/P gate
    via: int
    via_m1_end: int     # Metal1 beyond a via, in the wire direction (endcap)
    via_m2_end: int
    wm2: int
    m2_pitch: int
    m1_min_len: int     # Metal1 column wire length that meets the area rule
    m2_min_len: int

    def x(self, col: int) -> int:
        return self.x0 + col * self.h

    def width(self, ncols: int) -> int:
        need = self.x(ncols - 1) + self.x0
        return -(-need // self.site) * self.site

    def m2_rows(self) -> list[int]:
        """Metal2 row centres, evenly spread over the cell height."""
        n = self.height // self.m2_pitch
        first = (self.height - (n - 1) * self.m2_pitch) // 2
        return [first + i * self.m2_pitch for i in range(n)]

    def contacts(self, lo: int, hi: int, from_top: bool) -> list[int]:
        """Bottom edges of the contacts that fit a diffusion [lo, hi], packed from one side."""
        room = hi - lo - 2 * self.d(self.r.Cnt_c)
        if room < self.cont:
            raise StageError(f"diffusion of {(hi - lo) * self.r.dbu_um:.3f} um is too narrow for a contact")
        n = (room - self.cont) // self.cont_pitch + 1
        if from_top:
            top = hi - self.d(self.r.Cnt_c)
            return [top - self.cont - i * self.cont_pitch for i in range(n)]
        return [lo + self.d(self.r.Cnt_c) + i * self.cont_pitch for i in range(n)]

    def d(self, um: float) -> int:
        return self.r.dbu(um)


def _up(v: int, g: int) -> int:
    return -(-v // g) * g


def make_geometry(wn_max_um: float, wp_max_um: float, l_max_um: float, rules: Rules | None = None) -> Geometry:
    r = rules or load_rules()
    d = r.dbu
    g = d(r.grid)
    cont, via = d(r.Cnt_a), d(r.V1_a)
    # One width for every Metal1 column wire: it must hold a contact and a via.
    wm1 = max(d(r.M1_a), cont + 2 * d(r.M1_c), via + 2 * d(r.V1_c))
    pad_w = cont + 2 * d(r.Cnt_d)
    # D-to-G distance: contact clear of the gate, and two Metal1 column wires side by side.
    h = _up(max(max(d(r.Gat_a), d(l_max_um)) // 2 + d(r.Cnt_f) + cont // 2, wm1 + d(r.M1_b)), g)
    act_ext = cont // 2 + d(r.Cnt_c)
    via_m2_end = via // 2 + d(r.M2_c1)
    # Half of each spacing rule on the cell edge, so any two cells abut cleanly.
    # (pSD reaches only psd_x_ext beyond the edge, and must enclose P+ Activ by pSD.c.)
    x0 = _up(max(d(r.Act_b) // 2 + act_ext, d(r.pSD_c) - d(r.psd_x_ext_um) + act_ext, d(r.M1_b) // 2 + wm1 // 2,
                 d(r.Mn_b) // 2 + via_m2_end, d(r.Gat_b) // 2 + pad_w // 2), g)
    height, rail_half = d(r.height_um), d(r.rail_half_width_um)
    vss_tap_top, vdd_tap_bot = d(r.tap_vss_top_um), d(r.tap_vdd_bottom_um)
    m1_c1, cnt_c = d(r.M1_c1), d(r.Cnt_c)
    # NMOS gates keep pSD.j from the tie's pSD; PMOS gates stay pSD.i inside the PMOS pSD.
    yn0 = _up(max(vss_tap_top + d(r.Act_b), vss_tap_top + d(r.Gat_d) + d(r.Gat_c),
                  d(r.psd_tap_top_um) + d(r.pSD_j),
                  rail_half + d(r.M1_b) + m1_c1 - cnt_c), g)
    yp1 = min(vdd_tap_bot - d(r.Act_b), vdd_tap_bot - d(r.Gat_d) - d(r.Gat_c),
              d(r.psd_pmos_top_um) - d(r.pSD_i),
              height - rail_half - d(r.M1_b) - m1_c1 + cnt_c) // g * g
    yn1, yp0 = yn0 + d(wn_max_um), yp1 - d(wp_max_um)
    # Poly pads sit in the channel between the rows: clear of Activ (Gat.d) with the
    # contact clear of Activ (Cnt.e).
    clear = max(d(r.Gat_d), d(r.Cnt_e) - d(r.Cnt_d))
    pad_lo = (yn1 + clear, yn1 + clear + pad_w)
    pad_hi = (yp0 - clear - pad_w, yp0 - clear)
    if pad_lo[1] + d(r.Gat_b) > pad_hi[0]:
        raise StageError("channel between NMOS and PMOS rows too short for two gate pads")
    mid = _up((yn1 + yp0 - pad_w) // 2, g)
    wm2 = max(d(r.Mn_a), via + 2 * d(r.Mn_c))
    return Geometry(
        r=r, height=height, site=d(r.site_um), rail_half=rail_half, h=h, x0=x0, wm1=wm1,
        cont=cont, cont_pitch=cont + d(r.Cnt_b), act_ext=act_ext, yn0=yn0, yp1=yp1,
        pad_w=pad_w, pad_lo=pad_lo, pad_hi=pad_hi, pad_mid=(mid, mid + pad_w), via=via,
        via_m1_end=via // 2 + d(r.V1_c1), via_m2_end=via_m2_end, wm2=wm2,
        m2_pitch=_up(wm2 + d(r.Mn_b), g),
        m1_min_len=_up(-(-int(round(r.M1_d / r.dbu_um ** 2)) // wm1), g),
        m2_min_len=_up(-(-int(round(r.Mn_d / r.dbu_um ** 2)) // wm2), g),
    )
