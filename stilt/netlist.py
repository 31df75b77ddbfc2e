import re
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

MODELS = {
    "sg13_lv_nmos": ("n", False),
    "sg13_lv_pmos": ("p", False),
    "sg13_hv_nmos": ("n", True),
    "sg13_hv_pmos": ("p", True),
}

DIRECTIONS = ("I", "O", "B")
PARAMETERS = ("w", "l", "ng", "m")

_SUFFIXES = {
    "": Decimal(1),
    "f": Decimal("1e-15"),
    "p": Decimal("1e-12"),
    "n": Decimal("1e-9"),
    "u": Decimal("1e-6"),
    "m": Decimal("1e-3"),
    "k": Decimal("1e3"),
    "meg": Decimal("1e6"),
}

_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?", re.IGNORECASE)
_PININFO = re.compile(r"\*\.pininfo(\s|$)", re.IGNORECASE)
_DOLLAR_COMMENT = re.compile(r"(^|\s)\$.*")
_EQUALS = re.compile(r"\s*=\s*")

# the names that the LEF writer takes for a pin, and so for a port of a built cell
PORT_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_\[\]<>.!]*")

# A w or l without a unit is in metres, as SPICE and ngspice read it. Anything this large is a
# unit left out, so it is named instead of being read as a device metres wide.
BARE_LIMIT = Decimal("1e-3")


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    ng: int = 1
    m: int = 1
    line: int = 0
    path: str = ""

    @property
    def polarity(self):
        return MODELS[self.model][0]

    @property
    def thick(self):
        return MODELS[self.model][1]

    def terminals(self):
        return [self.drain, self.gate, self.source, self.bulk]


@dataclass
class Subckt:
    name: str
    ports: list
    pininfo: dict
    devices: list = field(default_factory=list)
    path: str = ""
    line: int = 0

    def nets(self):
        names = set(self.ports)
        for device in self.devices:
            names.update(device.terminals())
        return sorted(names)


class _Word(str):
    """A token that remembers the file line it came from."""

    def __new__(cls, text, line):
        word = super().__new__(cls, text)
        word.line = line
        return word


def _read_blocks(path):
    try:
        # a byte-order mark, as some editors write one, is taken and dropped
        text = Path(path).read_text(encoding="utf-8-sig")
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read the file ({error})") from None
    return _blocks(path, _statements(path, text))


def read_cdl(path, name=None):
    blocks = _read_blocks(path)

    # pick the subcircuit
    by_name = {}
    for block in blocks:
        header = block[0]
        other = by_name.get(header[1].lower())
        if other:
            _fail(path, header[1].line,
                  f"subcircuit {header[1]} is defined again (first at line {other[0][1].line})")
        by_name[header[1].lower()] = block
    if name is None:
        if not blocks:
            raise NetlistError(f"{path}: no .SUBCKT in the file")
        if len(blocks) > 1:
            names = ", ".join(block[0][1] for block in blocks)
            raise NetlistError(f"{path}: holds {len(blocks)} subcircuits ({names}), so a name must be given")
        block = blocks[0]
    else:
        block = by_name.get(name.lower())
        if block is None:
            raise NetlistError(f"{path}: no subcircuit named '{name}'")

    # Only the chosen subcircuit is checked line by line. The others are only
    # delimited, because the kit file also holds a diode cell.
    return _subckt(path, *block)


def read_cell(path):
    """The subcircuit of a cell's own CDL, as the build and the LEF writer both take it.

    The file holds that one subcircuit, named exactly as the file, and every port is a name that
    the LEF writer takes for a pin.
    """
    path = Path(path)
    cell = path.stem
    blocks = _read_blocks(path)
    if not blocks:
        raise NetlistError(f"{path}: no .SUBCKT in the file")
    own = [block for block in blocks if block[0][1].lower() == cell.lower()]
    if not own:
        raise NetlistError(f"{path}: no subcircuit named '{cell}'")
    header = own[0][0]
    for other, _ in blocks:
        if other is header:
            continue
        if other[1].lower() == cell.lower():
            _fail(path, other[1].line, f"subcircuit {other[1]} is defined again (first at line {header[1].line})")
        _fail(path, other[0].line, f"subcircuit {other[1]} beside {header[1]}, but a cell's CDL must hold "
                                   "its own subcircuit only, so that the LEF writer can tell which to take")
    if header[1] != cell:
        _fail(path, header[0].line, f"subcircuit {header[1]} is not spelled as its file {path.name}, but the "
                                    "layout's top cell takes the file's name and the LEF writer the subcircuit's")
    for port in header[2:]:
        if "=" not in port and not PORT_NAME.fullmatch(port):
            _fail(path, port.line, f"port {port} of {cell} is not a pin name (a letter or _, then "
                                   "letters, digits, _ [ ] < > . !)")
    return _subckt(path, *own[0])


def _fail(path, line, message):
    raise NetlistError(f"{path}:{line}: {message}")


def _statements(path, text):
    result = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if _PININFO.match(line):
            line = _DOLLAR_COMMENT.sub("", line)
        elif line.startswith("*"):
            continue
        else:
            line = _EQUALS.sub("=", _DOLLAR_COMMENT.sub("", line)).strip()
        if not line:
            continue

        # comment and blank lines do not break a continuation
        if line.startswith("+"):
            if not result:
                _fail(path, number, f"continuation line with nothing before it: '{raw.strip()}'")
            result[-1].extend(_Word(token, number) for token in line[1:].split())
        else:
            result.append([_Word(token, number) for token in line.split()])
    return result


def _blocks(path, cards):
    blocks = []
    current = None
    for index, words in enumerate(cards):
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if current:
                _fail(path, current[0][0].line,
                      f".SUBCKT {current[0][1]} has no .ENDS before the .SUBCKT at line {words[0].line}")
            if len(words) < 2:
                _fail(path, words[0].line, f".SUBCKT without a name: '{' '.join(words)}'")
            current = (words, [])
        elif keyword == ".ENDS":
            if current is None:
                _fail(path, words[0].line, f"{words[0]} without .SUBCKT")
            subckt = current[0][1]
            if len(words) > 2 or (len(words) == 2 and words[1].lower() != subckt.lower()):
                _fail(path, words[0].line,
                      f"'{' '.join(words)}' does not close .SUBCKT {subckt} (line {current[0][0].line})")
            blocks.append(current)
            current = None
        elif keyword == ".END" and current is None:
            if index + 1 < len(cards):
                after = cards[index + 1]
                _fail(path, after[0].line, f"text after .END: '{' '.join(after)}'")
        elif current is not None:
            current[1].append(words)
        else:
            _fail(path, words[0].line, f"outside any .SUBCKT: '{' '.join(words)}'")
    if current:
        _fail(path, current[0][0].line, f".SUBCKT {current[0][1]} has no .ENDS")
    return blocks


def _subckt(path, header, body):
    name = header[1]
    ports = header[2:]

    # ports
    spelled = {}
    for port in ports:
        if "=" in port:
            _fail(path, port.line, f"subcircuit parameters are not taken: '{port}'")
        if port.lower() in spelled:
            _fail(path, port.line, f"port {port} of {name} is listed twice")
        spelled[port.lower()] = port

    # body
    pininfo = {}
    devices = []
    for words in body:
        head = words[0]
        if head.upper() == "*.PININFO":
            _pininfo(path, name, ports, pininfo, words[1:])
        elif head[0] in "Mm":
            device = _device(path, words)
            for other in devices:
                if other.name.lower() == device.name.lower():
                    _fail(path, device.line, f"device {device.name} is defined again (first at line {other.line})")
            for net in device.terminals():
                if spelled.setdefault(net.lower(), net) != net:
                    _fail(path, device.line,
                          f"net {net} on {device.name} differs from {spelled[net.lower()]} only in case")
            devices.append(device)
        elif head.startswith("."):
            _fail(path, head.line, f"{head} is not taken inside a subcircuit: '{' '.join(words)}'")
        else:
            _fail(path, head.line,
                  f"element {head} is not a MOS device, and only M lines are taken: '{' '.join(words)}'")

    for port in ports:
        if port not in pininfo:
            _fail(path, header[0].line, f"port {port} of {name} has no *.PININFO direction")

    return Subckt(
        name=str(name),
        ports=[str(port) for port in ports],
        pininfo={str(port): pininfo[port] for port in ports},
        devices=devices,
        path=str(path),
        line=header[0].line,
    )


def _pininfo(path, name, ports, pininfo, entries):
    for entry in entries:
        port, colon, direction = entry.partition(":")
        if not colon or not port or not direction or ":" in direction:
            _fail(path, entry.line, f"*.PININFO entry '{entry}' is not PORT:DIRECTION")
        if direction.upper() not in DIRECTIONS:
            _fail(path, entry.line, f"unknown direction {direction} in *.PININFO entry '{entry}' (I, O or B)")
        if port not in ports:
            _fail(path, entry.line, f"*.PININFO names {port}, which is not a port of {name}")
        if pininfo.setdefault(port, direction.upper()) != direction.upper():
            _fail(path, entry.line, f"*.PININFO gives {port} both {pininfo[port]} and {direction.upper()}")


def _device(path, words):
    head = words[0]
    text = " ".join(words)
    if len(words) < 6 or any("=" in word for word in words[1:6]):
        _fail(path, head.line, f"M line needs a name, four nets and a model: '{text}'")
    name, drain, gate, source, bulk, model = words[:6]
    if model.lower() not in MODELS:
        _fail(path, model.line, f"unknown model {model} on {name}")

    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals:
            _fail(path, word.line, f"parameter '{word}' on {name} has no '='")
        if key not in PARAMETERS:
            _fail(path, word.line, f"unknown parameter '{word}' on {name} (w, l, ng, m are taken)")
        if key in values:
            _fail(path, word.line, f"parameter '{word}' on {name} is given twice")
        match = _NUMBER.fullmatch(value)
        if not match:
            _fail(path, word.line, f"cannot read the number in '{word}' on {name}")
        number = Decimal(match.group(1)) * _SUFFIXES[(match.group(2) or "").lower()]
        if number <= 0:
            _fail(path, word.line, f"'{word}' on {name} must be positive")
        if key in ("w", "l") and not match.group(2) and number >= BARE_LIMIT:
            _fail(path, word.line, f"'{word}' on {name} has no unit, so it reads as {value} m, as SPICE "
                                   f"reads a bare number; write {key}={value}u for {value} um")
        if key in ("ng", "m") and number != number.to_integral_value():
            _fail(path, word.line, f"'{word}' on {name} must be a whole number")
        values[key] = number

    for key in ("w", "l"):
        if key not in values:
            _fail(path, head.line, f"{name} has no {key}: '{text}'")

    return Device(
        name=str(name),
        drain=str(drain),
        gate=str(gate),
        source=str(source),
        bulk=str(bulk),
        model=model.lower(),
        w=float(values["w"] * Decimal("1e6")),
        l=float(values["l"] * Decimal("1e6")),
        ng=int(values.get("ng", 1)),
        m=int(values.get("m", 1)),
        line=head.line,
        path=str(path),
    )
