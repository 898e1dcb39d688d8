"""The kit's own SOA check on chain power-sweep points: the PSP models' `.param SWSOA=1`
messages ("PSP103VA: Vdb=2.27 has exceeded Vdb_max=1.6"), counted per device and quantity over
the transient (lines of the operating-point iterations before "Initial Transient Solution"
are not the circuit's and are left out).  Each point is the chain power sweep's own bench
(chain_large_signal.bench_body, short settings) with SWSOA set after the kit's .lib lines.

    python scripts/kit_soa_check.py tt:4:0 tt:4:6      # corner:f_GHz:Pin_dBm ...
"""
import collections
import re
import sys

from padriver.benches import chain_large_signal as ls
from padriver.gen import chain as ch
from padriver.sim.ngspice import BUILD, Job, run_many

MSG = re.compile(r"n\.xchip\.(\S+?)\.nsg13_\w+: PSP103VA: (V\w+)=(-?[\d.eE+-]+) has exceeded "
                 r"(V\w+)=([\d.eE+-]+)")


def main(points):
    d = ch.design()
    net = ch.chain_netlist(d)
    devs = ls.chain_soa_devices(net, ch.chain_devices(d))
    jobs = []
    for pt in points:
        c, f, p = pt.split(":")
        name = f"kitsoa_{c}_{f}_{p}".replace("@", "_").replace("-", "m").replace(".", "p")
        jobs.append(Job(name, ".param SWSOA=1\n" + ls.bench_body(net, devs, float(f) * 1e9,
                                                                 float(p), ls.SHORT),
                        corner=c))
    root = BUILD / "kit_soa"
    run_many(jobs, root=root)
    for pt, j in zip(points, jobs):
        log = (root / j.name / "ngspice.log").read_text(errors="replace")
        if "Initial Transient Solution" not in log:
            raise RuntimeError(f"{j.name}: no transient in the log")
        worst, count = {}, collections.Counter()
        for dev, q, v, _, lim in MSG.findall(log.split("Initial Transient Solution", 1)[1]):
            k = (dev, q, float(lim))
            worst[k] = max(worst.get(k, 0.0), abs(float(v)))
            count[k] += 1
        print(f"{pt}: {sum(count.values())} SOA messages")
        for k, v in sorted(worst.items(), key=lambda kv: -kv[1]):
            print(f"  {k[0]:28s} {k[1]} {v:.3f} V (card max {k[2]:g} V), {count[k]} steps")


if __name__ == "__main__":
    main(sys.argv[1:] or ["tt:4:0"])
