"""SPICE netlist text: the one statement reader that every module parsing a netlist uses
(the LVS-netlist writer, the sign-off flow, the benches that walk a hierarchy)."""
from __future__ import annotations

import re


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
