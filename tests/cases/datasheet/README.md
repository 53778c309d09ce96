The linearity run folder here is a synthetic case written by make_case.py from a known cubic (a1 = 2.8, a3 = -10), not a simulation.
