"""Damaged port lists of any view that lists a cell's ports (a .subckt line, a
Verilog module header, a LEF MACRO's PINs, a Liberty cell's pg_pins or pins),
for the port-order gates (tests/gates/lvs.py).  Every edit works on the spans
the gate's reader of the view gives: `ports` is [(name, (start, end))] of one
kind of port in file order; each function returns the damaged text, which
differs from the clean one only where it says.

  swapped           the texts of two ports exchanged (the view then lists them
                    in each other's place)
  without           one port and the separator after it (before it, for the last)
                    removed
  with_extra        a copy of the last port, its name replaced, after it with the
                    separator the view puts between the last two ports
  separator_made    the separator between the first two ports replaced (garbles
                    a .subckt line with a comma, a Verilog header without one)
  closing_removed   the closing of the first port (its LEF `END NAME` line, its
                    Liberty group's `}`) removed: the next port opens inside it
"""
import re

from cases.liberty_damage import _edit


def _span(ports, name):
    found = [span for n, span in ports if n == name]
    assert len(found) == 1, f"port {name} listed {len(found)} times, not once"
    return found[0]


def swapped(text, ports, a, b):
    sa, sb = _span(ports, a), _span(ports, b)
    return _edit(text, [(sa, text[sb[0]:sb[1]]), (sb, text[sa[0]:sa[1]])])


def _separator(text, ports, k):
    """(start, end) of the text between port k and port k + 1: blank or one comma."""
    sep = (ports[k][1][1], ports[k + 1][1][0])
    assert text[sep[0]:sep[1]].strip() in ("", ","), \
        f"not a plain separator between {ports[k][0]} and {ports[k + 1][0]}: {text[sep[0]:sep[1]]!r}"
    return sep


def without(text, ports, name):
    k = [n for n, _ in ports].index(name)
    start, end = _span(ports, name)
    if k + 1 < len(ports):
        end = _separator(text, ports, k)[1]
    elif k:
        start = _separator(text, ports, k - 1)[0]
    return _edit(text, [((start, end), "")])


def with_extra(text, ports, new):
    assert len(ports) >= 2, "an extra port needs two ports to take the separator from"
    name, (start, end) = ports[-1]
    a, b = _separator(text, ports, len(ports) - 2)
    copy = re.sub(rf"\b{re.escape(name)}\b", new, text[start:end])
    return _edit(text, [((end, end), text[a:b] + copy)])


def separator_made(text, ports, new):
    return _edit(text, [(_separator(text, ports, 0), new)])


def closing_removed(text, ports, closing):
    """The first port's span without its last match of the regex `closing`
    (anchored at the span's end)."""
    start, end = ports[0][1]
    m = re.search(closing + r"\Z", text[start:end])
    assert m, f"port {ports[0][0]} does not end in {closing!r}"
    return _edit(text, [((start + m.start(), end), "")])
