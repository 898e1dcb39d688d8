"""Hdl21 SPICE -> kit LVS netlist conversion (padriver.gen.cdl), known answers."""
import hdl21 as h
import pytest
from ihp_hdl21.pdk_data import IhpCapParams, IhpMosParams, IhpResParams
from ihp_hdl21.primitives import CAP_CMIM, LV_NMOS, LV_PMOS, RPPD

from padriver.gen.cdl import convert_instance, spice_to_cdl
from padriver.gen.netlist import spice


def _tiny() -> h.Module:
    m = h.Module(name="tiny")
    for n in ("a", "b", "vdd", "vss"):
        setattr(m, n, h.Port())
    m.x = h.Signal()
    m.mn = LV_NMOS(IhpMosParams(w=4e-6, l=0.13e-6, ng=2))(d=m.x, g=m.a, s=m.vss, b=m.vss)
    m.mp = LV_PMOS(IhpMosParams(w=100e-6 - 1e-20, l=0.13e-6, ng=50))(d=m.x, g=m.a, s=m.vdd,
                                                                      b=m.vdd)
    # l off the 5 nm grid: the layout can only draw 9.345 µm
    m.r1 = RPPD(IhpResParams(w=0.5e-6, l=9.346e-6))(p=m.x, n=m.b, b=m.vss)
    m.c1 = CAP_CMIM(IhpCapParams(w=10e-6, l=10e-6))(p=m.b, n=m.vss)
    return m


def test_tiny_module_known_answer():
    dummy = dict(name="dum1", model="sg13_lv_nmos", d="x", g="vss", s="x", b="vss",
                 w=2e-6, l=0.13e-6)
    tied = dict(dummy, name="dum2", d="vss", s="vss")
    text = spice_to_cdl(spice(_tiny()), {"tiny": [dummy, tied]})
    lines = [ln for ln in text.splitlines() if not ln.startswith("* LVS")]
    assert lines == [
        ".SUBCKT tiny a b vdd vss",
        "Mmn x a vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1",
        "Mmp x a vdd vdd sg13_lv_pmos w=100u l=0.13u ng=50 m=1",
        "Rr1 x b 4999.4 $SUB=vss $[rppd] w=0.5u l=9.345u m=1 b=0",
        "Cc1 b vss 1.5e-13 cap_cmim w=10u l=10u m=1",
        "Mdum1 x vss x vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1",
        "* (not extracted: all terminals on one net) "
        "Mdum2 vss vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1",
        ".ENDS",
    ]


def test_unknown_model_and_missing_subckt_raise():
    with pytest.raises(ValueError, match="no LVS form"):
        convert_instance("xq1 a b c sub npn13G2 le=0.9e-6")
    with pytest.raises(ValueError, match="no subcircuit"):
        spice_to_cdl(spice(_tiny()), {"other": []})


def test_output_stage_cdl_lists_every_schematic_device_and_the_dummies():
    from padriver.gen.cdl import output_stage_cdl
    from padriver.gen.output_stage import sized_params
    from padriver.layout.output_stage import dummy_devices
    p = sized_params("ci")
    text = output_stage_cdl(p)
    assert text.splitlines()[1] == ".SUBCKT pa_output_stage inp inn outp outn vdd vss vg vcas"
    names = [ln.split()[0] for ln in text.splitlines() if ln[:1] in "MRC"]
    for dev in ("Mmcsp", "Mmcsn", "Mmcasp", "Mmcasn", "Mmcompp", "Mmcompn", "Rrcas", "Rrbp",
                "Rrbn", "Rrcompt", "Rrcompb", "Cccas", "Cccomp"):
        assert dev in names
    # one dummy at each end of 2 + 2 + 1 islands (one island per side in the CS and the
    # cascode row, one pmos island), each tied to its island's end net: a source net
    assert text.count("mdum_") == len(dummy_devices(p)) == 10
    ends = sorted((d["name"], d["g"]) for d in dummy_devices(p))
    assert [g for _, g in ends] == ["midp", "midp", "midn", "midn", "vcomp", "vcomp",
                                    "vss", "vss", "vss", "vss"]
