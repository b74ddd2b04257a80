"""Damaged copies of an extracted netlist's parasitic capacitors for the
parasitics gate (tests/gates/parasitics.py), made by scripted edits of the
freshly extracted netlist text, so they follow every re-extraction.  Each edit
touches capacitor lines only (devices and the subcircuit line stay as they are)
and returns the new text; capacitors are found with tests/xcheck's netlist reader.

  without_capacitors  every capacitor removed (what `ext2spice cthresh infinite` writes)
  without_net         every capacitor on one net removed
  scaled              every capacitor's value times a factor
  moved               one capacitor's terminal on one net put on another net
  added               one capacitor more, between two given nets
  pair_set            the capacitors between two nets replaced by one of a given value
  only_first          every capacitor but the first removed
"""
from xcheck.parasitics import capacitor_lines


def _edit(text, change):
    """Lines of text with continuations joined; change(name, a, b, value) of each
    capacitor returns its new line or None to drop it."""
    lines = text.replace("\n+", " ").splitlines()
    _, _, caps = capacitor_lines(text)
    for i, name, a, b, value in caps:
        lines[i] = change(name, a, b, value)
    return "\n".join(ln for ln in lines if ln is not None) + "\n"


def _line(name, a, b, value):
    return f"{name} {a} {b} {value / 1e-15:.9g}f"


def without_capacitors(text):
    return _edit(text, lambda *c: None)


def without_net(text, net):
    return _edit(text, lambda name, a, b, v: None if net in (a, b) else _line(name, a, b, v))


def scaled(text, factor):
    return _edit(text, lambda name, a, b, v: _line(name, a, b, v * factor))


def moved(text, cap, old, new):
    """Capacitor `cap`'s terminal on net `old` put on net `new`."""
    def change(name, a, b, v):
        if name == cap:
            a, b = (new if n == old else n for n in (a, b))
        return _line(name, a, b, v)
    return _edit(text, change)


def _before_ends(text, line):
    lines = text.replace("\n+", " ").splitlines()
    end = max(i for i, ln in enumerate(lines) if ln.strip().lower().startswith(".ends"))
    return "\n".join(lines[:end] + [line] + lines[end:]) + "\n"


def added(text, a, b, value):
    n = len(capacitor_lines(text)[2])
    return _before_ends(text, _line(f"Cdamage{n}", a, b, value))


def pair_set(text, a, b, value):
    """The capacitance between nets a and b made `value` (F), the other pairs kept."""
    kept = _edit(text, lambda name, x, y, v: None if {x, y} == {a, b} else _line(name, x, y, v))
    return added(kept, a, b, value)


def only_first(text):
    first = capacitor_lines(text)[2][0][1]
    return _edit(text, lambda name, a, b, v: _line(name, a, b, v) if name == first else None)
