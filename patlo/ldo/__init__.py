"""The capless LDO: design point -> description (design.py), own ngspice runs (sim.py), hand
analysis (analysis.py)."""
