# "| NET to | fF |" tables of make caps and make wiring, written and read

import re

NUMBER = re.compile(r"^[+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$")


class TableError(Exception):
    pass


def format_table(name, table):
    """The couplings of NAME in fF, largest first, and their total."""
    lines = [f"| {name} to | fF |", "|---|---|"]
    for other in sorted(table, key=lambda key: (-table[key], key)):
        lines.append(f"| {other} | {table[other]:.4f} |")
    lines.append(f"| total | {sum(table.values()):.4f} |")
    return "\n".join(lines)


def read_table(path, name):
    """({other: fF}, total) of the table of NAME in a report; the rows must add up to the total."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TableError(f"{path}: cannot read report ({error.strerror})")
    header = f"| {name} to | fF |"
    if header not in lines:
        raise TableError(f"{path}: no table of {name}")
    start = lines.index(header) + 1
    table = {}
    for number, text in enumerate(lines[start:], start + 1):
        if text.startswith("|---"):
            continue
        match = re.fullmatch(r"\| ([^|]+) \| ([^|]+) \|", text)
        if not match or not NUMBER.match(match.group(2).strip()):
            raise TableError(f"{path}:{number}: expected '| NET | fF |' in the table of {name}, got '{text}'")
        other, value = match.group(1).strip(), float(match.group(2))
        if other == "total":
            if abs(sum(table.values()) - value) > 0.5e-4 * (len(table) + 1):
                raise TableError(f"{path}:{number}: the couplings of {name} add up to {sum(table.values()):.4f} fF, not {value:.4f}")
            return table, value
        if other in table:
            raise TableError(f"{path}:{number}: {name} couples to {other} twice")
        table[other] = value
    raise TableError(f"{path}: the table of {name} has no total line")
