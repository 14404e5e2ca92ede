"""Subcircuits read from the signed-off netlist, and a bench copy of the bitcell with its gates shifted."""
import re

from sim.ngspice import SimulationError


def subcircuit(netlist_text, name):
    """The lines of one subcircuit, continuation lines joined."""
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    body, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if inside or body:
                raise SimulationError(f"the netlist defines {name} twice")
            inside = True
        if inside:
            body.append(line)
            if words[0].lower() == ".ends":
                inside = False
    if not body:
        raise SimulationError(f"the netlist holds no subcircuit {name}")
    if inside:
        raise SimulationError(f"subcircuit {name} has no .ends")
    return body


def devices(body):
    """(name, drain, gate, source, bulk, model, parameters) of every MOS instance of a subcircuit body."""
    found = []
    for line in body[1:-1]:
        words = line.split()
        if words[0].startswith("*") or not words[0].lower().startswith("x"):
            continue
        if len(words) < 6 or not re.match(r"sg13_(lv|hv)_(n|p)mos$", words[5]):
            raise SimulationError(f"unexpected line in the bitcell: {line}")
        found.append((words[0], *words[1:6], " ".join(words[6:])))
    return found


def shifted_bitcell(netlist_text, cell="napwell_bitcell", hold=None):
    """A bench copy of the bitcell with a threshold shift in series with every gate.

    Each gate gets a source of the parameter shift_<device>, positive for a
    weaker device, so the NMOS gate sits that far below its net and the PMOS
    gate that far above. With hold, that inner node is tied to VDDA by a 0 V
    source. The subcircuit is named <cell>_shifted.
    """
    body = subcircuit(netlist_text, cell)
    header = body[0].split()
    lines = [" ".join([".subckt", f"{cell}_shifted"] + header[2:])]
    parameters = []
    for name, drain, gate, source, bulk, model, rest in devices(body):
        inner = f"gate_{name}"
        parameter = f"shift_{name}"
        parameters.append(parameter)
        if "nmos" in model:
            lines.append(f"v{parameter} {gate} {inner} dc {{{parameter}}}")
        else:
            lines.append(f"v{parameter} {inner} {gate} dc {{{parameter}}}")
        lines.append(f"{name} {drain} {inner} {source} {bulk} {model} {rest}")
    if hold:
        lines.append(f"vhold {hold} VDDA dc 0")
    lines.append(f".ends {cell}_shifted")
    return parameters, "\n".join(lines) + "\n"


def read_devices(netlist_text, cell="napwell_bitcell"):
    """Names of the access and pull-down devices that discharge BL when the cell holds a 0 on its BL side.

    They are found from the connections: the access device has its gate on WL
    and a terminal on BL, and the pull-down is the NMOS from its inner node to VSS.
    """
    body = subcircuit(netlist_text, cell)
    ports = [port.upper() for port in body[0].split()[2:]]
    if not {"BL", "WL", "VSS"} <= set(ports):
        raise SimulationError(f"{cell} has no BL, WL or VSS port")
    found = devices(body)
    access = [d for d in found if "nmos" in d[5] and d[2].upper() == "WL" and "BL" in (d[1].upper(), d[3].upper())]
    if len(access) != 1:
        raise SimulationError(f"{cell} has {len(access)} access devices on BL")
    name, drain, _, source, *_ = access[0]
    inner = source if drain.upper() == "BL" else drain
    pulldown = [d for d in found if "nmos" in d[5] and d[0] != name and inner in (d[1], d[3])
                and "VSS" in (d[1].upper(), d[3].upper())]
    if len(pulldown) != 1:
        raise SimulationError(f"{cell} has {len(pulldown)} pull-downs on node {inner}")
    other = [d for d in found if "nmos" in d[5] and d[2].upper() == "WL" and "BLB" in (d[1].upper(), d[3].upper())]
    if len(other) != 1:
        raise SimulationError(f"{cell} has {len(other)} access devices on BLB")
    far = other[0][3] if other[0][1].upper() == "BLB" else other[0][1]
    return {"access": name, "pulldown": pulldown[0][0], "node": inner, "far_node": far,
            "access_size": size(access[0][6]), "pulldown_size": size(pulldown[0][6])}


def size(parameters):
    """(W, L) in um of an instance's parameter text."""
    values = {}
    for key in ("w", "l"):
        match = re.search(rf"\b{key}=([0-9.eE+-]+)(u?)", parameters)
        if not match:
            raise SimulationError(f"no {key} in '{parameters}'")
        values[key] = float(match.group(1)) * (1.0 if match.group(2) else 1e6)
    return values["w"], values["l"]
