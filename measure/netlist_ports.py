"""Port check of a subcircuit call in a SPICE netlist against the cell's own .subckt line."""


class PortError(ValueError):
    """The netlist or the cell file does not give the expected call."""


def read_statements(path):
    """Lines of a SPICE file with '+' continuations joined and comments removed."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as exc:
        raise PortError(f"{path}: cannot read ({exc})") from None

    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise PortError(f"{path}:{number}: continuation with no line before it")
            first, words = statements[-1]
            statements[-1] = (first, words + line[1:].split())
            continue
        statements.append((number, line.split()))
    return statements


def subckt_ports(path, cell):
    """Port names of `.subckt cell ...` in path, in order."""
    found = [
        words for _, words in read_statements(path)
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell
    ]
    if len(found) != 1:
        raise PortError(f"{path}: {len(found)} definitions of .subckt {cell}, expected one")

    ports = []
    for word in found[0][2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word.lower())
    if not ports:
        raise PortError(f"{path}: .subckt {cell} has no ports")
    return ports


def subckt_calls(path, cell):
    """(instance name, nets) of every X line in path that calls cell."""
    calls = []
    for number, words in read_statements(path):
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            # a definition here would shadow the cell's own netlist
            raise PortError(f"{path}:{number}: defines its own .subckt {cell}")
        if not head.startswith("x"):
            continue
        nodes = []
        for word in words[1:]:
            if word.lower() == "params:":
                break
            if "=" not in word:
                nodes.append(word.lower())
        if not nodes:
            raise PortError(f"{path}:{number}: instance {words[0]} has no subcircuit name")
        if nodes[-1] == cell:
            calls.append((head, nodes[:-1]))
    return calls


def check_call(netlist, cell_file, cell, wiring):
    """Check that netlist calls cell once, with the ports of cell_file in order.

    wiring maps each port to the net the testbench connects it to. Returns
    the instance name and raises PortError on any difference.
    """
    cell = cell.lower()
    ports = subckt_ports(cell_file, cell)
    wiring = {port.lower(): net.lower() for port, net in wiring.items()}
    if sorted(wiring) != sorted(ports):
        raise PortError(
            f"expected wiring names ports {sorted(wiring)}, "
            f"but .subckt {cell} in {cell_file} has {ports}"
        )

    calls = subckt_calls(netlist, cell)
    if len(calls) != 1:
        raise PortError(f"{netlist}: {len(calls)} instances of {cell}, expected one")
    name, nets = calls[0]

    if len(nets) != len(ports):
        raise PortError(
            f"{netlist}: {name} connects {len(nets)} nets, .subckt {cell} has {len(ports)} ports"
        )
    wrong = [
        f"{port} on {net} (expected {wiring[port]})"
        for port, net in zip(ports, nets)
        if net != wiring[port]
    ]
    if wrong:
        raise PortError(f"{netlist}: {name} is wired out of order: " + ", ".join(wrong))
    return name
