"""TOML file reader"""

import tomllib


def read(path, error, what):
    """The table of a TOML file; error(message) naming the file when it is missing or garbled."""
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such {what}") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not valid TOML ({problem})") from None
