"""An independent measurement path for coshift's Liberty: its own Liberty reader
(liberty.py), its own ngspice decks, runner and waveform measurement (sim.py),
and the comparison of the two (compare.py).  It shares nothing with flow/ but the
extracted netlists, the kit models and common.py's kit lookup and error types."""
