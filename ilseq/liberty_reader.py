"""Liberty reader"""

import itertools
import re
from pathlib import Path

TOKEN = re.compile(
    r"""
    (?P<block_comment>/\*.*?\*/)
  | (?P<open_comment>/\*)
  | (?P<line_comment>//[^\n]*)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<open_string>")
  | (?P<newline>\n)
  | (?P<space>[ \t\r\f]+)
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"\\]+)
  | (?P<stray>.)
    """,
    re.VERBOSE | re.DOTALL,
)


class LibertyError(ValueError):
    """A Liberty file that cannot be read, with its file and line"""

    def __init__(self, path, line, message):
        self.path = str(path)
        self.line = line
        place = f"{path}:{line}" if line else f"{path}"
        super().__init__(f"{place}: {message}")


class Token:
    __slots__ = ("kind", "text", "line")

    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line

    def __repr__(self):
        return f"Token({self.kind}, {self.text!r}, {self.line})"


class Group:
    """One Liberty group with its attributes and child groups"""

    def __init__(self, kind, args, line):
        self.kind = kind
        self.args = args
        self.line = line
        self.end_line = line
        self.attributes = []
        self.complex_attributes = []
        self.groups = []

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def attribute(self, name):
        for key, value, line in self.attributes:
            if key == name:
                return value
        return None

    def attribute_line(self, name):
        for key, value, line in self.attributes:
            if key == name:
                return line
        return None

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind):
        found = self.children(kind)
        return found[0] if found else None

    def __repr__(self):
        return f"Group({self.kind}, {self.args}, line {self.line})"


def tokenize(text, path):
    tokens = []
    line = 1
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        value = match.group()
        if kind == "open_comment":
            raise LibertyError(path, line, "unterminated comment ('/*' with no '*/')")
        if kind == "open_string":
            raise LibertyError(path, line, "unterminated string (no closing '\"' on this line)")
        if kind == "stray":
            raise LibertyError(path, line, f"unexpected character {value!r}")
        if kind == "string":
            body = re.sub(r"\\[ \t\r]*\n", "", value[1:-1])
            tokens.append(Token("string", body, line))
        elif kind in ("punct", "word"):
            tokens.append(Token(kind if kind == "word" else value, value, line))
        line += value.count("\n")
    tokens.append(Token("end", "", line))
    return tokens


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.position = 0

    def peek(self, offset=0):
        return self.tokens[min(self.position + offset, len(self.tokens) - 1)]

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def fail(self, token, message):
        raise LibertyError(self.path, token.line, message)

    def expect(self, kind, context):
        token = self.take()
        if token.kind != kind:
            found = "end of file" if token.kind == "end" else repr(token.text)
            self.fail(token, f"expected '{kind}' {context}, found {found}")
        return token

    def end_statement(self, last_line):
        # accept a missing ';' at the end of a line, as Liberty allows
        token = self.peek()
        if token.kind == ";":
            self.take()
        elif token.kind not in ("}", "end") and token.line == last_line:
            self.fail(token, f"expected ';', found {token.text!r}")

    def parse_file(self):
        top = Group("file", [], 1)
        self.parse_body(top, top_level=True)
        libraries = top.children("library")
        if not libraries:
            if top.groups or top.attributes or top.complex_attributes:
                first = min(
                    [group.line for group in top.groups]
                    + [line for _, _, line in top.attributes]
                    + [line for _, _, line in top.complex_attributes]
                )
                raise LibertyError(self.path, first, "no library group (the file must hold 'library (NAME) { ... }')")
            raise LibertyError(self.path, self.tokens[-1].line, "no library group (the file holds no Liberty statements)")
        if len(top.groups) > 1 or top.attributes or top.complex_attributes:
            extra = [group for group in top.groups if group is not libraries[0]]
            line = extra[0].line if extra else libraries[0].end_line
            raise LibertyError(self.path, line, "statement outside the library group")
        return libraries[0]

    def parse_body(self, group, top_level=False):
        while True:
            token = self.peek()
            if token.kind == "end":
                if top_level:
                    return
                self.fail(
                    token,
                    f"end of file inside group {group.kind} ({', '.join(group.args)}) "
                    f"opened at line {group.line}, a '}}' is missing",
                )
            if token.kind == "}":
                if top_level:
                    self.fail(token, "'}' with no open group")
                self.take()
                group.end_line = token.line
                return
            if token.kind == ";":
                self.take()
                continue
            self.parse_statement(group)

    def parse_statement(self, group):
        name = self.take()
        if name.kind not in ("word", "string"):
            self.fail(name, f"expected an attribute or group name, found {name.text!r}")
        library = group.child("library") if group.kind == "file" else None
        if library is not None:
            self.fail(
                name,
                f"{name.text!r} after the end of the library group, which a '}}' at line {library.end_line} closed "
                "(one '}' too many closes it early)",
            )
        token = self.take()

        # read simple attribute
        if token.kind == ":":
            if self.peek().kind not in ("word", "string"):
                self.fail(self.peek(), f"attribute {name.text} has no value")
            words = [self.take()]
            while self.peek().kind in ("word", "string") and self.peek().line == words[-1].line:
                words.append(self.take())
            group.attributes.append((name.text, " ".join(word.text for word in words), name.line))
            self.end_statement(words[-1].line)
            return

        if token.kind != "(":
            found = "end of file" if token.kind == "end" else repr(token.text)
            self.fail(token, f"expected ':' or '(' after {name.text!r}, found {found}")

        # read arguments
        args = []
        while True:
            item = self.take()
            if item.kind == ")":
                break
            if item.kind == ",":
                continue
            if item.kind not in ("word", "string"):
                found = "end of file" if item.kind == "end" else repr(item.text)
                self.fail(item, f"expected ')' to close the arguments of {name.text!r} (line {name.line}), found {found}")
            args.append(item.text)
        closing = self.tokens[self.position - 1]

        # read group or complex attribute
        if self.peek().kind == "{":
            self.take()
            child = Group(name.text, args, name.line)
            if child.kind == "cell" and group.kind not in ("library", "file"):
                self.fail(
                    name,
                    f"cell ({child.name}) inside {group.kind} ({group.name}) opened at line {group.line}, "
                    f"a '}}' is missing before this line",
                )
            if child.kind == "library" and group.kind != "file":
                self.fail(name, f"library group inside {group.kind} ({group.name}) opened at line {group.line}")
            self.parse_body(child)
            group.groups.append(child)
        else:
            group.complex_attributes.append((name.text, args, name.line))
            self.end_statement(closing.line)


def read_liberty(path):
    """Parse a Liberty file and return its library group"""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"Liberty file not found: {path}")
    text = path.read_text(encoding="utf-8", errors="replace")
    return Parser(tokenize(text, path), path).parse_file()


# Liberty functions

FUNCTION_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]\.]*)|(?P<const>[01])|(?P<op>[!'*&+|^()]))")


class Function:
    """A Liberty Boolean function such as (SCE*SCD)+(!SCE*D)"""

    def __init__(self, text, tree):
        self.text = text
        self.tree = tree
        self.variables = sorted(_variables(tree))

    def evaluate(self, values):
        return _evaluate(self.tree, values)

    def __repr__(self):
        return f"Function({self.text!r})"


def parse_function(text):
    """Parse a Liberty function string, raising ValueError on a garbled one"""
    tokens = []
    position = 0
    stripped = text.rstrip()
    while position < len(stripped):
        match = FUNCTION_TOKEN.match(stripped, position)
        if not match:
            raise ValueError(f"cannot read function {text!r} at {stripped[position:]!r}")
        kind = match.lastgroup
        tokens.append((kind, match.group(kind)))
        position = match.end()
    tokens.append(("end", ""))
    state = {"position": 0}

    def peek():
        return tokens[state["position"]]

    def take():
        token = tokens[state["position"]]
        state["position"] += 1
        return token

    def parse_or():
        terms = [parse_and()]
        while peek() in (("op", "+"), ("op", "|")):
            take()
            terms.append(parse_and())
        return ("or", terms) if len(terms) > 1 else terms[0]

    def parse_and():
        factors = [parse_xor()]
        while True:
            token = peek()
            if token in (("op", "*"), ("op", "&")):
                take()
                factors.append(parse_xor())
            elif token[0] in ("name", "const") or token in (("op", "!"), ("op", "(")):
                factors.append(parse_xor())
            else:
                break
        return ("and", factors) if len(factors) > 1 else factors[0]

    def parse_xor():
        operands = [parse_unary()]
        while peek() == ("op", "^"):
            take()
            operands.append(parse_unary())
        return ("xor", operands) if len(operands) > 1 else operands[0]

    def parse_unary():
        if peek() == ("op", "!"):
            take()
            return ("not", parse_unary())
        node = parse_primary()
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    def parse_primary():
        kind, value = take()
        if kind == "name":
            return ("var", value)
        if kind == "const":
            return ("const", value == "1")
        if (kind, value) == ("op", "("):
            node = parse_or()
            if take() != ("op", ")"):
                raise ValueError(f"cannot read function {text!r}: missing ')'")
            return node
        found = "end" if kind == "end" else repr(value)
        raise ValueError(f"cannot read function {text!r}: unexpected {found}")

    tree = parse_or()
    if peek()[0] != "end":
        raise ValueError(f"cannot read function {text!r}: unexpected {peek()[1]!r}")
    return Function(text, tree)


def _variables(node):
    kind = node[0]
    if kind == "var":
        return {node[1]}
    if kind == "const":
        return set()
    if kind == "not":
        return _variables(node[1])
    return set().union(*(_variables(child) for child in node[1]))


def _evaluate(node, values):
    kind = node[0]
    if kind == "var":
        return values[node[1]]
    if kind == "const":
        return node[1]
    if kind == "not":
        return not _evaluate(node[1], values)
    results = [_evaluate(child, values) for child in node[1]]
    if kind == "and":
        return all(results)
    if kind == "or":
        return any(results)
    return sum(results) % 2 == 1


def truth_table(function, variables, fixed=None):
    """Outputs of function over every assignment of variables, in binary order"""
    fixed = fixed or {}
    table = []
    for bits in itertools.product((False, True), repeat=len(variables)):
        values = dict(fixed)
        values.update(zip(variables, bits))
        table.append(function.evaluate(values))
    return tuple(table)


def enable_form(function, state):
    """(data, enable) of a next_state that is enable ? data : state with the enable
    active high, the one enable that Yosys's dfflibmap maps; None for any other"""
    inputs = [name for name in function.variables if name != state]
    if state not in function.variables or len(inputs) != 2:
        return None
    for data, enable in (inputs, inputs[::-1]):
        if all(function.evaluate({data: d, enable: e, state: q}) == (d if e else q)
               for d, e, q in itertools.product((False, True), repeat=3)):
            return data, enable
    return None
