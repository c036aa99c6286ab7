"""Every coordinate the cell generator uses, derived from the rule table (integers in dbu).

The cell is a row of slots between contact columns, shared by the NMOS and the PMOS row: a
slot holds at most one gate per row, or nothing (a diffusion break). Its width is the
contacted gate pitch L + 2*Cnt.f + Cnt.a (0.51 um at L 0.13) or, empty, the break
Cnt.a + 2*Cnt.c + Act.b (also 0.51 um). Routing runs on Metal1, GatPoly and Metal2 over a
grid of x positions (contact columns, gate centres, gate contacts beside them) and y tracks
(the rows' contact rows and tracks between them). Nothing here is a literal spacing: each figure is a max() of the
kit rules that bind it, so a change of the table moves the layout with it.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..errors import StageError
from ..rules import Rules, load_rules


@dataclass(frozen=True)
class Geometry:
    r: Rules
    grid: int
    height: int
    site: int
    rail_half: int
    edge: int           # cell edge to the first / last contact column
    slot_min: int       # an empty slot (diffusion break), and the least slot width
    cont: int
    cont_pitch: int     # contacts stacked in a column
    act_ext: int        # Activ beyond a contact centre (Cnt.a/2 + Cnt.c)
    yn0: int            # NMOS Activ bottom (every NMOS sits on it)
    yp1: int            # PMOS Activ top (every PMOS hangs from it)
    m1_w: int
    m1_space: int
    m1_rail_space: int  # to the rails (wide-metal spacing: rails are wider than M1.e_w)
    m1_pad_half: int    # half width of Metal1 over a contact (endcaps M1.c1 on two sides)
    poly_w: int
    poly_space: int
    poly_pad: int       # GatPoly around a gate contact (Cnt.d on every side)
    gat_d: int          # GatPoly outside Activ to Activ
    gat_c: int          # gate end cap beyond Activ
    m2_w: int
    via: int
    via_m1_end: int     # Metal1 beyond Via1 along the wire (V1.c1) and across it (V1.c)
    via_m1_side: int
    via_m2_end: int     # Metal2 beyond Via1 along the wire (M2.c1)
    contact_offset: int  # a gate contact beside its gate: Metal1 clear of the far contact column,
                         # poly pad clear of the neighbouring gate (midway between the two limits)

    def d(self, um: float) -> int:
        return self.r.dbu(um)

    def slot_width(self, l_um: float) -> int:
        """A slot holding a gate of length l_um: contact, Cnt.f, gate, Cnt.f, contact."""
        return round_up(max(self.slot_min, self.d(l_um) + 2 * self.d(self.r.Cnt_f) + self.cont), 2 * self.grid)

    def contacts_in(self, w_um: float) -> int:
        """Contacts stacked across a diffusion of width w_um."""
        room = self.d(w_um) - 2 * self.d(self.r.Cnt_c)
        if room < self.cont:
            raise StageError(f"diffusion of {w_um:.3f} um is too narrow for a contact")
        return (room - self.cont) // self.cont_pitch + 1

    def contact_rows(self, row: str, count: int) -> list[int]:
        """Centres of the first `count` contacts of a row, from its fixed edge inwards."""
        first = self.d(self.r.Cnt_c) + self.cont // 2
        if row == "N":
            return [self.yn0 + first + i * self.cont_pitch for i in range(count)]
        return [self.yp1 - first - i * self.cont_pitch for i in range(count)]

    def tracks(self, wn_max_um: float, wp_max_um: float) -> list[int]:
        """Metal1 tracks, bottom to top: the NMOS contact rows, tracks spread evenly at least a
        Metal1 pitch apart between the rows, the PMOS contact rows. GatPoly and gate contacts
        use them too, wherever they keep Gat.d / Cnt.e from every Activ (grid.py)."""
        n_rows = self.contact_rows("N", self.contacts_in(wn_max_um))
        p_rows = self.contact_rows("P", self.contacts_in(wp_max_um))
        lo, hi = n_rows[-1], p_rows[-1]
        pitch = self.m1_w + self.m1_space
        gaps = (hi - lo) // pitch
        if gaps < 1:
            raise StageError("no room between the NMOS and PMOS contact rows")
        inner = [lo + (hi - lo) * i // gaps // self.grid * self.grid for i in range(1, gaps)]
        return sorted(n_rows + inner + p_rows)


def round_up(v: int, g: int) -> int:
    return -(-v // g) * g


def make_geometry(rules: Rules | None = None) -> Geometry:
    r = rules or load_rules()
    d = r.dbu
    g = d(r.grid)
    cont = d(r.Cnt_a)
    act_ext = cont // 2 + d(r.Cnt_c)
    # Half of each spacing rule on the cell edge, so any two cells abut cleanly; pSD reaches
    # only psd_x_ext past the edge and must enclose P+ Activ by pSD.c.
    edge = round_up(max(d(r.Act_b) // 2, d(r.pSD_c) - d(r.psd_x_ext_um)) + act_ext, g)
    slot_min = round_up(max(2 * act_ext + d(r.Act_b), d(r.Gat_a) + 2 * d(r.Cnt_f) + cont), 2 * g)
    height, rail_half = d(r.height_um), d(r.rail_half_width_um)
    vss_tap_top, vdd_tap_bot = d(r.tap_vss_top_um), d(r.tap_vdd_bottom_um)
    m1_space, cnt_c = d(r.M1_b), d(r.Cnt_c)
    # NMOS gates keep pSD.j from the tie's pSD, their end caps Gat.d from the tie; PMOS gates
    # stay pSD.i inside the PMOS pSD; contact Metal1 keeps M1.b from the rails.
    yn0 = round_up(max(vss_tap_top + d(r.Act_b), vss_tap_top + d(r.Gat_d) + d(r.Gat_c),
                  d(r.psd_tap_top_um) + d(r.pSD_j), rail_half + m1_space - cnt_c), g)
    yp1 = min(vdd_tap_bot - d(r.Act_b), vdd_tap_bot - d(r.Gat_d) - d(r.Gat_c),
              d(r.psd_pmos_top_um) - d(r.pSD_i), height - rail_half - m1_space + cnt_c) // g * g
    m1_w, poly_pad, gat_a = d(r.M1_a), cont + 2 * d(r.Cnt_d), d(r.Gat_a)
    off_lo = m1_w + m1_space - slot_min // 2
    off_hi = slot_min - poly_pad // 2 - gat_a // 2 - d(r.Gat_b)
    if off_lo > off_hi:
        raise StageError("no room for a gate contact beside its gate")
    return Geometry(
        r=r, grid=g, height=height, site=d(r.site_um), rail_half=rail_half, edge=edge,
        slot_min=slot_min, cont=cont, cont_pitch=cont + d(r.Cnt_b), act_ext=act_ext, yn0=yn0, yp1=yp1,
        m1_w=d(r.M1_a), m1_space=m1_space, m1_rail_space=max(m1_space, d(r.M1_e)),
        m1_pad_half=cont // 2 + d(r.M1_c1), poly_w=d(r.Gat_a), poly_space=d(r.Gat_b),
        poly_pad=cont + 2 * d(r.Cnt_d), gat_d=d(r.Gat_d), gat_c=d(r.Gat_c),
        m2_w=max(d(r.Mn_a), d(r.V1_a) + 2 * d(r.Mn_c)), via=d(r.V1_a), via_m1_end=d(r.V1_c1),
        via_m1_side=d(r.V1_c), via_m2_end=d(r.M2_c1), contact_offset=(off_lo + off_hi) // 2 // g * g)
