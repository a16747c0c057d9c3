"""Simulation settings of every deck"""

# integration of every bench, check and comparison deck
METHOD = "trap"
STEPS_PER_PERIOD = 20

# KLU keeps the same answers as the default sparse solver at about half its time on the extracted netlists
SOLVER = "klu"


def step(freq):
    """Largest time step, a fixed fraction of the RF period."""
    return 1 / (freq * STEPS_PER_PERIOD)


def options():
    return f".options method={METHOD} {SOLVER}"
