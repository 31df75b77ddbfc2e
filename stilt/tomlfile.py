import re
import tomllib
from pathlib import Path

POSITION = re.compile(r"(.+) \(at line (\d+), column (\d+)\)")
AT_END = re.compile(r"(.+) \(at end of document\)")


class TomlError(Exception):
    pass


def load_toml(path):
    """The tables of a TOML file, with any error given as FILE:LINE: problem.

    A missing or unreadable file raises OSError for the caller to name.
    """
    data = Path(path).read_bytes()

    # a byte-order mark, as some editors write one, is taken and dropped
    try:
        text = data.decode("utf-8-sig")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise TomlError(f"{path}:{line}: not UTF-8 text (byte {error.start})") from None

    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        message = str(error)
    found = POSITION.fullmatch(message)
    if found:
        raise TomlError(f"{path}:{found[2]}: {lower(found[1])} (column {found[3]})")
    found = AT_END.fullmatch(message)
    if found:
        last = max(len(text.splitlines()), 1)
        raise TomlError(f"{path}:{last}: {lower(found[1])} at the end of the file")
    raise TomlError(f"{path}: {message}")


def lower(text):
    return text[:1].lower() + text[1:]
