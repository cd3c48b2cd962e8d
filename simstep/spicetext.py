import math


def logical_lines(text, error):
    """(line number, text) of a SPICE netlist, each continuation line joined to the line it continues."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise error(f"netlist line {number} is a continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def two_terminal(words, where, error):
    """(node, node, value) of an R or C line, whose value must be a finite number of at least 0."""
    if len(words) != 4:
        raise error(f"{where}: {words[0]} has {len(words) - 1} fields, not two nodes and a value")
    try:
        value = float(words[3])
    except ValueError:
        raise error(f"{where}: {words[0]} has the value {words[3]!r}") from None
    if not math.isfinite(value) or value < 0:
        raise error(f"{where}: {words[0]} has the value {words[3]}")
    return words[1], words[2], value


def find(parent, node):
    """The root of a node in a union-find table, which it joins if new; the path is shortened on the way."""
    parent.setdefault(node, node)
    root = node
    while parent[root] != root:
        root = parent[root]
    while parent[node] != root:
        parent[node], node = root, parent[node]
    return root
