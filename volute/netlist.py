"""Flattening of a SPICE netlist down to kit devices, for terminal-voltage checks."""

import re

KIT_DEVICES = {
    "npn13g2": ("c", "b", "e", "bn"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
}


class NetlistError(ValueError):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def parse_subcircuits(text):
    """Map each subcircuit name to (ports, instance lines), names in lower case."""
    subcircuits = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no open subcircuit")
            current = None
        elif current is not None and keyword.startswith("x"):
            subcircuits[current][1].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current} is not closed")
    return subcircuits


def _instance_parts(words):
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) < 2:
        raise NetlistError(f"instance {words[0]} has no model")
    return words[0].lower(), [node.lower() for node in nodes[:-1]], nodes[-1].lower()


def flatten(text, model, path, nodes, ground=("0",)):
    """Kit devices below one instance of model, as (device path, kit model, {terminal: net}).

    path is the instance's flattened name (x1) and nodes its connections at the top level.
    Nets inside take ngspice's flattened names (x1.xring.t1).
    """
    subcircuits = parse_subcircuits(text)
    devices = []

    def walk(name, prefix, connections):
        if name not in subcircuits:
            raise NetlistError(f"subcircuit {name} is not in the netlist")
        ports, instances = subcircuits[name]
        if len(ports) != len(connections):
            raise NetlistError(f"{prefix} connects {len(connections)} nets to {name}'s {len(ports)} ports")
        mapping = dict(zip(ports, connections))

        def net(local):
            if local in ground:
                return "0"
            return mapping.get(local, f"{prefix}.{local}")

        for words in instances:
            instance, local_nodes, child = _instance_parts(words)
            child_nodes = [net(node) for node in local_nodes]
            child_path = f"{prefix}.{instance}"
            if child in KIT_DEVICES:
                terminals = KIT_DEVICES[child]
                if len(child_nodes) != len(terminals):
                    raise NetlistError(f"{child_path} gives {child} {len(child_nodes)} nets")
                devices.append((child_path, child, dict(zip(terminals, child_nodes))))
            elif child in subcircuits:
                walk(child, child_path, child_nodes)
            # other kit subcircuits (rppd, cap_cmim, cparasitic) carry no terminal limit

    walk(model.lower(), path.lower(), [node.lower() if node.lower() not in ground else "0" for node in nodes])
    return devices


def internal_nets(text, model):
    """Nets inside one subcircuit that are not its ports, in sorted order."""
    subcircuits = parse_subcircuits(text)
    if model.lower() not in subcircuits:
        raise NetlistError(f"subcircuit {model} is not in the netlist")
    ports, instances = subcircuits[model.lower()]
    nets = set()
    for words in instances:
        nets.update(_instance_parts(words)[1])
    return sorted(nets - set(ports) - {"0"})


def keep_instances(text, model, keep, rename):
    """One subcircuit of text with only the instances named in keep, under a new name.

    Wire estimates (cparasitic) stay only on nets that a kept instance or a port reaches.
    """
    keep = {name.lower() for name in keep}
    lines = _logical_lines(text)
    start = next((index for index, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", model.lower()]), None)
    if start is None:
        raise NetlistError(f"subcircuit {model} is not in the netlist")
    stop = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))

    header = lines[start].split()
    ports = {word.lower() for word in header[2:] if "=" not in word}
    body = [line.split() for line in lines[start + 1:stop]]
    found = {words[0].lower() for words in body}
    missing = keep - found
    if missing:
        raise NetlistError(f"{model} has no instance {', '.join(sorted(missing))}")

    kept, reached = [], set(ports)
    for words in body:
        if words[0].lower() in keep:
            kept.append(words)
            reached.update(_instance_parts(words)[1])
    for words in body:
        instance, nodes, child = _instance_parts(words)
        if child == "cparasitic" and nodes[0] in reached and instance not in keep:
            kept.append(words)

    out = [" ".join([".subckt", rename] + header[2:])]
    out += [" ".join(words) for words in kept]
    out.append(f".ends {rename}")
    return "\n".join(out) + "\n"


def voltage(net):
    return "0" if net == "0" else f"v({net})"


def limit_expressions(devices):
    """Nutmeg expressions for each device's worst terminal voltage.

    npn13G2 gives its collector-to-emitter voltage; sg13_lv devices every pair of terminals.
    """
    expressions = {"npn": [], "lv": []}
    for path, model, terminals in devices:
        if model == "npn13g2":
            expressions["npn"].append((path, f"{voltage(terminals['c'])}-{voltage(terminals['e'])}"))
        elif model.startswith("sg13_lv"):
            names = ("d", "g", "s", "b")
            for first in range(4):
                for second in range(first + 1, 4):
                    a, b = terminals[names[first]], terminals[names[second]]
                    if a != b:
                        expressions["lv"].append((path, f"abs({voltage(a)}-{voltage(b)})"))
    return expressions


def strip_subcircuits(text, names):
    """The netlist text without the named subcircuit definitions."""
    names = {name.lower() for name in names}
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
            continue
        if skipping:
            if words and words[0].lower() == ".ends":
                skipping = False
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"

