"""Equal sg13_hv fingers of an extracted cell merged into one instance each.

Magic writes every finger as a device of its own, so the extracted core holds
over two thousand sg13_hv fingers of the protection, most of them equal and
on the same nodes. ngspice's m multiplies every current and charge of the
kit's device (the kit's subcircuit passes it to the PSP model as mult), so
the merged netlist is the same circuit with fewer instances to solve.
"""


class NetlistError(Exception):
    pass


def logical_lines(text):
    """The netlist's lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def element_nodes(words):
    """(nodes, model) of one element line; the model is None for R, C and L."""
    kind = words[0][0].lower()
    if kind in "rcl":
        if len(words) < 4:
            raise NetlistError(f"can't read the element {' '.join(words)!r}")
        return [word for word in words[1:3]], None
    if kind == "x":
        named = [index for index, word in enumerate(words) if "=" in word]
        end = named[0] if named else len(words)
        if end < 3:
            raise NetlistError(f"can't read the instance {' '.join(words)!r}")
        return words[1:end - 1], words[end - 1]
    raise NetlistError(f"an element of a kind that this reader does not know: {' '.join(words)!r}")


def merged(elements):
    """Parallel sg13_hv devices of the same size on the same nodes as one instance with m."""
    groups, order = {}, []
    for words in elements:
        nodes, model = element_nodes(words)
        parameters = words[1 + len(nodes) + (model is not None):]
        if model and model.lower().startswith("sg13_hv_") and not any(p.lower().startswith("m=") for p in parameters):
            key = (tuple(node.lower() for node in nodes), model.lower(), tuple(sorted(p.lower() for p in parameters)))
            if key in groups:
                groups[key][1] += 1
                continue
            groups[key] = [words, 1]
            order.append(key)
        else:
            order.append(words)
    lines = []
    for item in order:
        if isinstance(item, tuple):
            words, count = groups[item]
            lines.append(" ".join(words + ([f"m={count}"] if count > 1 else [])))
        else:
            lines.append(" ".join(item))
    return lines


def cell_span(lines, cell):
    """Indices of the cell's .subckt line and of its .ends line."""
    heads = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(heads) != 1:
        raise NetlistError(f"the netlist defines {cell} {len(heads)} times, not once")
    head = heads[0]
    ends = [index for index in range(head + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise NetlistError(f"{cell} has no .ends")
    return head, ends[0]


def body(lines, head, end, cell):
    """The element lines of a cell as lists of words, comments left out."""
    elements = []
    for line in lines[head + 1:end]:
        words = line.split()
        if not words or words[0].startswith(("*", "$")):
            continue
        if words[0].startswith("."):
            raise NetlistError(f"{cell} holds a control line {line!r}")
        element_nodes(words)
        elements.append(words)
    return elements


def merge_cell(text, cell):
    """The netlist with the cell's equal sg13_hv devices merged."""
    lines = logical_lines(text)
    head, end = cell_span(lines, cell)
    return "\n".join(lines[:head + 1] + merged(body(lines, head, end, cell)) + lines[end:]) + "\n"
