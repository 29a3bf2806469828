"""A flat copy of a hierarchical netlist, named as an extraction names it."""

import random

from power_keel import stab


def extracted_copy(text, top="keel_iref", seed=7, drop=(), twin=(), longer=(), turn=True):
    """top flattened, its nets renamed x1.n to x1_n, its devices renumbered in a shuffled order and
    every second MOS turned round (drain and source swapped) unless turn is false.

    drop leaves out the devices of these flat names (such as x.xmirror.xmcf), twin writes
    them twice and longer doubles their length.
    """
    ports, elements = stab.flatten(text, top)
    order = list(range(len(elements)))
    random.Random(seed).shuffle(order)
    lines = [f".subckt {top} {' '.join(ports)}"]
    turned = False
    for number, index in enumerate(order):
        item = elements[index]
        key = item.name.lower()
        if key in drop:
            continue
        nodes = [node if node in ports else node.replace(".", "_").lower() for node in item.nodes]
        rest = list(item.rest)
        if item.model.lower().startswith("sg13_hv"):
            if turned:
                nodes[0], nodes[2] = nodes[2], nodes[0]
            turned = turn and not turned
            if key in longer:
                rest = [_doubled(token) for token in rest]
        copies = 2 if key in twin else 1
        for copy in range(copies):
            lines.append(" ".join([f"X{number}{'_' * copy}", *nodes, *rest]))
    lines += [f"Cw0 {ports[0]} {ports[1]} 1e-15", f".ends {top}", ""]
    return "\n".join(lines)


def _doubled(token):
    if token.lower().startswith("l=") and token.lower().endswith("u"):
        return f"l={2 * float(token[2:-1]):g}u"
    return token
