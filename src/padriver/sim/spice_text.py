"""SPICE netlist text: the one statement reader that every module parsing a netlist uses
(the LVS-netlist writer, the sign-off flow, the benches that walk a hierarchy), and the one
element reader (SPICE numbers, parameters, R/C parasitics against kit devices)."""
from __future__ import annotations

import re

# subcircuit models of the kit's ngspice library that layout/LVS netlists write as M/C/R
# elements but ngspice must call with X (they are .subckt, not .model, in the kit)
KIT_SUBCKT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
                     "cap_cmim", "cap_rfcmim", "rppd", "rsil", "rhigh", "sg13_hv_svaricap"}


def statements(text: str) -> list[str]:
    """Statements with '+' continuation lines joined; blank lines, '*' comment lines and
    inline comments (';' and ' $ ') dropped.  A continuation with no statement before it is
    an error (ValueError).  CDL's `$SUB=` / `$[model]` and kpex's `\\$26` are not comments."""
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.split(";")[0].strip()
        if not s or s.startswith("*"):
            continue
        s = re.sub(r"\s+\$\s.*$", "", s)
        if s.startswith("+"):
            if not out:
                raise ValueError("continuation line without a statement")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def cards(text: str) -> list[list[str]]:
    """Statements as lower-case token lists, `a = b` written `a=b`."""
    return [re.sub(r"\s*=\s*", "=", s).lower().split() for s in statements(text)]


def subckt_body(text: str, name: str | None = None) -> tuple[str, list[str], list[str]]:
    """(name, ports, statements between its .SUBCKT and .ENDS lines) of subcircuit `name`
    (the first one when None); KeyError when there is none or it has no .ENDS."""
    lines = statements(text)
    for i, ln in enumerate(lines):
        tok = ln.split()
        if tok[0].lower() == ".subckt" and (name is None or tok[1].lower() == name.lower()):
            body = []
            for b in lines[i + 1:]:
                if b.split()[0].lower() == ".ends":
                    return tok[1], [t for t in tok[2:] if "=" not in t], body
                body.append(b)
            raise KeyError(f".SUBCKT {tok[1]} has no .ENDS")
    raise KeyError(f"no .SUBCKT {name or ''} in the netlist")


# --- element lines ----------------------------------------------------------------------

_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
       "p": 1e-12, "f": 1e-15, "a": 1e-18}


def si(value: str) -> float:
    """A SPICE number: 1e-06, 150f, 2.2u, 4meg (trailing unit letters ignored)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", value.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {value!r}")
    v, suf = float(m.group(1)), m.group(2).lower()
    for k in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if suf.startswith(k):
            return v * _SI[k]
    return v


def _is_number(tok: str) -> bool:
    try:
        si(tok)
        return True
    except ValueError:
        return False


def _params(tokens: list[str]) -> dict[str, str]:
    return {k.lower(): v for k, _, v in (t.partition("=") for t in tokens if "=" in t)}


def _element(line: str) -> tuple[str, list[str], str | None, dict[str, str], float | None]:
    """(kind, nodes, model, params, value) of one element line.  kind: 'R'/'C' for a
    parasitic with a numeric value, 'dev' for a device (X/M, or C/R with a kit model)."""
    tok = line.split()
    head = tok[0][0].upper()
    # KLayout CDL names a device model as $[rppd]; $SUB=... is a parameter
    plain = [t[2:-1] if t.startswith("$[") and t.endswith("]") else t
             for t in tok[1:] if "=" not in t]
    params = _params(tok[1:])
    if head in "RC" and len(plain) >= 3 and _is_number(plain[2]) and \
            not (len(plain) > 3 and plain[3] in KIT_SUBCKT_MODELS):
        return head, plain[:2], None, params, si(plain[2])
    if head in "RC" and len(plain) >= 3:
        # LVS form: `C1 top bot [value] cap_cmim w=.. l=..`, `R1 a b [value] rppd ...`
        model = next((t for t in plain[2:] if t in KIT_SUBCKT_MODELS), plain[-1])
        nodes = [t for t in plain[:plain.index(model)] if not _is_number(t)]
        return "dev", nodes, model, params, None
    if head == "M" and len(plain) >= 5:
        return "dev", plain[:4], plain[4], params, None
    if head == "X":
        return "dev", plain[:-1], plain[-1] if plain else None, params, None
    return "dev", plain[:-1], plain[-1] if plain else None, params, None
