import argparse
import re
import sys

LIBERTY_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')
VERILOG_TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bdhoBDHO][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{}.,;:=]")
DECLARATIONS = ("input", "output", "inout", "wire")


class NetlistError(Exception):
    pass


# LIBERTY
def liberty_tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\\\r?\n", " ", text)
    return LIBERTY_TOKEN.findall(text)


def liberty_groups(tokens):
    """Nested groups as (kind, arguments, attributes, children) from a token list."""
    position = 0

    def group_body():
        nonlocal position
        attributes, children = {}, []
        while True:
            if position >= len(tokens):
                raise NetlistError("Liberty ends inside a group")
            name = tokens[position]
            if name == "}":
                position += 1
                return attributes, children
            following = tokens[position + 1] if position + 1 < len(tokens) else None
            if following == ":":
                end = tokens.index(";", position)
                attributes[name] = " ".join(tokens[position + 2:end]).strip('"')
                position = end + 1
            elif following == "(":
                end = tokens.index(")", position)
                arguments = [token.strip('"') for token in tokens[position + 2:end] if token != ","]
                position = end + 1
                if position < len(tokens) and tokens[position] == "{":
                    position += 1
                    group_attributes, group_children = group_body()
                    children.append((name, arguments, group_attributes, group_children))
                elif position < len(tokens) and tokens[position] == ";":
                    position += 1
            else:
                raise NetlistError(f"unexpected Liberty token {name!r}")

    try:
        if len(tokens) < 4 or tokens[0] != "library" or tokens[1] != "(":
            raise NetlistError("not a Liberty library")
        end = tokens.index(")", 0)
        if tokens[end + 1] != "{":
            raise NetlistError("not a Liberty library")
        position = end + 2
        _, children = group_body()
    except ValueError:
        raise NetlistError("Liberty statement without its end") from None
    except IndexError:
        raise NetlistError("Liberty ends inside a statement") from None
    return children


def cell_kinds(liberty_text):
    """Per cell: pin directions, and the output pins that are a flip-flop's state or a buffer's copy."""
    cells = {}
    for kind, arguments, _, children in liberty_groups(liberty_tokens(liberty_text)):
        if kind != "cell" or len(arguments) != 1:
            continue
        states = set()
        for sub_kind, sub_arguments, _, _ in children:
            if sub_kind == "ff":
                states.update(sub_arguments)
        pins = {}
        for sub_kind, sub_arguments, attributes, _ in children:
            if sub_kind == "pin" and len(sub_arguments) == 1:
                pins[sub_arguments[0]] = attributes
        inputs = [name for name, pin in pins.items() if pin.get("direction") == "input"]
        flop_outputs, buffer_inputs = set(), {}
        for name, pin in pins.items():
            if pin.get("direction") != "output":
                continue
            function = pin.get("function", "").strip("() ")
            if states and function in states:
                flop_outputs.add(name)
            elif not states and len(inputs) == 1 and function == inputs[0]:
                buffer_inputs[name] = inputs[0]
        directions = {name: pin.get("direction") for name, pin in pins.items()}
        cells[arguments[0]] = (directions, flop_outputs, buffer_inputs)
    if not cells:
        raise NetlistError("the Liberty holds no cells")
    return cells


# NETLIST
def bit_name(tokens, start):
    """A net reference at tokens[start], with a bit select if one follows; returns (name, next)."""
    if start >= len(tokens):
        raise NetlistError("net reference missing")
    name = tokens[start]
    if start + 3 < len(tokens) and tokens[start + 1] == "[" and tokens[start + 3] == "]":
        return f"{name}[{tokens[start + 2]}]", start + 4
    return name, start + 1


def read_netlist(text):
    """Ports, aliases from assign statements and instances of a flat structural netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.DOTALL)
    tokens = VERILOG_TOKEN.findall(text)
    if not tokens or tokens[0] != "module":
        raise NetlistError("no module")
    if tokens.count("module") != 1 or tokens[-1] != "endmodule":
        raise NetlistError("expected one module ending in endmodule")
    body = tokens[tokens.index(";") + 1:-1]

    statements, current = [], []
    for token in body:
        if token == ";":
            statements.append(current)
            current = []
        else:
            current.append(token)
    if current:
        raise NetlistError("statement without its semicolon")

    outputs, aliases, instances = set(), {}, []
    for statement in statements:
        if not statement:
            raise NetlistError("empty statement")
        head = statement[0]
        if head in DECLARATIONS:
            names = [token for token in statement[1:] if re.match(r"[A-Za-z_\\]", token)]
            if head == "output":
                outputs.update(names)
        elif head == "assign":
            target, after = bit_name(statement, 1)
            if after >= len(statement) or statement[after] != "=":
                raise NetlistError(f"unreadable assign to {target}")
            source, end = bit_name(statement, after + 1)
            if end != len(statement):
                raise NetlistError(f"assign to {target} is not a plain copy")
            aliases[target] = source
        else:
            instances.append(read_instance(statement))
    return outputs, aliases, instances


def read_instance(statement):
    if len(statement) < 4 or statement[2] != "(" or statement[-1] != ")":
        raise NetlistError(f"unreadable statement starting {' '.join(statement[:3])}")
    cell, name = statement[0], statement[1]
    connections = {}
    position = 3
    while position < len(statement) - 1:
        if statement[position] == ",":
            position += 1
            continue
        if statement[position] != "." or statement[position + 2] != "(":
            raise NetlistError(f"{name}: connections must be by name")
        pin = statement[position + 1]
        if statement[position + 3] == ")":
            connections[pin] = None
            position += 4
            continue
        net, after = bit_name(statement, position + 3)
        if statement[after] != ")":
            raise NetlistError(f"{name}: pin {pin} is not joined to a single net")
        connections[pin] = net
        position = after + 1
    return cell, name, connections


# TRACE
def output_sources(netlist_text, liberty_texts, ports):
    """For each port, None when a flip-flop's output reaches it through buffers only, else what drives it."""
    cells = {}
    for text in liberty_texts:
        cells.update(cell_kinds(text))
    outputs, aliases, instances = read_netlist(netlist_text)

    drivers = {}
    for cell, name, connections in instances:
        if cell not in cells:
            raise NetlistError(f"{name}: cell {cell} is not in the Liberty")
        directions = cells[cell][0]
        for pin, net in connections.items():
            if pin not in directions:
                raise NetlistError(f"{name}: {cell} has no pin {pin}")
            if directions[pin] == "output" and net is not None:
                if net in drivers or net in aliases:
                    raise NetlistError(f"net {net} has two drivers")
                drivers[net] = (cell, name, pin, connections)

    sources = {}
    for port in ports:
        if port not in outputs:
            raise NetlistError(f"the netlist has no output {port}")
        net, seen = port, set()
        while True:
            if net in seen:
                raise NetlistError(f"{port}: the path from its driver loops")
            seen.add(net)
            if net in aliases:
                net = aliases[net]
                continue
            if net not in drivers:
                raise NetlistError(f"{port}: net {net} has no driver")
            cell, name, pin, connections = drivers[net]
            _, flop_outputs, buffer_inputs = cells[cell]
            if pin in flop_outputs:
                sources[port] = None
            elif pin in buffer_inputs and connections.get(buffer_inputs[pin]):
                net = connections[buffer_inputs[pin]]
                continue
            else:
                sources[port] = f"{cell} {name} pin {pin}"
            break
    return sources


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from error


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", required=True, help="the flow's gate-level netlist")
    parser.add_argument("--liberty", action="append", required=True)
    parser.add_argument("--port", action="append", required=True, help="an output that must come from a flip-flop")
    args = parser.parse_args()

    try:
        sources = output_sources(read(args.netlist), [read(path) for path in args.liberty], args.port)
    except NetlistError as error:
        print(f"output_drivers: {error}", file=sys.stderr)
        return 1
    for port, source in sources.items():
        if source is not None:
            print(f"output_drivers: {port} is driven by {source}, not by a flip-flop", file=sys.stderr)
    print(f"outputs_not_from_flops = {sum(source is not None for source in sources.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
