import re

from .errors import JetlvfError


class LogicError(JetlvfError):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()*+'])|(\S))")


def tokens(text, where):
    found = []
    for match in TOKEN.finditer(text):
        name, operator, bad = match.groups()
        if bad:
            raise LogicError(f"{where}: garbled expression {text!r} at {bad!r}")
        found.append(("name", name) if name else ("op", operator))
    if not found:
        raise LogicError(f"{where}: empty expression")
    return found


class Expression:
    """A Liberty boolean expression (when, function) that can be evaluated on pin levels.

    Precedence from high to low: ' and ! (not), ^ (xor), & * or a space (and), | + (or).
    """

    def __init__(self, text, where="expression"):
        self.text = text
        self.where = where
        self.tokens = tokens(text, where)
        self.position = 0
        self.tree = self.either()
        if self.position != len(self.tokens):
            raise LogicError(f"{where}: garbled expression {text!r}")
        del self.tokens

    # PARSER
    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def either(self):
        tree = self.both()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.position += 1
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.differ()
        while True:
            kind, value = self.peek()
            if kind == "op" and value in "&*":
                self.position += 1
            elif not (kind == "name" or (kind == "op" and value in "!(")):
                return tree
            tree = ("and", tree, self.differ())

    def differ(self):
        tree = self.unary()
        while self.peek() == ("op", "^"):
            self.position += 1
            tree = ("xor", tree, self.unary())
        return tree

    def unary(self):
        kind, value = self.peek()
        if kind is None:
            raise LogicError(f"{self.where}: garbled expression {self.text!r} (ends early)")
        self.position += 1
        if (kind, value) == ("op", "!"):
            tree = ("not", self.unary())
        elif (kind, value) == ("op", "("):
            tree = self.either()
            if self.peek() != ("op", ")"):
                raise LogicError(f"{self.where}: garbled expression {self.text!r} (unbalanced parenthesis)")
            self.position += 1
        elif kind == "name":
            tree = ("name", value)
        else:
            raise LogicError(f"{self.where}: garbled expression {self.text!r} at {value!r}")
        while self.peek() == ("op", "'"):
            self.position += 1
            tree = ("not", tree)
        return tree

    # USE
    @property
    def names(self):
        found = set()

        def walk(tree):
            if tree[0] == "name":
                found.add(tree[1])
            else:
                for branch in tree[1:]:
                    walk(branch)
        walk(self.tree)
        return found

    def check_names(self, allowed):
        unknown = sorted(self.names - set(allowed))
        if unknown:
            raise LogicError(f"{self.where}: {self.text!r} names {', '.join(unknown)}, which is no pin of the cell")
        return self

    def value(self, levels):
        def walk(tree):
            kind = tree[0]
            if kind == "name":
                if tree[1] not in levels:
                    raise LogicError(f"{self.where}: no level for {tree[1]} to evaluate {self.text!r}")
                return bool(levels[tree[1]])
            if kind == "not":
                return not walk(tree[1])
            left, right = walk(tree[1]), walk(tree[2])
            return {"and": left and right, "or": left or right, "xor": left != right}[kind]
        return walk(self.tree)
