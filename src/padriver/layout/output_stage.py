"""Layout of `pa_output_stage` (IHP SG13G2), generated from the same `OutputStageParams` as
the schematic (`padriver.gen.output_stage`): change a width and both views follow.

Floor plan (y up; x = 0 is the mirror axis: the n side is the p side's mirror image):

    ptap ring ─────────────────────────────────────────────────────────────────────────
    ccomp      vdd rcompt    gcas bus (Metal2-5) over the strap, to the riser ──── rcas  ccas
    (cmim)         rcompb    [ outp TopMetal1 over A  |  outn TopMetal1 over B ]  (TM2 jumper)
                             cascode row   A A | B B   gates strapped on top (gcas)
                             mid sheets    A   |   B   (Metal2-4)
                             CS row        A A | B B   sources up into the vss band
                             ptap strip (closes the ring across; latch-up tie near the rows)
                   rbp       inp bus | inn bus (Metal3) under the gate plates:        rbn
                             Metal4-5  inp plate | inn plate
                             [ ntap ring, n-well at vdd: comp pmos A A B B, S/D = vcomp ]
                             inp feeder (TopMetal1) | inn feeder, each to a Metal5 riser
                             vg (Metal3) ──────────────────────────────────────────────
    ────────────────────────────── inp pin (TopMetal1) | inn pin (TopMetal1) ──────────

Gate feed (what sets the full-size gain at 6 GHz): every CS gate strap drops to its Metal3
bus every CS_DROP_PITCH; each slot carries a Metal4-5 plate of its own gate net joined to
that bus along its length, and each pin feeds its plate at the plate's centre (a TopMetal1
trunk and feeder, a Metal5 riser).  The first layout fed 0.8 µm Metal3 buses from their
ends: ~12 ohm in series with each full-size gate (R-only extraction), 6.5-7.2 dB of gain at
6 GHz against 9.5-10.1 on the schematic.  The cascode gates likewise reach their cap through
a Metal2-5 bus, not the 0.3 µm Metal1 strap alone (~100 ohm over the full row); the bus
joins the cap's TopMetal1 plate over a TopMetal2 jumper (antenna rule Ant.b: the plate is
not on the gates' net while TopMetal1 is etched).

A = side p (inp, midp, outp), B = side n.  Each pair is one island per side, two units of
ng/2 fingers sharing the middle column, the B island the A island's mirror image; so each
side's devices, dummies and wiring are the other's mirror image, and the two halves load
their nets alike (spec row layout_pair_balance, signoff/balance.py: extracted wiring C,
diffusion and gate area per net within 0.7 % at the ci size).  The common-centroid A|BB|A
rows of the first layouts joined the two A units across the middle (a Metal5 bridge, outp
on TopMetal2 over outn) and put the one dummy beside a drain on side p only: 14-23 % apart
in wiring C (inp, mid, out) and 23 % in outp/outn diffusion.  What mirror symmetry gives up
is the cancelling of a linear gradient across the row (common centroid); the halves sit
side by side, 3 µm apart at the centre.  Both island ends are sources (midp/midn in the
cascode row, vss in the CS row); each island has one dummy finger at each end (gate =
source = drain = the end net, so it never conducts; listed in the LVS netlist from
`dummy_devices`).  Wiring of a common net that reaches one side only (the vcomp riser and
its Metal2 bar, the vdd Metal4 run under the inp riser) has a stub of the same shape on the
other side.  The CS islands sit in the same slots as their cascode islands, so each mid
node is a short vertical sheet.

Current density (`current_density(p)` computes it for any size; the CLI writes it to
<out>/pa_output_stage.json).  Assumed: peak drain current per side = the device's current at
VGS = 1.2 V, 0.43 mA/µm of CS width (docs in gen/bias_replica.py: the top of the class-AB
swing), i.e. 129 mA (full) / 13.8 mA (ci); the electromigration-relevant mean of the
half-sine class-AB current is peak/π = 41 / 4.4 mA.  Limits, process spec 2.15 (11 years at
105 °C): Metal1 1 mA/µm (0.36 mA below 0.36 µm), Metal2-5 2 mA/µm (0.6 mA below 0.3 µm),
TopMetal1 15, TopMetal2 16 mA/µm, Cont 0.3 mA, Via1-4 0.4 mA, TopVia1 1.4 mA.  Full size:
  - a shared S/D column (two 2 µm fingers) carries 1.72 mA peak / 0.55 mean: 6 Cont (1.8 mA)
    and a column of 5 Via1 (2.0 mA) carry the peak;
  - its Metal2 stub to the mid sheet (0.36 µm in the row, 0.72 mA; 0.78 µm beyond it,
    1.56 mA) carries the mean, not the peak (pitch-bound: 0.51 µm gate pitch);
  - outputs: each side's band (TopMetal1, 4.5 µm) has its pin at its centre, so half a side
    (64.5 mA peak) flows each way: 14.3 mA/µm (limit 15);
  - vss: both sides (258 mA peak) in an 8.5 µm TopMetal1 + TopMetal2 band: 30.4 mA/µm
    (limit 31); TopVia1 rows 396 mA (full) / 53 mA (ci).
The ci size meets the same limits with the minimum bands (2.5 µm).
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

from ..gen.output_stage import (PORTS, SUBCKT, OutputStageParams, comp_divided, comp_divider,
                                mos_params, rppd_params, cmim_params, sized_params)
from .primitives import Island, Unit, plan_island

I_PEAK_PER_UM = 0.43e-3  # A per µm of CS width at VGS = 1.2 V (peak of the class-AB swing)
SLOT_GAP = 3.0  # µm between islands: TopMetal1 bands (1.64 µm space) and sheets apart
# Via spacing (µm) in the bands over the rows (enough Via3/Via4 for both sides' peak current,
# see current_density) and where little current flows (mid sheets: the stubs land on their
# Metal2; cap plates to the ring).  Every via is a node of the extracted resistor network.
BAND_SPACE = 0.6
SPARSE_SPACE = 1.5
# input feed (µm): gate plates (Metal4-5) over the slots, y range; the pins' TopMetal1
# trunks at -TRUNK_X (inp) and +TRUNK_X (inn); the TopMetal1 feeders (y range) and their
# Metal5 risers into the plates' centres
PLATE_Y = (-5.5, -0.45)
TRUNK_X, TRUNK_W = 3.0, 2.0
FEED_Y, RISER_W = (-12.0, -8.4), 4.0
CS_DROP_PITCH = 2.5  # µm of CS gate strap per Metal2 drop to its bus (each a Via1 and a Via2)
PIN_INSET = 0.8  # pin centre above the cell's bottom edge
# cascode gate bus (Metal2-5) above the row: its height, its gap to the strap, drop pitch
GCAS_BUS_H, GCAS_BUS_GAP, GCAS_DROP_PITCH = 2.5, 0.35, 4.0


def _um(x: float) -> float:
    return round(float(x) * 1e6, 6)


def _fingers(w: float, p: OutputStageParams, l: float) -> int:
    return int(mos_params(w, p.wf, l).ng)


def _half(ng: int, what: str) -> int:
    if ng % 2:
        raise ValueError(f"{what}: {ng} fingers per side cannot split into two equal units")
    return ng // 2


def row_islands(p: OutputStageParams) -> dict[str, list[Island]]:
    """The islands of each row, left to right: A A | B B (A = side p; the n side mirrors
    the p side about x = 0)."""
    if not comp_divided(p):
        raise NotImplementedError("layout covers the divided compensation node (0 < v_comp "
                                  "< VDD_NOM, w_comp > 0)")
    k_cs = _half(_fingers(p.w_cs, p, p.l), "CS")
    k_cas = _half(_fingers(p.w_cas, p, p.l), "cascode")
    k_cp = _half(_fingers(p.w_comp, p, p.l_comp), "comp pmos")

    def pair(k, gp, gn, sp, dp, sn, dn, hv=False):
        # side p left, side n its mirror image: each island's two units share the middle
        # column and both ends are sources, so the dummies load the two sides alike
        a = Unit("A", k, gp, sp, dp, drain_dummy_on_gate=hv)
        b = Unit("B", k, gn, sn, dn, drain_dummy_on_gate=hv)
        return [Island((a, a)), Island((b, b), mirror=True)]

    ua = Unit("A", k_cp, "inp", "vcomp", "vcomp")
    ub = Unit("B", k_cp, "inn", "vcomp", "vcomp")
    return {
        "cs": pair(k_cs, "inp", "inn", "vss", "midp", "vss", "midn"),
        # the outputs swing to ~2 VDD: a dummy beside a drain gets the cascode gate bias
        "cas": pair(k_cas, "gcas", "gcas", "midp", "outp", "midn", "outn", hv=True),
        # S/D all on vcomp: the whole pmos row shares one diffusion, side p on the left
        "comp": [Island((ua, ua, ub, ub))],
    }


def dummy_devices(p: OutputStageParams) -> list[dict]:
    """Dummy fingers the layout draws (one at each island end), as LVS devices: gate,
    source and drain on the island's end net, bulk on vss (nmos) / vdd (n-well)."""
    out = []
    for row, islands in row_islands(p).items():
        kind = "pmos" if row == "comp" else "nmos"
        l = p.l_comp if row == "comp" else p.l
        for k, isl in enumerate(islands):
            plan = plan_island(isl)
            for end, f in (("l", plan.fingers[0]), ("r", plan.fingers[-1])):
                out.append(dict(name=f"mdum_{row}{k}{end}", model=f"sg13_lv_{kind}",
                                d=f.left, g=f.gate, s=f.right,
                                b="vdd" if kind == "pmos" else "vss", w=p.wf, l=l))
    return out


def dummy_counts(p: OutputStageParams) -> dict[str, int]:
    """Dummy fingers per row (one at each end of each island)."""
    return {row: 2 * len(islands) for row, islands in row_islands(p).items()}


def current_density(p: OutputStageParams) -> dict:
    """Peak and mean current per side and what each conductor on its path carries, against
    the kit's electromigration limits (mA, mA/µm; widths and counts as `build` draws them)."""
    from . import primitives as pr
    lim, via = pr.J_MAX_MA_PER_UM, pr.I_MAX_VIA_MA
    geom = _band_sizes(p)
    i_pk = I_PEAK_PER_UM * _um(p.w_cs) * 1e3  # mA per side
    ng_cs = _fingers(p.w_cs, p, p.l)
    col_cs = 2 * i_pk / ng_cs  # a shared S/D column serves two fingers
    col_cas = 2 * i_pk / _fingers(p.w_cas, p, p.l)
    geo = pr.mos_geometry("nmos", _um(p.l))
    w_a = pr.island_width(plan_island(row_islands(p)["cas"][0]), geo)  # one side's island
    w_row = sum(pr.island_width(plan_island(i), geo) for i in row_islands(p)["cas"]) \
        + SLOT_GAP
    tv1 = int(math.floor((w_a - 0.84 + 0.42) / 0.84))  # one TopVia1 row over a band
    tv1_vss = int(math.floor((w_row - 0.84 + 0.42) / 0.84))

    def band_vias(w):  # Via3/Via4 array over a band 1.9 µm tall (wf - 0.1) at BAND_SPACE
        pitch = 0.19 + BAND_SPACE
        n = lambda d: int(math.floor((d - 0.1 + BAND_SPACE) / pitch + 1e-9))  # noqa: E731
        return n(w) * n(_um(p.wf) - 0.1)
    stub, stub_wide = lim["Metal2"] * pr.STUB_M2_W, lim["Metal2"] * pr.STUB_WIDE_W
    h_out, h_vss = geom["h_out"], geom["h_vss"]
    rows = {
        # name: (current it carries at peak, its limit)
        "S/D column Cont (6 per 2 um finger)": (col_cs, geom["conts_per_column"] * via["Cont"]),
        "S/D column Via1/Via2": (col_cs, geom["vias_per_column"] * via["Via1"]),
        "CS drain stub Metal2 0.36 um (in the row)": (col_cs, stub),
        "CS drain stub Metal2 0.78 um (beyond the row)": (col_cs, stub_wide),
        "cascode source stub Metal2 0.36 um (in the row)": (col_cas, stub),
        # Cont and Via1 alternate along the column: its Metal1 carries about one via's share
        "S/D column Metal1 0.29 um (between Cont and Via1)":
            (col_cs / geom["vias_per_column"], pr.I_MAX_NARROW_MA["Metal1"]),
        # a side's island: its band's via arrays carry the side; the band, half of it each
        # way to the pin at its centre
        "out band Via3/Via4 arrays, one side": (i_pk, band_vias(w_a) * via["Via3"]),
        "out band TopVia1 row, one side": (i_pk, tv1 * via["TopVia1"]),
        f"outp/outn TopMetal1 {h_out} um (half a side)": (i_pk / 2, h_out * lim["TopMetal1"]),
        "vss band Via3/Via4 arrays (both sides)": (2 * i_pk, band_vias(w_row + 1.0)
                                                   * via["Via3"]),
        "vss band TopVia1 row (both sides)": (2 * i_pk, tv1_vss * via["TopVia1"]),
        f"vss TopMetal1+2 {h_vss} um (both sides)": (2 * i_pk, h_vss * (lim["TopMetal1"]
                                                                         + lim["TopMetal2"])),
    }
    return {
        "assumption": "peak drain current per side = 0.43 mA/um x CS width (VGS = 1.2 V); "
                      "EM-relevant mean = peak/pi (class-AB half-sine)",
        "i_peak_per_side_mA": round(i_pk, 2),
        "i_mean_per_side_mA": round(i_pk / math.pi, 2),
        "conductors": {k: {"peak_mA": round(i, 2), "mean_mA": round(i / math.pi, 2),
                           "limit_mA": round(m, 2), "ok_peak": i <= m,
                           "ok_mean": i / math.pi <= m} for k, (i, m) in rows.items()},
    }


def _band_sizes(p: OutputStageParams) -> dict:
    i_pk = I_PEAK_PER_UM * _um(p.w_cs) * 1e3
    wf = _um(p.wf)
    # Via1 column (primitives.column_vias): 0.03 µm in from the Activ ends, 0.05 enclosure,
    # 0.19 + 0.22 pitch
    n_via = max(1, int(math.floor((wf - 0.16 + 0.22) / 0.41 + 1e-9)))
    n_cont = int(math.floor((wf - 0.14 - 0.16) / 0.34 + 1e-9)) + 1
    return {
        # half a side's peak in TopMetal (15-16 mA/µm), never below 2.5 µm
        "h_out": max(2.5, math.ceil(i_pk / 2 / 15.0 * 2) / 2),
        # both sides' peak in TopMetal1 + TopMetal2 of the vss band
        "h_vss": max(2.5, math.ceil(2 * i_pk / 31.0 * 2) / 2),
        "vias_per_column": n_via,
        "conts_per_column": n_cont,
    }


def build(p: OutputStageParams):
    """The layout (klayout.db.Layout) with top cell `pa_output_stage`."""
    from . import primitives as pr
    from .primitives import Box, Canvas, column_vias, mos_row, strap_via

    cv = Canvas(SUBCKT)
    isl = row_islands(p)
    wf, l, lc = _um(p.wf), _um(p.l), _um(p.l_comp)
    sizes = _band_sizes(p)
    h_out, h_vss = sizes["h_out"], sizes["h_vss"]
    geo_n, geo_p = pr.mos_geometry("nmos", l), pr.mos_geometry("pmos", lc)

    # --- x plan: two slots, p side left, n side its mirror image; each holds one CS island
    # under one cascode island --------------------------------------------------------------
    w_cs = [pr.island_width(plan_island(i), geo_n) for i in isl["cs"]]
    w_cas = [pr.island_width(plan_island(i), geo_n) for i in isl["cas"]]
    slot_w = [max(a, b) for a, b in zip(w_cs, w_cas)]
    slots = [Box(-SLOT_GAP / 2 - slot_w[0], 0, -SLOT_GAP / 2, 1),
             Box(SLOT_GAP / 2, 0, SLOT_GAP / 2 + slot_w[1], 1)]

    def centred(w, s):
        # left edge on the grid; the right slot's island is the left one's mirror image
        x = pr.g(-abs(s.cx) - w / 2)
        return x if s.cx < 0 else pr.g(-x - w)

    # --- y plan (µm, CS Activ bottom at 0) -----------------------------------------------
    y_cs = 0.0
    sheet = (wf + 0.6, wf + 2.6)  # mid sheets, Metal2-4
    y_cas = wf + 3.2
    strip = (-1.6, -1.0)  # ptap strip
    bus_y = (-2.9, -2.1)  # Metal3 input buses, inp left and inn right of x = 0
    y_pt = -4.7  # pmos Activ top
    y_pb = y_pt - wf

    # --- rows --------------------------------------------------------------------------
    cs = mos_row(cv, "nmos", [(i, centred(w, s)) for i, w, s in zip(isl["cs"], w_cs, slots)],
                 y_cs, wf, l, gate_side="bottom")
    cas = mos_row(cv, "nmos", [(i, centred(w, s)) for i, w, s in zip(isl["cas"], w_cas, slots)],
                  y_cas, wf, l, gate_side="top")
    w_cp = pr.island_width(plan_island(isl["comp"][0]), geo_p)
    comp = mos_row(cv, "pmos", [(isl["comp"][0], pr.g(-w_cp / 2))], y_pb, wf, lc,
                   gate_side="top")

    # --- CS row: sources up into the vss band, drains as stubs up to the mid sheets ------
    for x, net, k, c, outer in cs.columns():
        if outer:
            continue
        if net == "vss":
            column_vias(cv, cs, x, up_to="Metal3")
        else:
            column_vias(cv, cs, x, to_y=sheet[0] + 0.3)
    # --- cascode row: drains up into the out bands, sources as stubs down to the sheets --
    for x, net, k, c, outer in cas.columns():
        if outer:
            continue
        if net.startswith("out"):
            column_vias(cv, cas, x, up_to="Metal3")
        else:
            column_vias(cv, cas, x, to_y=sheet[1] - 0.3)

    # mid sheets (one per slot)
    sheets = []
    for a, b in zip(cs.islands, cas.islands):
        sb = Box(min(a.activ.x1, b.activ.x1), sheet[0], max(a.activ.x2, b.activ.x2), sheet[1])
        cv.stack(sb, "Metal2", "Metal4", space=SPARSE_SPACE)
        sheets.append(sb)

    # vss band over the CS row: Metal3 down to the ptap strip, Metal4-5 over the Activ,
    # TopMetal1-2 h_vss tall
    xl, xr = slots[0].x1 - 0.5, slots[-1].x2 + 0.5
    act_band = Box(xl, y_cs + 0.05, xr, y_cs + wf - 0.05)
    # Metal4-5 at least 1.9 µm tall (a TopVia1 row with its enclosures), grown away from the
    # mid sheets when the fingers are shorter
    hb = max(wf - 0.1, 1.9)
    m45 = Box(xl, y_cs + wf - 0.05 - hb, xr, y_cs + wf - 0.05)
    cv.rect("Metal3", Box(xl, strip[0], xr, y_cs + wf - 0.05))
    cv.vias("Via3", act_band, space=BAND_SPACE)
    cv.stack(m45, "Metal4", "Metal5", space=BAND_SPACE)
    vss_tm1 = cv.rect("TopMetal1", Box(xl, y_cs + wf - 0.05 - h_vss, xr, y_cs + wf - 0.05))
    tm2_top = y_cs + wf - 0.05
    vss_tm = cv.rect("TopMetal2", Box(xl, tm2_top - h_vss, xr, tm2_top))
    cv.vias("TopVia1", m45)
    cv.vias("TopVia2", Box(xl, max(vss_tm.y1, vss_tm1.y1), xr, min(vss_tm.y2, vss_tm1.y2)))
    cv.label("TopMetal2", "vss", 0.0, vss_tm.cy)

    # out bands over the cascode row, one per side, its pin at its centre
    out_tm = []
    for b in cas.islands:
        ab = cv.rect("Metal3", Box(b.activ.x1, y_cas + 0.05, b.activ.x2, y_cas + wf - 0.05))
        cv.vias("Via3", ab, space=BAND_SPACE)
        m45 = Box(ab.x1, ab.y1, ab.x2, ab.y1 + hb)  # grown over the gate strap if needed
        cv.stack(m45, "Metal4", "Metal5", space=BAND_SPACE)
        tb = cv.rect("TopMetal1", Box(ab.x1, ab.y1, ab.x2, ab.y1 + h_out))
        cv.vias("TopVia1", m45)
        out_tm.append(tb)
    for tb, net in zip(out_tm, ("outp", "outn")):
        cv.label("TopMetal1", net, pr.g(tb.cx), tb.cy)

    # --- gates --------------------------------------------------------------------------
    # cascode: one Metal1 strap along the whole row (all gcas), extended to the right side
    gcas_y = cas.strap_y

    # CS gate drops (Metal2) from each island strap to its input bus (Metal3; both buses on
    # bus_y, inp left of x = 0 and inn right of it)
    def drop_xs(bar: Box, n_per_um=1 / CS_DROP_PITCH):
        n = max(1, round(bar.w * n_per_um))
        return [pr.g(bar.x1 + bar.w * (k + 0.5) / n) for k in range(n)]

    cs_drops = []
    for isl_ in cs.islands:
        for bar, _ in isl_.bars:
            for x in drop_xs(bar):
                d = strap_via(cv, cs, bar, x, bus_y[0])
                cv.vias("Via2", Box(d.x1, bus_y[0], d.x2, bus_y[1]))
                cs_drops.append(d)
    gate_drops = list(cs_drops)
    # pmos gate drops up to the buses, clear of the CS drops coming down; placed on the
    # left half (inp) and mirrored onto the right (inn)
    for bar, _ in comp.islands[0].bars:
        if bar.cx > 0.01:
            continue
        xs = set()
        for x in drop_xs(bar):
            x = _clear_x(x, bar, [d for d in cs_drops if d.y1 < bus_y[1]], 0.2)
            xs.add(x)
            if abs(bar.cx) < 0.01 and abs(x) > 0.4:
                xs.add(-x)
        mirror = [(b, n) for b, n in comp.islands[0].bars if abs(b.cx + bar.cx) < 0.01
                  and b is not bar]
        for x in sorted(xs):
            for b, xx in [(bar, x)] + [(m, -x) for m, _ in mirror]:
                d = strap_via(cv, comp, b, xx, bus_y[1])
                cv.vias("Via2", Box(d.x1, bus_y[0], d.x2, bus_y[1]))
                gate_drops.append(d)

    # --- pmos S/D: one Metal1 comb below the row (ties the dummies too), Metal2 out ------
    pact = comp.islands[0].activ
    comb = cv.rect("Metal1", Box(pact.x1, y_pb - 0.40, pact.x2, y_pb))
    # ntap ring around the pmos, n-well at vdd
    ring_in = Box(pact.x1 - 1.3, comb.y1 - 1.0, pact.x2 + 1.3, comp.strap_y[1] + 1.0)
    ntap_outer = ring_in.grow(pr.NTAP_W)
    pr.ntap_ring(cv, ntap_outer)
    nwell = ntap_outer.grow(pr.NWELL_EXT)
    cv.label("Metal1", "vdd", ntap_outer.x2 - pr.NTAP_W / 2, ntap_outer.cy)

    # --- x of the side columns ------------------------------------------------------------
    x_left = min(sheets[0].x1, xl, nwell.x1)
    x_right = max(sheets[-1].x2, xr, nwell.x2)
    r_bias, r_cas = rppd_params(p.r_bias), rppd_params(p.r_cas, 2e-6)
    r_top, r_bot = comp_divider(p)
    r_ct, r_cb = rppd_params(r_top), rppd_params(r_bot)
    wb, lb = _um(r_bias.w), _um(r_bias.l)
    x_vc = x_left - 3.0  # vcomp Metal2 riser (its TopMetal1 pad 2 µm from the vss band)
    x_r = pr.g(x_vc - 2.5)  # left resistor column (body left edge)
    x_vdd = x_r - 1.5  # vdd Metal4 riser
    x_r2 = pr.g(-x_r - wb)  # right resistor column mirrors the left one

    # vcomp: Metal2 bar under the comb, out to the riser
    # (out to the mirror of the riser too: inn sees the vcomp wiring inp sees)
    vbar = cv.rect("Metal2", Box(x_vc - 0.3, y_pb - 0.38, -x_vc + 0.3, y_pb - 0.02))
    cv.vias("Via1", Box(pact.x1 + 0.1, vbar.y1, pact.x2 - 0.1, vbar.y2))

    # --- bias resistors (below the strip) and the vg line ---------------------------------
    head_y = -3.3  # centre of their top head
    y0b = head_y - 0.28 - lb
    rbp = pr.rppd(cv, wb, lb, x_r, y0b)
    rbn = pr.rppd(cv, wb, lb, x_r2, y0b)
    for r in (rbp, rbn):
        _head_stack(cv, r.top, "Metal3")
        cv.rect("Metal3", Box(r.top.x1 - 0.1, r.top.y1 - 0.1, r.top.x2 + 0.1, bus_y[1]))
        _head_stack(cv, r.bottom, "Metal3")
    vg = cv.rect("Metal3", Box(rbp.bottom.x1 - 0.1, rbp.bottom.cy - 0.3,
                               rbn.bottom.x2 + 0.1, rbp.bottom.cy + 0.3))
    cv.label("Metal3", "vg", 0.0, vg.cy)
    # input buses: inp from rbp to its last drop left of x = 0, inn its mirror image
    inp_x2 = max(d.x2 for d in gate_drops if d.cx < 0) + 0.1
    if inp_x2 > -0.15:
        raise ValueError(f"an inp gate drop reaches x = {inp_x2:.2f}: the buses would meet")
    b_inp = cv.rect("Metal3", Box(rbp.top.x1 - 0.1, bus_y[0], inp_x2, bus_y[1]))
    b_inn = cv.rect("Metal3", Box(-inp_x2, bus_y[0], rbn.top.x2 + 0.1, bus_y[1]))
    # Gate plates: over each slot a Metal4-5 plate of that slot's gate net, Via3 down to its
    # own bus only; the Metal3 buses alone (fed at an end) put ~12 ohm in series with each
    # full-size gate, -3 dB at 6 GHz
    plates = {}
    for k, sl in enumerate(slots):
        net = "inn" if k == 1 else "inp"
        pl_ = Box(sl.x1 - 0.3, PLATE_Y[0], sl.x2 + 0.3, PLATE_Y[1])
        cv.stack(pl_, "Metal4", "Metal5", space=BAND_SPACE)
        own = b_inn if net == "inn" else b_inp
        cv.vias("Via3", Box(max(pl_.x1, own.x1), own.y1, min(pl_.x2, own.x2), own.y2),
                space=BAND_SPACE)
        plates[k] = pl_

    # --- vcomp divider above the strip (left column) ---------------------------------------
    lcb, lct = _um(r_cb.l), _um(r_ct.l)
    rcb = pr.rppd(cv, wb, lcb, x_r, 1.0)
    rct = pr.rppd(cv, wb, lct, x_r, 1.0 + lcb + 2.22)
    # rcompb bottom to the ptap strip (Metal1 straight down)
    cv.rect("Metal1", Box(rcb.bottom.x1, strip[1] - 0.3, rcb.bottom.x2, rcb.bottom.y2))
    # junction rcompb top / rcompt bottom, vcomp riser to it
    junc = cv.rect("Metal1", Box(rcb.top.x1, rcb.top.y1, rcb.top.x2, rct.bottom.y2))
    yj = junc.cy
    cv.rect("Metal2", Box(x_vc - 0.3, vbar.y1, x_vc + 0.3, yj + 0.25))
    cv.rect("Metal2", Box(junc.x1 - 0.05, yj - 0.25, x_vc + 0.3, yj + 0.25))
    cv.vias("Via1", Box(junc.x1, yj - 0.25, junc.x2, yj + 0.25))
    # vdd: ntap ring's bottom-left corner -> Metal4 along the ring bottom (below the vcomp
    # riser pad, clear of the input buses) -> riser -> rcompt top head
    vdd_y = (ntap_outer.y1, ntap_outer.y1 + pr.NTAP_W)
    cv.stack(Box(ntap_outer.x1, vdd_y[0], ntap_outer.x1 + 1.0, vdd_y[1]), "Metal1", "Metal4")
    cv.rect("Metal4", Box(x_vdd - 0.3, vdd_y[0], ntap_outer.x1 + 1.0, vdd_y[1]))
    # its mirror image on the right, a stub: it passes under the inn riser as this one
    # passes under the inp riser
    cv.stack(Box(ntap_outer.x2 - 1.0, vdd_y[0], ntap_outer.x2, vdd_y[1]), "Metal1", "Metal4")
    cv.rect("Metal4", Box(ntap_outer.x2 - 1.0, vdd_y[0], -x_vdd + 0.3, vdd_y[1]))
    _head_stack(cv, rct.top, "Metal4")
    cv.rect("Metal4", Box(x_vdd - 0.3, vdd_y[0], x_vdd + 0.3, rct.top.y2 + 0.1))
    cv.rect("Metal4", Box(x_vdd - 0.3, rct.top.y1 - 0.1, rct.top.x2 + 0.1, rct.top.y2 + 0.1))

    # --- rcas and the gcas strap (right column) ---------------------------------------------
    wc, lcas = _um(r_cas.w), _um(r_cas.l)
    gcy = (gcas_y[0] + gcas_y[1]) / 2
    x_rc = pr.g(x_r2 + wb - wc)  # right edge aligned with rbn
    x_rc = max(x_rc, x_right + 2.5)
    rcas = pr.rppd(cv, wc, lcas, x_rc, gcy - 0.28 - lcas)
    cv.label("Metal1", "vcas", rcas.bottom.cx, rcas.bottom.cy)
    # the vcomp riser's mirror image, a stub up from vbar: inn's bus crosses it as inp's
    # crosses the riser (stopped short of rcas)
    cv.rect("Metal2", Box(-x_vc - 0.3, vbar.y1, -x_vc + 0.3,
                          min(yj + 0.25, rcas.footprint.y1 - 0.5)))
    x_gs = rcas.body.x2 + 2.5  # gcas riser to TopMetal1 (ccas top plate)
    cv.rect("Metal1", Box(cas.islands[0].bars[0][0].x1, gcas_y[0], x_gs, gcas_y[1]))
    gstack = Box(x_gs - 1.0, gcy - 1.0, x_gs + 1.0, gcy + 1.0)
    cv.stack(gstack, "Metal1", "TopMetal1")
    # a Metal2-5 bus above the strap, fed by drops all along it, carries gcas to the riser:
    # the 0.3 µm Metal1 strap alone is ~100 ohm over the full-size row
    gb_y1 = gcas_y[1] + GCAS_BUS_GAP
    gbus = Box(cas.islands[0].activ.x1, gb_y1, gstack.x2, gb_y1 + GCAS_BUS_H)
    cv.stack(gbus, "Metal2", "Metal5", space=SPARSE_SPACE,  # vias clear of the riser's
             vias_in=Box(gbus.x1, gbus.y1, gstack.x1 - 0.5, gbus.y2))
    for isl_ in cas.islands:
        for bar, _ in isl_.bars:
            for x in drop_xs(bar, 1 / GCAS_DROP_PITCH):
                strap_via(cv, cas, bar, x, gb_y1 + 0.5)
    # vcomp riser to TopMetal1 (ccomp top plate), at the vcomp bar
    vstack = Box(x_vc - 1.0, vbar.y1, x_vc + 1.0, vbar.y1 + 2.0)
    cv.stack(vstack, "Metal2", "TopMetal1")

    # --- caps ------------------------------------------------------------------------------
    cc = cmim_params(p.c_comp)
    ccw, ccl = _um(cc.w), _um(cc.l)
    ca = cmim_params(p.c_cas)
    caw, cal = _um(ca.w), _um(ca.l)
    y_low = min(rbp.footprint.y1, vg.y1, nwell.y1) - 1.0  # ring inner bottom
    y_cap = y_low + 1.0 + 0.6
    ccomp = pr.cmim(cv, ccw, ccl, x_vdd - 0.3 - 1.0 - 0.6 - ccw, y_cap)
    ccas = pr.cmim(cv, caw, cal, gstack.x2 + 2.5, y_cap)
    cv.rect("TopMetal1", Box(ccomp.top.x2 - 0.1, vstack.y1, vstack.x2, vstack.y2))
    # gcas reaches ccas's TopMetal1 plate over a TopMetal2 jumper: joined on TopMetal1 the
    # plate counts against the cascode gates while TopMetal1 is etched, and at the ci size it
    # is over 200 times their area (Ant.b_TopMetal1/2, no diode on this net)
    cv.stack(Box(gstack.x1, gstack.y1, gstack.x2, gstack.y2), "TopMetal1", "TopMetal2")
    land = Box(ccas.top.x1 + 0.2, gstack.y1, ccas.top.x1 + 0.2 + (gstack.x2 - gstack.x1),
               gstack.y2)
    cv.rect("TopMetal2", Box(gstack.x1, gstack.y1, land.x2, gstack.y2))
    cv.vias("TopVia2", land)

    # --- ptap ring around everything, strip across, caps' bottom plates to it --------------
    y_high = max(*(t.y2 for t in out_tm), rct.footprint.y2, ccomp.bottom.y2, ccas.bottom.y2,
                 rcas.footprint.y2) + 1.0
    ring = Box(ccomp.bottom.x1 - 1.0 - pr.PTAP_W, y_low - pr.PTAP_W,
               ccas.bottom.x2 + 1.0 + pr.PTAP_W, y_high + pr.PTAP_W)
    pr.ptap_ring(cv, ring, strips=[strip])
    for cap, side in ((ccomp, ring.x1), (ccas, ring.x2 - pr.PTAP_W)):
        side_box = Box(side, cap.bottom.y1, side + pr.PTAP_W, cap.bottom.y2)
        cv.stack(side_box, "Metal1", "Metal5", space=SPARSE_SPACE)
        cv.rect("Metal5", Box(min(side, cap.bottom.x1), cap.bottom.y1,
                              max(side + pr.PTAP_W, cap.bottom.x2), cap.bottom.y2))
    # input feeds from the pins at the cell's bottom edge (inp at -TRUNK_X, inn at +TRUNK_X):
    # a TopMetal1 trunk up to a TopMetal1 feeder, along it to a Metal5 riser into its plate's
    # centre; the inn feed is the inp feed's mirror image
    for sign, net, k in ((-1, "inp", 0), (1, "inn", 1)):
        xt, xc = sign * TRUNK_X, plates[k].cx
        xs_ = sorted((xt - sign * TRUNK_W / 2, xc + sign * RISER_W / 2))
        feed = cv.rect("TopMetal1", Box(xs_[0], FEED_Y[0], xs_[1], FEED_Y[1]))
        cv.rect("TopMetal1", Box(xt - TRUNK_W / 2, ring.y1, xt + TRUNK_W / 2, feed.y2))
        cv.label("TopMetal1", net, xt, ring.y1 + PIN_INSET)
        r = cv.rect("Metal5", Box(xc - RISER_W / 2, feed.y1, xc + RISER_W / 2,
                                  PLATE_Y[0] + 0.5))
        cv.vias("TopVia1", Box(r.x1, feed.y1, r.x2, feed.y2))
    # vss band down to the strip: stacks between the CS gate drops, left half mirrored
    xs = _free_xs(xl + 0.5, -0.5, cs_drops, pitch=4.0, half=0.3)
    for x in xs + [-x for x in xs]:
        sb = Box(x - 0.3, strip[0], x + 0.3, strip[1])
        cv.stack(sb, "Metal1", "Metal3")
    return cv.ly


def _head_stack(cv, head, top: str):
    """Via stack from an rppd head (Metal1) up to `top`, pads 0.1 µm larger than the head."""
    from .primitives import METALS, VIAS
    pad = head.grow(0.1)
    for i in range(1, METALS.index(top) + 1):
        cv.rect(METALS[i], pad)
        cv.vias(VIAS[i - 1], head)


def _clear_x(x, bar, drops, half):
    """x moved along `bar` until a drop of half-width `half` is 0.25 µm clear of `drops`."""
    from .primitives import g
    def ok(xx):
        return all(xx + half + 0.25 <= d.x1 or xx - half - 0.25 >= d.x2 for d in drops)
    for k in range(400):
        for s in (1, -1):
            xx = g(x + s * k * 0.05)
            if bar.x1 + 0.1 <= xx <= bar.x2 - 0.1 and ok(xx):
                return xx
    raise ValueError(f"no room for a gate drop on {bar} clear of {drops}")


def _free_xs(a, b, drops, pitch, half):
    """x positions from a to b at about `pitch`, each 0.3 µm clear of `drops`."""
    from .primitives import g
    out = []
    x = a
    while x <= b:
        if all(x + half + 0.3 <= d.x1 or x - half - 0.3 >= d.x2 for d in drops):
            out.append(g(x))
            x += pitch
        else:
            x += 0.25
    return out


def cell_area_um2(ly) -> float:
    top = ly.top_cell()
    b = top.dbbox()
    return b.width() * b.height()


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--size", choices=("ci", "full"), default="ci")
    ap.add_argument("--out", type=Path, default=None)
    ap.add_argument("--png", type=Path, default=None, help="also write a picture here")
    args = ap.parse_args(argv)
    from ..gen.cdl import output_stage_cdl
    p = sized_params(args.size)
    out = args.out or Path("build/layout") / args.size
    out.mkdir(parents=True, exist_ok=True)
    ly = build(p)
    gds = out / f"{SUBCKT}.gds"
    ly.write(str(gds))
    (out / f"{SUBCKT}.cdl").write_text(output_stage_cdl(p))
    # the guard-ring assertion, on the GDS as written (read back, not the generator's plan)
    from .checks import check_rings
    problems = check_rings(gds, SUBCKT)
    if problems:
        for msg in problems:
            print(f"layout: RING: {msg}", file=sys.stderr)
        return 1
    info = {"size": args.size, "area_um2": round(cell_area_um2(ly), 1),
            "bbox_um": str(ly.top_cell().dbbox()), "dummies": dummy_counts(p),
            "current_density": current_density(p), "ports": list(PORTS)}
    (out / f"{SUBCKT}.json").write_text(json.dumps(info, indent=1))
    if args.png:
        from .primitives import render_png
        render_png(gds, args.png, SUBCKT)
    print(json.dumps({k: info[k] for k in ("size", "area_um2", "bbox_um")} | {"rings": "ok"}))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
