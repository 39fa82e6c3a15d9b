"""Liberty boolean expressions (``function``, ``when``) as Python callables.

Operators: ``!`` (prefix) and ``'`` (postfix) inversion; ``&``, ``*`` and
juxtaposition ("A B") AND; ``^`` XOR; ``|`` and ``+`` OR; parentheses;
constants 0 and 1.

Precedence, tightest first: inversion, ``^``, AND, OR; binary operators are
left-associative.  This is the order of the Liberty reference manual ("inversion
performed first, then XOR, then AND, then OR") and of the two readers Orsac's
libraries are written for: OpenSTA's LibExprParse.yy (``%left '+' '|'``,
``%left '*' '&'``, ``%left '^'``, ``%left '!' '\\''``) and Yosys's libparse
(XOR priority 5, AND 3, OR 1).  So ``A^B&C`` is ``(A^B)&C``.
"""
from __future__ import annotations

import re
from typing import Callable

from orsac import OrsacError

_TOKEN_RE = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?)"
                       r"|(?P<const>[0-9]+)|(?P<op>[!'&*|+^()]))")

Env = dict[str, int]


def _tokens(expr: str) -> list[tuple[str, str, int]]:
    if not isinstance(expr, str):
        raise OrsacError(f"Liberty expression {expr!r} is not a string")
    toks, pos = [], 0
    text = expr.rstrip()
    while pos < len(text):
        m = _TOKEN_RE.match(text, pos)
        if not m:
            bad = text[pos:].lstrip()[:1]
            raise OrsacError(f"Liberty expression {expr!r}: unknown character {bad!r} "
                             f"at column {len(text) - len(text[pos:].lstrip()) + 1}")
        kind = m.lastgroup
        value = m.group(kind)
        if kind == "const" and value not in ("0", "1"):
            raise OrsacError(f"Liberty expression {expr!r}: {value!r} is neither 0 nor 1 nor a pin name")
        toks.append((kind, value, m.start(kind)))
        pos = m.end()
    if not toks:
        raise OrsacError(f"Liberty expression {expr!r} is empty")
    return toks


class _Parser:
    def __init__(self, expr: str):
        self.expr = expr
        self.toks = _tokens(expr)
        self.i = 0

    def fail(self, msg: str):
        raise OrsacError(f"Liberty expression {self.expr!r}: {msg}")

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else None

    def peek_op(self, *ops: str) -> bool:
        t = self.peek()
        return t is not None and t[0] == "op" and t[1] in ops

    def starts_operand(self) -> bool:
        t = self.peek()
        return t is not None and (t[0] in ("name", "const") or t[1] in ("!", "("))

    def parse(self):
        node = self.or_()
        t = self.peek()
        if t is not None:
            if t[1] == ")":
                self.fail(f"unbalanced ')' at column {t[2] + 1}")
            self.fail(f"unexpected {t[1]!r} at column {t[2] + 1}")
        return node

    def or_(self):
        node = self.and_()
        while self.peek_op("|", "+"):
            op = self.toks[self.i]
            self.i += 1
            if not self.starts_operand():
                self.fail(f"dangling {op[1]!r} at column {op[2] + 1}")
            node = ("or", node, self.and_())
        return node

    def and_(self):
        node = self.xor()
        while True:
            if self.peek_op("&", "*"):
                op = self.toks[self.i]
                self.i += 1
                if not self.starts_operand():
                    self.fail(f"dangling {op[1]!r} at column {op[2] + 1}")
            elif not self.starts_operand():
                return node
            node = ("and", node, self.xor())

    def xor(self):
        node = self.unary()
        while self.peek_op("^"):
            op = self.toks[self.i]
            self.i += 1
            if not self.starts_operand():
                self.fail(f"dangling {op[1]!r} at column {op[2] + 1}")
            node = ("xor", node, self.unary())
        return node

    def unary(self):
        if self.peek_op("!"):
            op = self.toks[self.i]
            self.i += 1
            if not self.starts_operand():
                self.fail(f"dangling '!' at column {op[2] + 1}")
            node = ("not", self.unary())
        else:
            node = self.primary()
        while self.peek_op("'"):
            self.i += 1
            node = ("not", node)
        return node

    def primary(self):
        t = self.peek()
        if t is None:
            self.fail("ends where an operand is expected")
        self.i += 1
        if t[0] == "name":
            return ("var", t[1])
        if t[0] == "const":
            return ("const", int(t[1]))
        if t[1] == "(":
            if self.peek_op(")"):
                self.fail(f"empty parentheses at column {t[2] + 1}")
            node = self.or_()
            if not self.peek_op(")"):
                self.fail(f"unbalanced '(' at column {t[2] + 1}")
            self.i += 1
            return node
        self.fail(f"unexpected {t[1]!r} at column {t[2] + 1} where an operand is expected")


def _tree(expr: str):
    return _Parser(expr).parse()


def _vars(node, out: set[str]) -> set[str]:
    if node[0] == "var":
        out.add(node[1])
    elif node[0] != "const":
        for child in node[1:]:
            _vars(child, out)
    return out


def _compile(node) -> Callable[[Env], int]:
    kind = node[0]
    if kind == "const":
        value = node[1]
        return lambda env: value
    if kind == "var":
        name = node[1]

        def var(env: Env) -> int:
            try:
                v = env[name]
            except KeyError:
                raise OrsacError(f"no value given for pin {name}") from None
            if v not in (0, 1):
                raise OrsacError(f"pin {name} has value {v!r}, not 0 or 1")
            return int(v)
        return var
    if kind == "not":
        a = _compile(node[1])
        return lambda env: 1 - a(env)
    a, b = _compile(node[1]), _compile(node[2])
    if kind == "and":
        return lambda env: a(env) & b(env)
    if kind == "or":
        return lambda env: a(env) | b(env)
    return lambda env: a(env) ^ b(env)


def parse(expr: str) -> Callable[[Env], int]:
    """Compile a Liberty expression into ``f(env) -> 0 | 1``; env maps pin name -> 0/1."""
    return _compile(_tree(expr))


def variables(expr: str) -> set[str]:
    """The pin names an expression reads."""
    return _vars(_tree(expr), set())
