import math


# Grover, Inductance Calculations: lengths in cm and inductance in uH.
def grover_bar(length_um, width_um, thickness_um):
    """Self inductance of a straight rectangular bar (H)."""
    l, size = length_um * 1e-4, (width_um + thickness_um) * 1e-4
    return 0.002 * l * (math.log(2 * l / size) + 0.5 + 0.2235 * size / l) * 1e-6


def grover_parallel(length_um, distance_um):
    """Mutual inductance of two parallel filaments of equal length side by side (H)."""
    l, d = length_um * 1e-4, distance_um * 1e-4
    shape = math.log(l / d + math.sqrt(1 + l ** 2 / d ** 2)) - math.sqrt(1 + d ** 2 / l ** 2) + d / l
    return 0.002 * l * shape * 1e-6
