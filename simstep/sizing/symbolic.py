import functools

import sympy
from lcapy import Circuit

from simstep import pads

K = sympy.Symbol("k", positive=True)        # voltage ratio of the pad, above 1

# Ideal resistive pads between an ideal source at node 1 and a Z0 load at node 2
NETWORKS = {
    "pi": (pads.pi_pad, {"rs": "Rs", "rp": "Rp"}, """
Rs 1 2 Rs
Rp1 1 0 Rp
Rp2 2 0 Rp
RL 2 0 Z0
"""),
    "t": (pads.t_pad, {"r1": "R1", "r2": "R2"}, """
R1a 1 m R1
R1b m 2 R1
R2 m 0 R2
RL 2 0 Z0
"""),
    "bridged_t": (pads.bridged_t_pad, {"rb": "Rb", "rsh": "Rsh"}, """
Rb 1 2 Rb
Ra1 1 m Z0
Ra2 m 2 Z0
Rsh m 0 Rsh
RL 2 0 Z0
"""),
}


def _network(form):
    try:
        return NETWORKS[form]
    except KeyError:
        raise ValueError(f"no symbolic network of form {form!r} (known: {', '.join(NETWORKS)})") from None


@functools.cache
def equations(form):
    """(input impedance at node 1, voltage ratio node 2 over node 1) with the Z0 load, and the symbols by name."""
    _, _, text = _network(form)
    circuit = Circuit(text)
    impedance = circuit.impedance(1, 0).sympy
    ratio = circuit.transfer(1, 0, 2, 0).sympy
    symbols = {symbol.name: symbol for symbol in impedance.free_symbols | ratio.free_symbols}
    return impedance, ratio, symbols


@functools.cache
def solution(form):
    """{pads key: expression in k and Z0} of the matched pad: input impedance Z0 and voltage ratio 1/k."""
    _, names, _ = _network(form)
    impedance, ratio, symbols = equations(form)
    unknowns = [symbols[name] for name in names.values()]
    found = sympy.solve([sympy.Eq(impedance, symbols["Z0"]), sympy.Eq(ratio, 1 / K)], unknowns, dict=True)
    if len(found) != 1:
        raise ArithmeticError(f"the matched {form} pad has {len(found)} solutions, not one")
    return {key: sympy.simplify(found[0][symbols[name]]) for key, name in names.items()}


def evaluate(form, step_db, z0=50.0):
    """The symbolic matched pad in ohm at one step."""
    _, _, symbols = equations(form)
    at = {K: 10 ** (step_db / 20), symbols["Z0"]: z0}
    return {key: float(expression.subs(at)) for key, expression in solution(form).items()}


def check(form, step_db, z0=50.0, values=None):
    """Closed-form values (or the given ones) against the symbolic network: the largest relative miss of the
    values, of the input impedance and of the voltage ratio."""
    closed_form, names, _ = _network(form)
    values = closed_form(step_db, z0) if values is None else values
    if set(values) != set(names):
        raise ValueError(f"a {form} pad takes {', '.join(sorted(names))}, not {', '.join(sorted(values))}")
    k = 10 ** (step_db / 20)
    impedance, ratio, symbols = equations(form)
    at = {symbols["Z0"]: z0, **{symbols[names[key]]: value for key, value in values.items()}}
    wanted = evaluate(form, step_db, z0)
    return {
        "values": max(abs(values[key] / wanted[key] - 1) for key in wanted),
        "impedance": abs(float(impedance.subs(at)) / z0 - 1),
        "ratio": abs(float(ratio.subs(at)) * k - 1),
    }
