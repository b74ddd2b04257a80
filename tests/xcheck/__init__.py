"""An independent measurement path for coshift's Liberty: its own Liberty reader
(liberty.py), its own ngspice decks, runner and waveform measurement (sim.py),
and the comparison of the two (compare.py); its own extraction of the layouts'
parasitic capacitance and readers of it (parasitics.py).  It shares nothing with
flow/ but the extracted netlists, the layouts, the kit models and common.py's kit
lookup, tool runner and error types."""
