# ------------------------------------------------------------------------------
# netlist.py    Loop-break probes in a SPICE netlist
# ------------------------------------------------------------------------------
"""Splits one terminal of one instance off its net, so that a bench can put a
probe source between the two pieces (the net keeps its name on the driver side,
the instance gets the new one)."""


class NetlistError(Exception):
    """An instance or terminal that is not where the probe expects it."""


def logical_lines(lines):
    """Groups physical lines into statements (continuation lines start with +)."""
    groups = []
    for line in lines:
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def _rewrite(text, subckt, edit):
    """Calls edit(head, tokens) on every statement inside subckt; a statement
    for which it returns new tokens is written back as one line. Returns the
    text and the count of statements changed."""
    inside = False
    found = 0
    out = []
    for group in logical_lines(text.splitlines()):
        words = group[0].split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside = True
        elif head == ".ends":
            inside = False
        if inside and head:
            statement = " ".join([group[0]] + [line[1:] for line in group[1:]])
            tokens = edit(head, statement.split(";")[0].split())
            if tokens is not None:
                group = [" ".join(tokens)]
                found += 1
        out.extend(group)
    return "\n".join(out) + "\n", found


def rename_terminal(text, subckt, instance, index, new_net, expect=None):
    """Renames terminal `index` (0-based) of `instance` inside `subckt`."""
    def edit(head, tokens):
        if head != instance.lower():
            return None
        nodes = [token for token in tokens[1:] if "=" not in token][:-1]
        if index >= len(nodes):
            raise NetlistError(f"{instance} in {subckt} has only {len(nodes)} terminals")
        if expect is not None and nodes[index].lower() != expect.lower():
            raise NetlistError(f"{instance} terminal {index} is {nodes[index]}, not {expect}")
        tokens[1 + index] = new_net
        return tokens

    text, found = _rewrite(text, subckt, edit)
    if found != 1:
        raise NetlistError(f"found {found} instances {instance} in subckt {subckt}")
    return text


def detach_instance(text, subckt, instance, new_subckt, ports):
    """A copy of subckt named new_subckt without instance, whose nets in the
    given order become extra ports, so that a bench can drive them itself."""
    groups = logical_lines(text.splitlines())
    inside = False
    body = None
    found = None
    for group in groups:
        words = group[0].split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside, body = True, []
        if inside:
            statement = " ".join([group[0]] + [line[1:] for line in group[1:]])
            if head == instance.lower():
                found = [token for token in statement.split(";")[0].split()[1:] if "=" not in token][:-1]
            else:
                body.append(statement)
        if head == ".ends" and inside:
            inside = False
    if body is None:
        raise NetlistError(f"no subckt {subckt}")
    if found is None:
        raise NetlistError(f"no instance {instance} in subckt {subckt}")
    header = body[0].split()
    existing = [word.lower() for word in header[2:] if "=" not in word]
    extra = [net for net in found if net.lower() not in existing]
    if [net.lower() for net in extra] != [port.lower() for port in ports]:
        raise NetlistError(f"{instance} leaves nets {' '.join(extra)}, not {' '.join(ports)}")
    header[1] = new_subckt
    header[2 + len(existing):2 + len(existing)] = list(ports)
    body[0] = " ".join(header)
    body[-1] = f".ends {new_subckt}"
    return "\n".join(body) + "\n"


def rename_where(text, subckt, models, index, net, new_net, condition=None):
    """Renames terminal `index` from net to new_net on every instance of one of
    the models inside subckt (optionally only where terminal condition[0] is on
    net condition[1]), for flat netlists such as an extracted layout."""
    models = {model.lower() for model in models}

    def edit(head, tokens):
        nodes = [token for token in tokens[1:] if "=" not in token]
        if not head.startswith("x") or not nodes or nodes[-1].lower() not in models or index >= len(nodes) - 1:
            return None
        terminals = nodes[:-1]
        matches = terminals[index].lower() == net.lower()
        if condition is not None:
            matches = matches and terminals[condition[0]].lower() == condition[1].lower()
        if not matches:
            return None
        tokens[1 + index] = new_net
        return tokens

    text, found = _rewrite(text, subckt, edit)
    if not found:
        raise NetlistError(f"no instance of {' or '.join(sorted(models))} in {subckt} has {net} on terminal {index}")
    return text
