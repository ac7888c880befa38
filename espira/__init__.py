"""Espira: the product code around the channel's simulations.

- rawfile: reads ngspice raw files (binary and ASCII).
- extract: f0, Q, peak gain, THD, integrated output noise, the worst-case and nearest picks.
- sim: writes and runs the ngspice decks of the command benches under signoff.
- search: the trim search the benches share (the codes within 10% of a target f0).
- probes: names of the channel's inner nets and devices.
- bench: figure printing and failure handling shared by the command benches.
"""
