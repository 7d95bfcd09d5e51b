"""Threshold shift from the kit's cards"""

import ast
import dataclasses
import functools
import math
import numbers
import operator
import re
from pathlib import Path

from wharf.devices import PROCESSES, DeviceError, decks, kind, kit_root

HEADER = "the deck header of wharf.devices.decks"
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*")
INLINE_COMMENT = re.compile(r";|\s\$")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul}
FUNCTIONS = {"sqrt": 1, "agauss": 3}
INSTANCE = ("w", "l", "nf")


@dataclasses.dataclass(frozen=True)
class Threshold:
    """delvto of one instance in volts, as drawn, and its standard deviation under the kit's mismatch."""
    nominal: float
    sigma: float


@dataclasses.dataclass
class Definition:
    """One name = value of a card, with the place it was read from."""
    name: str
    text: str
    path: str
    line: int
    problem: str = ""

    def where(self):
        return self.path if self.line == 0 else f"{self.path} line {self.line}"


@dataclasses.dataclass
class Subckt:
    name: str
    path: str
    line: int
    params: dict
    elements: list


# Reading cards

def logical_lines(path):
    """(places, text) of each statement, with comments cut and continuations joined; places holds
    (offset in text, line number) of each joined line."""
    try:
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise DeviceError(f"{path}: kit model file missing") from None
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        cut = INLINE_COMMENT.search(line)
        if cut:
            line = line[:cut.start()].rstrip()
        if line.startswith("+"):
            if statements:
                statements[-1].append((number, line[1:]))
            continue
        statements.append([(number, line)])
    found = []
    for parts in statements:
        places = []
        offset = 0
        for number, part in parts:
            places.append((offset, number))
            offset += len(part) + 1
        found.append((places, " ".join(part for _, part in parts)))
    return found


def _top_level(text):
    """A flag per character that is outside braces and quotes."""
    flags = []
    depth = 0
    quoted = False
    for character in text:
        if character == "'" and depth == 0:
            quoted = not quoted
        elif not quoted and character == "{":
            depth += 1
        elif not quoted and character == "}":
            depth -= 1
        flags.append(depth == 0 and not quoted)
    return flags


def assignments(text, path, places):
    """The name = value pairs of one statement, as definitions with the value's expression text."""
    flags = _top_level(text)
    found = [match for match in ASSIGNMENT.finditer(text)
             if flags[match.start()] and (match.start() == 0 or text[match.start() - 1].isspace())
             and not text.startswith("=", match.end())]
    pairs = []
    for number, match in enumerate(found):
        end = found[number + 1].start() if number + 1 < len(found) else len(text)
        value = text[match.end():end].strip()
        line = [number for offset, number in places if offset <= match.start()][-1]
        definition = Definition(match.group(1).lower(), value, str(path), line)
        if value[:1] in ("{", "'"):
            if _bracketed(value):
                definition.text = value[1:-1]
            else:
                definition.problem = f"reads {value!r}, which is not one bracketed expression"
        elif not value or any(mark in value for mark in "{}' \t"):
            definition.problem = f"reads {value!r}, which is not one value"
        pairs.append(definition)
    return pairs


def _bracketed(value):
    """Whether the brace or quote that opens value closes at its last character and not before."""
    if value[0] == "'":
        return len(value) > 1 and value.endswith("'") and "'" not in value[1:-1]
    flags = _top_level(value)
    return value.endswith("}") and not any(flags[:-1]) and flags[-1]


@functools.lru_cache(maxsize=None)
def read_cards(path):
    """The top-level params (name -> Definition) and the subckts (name -> Subckt) of one model file."""
    params = {}
    subckts = {}
    inside = None
    for places, text in logical_lines(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            inside = Subckt(words[1].lower(), str(path), places[0][1], {}, [])
            subckts[inside.name] = inside
            for definition in assignments(text, path, places):
                inside.params[definition.name] = definition
        elif keyword == ".ends":
            inside = None
        elif keyword == ".param":
            target = inside.params if inside else params
            for definition in assignments(text[len(words[0]):], path, [(offset - len(words[0]), number)
                                                                         for offset, number in places]):
                target[definition.name] = definition
        elif inside and not keyword.startswith("."):
            inside.elements.append((places, text))
    return params, subckts


def header_params(process, mismatch, kit):
    """The .param lines that every deck of the decks module begins with."""
    params = {}
    for line in decks.header("threshold", process, 27, mismatch=mismatch, kit=kit).splitlines():
        if line.lower().startswith(".param"):
            for definition in assignments(line[len(".param"):], HEADER, [(0, 0)]):
                params[definition.name] = definition
    return params


# Evaluating expressions

def _fail(kind_name, definition, message):
    raise DeviceError(f"{kind_name}: {definition.name} in {definition.where()} {message}")


def compile_expression(definition, kind_name, sites):
    """A function of a scope for one definition, built from its expression tree with only arithmetic,
    sqrt and AGAUSS allowed; each AGAUSS call adds its own draw to sites."""
    if definition.problem:
        _fail(kind_name, definition, definition.problem)
    text = definition.text.replace("^", "**").lower()
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        _fail(kind_name, definition, f"reads {definition.text!r}, which is not an expression")
    names = set()

    def build(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            value = float(node.value)
            return lambda scope: value
        if isinstance(node, ast.Name):
            name = node.id
            names.add(name)
            return lambda scope: scope.value(name)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = build(node.operand)
            if isinstance(node.op, ast.USub):
                return lambda scope: -operand(scope)
            return operand
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            function = OPERATORS[type(node.op)]
            left, right = build(node.left), build(node.right)
            return lambda scope: function(left(scope), right(scope))
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Div, ast.Pow)):
            left, right = build(node.left), build(node.right)
            function = operator.truediv if isinstance(node.op, ast.Div) else math.pow

            def guarded(scope):
                try:
                    return function(left(scope), right(scope))
                except DeviceError:
                    raise
                except (ZeroDivisionError, ValueError, OverflowError) as error:
                    _fail(kind_name, definition, f"can't be evaluated ({error})")
            return guarded
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS \
                and not node.keywords and len(node.args) == FUNCTIONS[node.func.id]:
            arguments = [build(argument) for argument in node.args]
            if node.func.id == "sqrt":
                inner = arguments[0]

                def root(scope):
                    value = inner(scope)
                    if value < 0:
                        _fail(kind_name, definition, f"takes the square root of {value:g}")
                    return math.sqrt(value)
                return root
            # AGAUSS(mean, spread, sigmas) is mean + spread / sigmas times a unit normal draw
            mean, spread, sigmas = arguments
            site = (definition.path, definition.line, definition.name, len(sites))
            sites.append(site)
            return lambda scope: mean(scope) + spread(scope) / sigmas(scope) * scope.draws.get(site, 0.0)
        _fail(kind_name, definition, f"reads {definition.text!r}, which uses {ast.unparse(node)}, "
                                     "outside numbers, names, + - * / ** , sqrt and AGAUSS")

    function = build(tree.body)
    return function, names


class Scope:
    """Values of one instance: the instance's own, then the subckt's, then the card's constants."""

    def __init__(self, card, instance, draws):
        self.card = card
        self.values = dict(instance)
        self.draws = draws
        self.pending = set()

    def value(self, name):
        if name in self.values:
            return self.values[name]
        local = self.card.locals.get(name)
        if local is None:
            return self.card.constants[name]
        if name in self.pending:
            _fail(self.card.kind_name, self.card.subckt.params[name], "depends on itself")
        self.pending.add(name)
        result = local(self)
        self.pending.discard(name)
        self.values[name] = result
        return result


class Card:
    """delvto of one kind at one process, with every global it names already evaluated."""

    def __init__(self, kind_name, subckt, delvto, globals_, searched):
        self.kind_name = kind_name
        self.searched = searched
        self.subckt = subckt
        self.sites = []
        self.delvto, names = compile_expression(delvto, kind_name, self.sites)
        self.locals = {}
        self.constants = {}
        self.globals = globals_
        self.evaluated = {}

        # Compile the subckt params that delvto reaches and evaluate the globals they name
        waiting = [(name, delvto) for name in sorted(names)]
        while waiting:
            name, user = waiting.pop()
            if name in INSTANCE or name in self.locals or name in self.constants:
                continue
            if name in subckt.params:
                self.locals[name], more = compile_expression(subckt.params[name], kind_name, self.sites)
                waiting += [(other, subckt.params[name]) for other in sorted(more)]
            else:
                self.constants[name] = self.global_value(name, user, ())

    def global_value(self, name, user, chain):
        definition = self.globals.get(name)
        if definition is None:
            raise DeviceError(f"{self.kind_name}: {name}, named by {user.name} in {user.where()}, is defined "
                              f"nowhere in {self.searched}")
        if name in chain:
            _fail(self.kind_name, definition, "depends on itself")
        if name not in self.evaluated:
            # Evaluate a global at its mean, because ngspice draws a global once per run, not per instance
            function, names = compile_expression(definition, self.kind_name, [])
            inner = GlobalScope({other: self.global_value(other, definition, chain + (name,))
                                 for other in names})
            self.evaluated[name] = function(inner)
        return self.evaluated[name]

    def evaluate(self, instance, draws):
        return self.delvto(Scope(self, instance, draws))


class GlobalScope:

    def __init__(self, values):
        self.values = values
        self.draws = {}

    def value(self, name):
        return self.values[name]


# Kit lookup

def _delvto(kind_name, subckt):
    found = []
    for places, text in subckt.elements:
        if text[:1].lower() == "m":
            found += [definition for definition in assignments(text, subckt.path, places)
                      if definition.name == "delvto"]
    if not found:
        raise DeviceError(f"{kind_name}: subckt {subckt.name} in {subckt.path} line {subckt.line} sets no delvto "
                          "on its M line")
    if len(found) > 1:
        raise DeviceError(f"{kind_name}: subckt {subckt.name} in {subckt.path} sets delvto {len(found)} times")
    return found[0]


@functools.lru_cache(maxsize=None)
def cards(kind_name, process, kit, folder):
    """The cards of one kind at one process with mismatch off and on; folder keys the cache to $PDK_ROOT."""
    model = kind(kind_name).model
    continuous = Path(folder) / "continuous"
    sources = [continuous / f"parameters_fet_{process}.spice", continuous / "models_global.spice",
               continuous / "models_fet.spice"]

    # Find the subckt and its delvto
    for path in sources:
        if not path.is_file():
            raise DeviceError(f"{path}: kit model file missing, so delvto of {model} can't be read")
    subckt = read_cards(sources[-1])[1].get(model)
    if subckt is None:
        raise DeviceError(f"{kind_name}: no subckt {model} in {sources[-1]}")
    delvto = _delvto(kind_name, subckt)

    # Take globals in the decks' include order, so a later definition wins as it does in ngspice
    found = []
    for mismatch in (False, True):
        globals_ = header_params(process, mismatch, kit)
        for path in sources:
            globals_.update(read_cards(path)[0])
        searched = f"{HEADER} and {', '.join(path.name for path in sources)} of {continuous}"
        found.append(Card(kind_name, subckt, delvto, globals_, searched))
    return tuple(found)


def threshold(kind_name, process, width, length, fingers, kit="sky130A"):
    """delvto of an instance of total width width and length length (um) with fingers fingers and mult 1,
    at one process, and its standard deviation under the kit's mismatch."""

    # Check the arguments
    kind(kind_name)
    if process not in PROCESSES:
        raise DeviceError(f"no process {process!r}; known are {', '.join(PROCESSES)}")
    for field, value in (("width", width), ("length", length)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise DeviceError(f"{kind_name}: {field} {value!r} um is not a positive number")
    if isinstance(fingers, bool) or not isinstance(fingers, numbers.Integral) or fingers < 1:
        raise DeviceError(f"{kind_name}: fingers {fingers!r} is not a positive whole number")

    # Evaluate delvto as drawn with mismatch off
    nominal_card, mismatch_card = cards(kind_name, process, kit, str(kit_root(kit)))
    instance = {"w": float(width), "l": float(length), "nf": float(fingers)}
    nominal = nominal_card.evaluate(instance, {})

    # Add the shifts of separate AGAUSS calls in power, because ngspice draws each call on its own
    centre = mismatch_card.evaluate(instance, {})
    power = sum((mismatch_card.evaluate(instance, {site: 1.0}) - centre) ** 2 for site in mismatch_card.sites)
    return Threshold(nominal, math.sqrt(power))


BIN_LIMIT = re.compile(r"\b([lw]m(?:in|ax))\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)


@functools.lru_cache(maxsize=None)
def _bins(kind_name, folder):
    path = Path(folder) / "continuous" / "models_fet.spice"
    if not path.is_file():
        raise DeviceError(f"{path}: kit model file missing, so the bins of {kind(kind_name).model} can't be read")
    subckt = read_cards(path)[1].get(kind(kind_name).model)
    if subckt is None:
        raise DeviceError(f"{kind_name}: no subckt {kind(kind_name).model} in {path}")
    model = next((text.split()[5].lower() for _, text in subckt.elements
                  if text[:1].lower() == "m" and len(text.split()) > 5), None)
    if model is None:
        raise DeviceError(f"{kind_name}: subckt {subckt.name} in {path} has no M line with a model")

    # Gather the length and width limits of every bin of that model
    lengths, widths = set(), set()
    for places, text in logical_lines(path):
        words = text.split()
        if len(words) < 2 or words[0].lower() != ".model" or words[1].lower().rsplit(".", 1)[0] != model:
            continue
        limits = {name.lower(): value for name, value in BIN_LIMIT.findall(text)}
        try:
            lengths.update(round(float(limits[name]) * 1e6, 6) for name in ("lmin", "lmax"))
            widths.update(round(float(limits[name]) * 1e6, 6) for name in ("wmin", "wmax"))
        except (KeyError, ValueError):
            raise DeviceError(f"{path} line {places[0][1]}: bin {words[1]} of {model} has no readable lmin, lmax, "
                              "wmin and wmax") from None
    if not widths:
        raise DeviceError(f"{path}: no bins of model {model} for {kind_name}")
    return tuple(sorted(lengths)), tuple(sorted(widths))


def bins(kind_name, kit="sky130A"):
    """The edges of the kit's length bins and width bins of one kind, in um."""
    return _bins(kind_name, str(kit_root(kit)))
