import math


def _ratio(step_db):
    if not step_db > 0:
        raise ValueError(f"a step must be above 0 dB, not {step_db}")
    return 10 ** (step_db / 20)


def pi_pad(step_db, z0=50.0):
    """Series and shunt resistance of a matched pi pad."""
    k = _ratio(step_db)
    return {"rs": z0 * (k * k - 1) / (2 * k), "rp": z0 * (k + 1) / (k - 1)}


def t_pad(step_db, z0=50.0):
    """Each series arm and the shunt resistance of a matched T pad."""
    k = _ratio(step_db)
    return {"r1": z0 * (k - 1) / (k + 1), "r2": z0 * 2 * k / (k * k - 1)}


def bridged_t_pad(step_db, z0=50.0):
    """Bridge and shunt resistance of a matched bridged T (its two arms are z0)."""
    k = _ratio(step_db)
    return {"rb": z0 * (k - 1), "rsh": z0 / (k - 1)}


def pad_loss_db(rs, rp, z0=50.0):
    """Insertion loss of a symmetric resistive pi between z0 ports."""
    a = 1 + rs / rp
    b = rs
    c = 2 / rp + rs / rp ** 2
    s21 = 2 / (a + b / z0 + c * z0 + a)
    return -20 * math.log10(abs(s21))
