"""Print the skin-effect ladder fit of every winding of the chain and of the centre-tap
strap as a markdown table (docs/transformer-parasitics.md, "Frequency dependence").

    python scripts/ladder_fit.py
"""
from padriver.gen import chain as ch
from padriver.gen import matching as mt
from padriver.gen import transformer as tf


def main():
    d = ch.design()
    print("| winding | metal | R_dc (ohm) | ladder R (ohm) at f (GHz) | derived R at the held "
          "points | worst fit error 0.7-17 GHz | sections | added L (nH) at f (GHz) |")
    print("|---|---|---|---|---|---|---|---|")
    rows = []
    for n in (d.tin, d.tis, d.tout):
        e = n.par
        for side, metal in (("p", e["metal_p"]), ("s", e["metal_s"])):
            rows.append((f"{n.name} {'primary' if side == 'p' else 'secondary'}", metal,
                         e["ladder_" + side], e["ladder_fit_" + side]))
    lad, rec = tf.strap_ladder(d.tap.l_tap, d.tap.r_tap, mt.F_TAP_Q, mt.TAP_STRAP_WIDTH)
    rows.append((f"centre-tap strap ({rec['length_um']:.0f} x {rec['width_um']:.0f} um)", "TM2",
                 lad, rec))
    for name, metal, lad, rec in rows:
        r = rec["r_at"]
        want = rec["want_at"]
        rr = ", ".join(f"{k}: {v:.2f}" for k, v in r.items() if k != "0.1")
        ww = ", ".join(f"{k}: {v:.2f}" for k, v in want.items() if k not in ("1", "12"))
        dl = ", ".join(f"{k}: {v:.3f}" for k, v in rec["dl_nH"].items())
        print(f"| {name} | {metal} | {lad.r_dc:.2f} | {rr} | {ww} | "
              f"{100 * rec['max_rel_err']:.2f} % | {len(lad.sections)} | {dl} |")


if __name__ == "__main__":
    main()
