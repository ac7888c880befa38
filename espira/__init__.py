"""Espira: extraction of filter figures from ngspice results.

rawfile reads ngspice raw files; extract computes f0, Q, peak gain, THD,
integrated output noise and the worst-case picks from the simulated data.
"""
