import sys

import numpy


def read_subckt(path):
    name, ports, resistors, devices = None, [], [], []
    with open(path) as netlist:
        lines = netlist.readlines()
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        key = fields[0].lower()
        if key == ".subckt":
            name, ports = fields[1], fields[2:]
        elif key.startswith("r"):
            resistors.append((fields[1], fields[2], float(fields[3])))
        elif key.startswith("x"):
            params = dict(f.split("=", 1) for f in fields if "=" in f)
            devices.append((fields[0], fields[1], fields[3], params))
    if name is None:
        sys.exit(f"{path}: no .subckt")
    return name, ports, resistors, devices


def net_of(port, resistors):
    net, grown = {port}, True
    while grown:
        grown = False
        for a, b, _ in resistors:
            if (a in net) != (b in net):
                net |= {a, b}
                grown = True
    return net


def source_terminals(path, port="S"):
    """Source terminals on the port's net as (device, node, diffusion area), largest area first."""
    _, ports, resistors, devices = read_subckt(path)
    if port not in ports:
        sys.exit(f"{path}: no port {port}")
    net = net_of(port, resistors)
    terminals = []
    for device, first, third, params in devices:
        # the first terminal carries ad and pd, the third as and ps
        for node, area in ((first, "ad"), (third, "as")):
            if node in net:
                terminals.append((device, node, float(params[area])))
    terminals.sort(key=lambda t: -t[2])
    return terminals


def split_columns(path):
    # The end columns are the only unshared ones, so their terminals carry the
    # largest diffusion area.
    terminals = source_terminals(path)
    largest = terminals[0][2]
    outer = [t for t in terminals if abs(t[2] - largest) < 1e-9]
    inner = [t for t in terminals if abs(t[2] - largest) >= 1e-9]
    if len(outer) != 2 or not inner:
        sys.exit(f"{path}: expected two end source columns and an inner one, found {terminals}")
    return outer, inner


def resistance(path, prefix, port="S"):
    _, _, resistors, _ = read_subckt(path)
    net = sorted(net_of(port, resistors))
    index = {node: k for k, node in enumerate(net)}
    conductance = numpy.zeros((len(net), len(net)))
    for a, b, ohms in resistors:
        if a in index and b in index:
            i, j = index[a], index[b]
            conductance[i, i] += 1 / ohms
            conductance[j, j] += 1 / ohms
            conductance[i, j] -= 1 / ohms
            conductance[j, i] -= 1 / ohms

    # port grounded, 1 A into each terminal in turn
    keep = [k for k in range(len(net)) if k != index[port]]
    reduced = conductance[numpy.ix_(keep, keep)]
    outer, inner = split_columns(path)
    for column, terminals in (("outer", outer), ("inner", inner)):
        for device, node, _ in terminals:
            current = numpy.zeros(len(keep))
            current[keep.index(index[node])] = 1.0
            volts = numpy.linalg.solve(reduced, current)
            print(f"{prefix}_{device.lower()}_{column}_source_ohm = {volts[keep.index(index[node])]:.2f}")


def tie(path, tied_path):
    name, _, _, _ = read_subckt(path)
    outer, inner = split_columns(path)
    with open(path) as netlist:
        original = netlist.readlines()
    lines = []
    for line in original:
        fields = line.split()
        if fields and fields[0].lower() in (".subckt", ".ends") and len(fields) > 1:
            line = line.replace(name, name + "_tied", 1)
        if fields and fields[0].lower() == ".ends":
            for k, (_, end_node, _) in enumerate(outer):
                for m, (_, inner_node, _) in enumerate(inner):
                    lines.append(f"Rtie{k}{m} {end_node} {inner_node} 1e-3\n")
        lines.append(line)
    with open(tied_path, "w") as out:
        out.writelines(lines)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "resistance":
        resistance(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 4 and sys.argv[1] == "tie":
        tie(sys.argv[2], sys.argv[3])
    else:
        sys.exit("usage: source_terminals.py resistance NETLIST PREFIX | tie NETLIST TIED_NETLIST")
