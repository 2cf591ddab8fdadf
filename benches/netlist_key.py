"""Key of the subcircuits in a netlist that some top cells reach, for the chain's stage cache."""
import argparse
import hashlib
import sys


class NetlistError(Exception):
    pass


def cards(text):
    """Logical lines without comments and blank lines, continuations joined."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError("a continuation line opens the netlist")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def definitions(lines):
    """{cell: [cards]} for every .subckt, and the cards outside any.

    Netlisters repeat a child's definition under each parent, so an exact repeat is
    dropped and only a differing one is an error."""
    cells, outside, name, body = {}, [], None, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise NetlistError("cannot read %r" % line)
            name, body = words[1].lower(), [line]
        elif keyword == ".ends":
            if name is None:
                raise NetlistError(".ends without .subckt")
            if cells.setdefault(name, body) != body:
                raise NetlistError("subcircuit %s is defined twice, differently" % name)
            name = None
        elif name is not None:
            body.append(line)
        else:
            outside.append(line)
    if name is not None:
        raise NetlistError("subcircuit %s has no .ends" % name)
    return cells, outside


def children(body):
    found = []
    for line in body[1:]:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0].lower() == "x" and len(words) > 1:
            found.append(words[-1].lower())
    return found


def key(text, tops=()):
    """sha256 of the cards that the tops reach (of every card when no top is given)."""
    cells, outside = definitions(cards(text))
    if tops:
        names, todo = set(), [top.lower() for top in tops]
        while todo:
            name = todo.pop()
            if name in names:
                continue
            if name not in cells:
                raise NetlistError("no subcircuit %s" % name)
            names.add(name)
            todo += [child for child in children(cells[name]) if child in cells]
    else:
        names = set(cells)
    digest = hashlib.sha256()
    for line in outside + [line for name in sorted(names) for line in cells[name]]:
        digest.update(line.encode() + b"\n")
    return digest.hexdigest()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("top", nargs="*", help="cells whose reach is keyed; all when none")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            print(key(handle.read(), args.top))
    except (OSError, NetlistError) as error:
        print("netlist_key: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
