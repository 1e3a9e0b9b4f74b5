"""Capacitance on the nets of extracted and hand-written SPICE subcircuits."""

import re

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


def spice_number(token):
    """A SPICE value such as 4.4e-17, 1f or 0.3fF, in SI units."""
    match = NUMBER.match(token)
    if not match:
        raise ValueError(f"not a SPICE number: {token!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def subcircuit(text, name):
    """The ports and the element lines of one subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)

    ports = None
    body = []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if ports is not None:
                raise ValueError(f"subcircuit {name} is defined twice")
            ports = [word for word in words[2:] if "=" not in word]
            body = []
        elif head == ".ends" and ports is not None and body is not None:
            return ports, body
        elif ports is not None:
            body.append(line)
    if ports is None:
        raise ValueError(f"no subcircuit {name}")
    raise ValueError(f"subcircuit {name} has no .ends")


def node_capacitance(text, name, node):
    """Sum of the capacitors of subcircuit name that touch node, in farads.

    A capacitor between two nodes counts in full on each of them, as the node
    sees it with the other end held.
    """
    ports, body = subcircuit(text, name)
    wanted = node.lower()
    seen = wanted in (port.lower() for port in ports)
    total = 0.0
    for line in body:
        words = line.split()
        nodes = [word.lower() for word in words[1:3]]
        if wanted in nodes or any(word.lower() == wanted for word in words[1:]):
            seen = True
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise ValueError(f"{name}: capacitor without a value: {line!r}")
        value = words[3]
        if value.lower().startswith("c="):
            value = value[2:]
        if nodes[0] == nodes[1] or wanted not in nodes:
            continue
        total += spice_number(value)
    if not seen:
        raise ValueError(f"{name} has no node {node}")
    return total
