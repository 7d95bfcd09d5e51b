"""TOML file reader"""

import re
import tomllib

BARE = r"[A-Za-z0-9_-]+"
KEY = rf"""(?:{BARE}|"[^"\n]*"|'[^'\n]*')"""
DOTTED = rf"{KEY}(?:\s*\.\s*{KEY})*"
HEADER = re.compile(rf"\s*(\[\[?)\s*({DOTTED})\s*\]\]?\s*(?:#.*)?$")
ASSIGNMENT = re.compile(rf"\s*({DOTTED})\s*=")
LOCATION = re.compile(r"\s*\(at line (\d+), column \d+\)$")


def read(path, error, what):
    """The table of a TOML file; error(message) naming the file when it is missing or garbled,
    and for a syntax error the line and, where the line sets a key, its dotted field."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise error(f"{path}: no such {what}") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as problem:
        raise error(_syntax(path, text, problem)) from None


def _syntax(path, text, problem):
    reason = str(problem)
    location = LOCATION.search(reason)
    if not location:
        return f"{path}: not valid TOML ({reason})"

    # Count lines the way tomllib does, on newlines only
    number = int(location[1])
    lines = text.split("\n")
    line = lines[number - 1].strip() if number <= len(lines) else ""
    field = _field(lines, number)
    named = f"{field}: " if field else ""
    return f"{path}: not valid TOML at line {number}: {named}{line!r} ({reason[:location.start()]})"


def _field(lines, number):
    """The dotted field that a line sets, or None when the line is not of the form key = ..."""
    key = ASSIGNMENT.match(lines[number - 1]) if number <= len(lines) else None
    if not key:
        return None

    # Follow the table headers above the line, and count the entries of arrays of tables
    table = []
    entries = {}
    for line in lines[:number - 1]:
        header = HEADER.match(line)
        if not header:
            continue
        table = _words(header[2])
        if header[1] == "[[":
            name = tuple(table)
            entries[name] = entries.get(name, -1) + 1
            for inner in [other for other in entries if len(other) > len(name) and other[:len(name)] == name]:
                del entries[inner]

    # Name each array of tables with its entry, as in corner[0].temp
    words = []
    for depth, word in enumerate(table, 1):
        entry = entries.get(tuple(table[:depth]))
        words.append(word if entry is None else f"{word}[{entry}]")
    return ".".join(words + _words(key[1]))


def _words(dotted):
    words = []
    for word in re.findall(KEY, dotted):
        bare = word.strip("\"'")
        words.append(bare if re.fullmatch(BARE, bare) else word)
    return words
