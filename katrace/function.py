# ------------------------------------------------------------------------------
# function.py  Liberty boolean functions as trees
# ------------------------------------------------------------------------------
import re

from katrace import KatraceError

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!&|^()'*+])|([01]))")


def parse(function):
    """A Liberty function as a nested tuple: ('pin', A), ('not', x), ('and', x, y), ('or', ..), ('xor', ..)."""
    tokens, at = [], 0
    text = function.strip()
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match or match.end() == at:
            raise KatraceError(f"cannot read function {function!r} at {text[at:]!r}")
        tokens.append(match[1] or match[2] or match[3])
        at = match.end()
        while at < len(text) and text[at].isspace():
            at += 1
    tree, rest = _or(tokens, function)
    if rest:
        raise KatraceError(f"cannot read function {function!r} at {' '.join(rest)!r}")
    return tree


def _or(tokens, function):
    left, tokens = _xor(tokens, function)
    while tokens and tokens[0] in "|+":
        right, tokens = _xor(tokens[1:], function)
        left = ("or", left, right)
    return left, tokens


def _xor(tokens, function):
    left, tokens = _and(tokens, function)
    while tokens and tokens[0] == "^":
        right, tokens = _and(tokens[1:], function)
        left = ("xor", left, right)
    return left, tokens


def _and(tokens, function):
    left, tokens = _unary(tokens, function)
    while tokens and (tokens[0] in "&*" or tokens[0] in "!(" or tokens[0][0].isalnum()):
        if tokens[0] in "&*":
            tokens = tokens[1:]
        right, tokens = _unary(tokens, function)
        left = ("and", left, right)
    return left, tokens


def _unary(tokens, function):
    if not tokens:
        raise KatraceError(f"function {function!r} ends early")
    if tokens[0] == "!":
        inner, tokens = _unary(tokens[1:], function)
        node = ("not", inner)
    elif tokens[0] == "(":
        node, tokens = _or(tokens[1:], function)
        if not tokens or tokens[0] != ")":
            raise KatraceError(f"function {function!r} has an unclosed parenthesis")
        tokens = tokens[1:]
    elif tokens[0] in "01":
        node, tokens = ("const", tokens[0] == "1"), tokens[1:]
    elif tokens[0][0].isalpha() or tokens[0][0] == "_":
        node, tokens = ("pin", tokens[0]), tokens[1:]
    else:
        raise KatraceError(f"function {function!r} has {tokens[0]!r} out of place")
    while tokens and tokens[0] == "'":
        node, tokens = ("not", node), tokens[1:]
    return node, tokens


def evaluate(tree, state):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in state:
            raise KatraceError(f"pin {tree[1]} has no value")
        return bool(state[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], state)
    left, right = evaluate(tree[1], state), evaluate(tree[2], state)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(pins_of(part) for part in tree[1:] if isinstance(part, tuple)))
