"""Reader for the SPICE and CDL subset of hand-written and kit cell netlists."""

import math
import re
from dataclasses import dataclass, field, replace
from decimal import Decimal, localcontext

from ubrik.errors import UbrikError


class NetlistError(UbrikError):
    """A netlist that can't be read; the message starts with FILE:LINE."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str            # "mos", "diode" or "tap"
    model: str
    terminals: tuple     # mos: (drain, gate, source, bulk); diode and tap: (anode, cathode)
    w: float             # metres
    l: float             # metres
    m: int = 1
    ng: int = 1
    line: int = 0

    @property
    def polarity(self):
        if self.kind != "mos":
            return None
        return "pmos" if "pmos" in self.model else "nmos"

    @property
    def drain(self):
        return self.terminals[0]

    @property
    def gate(self):
        return self.terminals[1]

    @property
    def source(self):
        return self.terminals[2]

    @property
    def bulk(self):
        return self.terminals[3]


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    pininfo: dict = field(default_factory=dict)   # port -> "I", "O" or "B"
    path: str = ""
    line: int = 0


MOS_MODELS = frozenset({"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"})
DIODE_MODELS = frozenset({"dantenna", "dpantenna"})
TAP_MODELS = frozenset({"ntap1", "ptap1"})
KNOWN_MODELS = MOS_MODELS | DIODE_MODELS | TAP_MODELS

# element letter -> kinds it may carry
ELEMENT_KINDS = {"M": ("mos",), "D": ("diode",), "R": ("tap",), "X": ("mos", "tap")}
NODE_COUNT = {"mos": 4, "diode": 2, "tap": 2}
NUMERIC_PARAMETERS = ("w", "l", "m", "ng", "a", "p", "r")

SUFFIX_EXPONENT = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3,
                   "k": 3, "meg": 6, "g": 9, "t": 12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
SIGNIFICANT_DIGITS = 15
TOP_LEVEL_IGNORED = frozenset({".global", "*.pininfo"})


def parse_value(text):
    """Value of a SPICE number such as 130.00n, 1.12u or 1e-6, rounded to 15 significant digits.

    Raises ValueError for anything else, units after the suffix included (1uF).
    """
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    mantissa, suffix = match.groups()
    exponent = SUFFIX_EXPONENT[suffix.lower()] if suffix else 0
    with localcontext() as context:
        context.prec = SIGNIFICANT_DIGITS
        value = float(+Decimal(mantissa).scaleb(exponent))
    if not math.isfinite(value):
        raise ValueError(f"out of range: {text!r}")
    return value


@dataclass
class _Card:
    words: list
    lines: list          # physical line of each word

    @property
    def line(self):
        return self.lines[0]

    @property
    def keyword(self):
        return self.words[0].lower()


@dataclass
class _Block:
    name: str
    line: int
    start: int           # index of the .SUBCKT card
    end: int             # index of the .ENDS card


def _fail(path, line, cause):
    raise NetlistError(f"{path}:{line}: {cause}")


# reading and joining lines

INLINE_COMMENT = re.compile(r"(^|\s)\$.*")
EQUALS = re.compile(r"\s*=\s*")
PININFO = re.compile(r"\s*\*\.pininfo(\s|$)", re.IGNORECASE)


def _read_text(path):
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        _fail(path, 0, f"can't read the file ({error.strerror})")
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        _fail(path, data[:error.start].count(b"\n") + 1, "the file is not UTF-8 text")


def _split(text, number):
    text = EQUALS.sub("=", INLINE_COMMENT.sub("", text))
    words = text.split()
    return words, [number] * len(words)


def _read_cards(path):
    cards = []
    open_card = None
    for number, text in enumerate(_read_text(path).splitlines(), start=1):
        stripped = text.strip()
        if not stripped:
            continue

        # Keep *.PININFO as a card of its own. A continuation after it still belongs to
        # the card before, as with any other comment line.
        if PININFO.match(text):
            words, lines = _split(stripped[len("*.pininfo"):], number)
            cards.append(_Card(["*.PININFO"] + words, [number] + lines))
            continue
        if stripped.startswith("*"):
            continue

        if stripped.startswith("+"):
            if open_card is None:
                _fail(path, number, "continuation line with no card to continue")
            words, lines = _split(stripped[1:], number)
            open_card.words.extend(words)
            open_card.lines.extend(lines)
            continue

        words, lines = _split(stripped, number)
        if not words:
            continue
        open_card = _Card(words, lines)
        cards.append(open_card)
    return cards


# subcircuit outline

def _outline(path, cards):
    blocks = []
    seen = {}
    open_block = None
    for index, card in enumerate(cards):
        keyword = card.keyword
        if keyword == ".subckt":
            if len(card.words) < 2:
                _fail(path, card.line, "truncated .SUBCKT card has no name")
            if open_block is not None:
                _fail(path, card.line, f".SUBCKT {card.words[1]} is nested inside .SUBCKT "
                                       f"{open_block.name} (line {open_block.line})")
            name = card.words[1]
            if name.lower() in seen:
                _fail(path, card.line, f"subcircuit {name} is defined twice (first at line {seen[name.lower()]})")
            seen[name.lower()] = card.line
            open_block = _Block(name, card.line, index, -1)
        elif keyword == ".ends":
            if open_block is None:
                _fail(path, card.line, ".ENDS with no open .SUBCKT")
            if len(card.words) > 2:
                _fail(path, card.line, f"unexpected field {card.words[2]} after .ENDS")
            if len(card.words) == 2 and card.words[1].lower() != open_block.name.lower():
                _fail(path, card.line, f".ENDS {card.words[1]} closes .SUBCKT {open_block.name}")
            open_block.end = index
            blocks.append(open_block)
            open_block = None
        elif keyword == ".end":
            break
        elif open_block is None and keyword not in TOP_LEVEL_IGNORED:
            # A file pulled in by .include would bring subcircuits we never see, so stop on it.
            _fail(path, card.line, f"{card.words[0]} outside a .SUBCKT is not read; "
                                   f"only .SUBCKT blocks, .GLOBAL and .END may stand at the top level")

    if open_block is not None:
        _fail(path, open_block.line, f".SUBCKT {open_block.name} has no .ENDS before the end of the file")
    return blocks


def list_subckts(path):
    """Names of the subcircuits in a netlist, in file order."""
    blocks = _outline(path, _read_cards(path))
    if not blocks:
        _fail(path, 0, "no .SUBCKT in the file")
    return [block.name for block in blocks]


# device cards

def _parameters(path, card):
    positional = []
    parameters = {}
    for word, line in zip(card.words, card.lines):
        if "=" not in word:
            if parameters:
                _fail(path, line, f"{card.words[0]}: field {word} after the parameters")
            positional.append(word)
            continue
        key, _, value = word.partition("=")
        key = key.lower()
        if not key:
            _fail(path, line, f"{card.words[0]}: parameter {word} has no name")
        if key in parameters:
            _fail(path, line, f"{card.words[0]}: parameter {key} is given twice")
        parameters[key] = (value, line)
    return positional, parameters


def _numbers(path, name, parameters):
    values = {}
    for key in NUMERIC_PARAMETERS:
        if key not in parameters:
            continue
        text, line = parameters[key]
        try:
            values[key] = value = parse_value(text)
        except ValueError:
            _fail(path, line, f"{name}: {key}={text} is not a number")
        if key in ("m", "ng") and (value < 1 or value != int(value)):
            _fail(path, line, f"{name}: {key}={text} must be an integer of at least 1")
        if key in ("w", "l", "a", "p") and value <= 0:
            _fail(path, line, f"{name}: {key}={text} must be positive")
    return values


def _device(path, card, subckts=frozenset()):
    name = card.words[0]
    letter = name[0].upper()
    positional, parameters = _parameters(path, card)

    # CDL writes subcircuit calls as X1 a b / model
    if letter == "X" and "/" in positional:
        slash = positional.index("/")
        if slash != len(positional) - 2:
            _fail(path, card.line, f"{name}: '/' must stand just before the model")
        del positional[slash]

    if letter == "M":
        if len(positional) < 6:
            _fail(path, card.line, f"{name}: truncated card, a MOS needs 4 nodes and a model")
        if len(positional) > 6:
            _fail(path, card.line, f"{name}: {len(positional) - 2} nodes where a mos takes 4")
        nodes, model = positional[1:5], positional[5]
    else:
        if len(positional) < 2:
            _fail(path, card.line, f"{name}: truncated card, no model")
        nodes, model = positional[1:-1], positional[-1]

    lowered = model.lower()
    if letter == "X" and lowered in subckts:
        _fail(path, card.line, f"{name}: calls subcircuit {model} of the same file, and hierarchical netlists "
                               f"are not read; flatten the cell to its devices")
    if lowered not in KNOWN_MODELS:
        _fail(path, card.line, f"{name}: unknown model {model}")
    kind = "mos" if lowered in MOS_MODELS else "diode" if lowered in DIODE_MODELS else "tap"
    if kind not in ELEMENT_KINDS[letter]:
        _fail(path, card.line, f"{name}: model {model} can't be used on {letter} cards")

    wanted = NODE_COUNT[kind]
    if len(nodes) < wanted:
        _fail(path, card.line, f"{name}: truncated card, {len(nodes)} nodes where a {kind} needs {wanted}")
    if len(nodes) > wanted:
        _fail(path, card.line, f"{name}: {len(nodes)} nodes where a {kind} takes {wanted}")

    values = _numbers(path, name, parameters)
    if kind == "mos":
        for key in ("w", "l"):
            if key not in values:
                _fail(path, card.line, f"{name}: MOS has no {key}")
    if ("w" in values) != ("l" in values):
        _fail(path, card.line, f"{name}: w and l must be given together")
    if kind == "diode" and "w" not in values and not ("a" in values and "p" in values):
        _fail(path, card.line, f"{name}: diode has no size, give w and l or a and p")

    return Device(name=name, kind=kind, model=lowered, terminals=tuple(nodes),
                  w=values.get("w", 0.0), l=values.get("l", 0.0),
                  m=int(values.get("m", 1)), ng=int(values.get("ng", 1)), line=card.line)


# the subcircuit asked for

def _pininfo(path, card, ports, pininfo):
    for word, line in zip(card.words[1:], card.lines[1:]):
        pin, colon, direction = word.rpartition(":")
        direction = direction.upper()
        if not colon or not pin or direction not in ("I", "O", "B"):
            _fail(path, line, f"PININFO entry {word} is not PIN:I, PIN:O or PIN:B")
        port = next((port for port in ports if port.lower() == pin.lower()), None)
        if port is None:
            _fail(path, line, f"PININFO names {pin}, which is not a port")
        if port in pininfo:
            _fail(path, line, f"PININFO lists {pin} twice")
        pininfo[port] = direction


def _check_names(path, subckt):
    # SPICE names are case-insensitive, so VDD and vdd are one node and M1 and m1 one device.
    nodes = {port.lower(): subckt.line for port in subckt.ports}
    devices = {}
    for device in subckt.devices:
        key = device.name.lower()
        if key in devices:
            _fail(path, device.line, f"device name {device.name} is used twice (first at line {devices[key]})")
        if key in nodes:
            _fail(path, device.line, f"device name {device.name} is also a node name (line {nodes[key]})")
        devices[key] = device.line
        for node in device.terminals:
            if node.lower() in devices:
                _fail(path, device.line, f"node name {node} is also a device name (line {devices[node.lower()]})")
            nodes.setdefault(node.lower(), device.line)


def _one_spelling(subckt):
    """Write every node as it is first spelt, ports first, so that names compare as SPICE compares them."""
    spelling = {}
    for port in subckt.ports:
        spelling.setdefault(port.lower(), port)
    devices = []
    for device in subckt.devices:
        terminals = tuple(spelling.setdefault(node.lower(), node) for node in device.terminals)
        devices.append(replace(device, terminals=terminals))
    subckt.devices = devices


def _build(path, cards, block, subckts):
    header = cards[block.start]
    ports = []
    for word, line in zip(header.words[2:], header.lines[2:]):
        if "=" in word:
            _fail(path, line, f".SUBCKT {block.name}: parameters such as {word} are not supported")
        if word.lower() in (port.lower() for port in ports):
            _fail(path, line, f".SUBCKT {block.name}: port {word} is listed twice")
        ports.append(word)

    subckt = Subckt(name=block.name, ports=ports, path=str(path), line=block.line)
    for card in cards[block.start + 1:block.end]:
        if card.words[0] == "*.PININFO":
            _pininfo(path, card, ports, subckt.pininfo)
        elif card.words[0].startswith("."):
            _fail(path, card.line, f"unsupported card {card.words[0]} inside .SUBCKT {block.name}")
        elif card.words[0][0].upper() in ELEMENT_KINDS:
            subckt.devices.append(_device(path, card, subckts))
        else:
            _fail(path, card.line, f"unsupported element {card.words[0]}, only M, D, R and X cards are read")

    _check_names(path, subckt)
    _one_spelling(subckt)
    return subckt


def read_subckt(path, name=None):
    """Read one subcircuit. Without a name the file must hold exactly one.

    Only the cards of that subcircuit are interpreted, so a kit CDL can be read one cell at
    a time even where other cells use elements outside this subset.
    """
    cards = _read_cards(path)
    blocks = _outline(path, cards)
    if not blocks:
        _fail(path, 0, "no .SUBCKT in the file")
    subckts = {block.name.lower() for block in blocks}
    if name is None:
        if len(blocks) > 1:
            _fail(path, blocks[1].line, f"the file holds {len(blocks)} subcircuits, so one must be named")
        return _build(path, cards, blocks[0], subckts)

    for block in blocks:
        if block.name.lower() == name.lower():
            return _build(path, cards, block, subckts)
    _fail(path, 0, f"subcircuit {name} not found")
