"""Liberty function strings: a parser, an evaluator, truth tables, and the side-input values that
sensitise an arc (the values of a cell's other inputs for which its output follows the related pin).

The kit's function strings (e.g. "(A&!SLEEP)", "(!A&!B)") are read, never typed: the side values of
each arc are found by evaluating the function at every assignment of the other inputs. A timing group
that holds for some side values only carries them as a Liberty `when` condition and the same condition
in SDF's syntax (`sdf_cond`).
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass


class FunctionError(ValueError):
    pass


_FTOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


def _ftokens(expr: str) -> list[tuple[str, str]]:
    out, i = [], 0
    expr = expr.strip()
    while i < len(expr):
        m = _FTOK.match(expr, i)
        if m.group(1):
            out.append(("id", m.group(1)))
        elif m.group(2):
            out.append(("const", m.group(2)))
        elif m.group(3):
            c = m.group(3)
            if c not in "!'&*+|^()":
                raise FunctionError(f"function {expr!r}: unexpected character {c!r}")
            out.append(("op", c))
        i = m.end()
        while i < len(expr) and expr[i] in " \t":
            i += 1
    return out


def parse_function(expr: str):
    """A Liberty function as a nested tuple: ('id', name) | ('const', 0/1) | ('not', x) |
    ('and'|'or'|'xor', x, y). Precedence: ! and ' first, then AND (&, * or juxtaposition), XOR, OR (+, |)."""
    toks = _ftokens(expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        if pos >= len(toks):
            raise FunctionError(f"function {expr!r} ends too early")
        pos += 1
        return toks[pos - 1]

    def primary():
        t = take()
        if t == ("op", "!"):
            node = ("not", primary())
        elif t == ("op", "("):
            node = orexp()
            if take() != ("op", ")"):
                raise FunctionError(f"function {expr!r}: unbalanced parenthesis")
        elif t[0] == "id":
            node = ("id", t[1])
        elif t[0] == "const":
            node = ("const", int(t[1]))
        else:
            raise FunctionError(f"function {expr!r}: unexpected {t[1]!r}")
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    def andexp():
        node = primary()
        while True:
            t = peek()
            if t in (("op", "&"), ("op", "*")):
                take()
                node = ("and", node, primary())
            elif t is not None and (t[0] in ("id", "const") or t in (("op", "!"), ("op", "("))):
                node = ("and", node, primary())
            else:
                return node

    def xorexp():
        node = andexp()
        while peek() == ("op", "^"):
            take()
            node = ("xor", node, andexp())
        return node

    def orexp():
        node = xorexp()
        while peek() in (("op", "+"), ("op", "|")):
            take()
            node = ("or", node, xorexp())
        return node

    if not toks:
        raise FunctionError("empty function")
    tree = orexp()
    if pos != len(toks):
        raise FunctionError(f"function {expr!r}: unexpected {toks[pos][1]!r}")
    return tree


def function_names(expr: str) -> set[str]:
    names = set()

    def walk(n):
        if n[0] == "id":
            names.add(n[1])
        elif n[0] != "const":
            for c in n[1:]:
                walk(c)
    walk(parse_function(expr))
    return names


def evaluate(tree, values: dict[str, int]) -> int:
    op = tree[0]
    if op == "id":
        return int(values[tree[1]])
    if op == "const":
        return tree[1]
    if op == "not":
        return 1 - evaluate(tree[1], values)
    a, b = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[op]


def truth_table(expr: str, inputs: list[str]) -> tuple[int, ...]:
    """The function's outputs for every input assignment, inputs[0] the most significant bit."""
    tree = parse_function(expr)
    unknown = function_names(expr) - set(inputs)
    if unknown:
        raise FunctionError(f"function {expr!r} names {sorted(unknown)}, which are not among {inputs}")
    return tuple(evaluate(tree, dict(zip(inputs, bits))) for bits in itertools.product((0, 1), repeat=len(inputs)))




# ---------------------------------------------------------------------------------------------------
# Sensitising an arc

@dataclass(frozen=True)
class Sensitisation:
    """One way to make an output follow one input: the other inputs held at `side` (in the cell's
    input order), and the sense the function gives the arc under them."""
    related_pin: str
    pin: str
    side: tuple[tuple[str, int], ...]
    sense: str                         # positive_unate | negative_unate
    conditional: bool = False          # True when other side values sensitise the arc too

    @property
    def side_values(self) -> dict[str, int]:
        return dict(self.side)

    @property
    def when(self) -> str | None:
        """The Liberty `when` of this timing group (None when the side values are the only ones)."""
        return when_string(self.side) if self.conditional and self.side else None

    @property
    def sdf_cond(self) -> str | None:
        return sdf_cond_string(self.side) if self.conditional and self.side else None


def sensitisations(expr: str, related_pin: str, pin: str, inputs: list[str]) -> list[Sensitisation]:
    """Every assignment of the inputs other than `related_pin` under which the function `expr` of the
    output `pin` changes when `related_pin` changes, in counting order (the first other input the most
    significant). Each is unate by construction: positive when the output equals the related pin,
    negative when it is its complement. Raises when no assignment sensitises the arc."""
    if related_pin not in inputs:
        raise FunctionError(f"related pin {related_pin} is not among the inputs {inputs}")
    tree = parse_function(expr)
    unknown = function_names(expr) - set(inputs)
    if unknown:
        raise FunctionError(f"function {expr!r} names {sorted(unknown)}, which are not among {inputs}")
    others = [p for p in inputs if p != related_pin]
    found = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, bits))
        lo = evaluate(tree, {**values, related_pin: 0})
        hi = evaluate(tree, {**values, related_pin: 1})
        if lo != hi:
            found.append((tuple(zip(others, bits)), "positive_unate" if hi == 1 else "negative_unate"))
    if not found:
        raise FunctionError(f"function {expr!r} of {pin} does not depend on {related_pin} for any value of "
                            f"{others}: the arc {related_pin}->{pin} cannot be sensitised")
    several = len(found) > 1
    return [Sensitisation(related_pin, pin, side, sense, several) for side, sense in found]


def when_string(side) -> str:
    """A Liberty condition holding exactly at the side values, e.g. "B&!C"."""
    side = tuple(side.items()) if isinstance(side, dict) else tuple(side)
    if not side:
        raise FunctionError("a condition needs one side input or more")
    return "&".join(p if v else f"!{p}" for p, v in side)


def sdf_cond_string(side) -> str:
    """The same condition in SDF's syntax, as Liberty's sdf_cond holds it, e.g. "B == 1'b1 && C == 1'b0"."""
    side = tuple(side.items()) if isinstance(side, dict) else tuple(side)
    if not side:
        raise FunctionError("a condition needs one side input or more")
    return " && ".join(f"{p} == 1'b{int(v)}" for p, v in side)


_SDF_TERM = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*==\s*1'b([01])\s*$")


def parse_sdf_cond(text: str) -> dict[str, int]:
    """The pin values of an sdf_cond written as sdf_cond_string writes it; anything else raises."""
    out: dict[str, int] = {}
    for term in str(text).split("&&"):
        m = _SDF_TERM.match(term)
        if not m:
            raise FunctionError(f"sdf_cond {text!r}: {term.strip()!r} is not of the form PIN == 1'b0 or 1'b1")
        if m.group(1) in out:
            raise FunctionError(f"sdf_cond {text!r} names {m.group(1)} twice")
        out[m.group(1)] = int(m.group(2))
    return out


def holds_exactly_at(expr: str, side: dict[str, int]) -> bool:
    """True when the condition `expr` (a Liberty function of the side pins) is 1 at `side` and 0 at
    every other assignment of the same pins."""
    pins = list(side)
    if function_names(expr) - set(pins):
        return False
    tree = parse_function(expr)
    for bits in itertools.product((0, 1), repeat=len(pins)):
        v = dict(zip(pins, bits))
        if evaluate(tree, v) != int(v == side):
            return False
    return True
