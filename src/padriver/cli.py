"""Command-line interface: `padriver ...` or `python -m padriver ...`.  All values in SI units.

Bad input gets a one-line error on stderr and a non-zero exit, never a traceback.
"""
from __future__ import annotations

import argparse
import json
import math
import sys


class CliError(Exception):
    """A user error: printed as one line, exit status 2."""


class _Parser(argparse.ArgumentParser):
    def error(self, message):  # argparse's own errors: one line, status 2
        raise CliError(message)


def _num(positive=False, nonneg=False):
    def conv(text):
        try:
            v = float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"not a number: '{text}'") from None
        if not math.isfinite(v):
            raise argparse.ArgumentTypeError(f"not a finite number: '{text}'")
        if positive and v <= 0:
            raise argparse.ArgumentTypeError(f"must be > 0, got {text}")
        if nonneg and v < 0:
            raise argparse.ArgumentTypeError(f"must be >= 0, got {text}")
        return v
    return conv


POS, NONNEG, ANY = _num(positive=True), _num(nonneg=True), _num()


def _net_args(p, with_ltp):
    p.add_argument("--f0", type=POS, required=True, help="centre frequency [Hz]")
    if with_ltp:
        p.add_argument("--ltp", type=POS, required=True, help="primary inductance [H]")
    p.add_argument("--rs", type=POS, required=True, help="source resistance [ohm]")
    p.add_argument("--cs", type=NONNEG, required=True, help="source capacitance [F]")
    p.add_argument("--rl", type=POS, required=True, help="load resistance [ohm]")
    p.add_argument("--cl", type=NONNEG, required=True, help="load capacitance [F]")
    for name, what in (("rtp", "primary series loss [ohm]"), ("ctp", "primary shunt C [F]"),
                       ("rts", "secondary series loss [ohm]"), ("cts", "secondary shunt C [F]"),
                       ("cx-src", "extra shunt C at the source [F]"),
                       ("cx-load", "extra shunt C at the load [F]")):
        p.add_argument(f"--{name}", type=NONNEG, default=0.0, help=what)
    p.add_argument("--json", action="store_true", help="print JSON")


def _network(a):
    from .hand.tmn import TMN
    return TMN(rs=a.rs, cs=a.cs, rl=a.rl, cl=a.cl, rtp=a.rtp, ctp=a.ctp, rts=a.rts, cts=a.cts,
               cx_src=a.cx_src, cx_load=a.cx_load)


def _out(a, obj, text):
    print(json.dumps(obj) if getattr(a, "json", False) else text)


def cmd_tmn(a):
    from .hand.tmn import BelowBoundError, solve_kn
    try:
        sols = solve_kn(_network(a), a.f0, a.ltp)
    except BelowBoundError as e:
        raise CliError(str(e)) from None
    _out(a, {"solutions": [{"k": s.k, "n": s.n} for s in sols]},
         "\n".join(f"k = {s.k:.6g}  n = {s.n:.6g}" for s in sols) or "no physical solution")
    return 0 if sols else 1


def cmd_tmn_min_ltp(a):
    from .hand.tmn import ltp_min
    v = ltp_min(_network(a), a.f0)
    _out(a, {"ltp_min": v}, f"LTP_min = {v:.6g} H")
    return 0


def cmd_cascade(a):
    from .hand.cascade import op1db_cascade, pae_cascade
    for name in ("pae1", "pae2"):
        v = getattr(a, name)
        if not 0 < v <= 1:
            raise CliError(f"--{name} must be a fraction in (0, 1], got {v:g}")
    out = {"pae": pae_cascade(a.g1_db, a.pae1, a.g2_db, a.pae2)}
    if (a.op1db1_dbm is None) != (a.op1db2_dbm is None):
        raise CliError("give both --op1db1-dbm and --op1db2-dbm, or neither")
    if a.op1db1_dbm is not None:
        out["op1db_dbm"] = op1db_cascade(a.op1db1_dbm, a.g2_db, a.op1db2_dbm)
    _out(a, out, "  ".join(f"{k} = {v:.6g}" for k, v in out.items()))
    return 0


def cmd_check(a):
    from .spec.check import check_files
    return check_files(a.results, table=a.table, json_out=a.json, benches=a.bench,
                       corners=a.corner, open_failures=a.open_failures)


def cmd_report_hand(a):
    from .hand.report import write_report
    write_report(a.out)
    return 0


def build_parser():
    p = _Parser(prog="padriver", description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="cmd", required=True, parser_class=_Parser)
    s = sub.add_parser("tmn", help="k and n that conjugate-match a transformer network")
    _net_args(s, True)
    s.set_defaults(func=cmd_tmn)
    s = sub.add_parser("tmn-min-ltp", help="the smallest LTP that needs k <= 1")
    _net_args(s, False)
    s.set_defaults(func=cmd_tmn_min_ltp)
    s = sub.add_parser("cascade", help="two-stage PAE and OP1dB (thesis eqs. 5.1, 5.2)")
    s.add_argument("--g1-db", type=ANY, required=True)
    s.add_argument("--pae1", type=POS, required=True)
    s.add_argument("--g2-db", type=ANY, required=True)
    s.add_argument("--pae2", type=POS, required=True)
    s.add_argument("--op1db1-dbm", type=ANY)
    s.add_argument("--op1db2-dbm", type=ANY)
    s.add_argument("--json", action="store_true")
    s.set_defaults(func=cmd_cascade)
    s = sub.add_parser("check", help="hold result files against the specification table")
    s.add_argument("results", nargs="+", help="result JSON files or folders")
    s.add_argument("--table", default=None, help="specification table (default spec/spec.json)")
    s.add_argument("--bench", action="append", default=None,
                   help="check only rows measured by this bench (repeatable)")
    s.add_argument("--corner", action="append", default=None,
                   help="check only at this corner (repeatable; e.g. CI's short set)")
    s.add_argument("--open-failures", default=None,
                   help="open list: (row, corner) entries the design does not meet yet, each "
                        "held to its best figure (spec/open_failures.json)")
    s.add_argument("--json", action="store_true")
    s.set_defaults(func=cmd_check)
    s = sub.add_parser("report-hand", help="write the hand-analysis report with its plots")
    s.add_argument("--out", default="reports/hand")
    s.set_defaults(func=cmd_report_hand)
    return p


def main(argv=None) -> int:
    try:
        a = build_parser().parse_args(argv)
        return a.func(a)
    except CliError as e:
        print(f"padriver: error: {e}", file=sys.stderr)
        return 2
    except ValueError as e:  # input the models reject (e.g. k or n out of range)
        print(f"padriver: error: {str(e).splitlines()[0]}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
