"""Two-tone intermodulation (IM3) bench for a single-ended or differential device.

Device: `TwoToneDut` = SPICE subcircuit text, subcircuit name, port map (subcircuit port ->
bench net, in order), DC bias sources, and `kind`:

* 'se'   -- 50 Ohm single-ended: bench nets rfin, rfout.  Source: Thevenin, open-circuit
            amplitude A per tone behind Rs = zs; load: zl (real) from rfout to ground.
* 'diff' -- differential: bench nets inp, inn, outp, outn.  Source: two antiphase Thevenin
            sources (per-side amplitude a per tone) behind zs/2 each, DC offset `in_dc`
            (the gate bias, DC-coupled like loadpull.bench_body); load: zl (differential,
            series R + jX realised at the centre frequency by loadpull.load_elements) between
            outp and outn, with the ideal centre-tapped choke of the load-pull bench feeding
            VDD to both outputs when `feed` is set.  The ideal sources, choke and load are
            the bench's balun; nothing ideal goes into the device.

Tones (definitions used in every figure this bench writes):
* f1 = fc - df/2, f2 = fc + df/2.  For small spacings (df/2 <= 0.5 % of fc) fc is moved by
  df/2 to where f1 = k*df and f2 = (k+1)*df are multiples of df, and the record is one
  envelope period T = 1/df (20 MHz at 4 GHz: fc = 4.01 GHz, T = 50 ns).  Larger spacings
  keep fc and use T = 1/gcd(f1, f2) (= 2/df when df/2 divides fc; short anyway).  Every
  tone and IM product falls on an FFT bin of the record: no window, no leakage.
* Drive: `pin_tone_dbm` = AVAILABLE power of EACH tone from the source; the total available
  two-tone power is 3 dB more.  SE: P = A^2/(8 Rs); diff: P = (2a)^2/(8 zs).
* Output: tone powers P(f1), P(f2) in the load resistance; two-tone output power
  Pout,2t = P(f1) + P(f2) (the average power of the two-tone signal at the fundamentals).
* IM3L = P(2f1 - f2) / P(f1), IM3H = P(2f2 - f1) / P(f2) in dBc (each product against its
  nearest tone); IM3 = max(IM3L, IM3H) (the worse one); memory effect = IM3H - IM3L (dB), zero
  for a memoryless nonlinearity, grows with df when the bias or supply network has
  impedance at the envelope frequency df.  Bench part of it (diff kind): the load's
  reactance is realised at fc (series L or C), so the tones and products see X scaled by
  f/fc; a memoryless stage still shows a small IM3H - IM3L growing linearly with df.
* 6 dB back-off: Pout,2t = OP1dB - 6 dB, i.e. each tone at OP1dB - 9 dB, where OP1dB is the
  single-tone output 1-dB compression point at fc into the same source and load, measured by
  this bench with a quick single-tone power sweep (fft.p1db on the transducer gain).  IM3 at
  back-off is interpolated (linear in dB) between two-tone drive points that bracket it.

Settling and steady state: the tones start with a raised-cosine ramp of `ramp` carrier
periods; the record starts after ramp + `n_tau` x `tau`, where `tau` is the slowest time
constant of the device (bias decoupling, feeds; the generator states it), rounded up to
whole records.  The last two records (two consecutive envelope periods) are analysed; their
phasors at the tones and the IM3 products must agree (fft.NotSettledError otherwise).

Simulator step: `.tran` max step = 1/(ppc * highest tone) (ppc = 40 by default, 30 for
the long records of small spacings): the cost grows as 1/df; a 10 MHz record at 4 GHz is
100 ns of ~12 k steps per record.  Numerical floor (cubic check): at ppc = 40 the IM3 of a
known cubic comes out 0.2 dB low at -64 dBc, i.e. an error ~ -96 dBc of the tone; ppc = 30
raises it ~3x: negligible at the -25..-50 dBc that matter.

Entry point: `python -m padriver.benches.two_tone [--long] [--dut output_stage|chain|cubic]`
-> reports/two_tone/<dut>_two_tone.{json,png}, <dut>_drive.csv, <dut>_spacing.csv and
<dut>_results.json (spec row `im3` and, when the device lists its MOS devices, the SOA rows).
"""
from __future__ import annotations

import csv
import dataclasses
import math
from fractions import Fraction
from pathlib import Path
from typing import Callable, Sequence

import numpy as np

from ..sim.ngspice import BUILD, Job, run_many, tran_saving
from . import fft, soa
from .chain_benches import SPEC_CORNERS
from . import loadpull as lp
from .plots import save_png

REPO = Path(__file__).resolve().parents[3]
REPORTS = REPO / "reports" / "two_tone"
SIM_ROOT = BUILD / "two_tone" / "sim"
VDD = 1.2


class TwoToneError(RuntimeError):
    """The bench could not produce the asked-for figure (e.g. a drive sweep that does not
    bracket the back-off point)."""


@dataclasses.dataclass
class TwoToneDut:
    text: str  # .SUBCKT definitions
    subckt: str
    ports: dict[str, str]  # subckt port -> bench net, in subckt order
    bias: dict[str, float]  # bench net -> DC voltage (ideal source each)
    kind: str = "se"  # 'se' | 'diff'
    zs: float = 50.0  # source resistance (SE) / differential source resistance (diff)
    zl: complex = 50.0  # load (SE: real; diff: differential R + jX at fc)
    devices: Sequence = ()  # soa.Device records (subckt-local nets) for SOA peaks
    supplies: tuple[str, ...] = ("vdd",)
    in_dc: float = 0.0  # DC offset of the input source(s)
    feed: bool = True  # diff: ideal centre-tapped choke from VDD to outp/outn
    tau: float = 1e-9  # slowest time constant of the device (s)
    name: str = "dut"

    def __post_init__(self):
        if self.kind not in ("se", "diff"):
            raise ValueError(f"kind must be 'se' or 'diff', got {self.kind!r}")
        need = {"se": ("rfin", "rfout"), "diff": ("inp", "inn", "outp", "outn")}[self.kind]
        missing = [n for n in need if n not in self.ports.values()]
        if missing:
            raise ValueError(f"{self.name}: port map connects no port to bench net(s) {missing}")
        if self.kind == "se" and complex(self.zl).imag != 0:
            raise ValueError("SE load must be real (50 Ohm system)")
        if not (self.zs > 0 and complex(self.zl).real > 0 and self.tau > 0):
            raise ValueError("zs, Re(zl) and tau must be > 0")

    def instance(self) -> str:
        return f"xdut {' '.join(self.ports.values())} {self.subckt}"

    def amp_for_pin(self, pin_dbm: float) -> float:
        """Source amplitude (SE: open-circuit; diff: per side) for an available power."""
        p = 1e-3 * 10 ** (pin_dbm / 10)
        return math.sqrt(8 * self.zs * p) / (2 if self.kind == "diff" else 1)

    def pin_w(self, amp: float) -> float:
        a = 2 * amp if self.kind == "diff" else amp
        return a * a / (8 * self.zs)


def from_loadpull(d: "lp.Dut", zl: complex, tau: float = 2e-9, name: str = "dut") -> TwoToneDut:
    """A load-pull Dut (differential stage, bias on ideal sources) as a two-tone device."""
    return TwoToneDut(d.text, d.subckt, dict(d.ports), dict(d.bias), "diff", zs=2 * lp.RS,
                      zl=complex(zl), devices=list(d.devices), supplies=tuple(d.supplies),
                      in_dc=d.bias[d.in_bias], feed=True, tau=tau, name=name)


# --- tones and records -----------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Plan:
    """Frequencies of one run: tones, record length and the FFT bins of interest."""

    fc: float
    df: float  # 0 for a single tone
    tones: tuple[float, ...]
    f0: float  # 1 / record length

    @property
    def t_rec(self) -> float:
        return 1 / self.f0

    def bin(self, f: float) -> int:
        k = f / self.f0
        if abs(k - round(k)) > 1e-6 or round(k) <= 0:
            raise ValueError(f"{f} Hz is not a bin of the {self.t_rec:.4g} s record")
        return int(round(k))

    @property
    def im3(self) -> tuple[float, float]:
        f1, f2 = self.tones
        return 2 * f1 - f2, 2 * f2 - f1


def _hz(x: float) -> Fraction:
    return Fraction(round(x * 1000), 1000)  # mHz grid: exact rational arithmetic


def _gcd(a: Fraction, b: Fraction) -> Fraction:
    # gcd of rationals p/q: gcd(num) / lcm(den)
    den = a.denominator * b.denominator // math.gcd(a.denominator, b.denominator)
    return Fraction(math.gcd(int(a * den), int(b * den)), den)


def two_tone_plan(fc: float, df: float, snap: float = 0.005) -> Plan:
    """Tones fc -+ df/2.  When moving fc by df/2 at most costs no more than `snap` (relative),
    fc goes to the nearest half-integer multiple of df, so that f1, f2 are multiples of df
    and the record is one envelope period 1/df; otherwise fc stays and the record is
    1/gcd(f1, f2) (2/df when df/2 divides fc)."""
    if not (0 < df < fc):
        raise ValueError(f"need 0 < df < fc, got df={df}, fc={fc}")
    if df / 2 <= snap * fc:
        fc = (math.floor(fc / df) + 0.5) * df
    f1, f2 = fc - df / 2, fc + df / 2
    g = _gcd(_hz(f1), _hz(f2))
    if g < df / 1000:
        raise ValueError(f"tones {f1:g}, {f2:g} Hz need a record of {1 / float(g):.3g} s: "
                         "choose fc as a multiple of df/2")
    return Plan(fc, df, (f1, f2), float(g))


def single_tone_plan(fc: float, periods: int = 8) -> Plan:
    return Plan(fc, 0.0, (fc,), fc / periods)


# --- deck ------------------------------------------------------------------------------

def settle_time(dut: TwoToneDut, plan: Plan, ramp: float, n_tau: float) -> float:
    """Start of the first of the two analysed records: ramp + n_tau * tau, rounded up to
    whole records."""
    t = ramp / max(plan.tones) + n_tau * dut.tau
    return math.ceil(t / plan.t_rec - 1e-9) * plan.t_rec


def bench_body(dut: TwoToneDut, plan: Plan, amp: float, ppc: int = 40, ramp: float = 6,
               n_tau: float = 5) -> str:
    t_set = settle_time(dut, plan, ramp, n_tau)
    tstop = t_set + 2 * plan.t_rec
    tmax = 1 / (ppc * max(plan.tones))
    tr = ramp / max(plan.tones)
    env = f"(time < {tr:.6g} ? 0.5 * (1 - cos({math.pi / tr:.8g} * time)) : 1)"
    wave = " + ".join(f"sin({2 * math.pi * f:.12g} * time)" for f in plan.tones)
    sig = f"{amp:.6g} * {env} * ({wave})"
    bias = [f"v{n} {n} 0 {v:.6g}" for n, v in dut.bias.items()]
    saves = []
    if dut.kind == "se":
        src = [f"bsrc sp 0 v = {dut.in_dc:.6g} + {sig}", f"rsrc sp rfin {dut.zs:.6g}"]
        load = [f"rload rfout 0 {complex(dut.zl).real:.6g}"]
        saves += ["v(sp)", "v(rfin)", "v(rfout)"]
    else:
        rs = dut.zs / 2
        src = [f"bsp sp 0 v = {dut.in_dc:.6g} + {sig}", f"bsn sn 0 v = {dut.in_dc:.6g} - {sig}",
               f"rsp sp inp {rs:.6g}", f"rsn sn inn {rs:.6g}"]
        load = [lp.load_elements(complex(dut.zl), plan.fc)]
        if dut.feed:
            load += ["lfp outp ct 50n", "lfn ct outn 50n", "kf lfp lfn 0.999", f"vct ct 0 {VDD:g}"]
            saves.append("i(vct)")
        saves += ["v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(nx)"]
    saves += [f"i(v{n})" for n in dut.supplies if n in dut.bias]
    saves += soa.save_list(dut.devices, "xdut", dut.ports)
    return "\n".join([
        dut.text, dut.instance(), *bias, *src, *load,
        *tran_saving(saves, f".tran {tmax:.6g} {tstop:.6g} "
                            f"{max(0.0, t_set - 2 * tmax):.6g} {tmax:.6g}")])


# --- one run reduced ---------------------------------------------------------------------

@dataclasses.dataclass
class Point:
    fc: float
    df: float
    amp: float
    pin_tone: float  # W, available per tone
    p_tone: tuple[float, ...]  # W in the load, per tone
    p_im3: tuple[float, float] | None  # W at 2f1-f2, 2f2-f1
    pdc: float | None
    soa: list

    @property
    def pin_tone_dbm(self) -> float:
        return fft.dbm(self.pin_tone)

    @property
    def pout_dbm(self) -> float:
        """Total output power at the tones (two-tone: sum of both)."""
        return fft.dbm(sum(self.p_tone))

    @property
    def gain_db(self) -> float:
        return 10 * math.log10(self.p_tone[0] / self.pin_tone)

    @property
    def im3l(self) -> float:
        return 10 * math.log10(self.p_im3[0] / self.p_tone[0])

    @property
    def im3h(self) -> float:
        return 10 * math.log10(self.p_im3[1] / self.p_tone[1])


def _load_voltage(res, dut: TwoToneDut):
    if dut.kind == "se":
        return res.vec("v(rfout)")
    return res.vec("v(outp)") - res.vec("v(nx)")


def reduce(res, dut: TwoToneDut, plan: Plan, amp: float, rtol_tone: float = 2e-3,
           rtol_im: float = 0.03, floor_dbc: float = -75.0) -> Point:
    """Phasors of the load voltage over the last two records; steady state = tones agree
    within rtol_tone and IM3 products within rtol_im (relative) or an absolute floor of
    floor_dbc below the tones."""
    t = res.vec("time")
    y = _load_voltage(res, dut)
    fmax = max(plan.im3) if plan.df else plan.tones[0]
    kmax = plan.bin(fmax)
    ppp = 1 << max(6, math.ceil(math.log2(64 * fmax * plan.t_rec)))  # >= 64 per carrier
    last = fft.spectrum(t, y, plan.f0, 1, kmax, None, ppp)
    prev = fft.spectrum(t, y, plan.f0, 1, kmax, last.t_start, ppp)
    kt = [plan.bin(f) for f in plan.tones]
    ref = max(abs(last.h[k]) for k in kt)
    for k in kt:
        if abs(last.h[k] - prev.h[k]) > rtol_tone * ref:
            raise fft.NotSettledError(f"{res.name}: tone at {k * plan.f0 / 1e9:.4g} GHz changes by "
                                      f"{abs(last.h[k] - prev.h[k]) / ref:.2e} between the last "
                                      f"two records (limit {rtol_tone:g}); raise tau")
    r = complex(dut.zl).real
    p_im3 = None
    if plan.df:
        ki = [plan.bin(f) for f in plan.im3]
        floor = ref * 10 ** (floor_dbc / 20)
        for k in ki:
            d = abs(last.h[k] - prev.h[k])
            if d > rtol_im * abs(last.h[k]) + floor:
                raise fft.NotSettledError(
                    f"{res.name}: IM3 product at {k * plan.f0 / 1e9:.4g} GHz changes by "
                    f"{20 * math.log10(d / ref):.1f} dBc between the last two records; raise tau")
        p_im3 = tuple(fft.power_r(last.h[k], r) for k in ki)
        if min(p_im3) <= 0:
            raise TwoToneError(f"{res.name}: IM3 product of zero power")
    p_tone = tuple(fft.power_r(last.h[k], r) for k in kt)
    pdc = None
    isup = None
    for n in dut.supplies:
        if n in dut.bias:
            i = -res.vec(f"i(v{n})")
            isup = i if isup is None else isup + i
    if dut.kind == "diff" and dut.feed:
        i = -res.vec("i(vct)")
        isup = i if isup is None else isup + i
    if isup is not None:
        pdc = VDD * fft.spectrum(t, isup, plan.f0, 1, 1, None, 64).dc
    pks = soa.peaks(res, dut.devices, "xdut", dut.ports) if dut.devices else []
    return Point(plan.fc, plan.df, amp, dut.pin_w(amp), p_tone, p_im3, pdc, pks)


def job_name(tag: str, corner: str, plan: Plan, pin: float) -> str:
    return (f"{tag}_{corner}_fc{plan.fc / 1e6:.0f}M_df{plan.df / 1e6:g}M_p{pin:+.2f}"
            .replace("+", "p").replace("-", "m"))


def run_points(dut: TwoToneDut, cases: Sequence[tuple[Plan, float]], corner: str = "tt",
               tag: str = "tt", root: Path | None = None, progress: str | None = None,
               ppc: int | None = None, workers: int | None = None) -> list[Point]:
    """Run (plan, per-tone available Pin dBm) cases in parallel at one corner.  Records
    longer than 40 ns get ppc = 30 (coarse step), shorter ones 40, unless `ppc` is given."""
    root = Path(root) if root else SIM_ROOT
    jobs, meta = [], {}
    for plan, pin in cases:
        amp = dut.amp_for_pin(pin)
        n = job_name(f"{dut.name}_{tag}", corner, plan, pin)
        c = ppc or (30 if plan.t_rec > 40e-9 else 40)
        jobs.append(Job(n, bench_body(dut, plan, amp, c), corner=corner))
        meta[n] = (plan, amp)
    res = run_many(jobs, root=root, progress=progress, reuse=True, workers=workers)
    return [reduce(res[j.name], dut, *meta[j.name]) for j in jobs]


# --- the measurement -----------------------------------------------------------------------

def op1db(dut: TwoToneDut, fc: float, pins: Sequence[float], corner: str = "tt",
          first: Sequence[float] | None = None, **kw) -> dict:
    """Single-tone OP1dB at fc from a power sweep of this bench over the drive grid `pins`.

    With `first` (grid points that include the lowest three, the gain reference), only those
    run at first; grid points are then added where the 1-dB crossing needs them: the next two
    above while no point is compressed by 1 dB, and every grid point between the first
    compressed point and the run point below it.  The crossing is then interpolated between
    the same two neighbouring grid points as on the whole grid, so OP1dB is the whole grid's
    unless a skipped point lower down is itself compressed by 1 dB (a gain dip that recovers;
    the chain only expands there, see `SHORT_CHAIN`)."""
    plan = single_tone_plan(fc)
    grid = sorted(float(p) for p in pins)
    todo = grid if first is None else sorted({float(p) for p in first})
    if first is not None and (todo[:3] != grid[:3] or not set(todo) <= set(grid)):
        raise ValueError("`first` must be grid points and hold the lowest three of `pins`")
    done: dict[float, Point] = {}
    while todo:
        got = run_points(dut, [(plan, p) for p in todo], corner, tag="st", **kw)
        done.update(zip(todo, got))
        todo = _st_missing(grid, done)
    pts = [done[p] for p in sorted(done)]
    pin = np.array([p.pin_tone_dbm for p in pts])
    g = np.array([p.gain_db for p in pts])
    try:
        ip1, op1 = fft.p1db(pin, g)
    except ValueError as e:
        raise TwoToneError(f"{dut.name} {corner} {fc / 1e9:g} GHz: {e}") from None
    return {"fc": fc, "corner": corner, "ip1db_dbm": ip1, "op1db_dbm": op1,
            "g0_db": float(np.mean(g[:3])), "pin_dbm": pin.tolist(),
            "pout_dbm": [p.pout_dbm for p in pts], "gain_db": g.tolist()}


def _st_missing(grid: list[float], done: dict[float, Point], ref: int = 3) -> list[float]:
    """Grid points op1db still needs (none once the crossing sits between neighbours)."""
    run = sorted(done)
    g = np.array([done[p].gain_db for p in run])
    comp = np.mean(g[:ref]) - g
    hit = np.nonzero(comp >= 1.0)[0]
    if len(hit) == 0:
        return [p for p in grid if p > run[-1]][:2]  # none left: p1db names the shortfall
    j = int(hit[0])
    if j == 0:
        return []
    return [p for p in grid if run[j - 1] < p < run[j]]


def interp_at_pout(pts: Sequence[Point], target_dbm: float) -> dict:
    """IM3L/IM3H (dBc) and the per-tone Pin at total two-tone output `target_dbm`, linear
    between the two drive points around it."""
    pts = sorted(pts, key=lambda p: p.pin_tone)
    po = np.array([p.pout_dbm for p in pts])
    if np.any(np.diff(po) <= 0):
        raise TwoToneError("two-tone output power does not rise with drive: "
                           + ", ".join(f"{x:.2f}" for x in po))
    if not (po[0] <= target_dbm <= po[-1]):
        raise TwoToneError(f"drive sweep gives Pout,2t {po[0]:.2f}..{po[-1]:.2f} dBm, does not "
                           f"bracket the back-off point {target_dbm:.2f} dBm")
    def at(vals):
        return float(np.interp(target_dbm, po, vals))
    im3l = at([p.im3l for p in pts])
    im3h = at([p.im3h for p in pts])
    return {"pout_2t_dbm": target_dbm, "pin_tone_dbm": at([p.pin_tone_dbm for p in pts]),
            "im3l_dbc": im3l, "im3h_dbc": im3h, "im3_dbc": max(im3l, im3h),
            "memory_db": im3h - im3l}


def point_record(p: Point) -> dict:
    return {"fc_ghz": p.fc / 1e9, "df_mhz": p.df / 1e6, "pin_tone_dbm": p.pin_tone_dbm,
            "pout_2t_dbm": p.pout_dbm, "gain_db": p.gain_db, "im3l_dbc": p.im3l,
            "im3h_dbc": p.im3h, "memory_db": p.im3h - p.im3l,
            "pdc_w": p.pdc, "soa_margin_v": soa.worst(p.soa) if p.soa else None}


def measure(dut_for_corner: Callable[[str], TwoToneDut], fc: float, corner: str = "tt",
            df_ref: float = 20e6, spacings: Sequence[float] = (), st_pins: Sequence[float] = (),
            drive_offsets: Sequence[float] = (-6, -3, -1.5, 0, 1.5, 3), backoff_db: float = 6.0,
            root: Path | None = None, progress: bool = True,
            st_first: Sequence[float] | None = None, drive_extend: int = 0) -> dict:
    """OP1dB (single tone) -> two-tone drive sweep at df_ref around the back-off point ->
    IM3 at back-off -> spacing sweep at the back-off drive.  `drive_offsets` (dB) are placed
    around the per-tone Pin that a linear device would need for back-off; when they do not
    bracket the back-off point, up to `drive_extend` more are added beyond the end that falls
    short, one outer step (the offsets' last spacing) at a time.  `st_first`: see op1db."""
    dut = dut_for_corner(corner)
    lab = (lambda s: f"{dut.name} {corner} {fc / 1e9:g} GHz {s}") if progress else (lambda s: None)
    st = op1db(dut, fc, st_pins, corner, first=st_first, root=root, progress=lab("1-tone"))
    target = st["op1db_dbm"] - backoff_db
    # per tone: output target - 3 dB, minus small-signal gain
    pin0 = target - 3.0 - st["g0_db"]
    plan = two_tone_plan(fc, df_ref)
    offs = sorted(drive_offsets)
    drive = run_points(dut, [(plan, pin0 + o) for o in offs], corner, tag="drv",
                       root=root, progress=lab("drive"))
    for _ in range(drive_extend):
        po = [p.pout_dbm for p in sorted(drive, key=lambda p: p.pin_tone)]
        if po[0] <= target <= po[-1] or len(offs) < 2:
            break
        o = offs[-1] + (offs[-1] - offs[-2]) if target > po[-1] else offs[0] - (offs[1] - offs[0])
        offs = sorted(offs + [o])
        drive += run_points(dut, [(plan, pin0 + o)], corner, tag="drv", root=root,
                            progress=lab("drive+"))
    bo = interp_at_pout(drive, target)
    sp = []
    if spacings:
        plans = [two_tone_plan(fc, d) for d in spacings]
        sp = run_points(dut, [(p, bo["pin_tone_dbm"]) for p in plans], corner, tag="sp",
                        root=root, progress=lab("spacing"))
    peaks = {}
    for p in drive + sp:
        for q in p.soa:
            for k in ("vgs", "vgd", "vds"):
                row = f"soa_{k}_{q.kind[0]}"
                if row not in peaks or getattr(q, k) > peaks[row][0]:
                    peaks[row] = (getattr(q, k), q.name)
    return {"device": dut.name, "kind": dut.kind, "corner": corner, "fc_ghz": fc / 1e9,
            "fc_used_ghz": plan.fc / 1e9, "df_ref_mhz": df_ref / 1e6,
            "zl": [complex(dut.zl).real, complex(dut.zl).imag], "zs": dut.zs,
            "single_tone": st, "backoff_db": backoff_db, "at_backoff": bo,
            "drive": [point_record(p) for p in drive],
            "spacing": [point_record(p) for p in sp], "soa_peaks_v": peaks}


# --- devices ---------------------------------------------------------------------------------

def cubic_dut(a1: float = 2.0, a3: float = -0.5, kind: str = "se") -> TwoToneDut:
    """Bench-only memoryless cubic y = a1 x + a3 x^3 (behavioural source), matched 50 Ohm in
    and out: a known answer for the bench.  SE: x = v(rfin), rfout = y behind 50 Ohm.  Diff:
    x = v(inp) - v(inn), outp/outn = +-y/2 behind 50 Ohm each."""
    if kind == "se":
        text = "\n".join([".subckt cubic3 rfin rfout", "rin rfin 0 50",
                          f"by y 0 v = {a1:g} * v(rfin) + {a3:g} * v(rfin) * v(rfin) * v(rfin)",
                          "rout y rfout 50", ".ends cubic3"])
        return TwoToneDut(text, "cubic3", {"rfin": "rfin", "rfout": "rfout"}, {}, "se",
                          tau=0.2e-9, name=f"cubic_{kind}")
    x = "(v(inp) - v(inn))"
    y = f"{a1:g} * {x} + {a3:g} * {x} * {x} * {x}"  # x*x*x: ngspice's ^ mishandles x < 0
    text = "\n".join([".subckt cubic3d inp inn outp outn", "rinp inp 0 50", "rinn inn 0 50",
                      f"byp yp 0 v = 0.5 * ({y})", f"byn yn 0 v = -0.5 * ({y})",
                      "routp yp outp 50", "routn yn outn 50", ".ends cubic3d"])
    return TwoToneDut(text, "cubic3d", {"inp": "inp", "inn": "inn", "outp": "outp",
                                         "outn": "outn"}, {}, "diff", zs=100.0, zl=100.0,
                      feed=False, tau=0.2e-9, name=f"cubic_{kind}")


def cubic_im3_dbc(a1: float, a3: float, x: float) -> float:
    """Textbook IM3 (dBc) of y = a1 x + a3 x^3 for two tones of amplitude x each at its
    input: (3/4) a3 x^3 against a1 x + (9/4) a3 x^3."""
    return 20 * math.log10(abs(0.75 * a3 * x ** 3) / abs(a1 * x + 2.25 * a3 * x ** 3))


def output_stage_for_corner(fc: float = 4e9, root: Path | None = None) -> Callable[[str], TwoToneDut]:
    """The output stage (compensation pmos as generated) at its tt Zopt (zopt.json, the
    load-pull bench's record at fc), gate bias per corner from the replica current."""
    import json
    recs = json.loads((lp.REPORTS / "zopt.json").read_text())["records"]
    sel = [r for r in recs if r["stage"] == "output_stage" and r["corner"] == "tt"
           and abs(r["f_ghz"] * 1e9 - fc) < 1]
    if not sel:
        raise TwoToneError(f"reports/loadpull/zopt.json has no tt output-stage Zopt at "
                           f"{fc / 1e9:g} GHz (run the load-pull bench)")
    z = complex(sel[0]["zopt_diff"]["re"], sel[0]["zopt_diff"]["im"])
    make = lp.output_stage_for_corner(root=root or (BUILD / "two_tone" / "bias"))
    # DC-coupled gates, 200 nH choke into ~110 Ohm: slowest tau ~2 ns
    return lambda corner: from_loadpull(make(corner), z, tau=2e-9, name="output_stage")


def chain_for_corner() -> Callable[[str], TwoToneDut]:
    """The whole chain (SE 50 Ohm rfin -> rfout, ports rfin rfout vdd vss).  The chain
    module provides either `two_tone_dut(corner) -> TwoToneDut`, or SUBCKT, PORTS and
    `chain_netlist()` (or an Hdl21 generator `chain()`), optionally SETTLE_TAU (s, the
    slowest bias/decoupling time constant; 20 ns assumed otherwise)."""
    import importlib
    try:
        ch = importlib.import_module("padriver.gen.chain")
    except ModuleNotFoundError as e:
        if e.name != "padriver.gen.chain":
            raise  # the chain module exists but its own imports fail: show that
        raise TwoToneError("padriver.gen.chain does not exist yet: the full chain has not been "
                           "assembled (src/padriver/gen/chain.py)") from None
    if hasattr(ch, "two_tone_dut"):
        return ch.two_tone_dut
    need = [a for a in ("SUBCKT", "PORTS") if not hasattr(ch, a)]
    if not (hasattr(ch, "chain_netlist") or hasattr(ch, "chain")):
        need.append("chain_netlist() or chain()")
    if need:
        raise TwoToneError(f"padriver.gen.chain lacks {need} (or two_tone_dut(corner))")
    ports = {p: {"vss": "0", "gnd": "0"}.get(p, p) for p in ch.PORTS}
    if set(ports.values()) != {"rfin", "rfout", "vdd", "0"}:
        raise TwoToneError(f"chain PORTS {ch.PORTS} are not (rfin, rfout, vdd, vss)")
    tau = float(getattr(ch, "SETTLE_TAU", 20e-9))

    def make(corner: str) -> TwoToneDut:
        # the chain's netlist is built on first use (its design step is not free)
        if hasattr(ch, "chain_netlist"):
            text = ch.chain_netlist()
        else:
            from ..gen.netlist import spice
            text = spice(ch.chain())
        # SOA: chain_devices() gives hierarchical (prefix, Terminals) whose port nets the
        # flat soa helper cannot resolve yet; the chain's SOA rows come from its pin sweep
        return TwoToneDut(text, ch.SUBCKT, ports, {"vdd": VDD}, "se", tau=tau, name="chain")
    return make


# --- outputs ---------------------------------------------------------------------------------

def write_csv(rows: Sequence[dict], path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    keys = ["corner", "fc_ghz", "df_mhz", "pin_tone_dbm", "pout_2t_dbm", "gain_db",
            "im3l_dbc", "im3h_dbc", "memory_db", "pdc_w"]
    with path.open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(keys)
        for r in rows:
            w.writerow([r[k] if isinstance(r[k], str) else
                        ("" if r[k] is None else f"{r[k]:.4f}") for k in keys])
    return path


def plot(meas: Sequence[dict], path: Path, title: str) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a0, a1) = plt.subplots(1, 2, figsize=(10, 4))
    for m in meas:
        lab = f"{m['corner']} {m['fc_ghz']:g} GHz"
        d = sorted(m["drive"], key=lambda r: r["pout_2t_dbm"])
        po = [r["pout_2t_dbm"] for r in d]
        l, = a0.plot(po, [r["im3l_dbc"] for r in d], "o-", label=f"IM3L {lab}")
        a0.plot(po, [r["im3h_dbc"] for r in d], "s--", color=l.get_color(), label=f"IM3H {lab}")
        b = m["at_backoff"]
        a0.axvline(b["pout_2t_dbm"], color=l.get_color(), lw=0.8, ls=":")
        if m["spacing"]:
            s = sorted(m["spacing"], key=lambda r: r["df_mhz"])
            x = [r["df_mhz"] for r in s]
            l, = a1.semilogx(x, [r["im3l_dbc"] for r in s], "o-", label=f"IM3L {lab}")
            a1.semilogx(x, [r["im3h_dbc"] for r in s], "s--", color=l.get_color(),
                        label=f"IM3H {lab}")
    a0.axhline(-25, color="r", lw=1, label="spec -25 dBc")
    a0.set_xlabel("two-tone output power Pout,2t (dBm); dotted: OP1dB - 6 dB")
    a0.set_ylabel("IM3 (dBc)")
    a0.set_title(f"IM3 vs Pout (df = {meas[0]['df_ref_mhz']:g} MHz)", fontsize=9)
    a1.axhline(-25, color="r", lw=1)
    ticks = sorted({r["df_mhz"] for m in meas for r in m["spacing"]})
    if ticks:
        a1.set_xticks(ticks, [f"{t:g}" for t in ticks])
        a1.minorticks_off()
    a1.set_xlabel("tone spacing df (MHz)")
    a1.set_ylabel("IM3 (dBc) at 6 dB back-off drive")
    a1.set_title("IM3 vs tone spacing (IM3H - IM3L = memory)", fontsize=9)
    for a in (a0, a1):
        a.grid(True, which="both", alpha=0.3)
        if a.get_legend_handles_labels()[0]:  # the short form has no spacing curves
            a.legend(fontsize=6)
    fig.suptitle(title, fontsize=10)
    fig.tight_layout()
    return save_png(fig, path)


def spec_rows(meas: Sequence[dict]) -> list[dict]:
    """`im3` (worst of IM3L/IM3H at back-off over the centre frequencies) per corner, and
    the SOA rows (largest peaks over every two-tone run) when the device lists its MOS."""
    from ..spec.results import result
    out = []
    for c in dict.fromkeys(m["corner"] for m in meas):
        ms = [m for m in meas if m["corner"] == c]
        w = max(ms, key=lambda m: m["at_backoff"]["im3_dbc"])
        b = w["at_backoff"]
        out.append(result("im3", c, b["im3_dbc"],
                          f"fc={w['fc_used_ghz']:.4g} GHz, df={w['df_ref_mhz']:g} MHz, "
                          f"Pout,2t={b['pout_2t_dbm']:.2f} dBm (OP1dB-{w['backoff_db']:g} dB), "
                          f"IM3L={b['im3l_dbc']:.2f} IM3H={b['im3h_dbc']:.2f} dBc, {w['device']}"))
        rows = sorted({r for m in ms for r in m["soa_peaks_v"]})
        for r in rows:
            v, m = max(((m["soa_peaks_v"][r][0], m) for m in ms if r in m["soa_peaks_v"]),
                       key=lambda x: x[0])
            out.append(result(r, c, v, f"{m['soa_peaks_v'][r][1]}, two-tone drives up to "
                              f"{max(d['pin_tone_dbm'] for d in m['drive']):.1f} dBm per tone, "
                              f"fc={m['fc_used_ghz']:.4g} GHz, {m['device']}"))
    return out


# --- entry point --------------------------------------------------------------------------------

# The short form (CI) measures what the im3 row holds and nothing else: IM3 at 20 MHz
# spacing at the back-off drive.  The row interpolates between the two drive points around
# back-off, so three points 1.5 dB apart give the six-point sweep's figure whenever they
# bracket it (measured: back-off 0..1.1 dB below the middle one at CI's corners), and the
# sweep grows outward when they do not.
SHORT_DRIVE = (-1.5, 0.0, 1.5)
# chain single-tone sweep of the short form (4 dB grid from -40 dBm): the gain reference
# (lowest three points) and the points around the chain's 1-dB crossing (IP1dB -5.3..-3.4
# dBm at CI's corners); op1db adds grid points if the crossing is not between neighbours.
# Below the crossing the chain's gain only expands (by up to 1.4 dB), so the skipped
# points cannot hold an earlier crossing: OP1dB is the whole grid's.
SHORT_CHAIN_ST_FIRST = (-40.0, -36.0, -32.0, -8.0, -4.0, 0.0)


def main(argv=None) -> int:
    import argparse
    import sys
    ap = argparse.ArgumentParser(description="two-tone IM3 bench -> reports/two_tone")
    ap.add_argument("--long", action="store_true",
                    help="2/4/6 GHz and spacings down to 10 MHz (records up to 100 ns)")
    ap.add_argument("--short", action="store_true",
                    help="CI form: the im3 row's point only (20 MHz spacing, back-off drive "
                         "bracketed by three drive points) and a sparse single-tone sweep")
    ap.add_argument("--dut", choices=("output_stage", "chain", "cubic"), default="output_stage")
    ap.add_argument("--corners", default=None,
                    help="comma-separated (default with --long: the five spec corners for "
                         "the chain, tt, ff, ss for the stage; else tt)")
    ap.add_argument("--out", type=Path, default=REPORTS)
    a = ap.parse_args(argv)
    try:
        return _main(a)
    except TwoToneError as e:
        print(f"two_tone: error: {e}", file=sys.stderr)
        return 2


def _main(a) -> int:
    import json
    import time
    t0 = time.time()
    freqs = (2e9, 4e9, 6e9) if a.long else (4e9,)
    if a.long and a.short:
        raise TwoToneError("--long and --short exclude each other")
    spacings = ((10e6, 20e6, 50e6, 100e6, 200e6, 400e6) if a.long
                else () if a.short else (20e6, 100e6, 200e6, 400e6))
    kw = dict(drive_offsets=SHORT_DRIVE, drive_extend=4) if a.short else {}
    if a.dut == "output_stage":
        makers = {f: output_stage_for_corner(f) for f in freqs}
        # up to 9 dBm: the 300 um stage compresses ~3 dB later than the 150 um one did
        st_pins = np.arange(-12.0, 9.1, 1.5)
    elif a.dut == "chain":
        mk = chain_for_corner()
        makers = {f: mk for f in freqs}
        # to +16 dBm: the 300 um output stage put the chain's IP1dB near 0..+6 dBm
        st_pins = np.arange(-40.0, 16.1, 4.0 if a.short else 2.0)
        if a.short:
            kw["st_first"] = SHORT_CHAIN_ST_FIRST
    else:
        makers = {f: (lambda c: cubic_dut()) for f in freqs}
        st_pins = np.arange(-20.0, 10.1, 1.5)
    # the chain's long form covers every corner the im3 row names (the chain report folds
    # these results into its table); the stage study stays at tt/ff/ss
    long_corners = ",".join(SPEC_CORNERS) if a.dut == "chain" else "tt,ff,ss"
    corners = a.corners or (long_corners if a.long else "tt")
    meas = []
    for c in corners.split(","):
        for f in freqs:
            meas.append(measure(makers[f], f, c, spacings=spacings, st_pins=st_pins, **kw))
    name = a.dut
    out = a.out
    from ..spec.results import write_results
    (out).mkdir(parents=True, exist_ok=True)
    (out / f"{name}_two_tone.json").write_text(json.dumps(
        {"definitions": "see padriver.benches.two_tone docstring: Pout,2t = P(f1)+P(f2); "
                        "IM3L/H = P(2f1-f2)/P(f1), P(2f2-f1)/P(f2); back-off = Pout,2t at "
                        "single-tone OP1dB - 6 dB; memory = IM3H - IM3L",
         "measurements": meas,
         "wall_s_this_invocation": round(time.time() - t0, 1),
         "note": "completed decks under build/two_tone are read back, not simulated again"},
        indent=1) + "\n")
    write_csv([{"corner": m["corner"], **r} for m in meas for r in m["drive"]],
              out / f"{name}_drive.csv")
    write_csv([{"corner": m["corner"], **r} for m in meas for r in m["spacing"]],
              out / f"{name}_spacing.csv")
    plot(meas, out / f"{name}_two_tone.png", f"two-tone IM3: {name}")
    if name != "cubic":  # the behavioural check device measures the bench, not the design
        write_results(out / f"{name}_results.json", f"two_tone:{name}", spec_rows(meas))
    for m in meas:
        b = m["at_backoff"]
        print(f"{name} {m['corner']} fc={m['fc_used_ghz']:.4g} GHz OP1dB={m['single_tone']['op1db_dbm']:.2f} dBm "
              f"at Pout,2t={b['pout_2t_dbm']:.2f} dBm: IM3L={b['im3l_dbc']:.2f} IM3H={b['im3h_dbc']:.2f} "
              f"dBc (memory {b['memory_db']:+.2f} dB)")
        for r in m["spacing"]:
            print(f"   df={r['df_mhz']:6g} MHz  IM3L={r['im3l_dbc']:.2f} IM3H={r['im3h_dbc']:.2f} "
                  f"memory={r['memory_db']:+.2f} dB")
    print(f"two-tone done in {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
