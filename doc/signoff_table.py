"""Markdown table of every sign-off row at every corner, from a run's spec/values.csv."""
import argparse
import csv
import sys
import tomllib


def load_rows(path):
    with open(path, "rb") as f:
        config = tomllib.load(f)
    return config.get("spec", []), [corner["name"] for corner in config.get("corner", [])]


def limit_text(row):
    unit = (" " + row["unit"]) if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = "%g to %g%s" % (row["min"], row["max"], unit)
    elif "min" in row:
        text = "at least %g%s" % (row["min"], unit)
    elif "max" in row:
        text = "at most %g%s" % (row["max"], unit)
    else:
        raise ValueError("row %s has no limit" % row["name"])
    return text + (" (stretch)" if row.get("stretch") else "")


def number(value):
    return "%.4g" % value


def read_values(path):
    """{(row, where): value} from values.csv."""
    values = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError("%s has no row, where and value columns" % path)
        for line in reader:
            try:
                values[(line["row"], line["where"])] = float(line["value"])
            except ValueError:
                raise ValueError("%s: %s at %s is not a number: %r" % (path, line["row"], line["where"], line["value"]))
    return values


def table(rows, corners, values):
    lines = ["| row | limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for row in rows:
        at = row.get("at", {})
        suffix = "".join(" %s=%s" % (key, float(value)) for key, value in sorted(at.items()))
        label = row["name"] + ("".join(" (%s %s)" % (key, value) for key, value in sorted(at.items())))
        cells = []
        for corner in corners:
            value = values.get((row["name"], corner + suffix))
            if value is not None:
                cells.append(number(value))
            elif corner in row.get("corners", corners):
                cells.append("not measured")
            else:
                cells.append("")
        lines.append("| %s | %s | %s |" % (label, limit_text(row), " | ".join(cells)))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--limits", default="signoff/kahlevel.limits.toml")
    args = parser.parse_args(argv)
    try:
        rows, corners = load_rows(args.limits)
        values = read_values(args.values)
        if not rows or not corners:
            raise ValueError("%s has no rows or no corners" % args.limits)
        print("\n".join(table(rows, corners, values)))
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print("signoff_table: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
