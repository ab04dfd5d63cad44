# Readers for sizes/NAME.tcl and for the list files of the sizing search, shared by the layout
# generators and the extractor's driver.

import re

LINE = re.compile(r"^set\s+([A-Za-z_][A-Za-z0-9_]*)\s+(\{[^{}]*\}|\S+)\s*$")


class SizesError(Exception):
    pass


def read(path):
    """Return the `set NAME VALUE` pairs of a sizes file as a dict of strings and lists."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SizesError(f"{path}: cannot read sizes file ({error.strerror})")

    values = {}
    for number, text in enumerate(lines, 1):
        stripped = text.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = LINE.match(stripped)
        if not match:
            raise SizesError(f"{path}:{number}: expected 'set NAME VALUE', got '{stripped}'")
        name, value = match.groups()
        if name in values:
            raise SizesError(f"{path}:{number}: {name} set twice")
        values[name] = value[1:-1].split() if value.startswith("{") else value
    if not values:
        raise SizesError(f"{path}: no sizes in file")
    return values


def number(values, name, path, low=None, high=None):
    """A numeric size, checked against an optional closed range."""
    if name not in values:
        raise SizesError(f"{path}: {name} is missing")
    text = values[name]
    if not isinstance(text, str) or not re.fullmatch(r"[+-]?[0-9]+(\.[0-9]+)?([eE][+-]?[0-9]+)?", text):
        raise SizesError(f"{path}: {name} {text} is not a number")
    value = float(text)
    if low is not None and value < low:
        raise SizesError(f"{path}: {name} {text} is below {low}")
    if high is not None and value > high:
        raise SizesError(f"{path}: {name} {text} is above {high}")
    return value


def read_rows(path, fields, kind, items, check=None):
    """(line number, words) of each line of a list file of KIND, each line one of ITEMS in the
    words FIELDS (a text like "SIZES OUT") that CHECK accepts where given; blank lines and
    comments are skipped."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SizesError(f"{path}: cannot read {kind} ({error.strerror})")
    rows = []
    for number, text in enumerate(lines, 1):
        words = text.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != len(fields.split()) or (check is not None and not check(words)):
            raise SizesError(f"{path}:{number}: expected {fields}, got '{text.strip()}'")
        rows.append((number, words))
    if not rows:
        raise SizesError(f"{path}: no {items} in {kind}")
    return rows
