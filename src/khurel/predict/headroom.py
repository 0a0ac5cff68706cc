"""Bias headroom of the predictions."""

# Step each threshold by one sigma in a mismatch difference
DIFFERENCE_SIGMAS = 1.0


def gate_reach_v(vdd_v: float, single_sigma_v: float, sigmas: float) -> float:
    """Highest gate bias (V) that a prediction at supply vdd_v can ask of the device tables.

    A threshold shifted down by s drives a device as if its gate stood s above the supply. The mismatch
    differences step by DIFFERENCE_SIGMAS, and the reach covers the configured sigma count where that is more.
    The solvers bisect inside [0, vdd_v], so they add nothing.
    """
    return vdd_v + max(DIFFERENCE_SIGMAS, sigmas) * single_sigma_v
