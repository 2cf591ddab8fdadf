"""Liberty of both corners without the cells that the flow keeps out of synthesis and repair."""
import fnmatch
import gzip
import os
import re
import sys

CELL_START = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?(\w+)"?[ \t]*\)[ \t]*\{', re.M)


def main(kit_path, out_dir):
    kit = {}
    for line in open(kit_path):
        name, _, value = line.partition(":")
        kit[name.strip()] = value.split()
    for name in ("WC_NLDM_LIB_FILES", "BC_NLDM_LIB_FILES", "DONT_USE_CELLS"):
        if not kit.get(name):
            sys.exit(f"liberty_subset: the flow printed no {name}")

    kept = set()
    for name in ("ADDER_MAP_FILE", "LATCH_MAP_FILE", "CLKGATE_MAP_FILE"):
        for path in kit.get(name, []):
            kept.update(re.findall(r"\b(\w+_ASAP7_\w+)\b", open(path).read()))

    os.makedirs(out_dir, exist_ok=True)
    for corner in ("WC_NLDM_LIB_FILES", "BC_NLDM_LIB_FILES"):
        paths = []
        for path in kit[corner]:
            opener = gzip.open if path.endswith(".gz") else open
            with opener(path, "rt") as handle:
                text = handle.read()
            parts, position, cells, dropped = [], 0, 0, 0
            for match in CELL_START.finditer(text):
                if match.start() < position:
                    continue
                depth, end = 1, match.end()
                while depth:
                    opening, closing = text.find("{", end), text.find("}", end)
                    if closing < 0:
                        sys.exit(f"liberty_subset: unbalanced cell {match.group(1)} in {path}")
                    if 0 <= opening < closing:
                        depth, end = depth + 1, opening + 1
                    else:
                        depth, end = depth - 1, closing + 1
                cells += 1
                name = match.group(1)
                parts.append(text[position:match.start()])
                if name not in kept and any(fnmatch.fnmatchcase(name, pattern) for pattern in kit["DONT_USE_CELLS"]):
                    dropped += 1
                else:
                    parts.append(text[match.start():end])
                position = end
            if cells == 0 or dropped == cells:
                sys.exit(f"liberty_subset: {path} would keep {cells - dropped} of {cells} cells")
            parts.append(text[position:])
            out = os.path.join(out_dir, os.path.basename(path).removesuffix(".gz"))
            with open(out, "w") as handle:
                handle.write("".join(parts))
            paths.append(out)
        print(f"{corner}={' '.join(paths)}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: liberty_subset.py KIT_VARIABLES OUT_DIR")
    main(*sys.argv[1:])
