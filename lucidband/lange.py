import math

from .errors import LucidbandError


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise LucidbandError(f"lumped Lange coupler: {name} {value!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise LucidbandError(f"lumped Lange coupler: {name} must be finite and above 0, got {value}")
    return value


def _coupling(value):
    value = _positive("coupling K", value)
    if value >= 1:
        raise LucidbandError(f"lumped Lange coupler: coupling K must lie between 0 and 1, got {value}")
    return value


def inductance(z0, frequency, coupling):
    """Winding inductance L = Z0 / (2 pi f sqrt(1 - K^2)) in henry."""
    z0 = _positive("port impedance Z0", z0)
    frequency = _positive("frequency", frequency)
    coupling = _coupling(coupling)
    # Eq. (2) of "A Transformer-Feedback Based Wideband IF Amplifier and Mixer for a Heterodyne
    # 60 GHz Receiver in 40 nm CMOS" (Section IV-B) is printed without the 2 pi. Its own 940 pH
    # at 50 ohm, 12 GHz and K = 0.707 only follows with the 2 pi in place.
    return z0 / (2 * math.pi * frequency * math.sqrt(1 - coupling ** 2))


def capacitors(winding, frequency, coupling):
    """Capacitance from each port to ground and between facing ports, in farad."""
    winding = _positive("inductance L", winding)
    frequency = _positive("frequency", frequency)
    coupling = _coupling(coupling)
    # The even mode is a pi section of L(1 + K) and Cg, the odd mode one of L(1 - K) and
    # Cg + 2 Cm. Each is a quarter-wave section at f when omega^2 L_mode C_mode = 1.
    omega_squared = (2 * math.pi * frequency) ** 2
    ground = 1 / (omega_squared * winding * (1 + coupling))
    mutual = coupling / (omega_squared * winding * (1 - coupling ** 2))
    return ground, mutual
