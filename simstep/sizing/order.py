import itertools

import numpy as np

from simstep.sizing import model

Z0 = 50.0
BITS = {"step0p5db": 0, "step1db": 1, "step2db": 2, "step4db": 3, "step8db": 4}
FREQUENCIES = tuple(1e9 + 1e8 * k for k in range(21))
REFLECTION_TARGET = -12.0   # dB, both ports, every state and corner
STATES = 32
FLOOR = 1e-15               # |S| of an exact match, -300 dB


class OrderError(ValueError):
    pass


def cell_abcd(kit, table, design, corners, frequencies=FREQUENCIES):
    """{cell: {corner: {state: ABCD array (frequency, 2, 2)}}} from the model."""
    missing = [name for name in BITS if name not in design["cell"]]
    if missing:
        raise OrderError(f"the design lacks {', '.join(missing)}")
    found = {}
    for name in BITS:
        prediction = model.predict(kit, table, design["cell"][name], corners=corners, frequencies=frequencies,
                                   bias=design["bias"])
        found[name] = {corner: {state: network.a for state, network in states.items()}
                       for corner, states in prediction.items()}
    return found


def cascade(abcd, order, corner):
    """S21, S11 and S22 of the block in every state, as arrays (state, frequency)."""
    s21, s11, s22 = [], [], []
    for state in range(STATES):
        total = None
        for name in order:
            part = abcd[name][corner]["att" if state >> BITS[name] & 1 else "ref"]
            total = part if total is None else total @ part
        a, b, c, d = total[:, 0, 0], total[:, 0, 1], total[:, 1, 0], total[:, 1, 1]
        den = a + b / Z0 + c * Z0 + d
        s21.append(2 / den)
        s11.append((a + b / Z0 - c * Z0 - d) / den)
        s22.append((-a + b / Z0 - c * Z0 + d) / den)
    return np.array(s21), np.array(s11), np.array(s22)


def block_figures(s21, s11, s22):
    """The ac rows' figures of the block, from S arrays (state, frequency)."""
    loss = -20 * np.log10(np.abs(s21))
    attenuation = loss - loss[0]
    codes = np.arange(STATES)[:, None]
    phase = np.degrees(np.angle(s21 / s21[0]))
    steps = np.diff(attenuation, axis=0)
    return {
        "range_db": float(attenuation[-1].min()),
        "monotonic_states": 1 + int(np.sum(np.all(steps > 0, axis=1))),
        "rms_att_error_db": float(np.sqrt(np.mean((attenuation - 0.5 * codes) ** 2, axis=0)).max()),
        "rms_phase_deg": float(np.sqrt(np.mean(phase ** 2, axis=0)).max()),
        "ref_il_db": float(loss[0].max()),
        "s11_max_db": float((20 * np.log10(np.maximum(np.abs(s11), FLOOR))).max()),
        "s22_max_db": float((20 * np.log10(np.maximum(np.abs(s22), FLOOR))).max()),
    }


def worst(by_corner):
    """Worst value of each figure over the corners: least range and monotonic states, greatest of the rest."""
    if not by_corner:
        raise OrderError("no corner to judge")
    least = ("range_db", "monotonic_states")
    names = next(iter(by_corner.values())).keys()
    return {name: (min if name in least else max)(figures[name] for figures in by_corner.values()) for name in names}


def score(figures):
    """Orders whose reflection meets its target first, then the least RMS error, phase as a tie-break."""
    reflection = max(figures["s11_max_db"], figures["s22_max_db"])
    return (reflection > REFLECTION_TARGET, figures["rms_att_error_db"] + 0.01 * figures["rms_phase_deg"], reflection)


def choose(abcd, corners):
    """Every order of the five cells, judged at its worst corner; returns (best order, its worst figures, all)."""
    judged = {}
    for order in itertools.permutations(BITS):
        judged[order] = worst({corner: block_figures(*cascade(abcd, order, corner)) for corner in corners})
    best = min(judged, key=lambda order: score(judged[order]))
    return list(best), judged[best], judged
