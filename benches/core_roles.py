import re

# Roles are read from connections, not instance names, because the extracted core names its
# devices X0, X1 ... while the schematic keeps xota.xm6 and the like.
RAILS = ("vdd", "vss")
MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
MOS_ROLES = ("pair", "load", "m6", "sink", "tail", "ibp_diode", "ibz_diode", "dac", "dummy")


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    found = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if len(tokens) < 2:
                raise NetlistError("a .subckt line has no name")
            current = tokens[1].lower()
            ports = [token.lower() for token in tokens[2:] if "=" not in token]
            found[current] = {"ports": ports, "elements": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            found[current]["elements"].append(tokens)
    return found


def instance_parts(tokens):
    positional = [token.lower() for token in tokens[1:] if "=" not in token]
    if len(positional) < 2:
        raise NetlistError(f"instance {tokens[0]} has no nodes")
    return positional[:-1], positional[-1]


def flatten(cells, name, nets=None, prefix=""):
    cell = cells[name]
    mapping = {port: port for port in cell["ports"]} if nets is None else dict(zip(cell["ports"], nets))
    leaves = []
    for tokens in cell["elements"]:
        element = tokens[0].lower()
        if element[0] != "x":
            continue
        nodes, model = instance_parts(tokens)
        local = [mapping.get(node, f"{prefix}{node}") for node in nodes]
        path = f"{prefix}{element}"
        if model in cells:
            if len(nodes) != len(cells[model]["ports"]):
                raise NetlistError(f"{path} has {len(nodes)} nodes, {model} has {len(cells[model]['ports'])} ports")
            leaves.extend(flatten(cells, model, local, path + "."))
        else:
            leaves.append({"path": path, "model": model, "nodes": local})
    return leaves


def feedback_resistors(leaves):
    # Rf may be drawn as strips in series, so it is the rppd chain from pd to out whose inner
    # nets touch nothing but the chain.
    resistors = [leaf for leaf in leaves if leaf["model"] == "rppd"]
    touches = {}
    for leaf in leaves:
        ends = leaf["nodes"][:2] if leaf["model"] == "rppd" else leaf["nodes"]
        for net in set(ends):
            touches.setdefault(net, []).append(leaf)
    chain = []
    net = "pd"
    while True:
        nexts = [leaf for leaf in resistors if net in leaf["nodes"][:2] and leaf not in chain]
        if len(nexts) != 1:
            return []
        chain.append(nexts[0])
        a, b = nexts[0]["nodes"][:2]
        net = b if a == net else a
        if net == "out":
            return [leaf["path"] for leaf in chain]
        if len(touches.get(net, [])) != 2:
            return []


def role(leaf, feedback=()):
    model = leaf["model"]
    nodes = leaf["nodes"]
    if model in MOS:
        drain, gate, source = nodes[0], nodes[1], nodes[2]
        ends = {drain, source}
        if gate in RAILS and ends <= set(RAILS) | {gate}:
            return "dummy"
        if drain == gate == source:
            return "dummy"
        if MOS[model] == "nmos" and gate in ("inn", "inp"):
            return "pair"
        if MOS[model] == "pmos" and gate == "trima" and ends & {"trima", "trimb"}:
            return "load"
        if MOS[model] == "pmos" and gate == "trimb" and "out" in ends:
            return "m6"
        # Magic writes a finger's drain and source in either order, so a diode is known by
        # its gate net at either end of the channel.
        if MOS[model] == "nmos" and gate == "ibp":
            if "out" in ends:
                return "sink"
            return "ibp_diode" if "ibp" in ends else "tail"
        if MOS[model] == "nmos" and gate == "ibz" and "ibz" in ends:
            return "ibz_diode"
        return "dac"
    if model == "rppd":
        return "rf" if leaf["path"] in feedback else "rz"
    if model.startswith("cap_"):
        return "cc"
    return "dac"


def core_roles(text, name="core"):
    cells = subcircuits(text)
    if name not in cells:
        raise NetlistError(f"no subcircuit '{name}' in the netlist")
    leaves = flatten(cells, name)
    feedback = feedback_resistors(leaves)
    roles = {}
    for leaf in leaves:
        roles[leaf["path"]] = role(leaf, feedback)
    if not roles:
        raise NetlistError(f"subcircuit '{name}' holds no device")
    return roles


def role_of(path, roles):
    # Kit cells such as sg13g2_inv_1 are leaves here, so their inner devices take the role of
    # the nearest enclosing leaf.
    probe = path.lower()
    while probe:
        if probe in roles:
            return roles[probe]
        if "." not in probe:
            return None
        probe = probe.rsplit(".", 1)[0]
    return None
