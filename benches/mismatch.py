"""Flattens a deck and gives every transistor instance its own threshold offset."""
import argparse
import pathlib
import re

import numpy

SIGMA_MV = 15.0
TRANSISTOR_TYPES = "mn"
TWO_NODE_TYPES = "rclvibd"
FOUR_NODE_TYPES = "eg"
GLOBAL_NODES = {"0", "gnd"}
STREAMS = {"replica": None, "driver": 1}


class NetlistError(Exception):
    pass


def tokens(line):
    """Split a card on blanks, keeping {...} and '...' expressions whole."""
    out, current, depth, quote = [], "", 0, False
    for char in line:
        if char == "'" and depth == 0:
            quote = not quote
        elif char == "{" and not quote:
            depth += 1
        elif char == "}" and not quote:
            depth -= 1
            if depth < 0:
                raise NetlistError("unbalanced braces: %s" % line)
        if char in " \t" and depth == 0 and not quote:
            if current:
                out.append(current)
            current = ""
        else:
            current += char
    if depth or quote:
        raise NetlistError("unbalanced braces or quotes: %s" % line)
    if current:
        out.append(current)
    return out


def logical_lines(text, source):
    """Join continuation lines; keep comment and blank lines as they are."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines or lines[-1][0].startswith("*") or not lines[-1][0].strip():
                raise NetlistError("%s:%d: continuation without a card" % (source, number))
            lines[-1] = (lines[-1][0] + " " + line[1:].strip(), lines[-1][1])
        else:
            lines.append((line, "%s:%d" % (source, number)))
    return lines


def include_path(line, base):
    name = line.split(None, 1)[1].strip().strip('"').strip("'")
    path = pathlib.Path(name)
    return path if path.is_absolute() else base / path


def read_deck(path, seen=None):
    """Logical lines of a deck, with every included file that defines subcircuits inlined."""
    path = pathlib.Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise NetlistError("%s is included twice" % path)
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError("cannot read %s: %s" % (path, error))
    out = []
    for line, where in logical_lines(text, path):
        if line.lower().startswith(".include") or line.lower().startswith(".inc "):
            target = include_path(line, path.parent)
            try:
                has_cells = re.search(r"^\s*\.subckt\s", target.read_text(), re.I | re.M)
            except OSError as error:
                raise NetlistError("%s: cannot read included %s: %s" % (where, target, error))
            if has_cells:
                out += read_deck(target, seen)
            else:
                out.append(('.include "%s"' % target.resolve(), where))
            continue
        out.append((line, where))
    return out


class Netlist:
    def __init__(self, lines):
        self.cells = {}
        self.definitions = []
        self.top = []
        self.globals = set(GLOBAL_NODES)
        if not lines:
            raise NetlistError("the deck is empty")
        self.title = lines[0][0]
        cell = None
        control = False
        for line, where in lines[1:]:
            words = line.split()
            keyword = words[0].lower() if words else ""
            if control:
                self.top.append((line, where, None))
                control = keyword != ".endc"
                continue
            if keyword == ".control":
                if cell is not None:
                    raise NetlistError("%s: .control inside a subcircuit" % where)
                control = True
                self.top.append((line, where, None))
            elif keyword == ".subckt":
                if cell is not None:
                    raise NetlistError("%s: nested .subckt" % where)
                if len(words) < 2 or any("=" in word or word.lower() == "params:" for word in words):
                    raise NetlistError("%s: subcircuit parameters are not supported" % where)
                name = words[1].lower()
                cell = name
                body = {"ports": [word.lower() for word in words[2:]], "cards": [], "where": where}
                self.definitions.append((name, body))
            elif keyword == ".ends":
                if cell is None:
                    raise NetlistError("%s: .ends without .subckt" % where)
                cell = None
            elif keyword == ".global":
                self.globals.update(word.lower() for word in words[1:])
                self.top.append((line, where, None))
            elif cell is not None:
                if keyword.startswith("."):
                    raise NetlistError("%s: %s inside a subcircuit is not supported" % (where, words[0]))
                if keyword and not keyword.startswith("*"):
                    self.definitions[-1][1]["cards"].append((line, where))
            else:
                is_card = keyword and not keyword.startswith("*") and not keyword.startswith(".")
                self.top.append((line, where, is_card))
        if cell is not None:
            raise NetlistError("subcircuit %s has no .ends" % cell)

        # Netlisters repeat a child's definition under each parent, so an exact
        # repeat is dropped and only a differing one is an error.
        for name, body in self.definitions:
            known = self.cells.get(name)
            if known is None:
                self.cells[name] = body
            elif (known["ports"], [card for card, _ in known["cards"]]) != \
                    (body["ports"], [card for card, _ in body["cards"]]):
                raise NetlistError("%s: subcircuit %s differs from its definition at %s" % (
                    body["where"], name, known["where"]))
        if control:
            raise NetlistError(".control has no .endc")


def split_card(words, where):
    """Name, nodes, and the rest of a device card."""
    kind = words[0][0].lower()
    if kind in TRANSISTOR_TYPES or kind == "x":
        plain = [k for k, word in enumerate(words) if k > 0 and "=" not in word]
        if len(plain) < 2:
            raise NetlistError("%s: cannot read %s" % (where, " ".join(words)))
        last = plain[-1]
        if any("=" not in word for word in words[last + 1:]):
            raise NetlistError("%s: cannot read %s" % (where, " ".join(words)))
        return words[0], words[1:last], words[last:]
    if kind in TWO_NODE_TYPES:
        count = 2
    elif kind in FOUR_NODE_TYPES:
        count = 4
        if any(word.lower().startswith("poly") for word in words):
            raise NetlistError("%s: polynomial sources are not supported" % where)
    else:
        raise NetlistError("%s: device type %r is not supported" % (where, words[0]))
    if len(words) < count + 2:
        raise NetlistError("%s: cannot read %s" % (where, " ".join(words)))
    return words[0], words[1:count + 1], words[count + 1:]


def generator(seed, stream=None):
    """The normal source of a seed. A stream takes a child of the seed's sequence, as
    SeedSequence.spawn would, so two benches with the same seed number draw apart."""
    if stream is None:
        return numpy.random.default_rng(seed)
    return numpy.random.default_rng(numpy.random.SeedSequence(seed, spawn_key=(stream,)))


class Flattener:
    def __init__(self, netlist, seed, sigma_v, stream=None):
        self.netlist = netlist
        self.random = generator(seed, stream)
        self.sigma_v = sigma_v
        self.draws = []

    def node(self, name, path, ports):
        key = name.lower()
        if key in ports:
            return ports[key]
        if not path or key in self.netlist.globals:
            return name
        return path + "." + name

    def card(self, line, where, path, ports, depth=0):
        words = tokens(line)
        name, nodes, rest = split_card(words, where)
        kind = name[0].lower()
        mapped = [self.node(node, path, ports) for node in nodes]
        if kind == "x":
            if depth > 50:
                raise NetlistError("%s: subcircuits nest too deep" % where)
            if len(rest) != 1:
                raise NetlistError("%s: instance parameters are not supported" % where)
            cell = self.netlist.cells.get(rest[0].lower())
            if cell is None:
                raise NetlistError("%s: no subcircuit %s" % (where, rest[0]))
            if len(cell["ports"]) != len(mapped):
                raise NetlistError("%s: %s has %d ports, %s gives %d" % (
                    where, rest[0], len(cell["ports"]), name, len(mapped)))
            inner_path = (path + "." if path else "") + name
            inner_ports = dict(zip(cell["ports"], mapped))
            out = []
            for inner, inner_where in cell["cards"]:
                out += self.card(inner, inner_where, inner_path, inner_ports, depth + 1)
            return out
        full = name if not path else "%s.%s.%s" % (name[0], path, name)
        if kind == "k":
            raise NetlistError("%s: coupled inductors are not supported" % where)
        if kind in TRANSISTOR_TYPES:
            if any(word.lower().startswith("delvtrand=") for word in rest):
                raise NetlistError("%s: %s already sets delvtrand" % (where, name))
            draw = float(self.random.normal(0.0, self.sigma_v)) if self.sigma_v > 0 else 0.0
            self.draws.append((full, draw))
            rest = rest + ["delvtrand=%.6e" % draw]
        return [" ".join([full] + mapped + rest)]

    def deck(self):
        out = [self.netlist.title]
        for line, where, is_card in self.netlist.top:
            out += self.card(line, where, "", {}) if is_card else [line]
        return out


def flatten(deck_path, seed, sigma_mv=SIGMA_MV, stream=None):
    """Flat deck lines and the (instance, delvtrand) draws, in netlist order."""
    netlist = Netlist(read_deck(deck_path))
    flattener = Flattener(netlist, seed, sigma_mv * 1e-3, stream)
    lines = flattener.deck()
    note = "* mismatch: seed %d, sigma %g mV, %d transistor instances" % (
        seed, sigma_mv, len(flattener.draws))
    if stream is not None:
        note += ", stream %d" % stream
    return [lines[0], note] + lines[1:], flattener.draws


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="deck whose included cells are flattened with it")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--sigma-mv", type=float, default=SIGMA_MV)
    parser.add_argument("--stream", choices=sorted(STREAMS), default="replica",
                        help="the bench whose draws these are; the replica's are the seed's own")
    parser.add_argument("--output", required=True)
    parser.add_argument("--draws", help="file for the instance draws, one a line")
    args = parser.parse_args(argv)
    if args.seed < 0 or args.sigma_mv < 0:
        raise SystemExit("mismatch: seed and sigma must not be negative")
    try:
        lines, draws = flatten(args.deck, args.seed, args.sigma_mv, STREAMS[args.stream])
    except NetlistError as error:
        raise SystemExit("mismatch: %s" % error)
    if not draws:
        raise SystemExit("mismatch: %s has no transistor" % args.deck)
    pathlib.Path(args.output).write_text("\n".join(lines) + "\n")
    if args.draws:
        pathlib.Path(args.draws).write_text("".join("%s %.6e\n" % draw for draw in draws))
    print("mismatch seed = %d sigma_mv = %g instances = %d stream = %s" % (
        args.seed, args.sigma_mv, len(draws), args.stream))


if __name__ == "__main__":
    main()
