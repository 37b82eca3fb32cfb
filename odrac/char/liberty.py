# ============================================================================
# liberty.py  Liberty groups, reading and writing
# ============================================================================

import re


class LibertyError(ValueError):
    pass


class Group:
    """A Liberty group: kind (name), its arguments, attributes and subgroups."""

    def __init__(self, kind, args=(), attributes=None, groups=None):
        self.kind = kind
        self.args = list(args)
        self.attributes = dict(attributes or {})
        self.groups = list(groups or [])

    def add(self, kind, *args, **attributes):
        group = Group(kind, args, attributes)
        self.groups.append(group)
        return group

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.args[:1] == [name])]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}): {len(found)} groups {label}, one expected")
        return found[0]

    def table(self):
        """Values of a table group as rows of floats."""
        values = self.attributes.get("values")
        if values is None:
            raise LibertyError(f"{self.kind}: no values")
        return [[float(item) for item in row.split(",")] for row in values]

    def index(self, number):
        text = self.attributes.get(f"index_{number}")
        if text is None:
            raise LibertyError(f"{self.kind}: no index_{number}")
        return [float(item) for item in text[0].split(",")]


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def _tokens(text):
    position = 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                return
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        comment, string, mark, _, word = match.groups()
        if comment or (mark is None and string is None and word is None):
            continue
        line = text.count("\n", 0, match.start()) + 1
        if string is not None:
            yield ("string", string[1:-1], line)
        elif mark is not None:
            yield ("mark", mark, line)
        else:
            yield ("word", word, line)


def parse(text):
    """The top group of a Liberty text; a garbled text raises LibertyError."""
    tokens = list(_tokens(text))
    position = 0

    def expect(mark):
        nonlocal position
        if position >= len(tokens) or tokens[position][:2] != ("mark", mark):
            where = tokens[position][2] if position < len(tokens) else "end"
            raise LibertyError(f"line {where}: '{mark}' expected")
        position += 1

    def value_list():
        nonlocal position
        items = []
        expect("(")
        while position < len(tokens) and tokens[position][:2] != ("mark", ")"):
            kind, text_, line = tokens[position]
            if kind == "mark" and text_ == ",":
                position += 1
                continue
            if kind == "mark":
                raise LibertyError(f"line {line}: unexpected '{text_}'")
            items.append(text_)
            position += 1
        expect(")")
        return items

    def body(group):
        nonlocal position
        while True:
            if position >= len(tokens):
                raise LibertyError(f"group {group.kind}: no closing brace")
            kind, name, line = tokens[position]
            if (kind, name) == ("mark", "}"):
                position += 1
                return group
            if kind == "mark":
                raise LibertyError(f"line {line}: unexpected '{name}'")
            position += 1
            if position >= len(tokens):
                raise LibertyError(f"line {line}: {name} has no value")
            following = tokens[position][:2]
            if following == ("mark", ":"):
                position += 1
                if position >= len(tokens) or tokens[position][0] == "mark":
                    raise LibertyError(f"line {line}: {name} has no value")
                group.attributes[name] = tokens[position][1]
                position += 1
                if position < len(tokens) and tokens[position][:2] == ("mark", ";"):
                    position += 1
            elif following == ("mark", "("):
                args = value_list()
                if position < len(tokens) and tokens[position][:2] == ("mark", "{"):
                    position += 1
                    group.groups.append(body(Group(name, args)))
                else:
                    group.attributes[name] = args
                    if position < len(tokens) and tokens[position][:2] == ("mark", ";"):
                        position += 1
            else:
                raise LibertyError(f"line {line}: {name} is neither an attribute nor a group")

    if not tokens or tokens[0][:2] != ("word", "library"):
        raise LibertyError("no library group")
    position = 1
    args = value_list()
    expect("{")
    top = body(Group("library", args))
    if position != len(tokens):
        raise LibertyError(f"line {tokens[position][2]}: text after the library group")
    return top


def read(path):
    with open(path) as handle:
        return parse(handle.read())


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

_BARE = re.compile(r"^[-+0-9.eE]+$|^(true|false)$|^[a-z_]+$")


def _scalar(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    text = str(value)
    return text if _BARE.match(text) else f'"{text}"'


def _listed(value):
    if isinstance(value, (list, tuple)):
        return value
    return [value]


def format_group(group, depth=0):
    pad = "  " * depth
    lines = [f"{pad}{group.kind} ({', '.join(group.args)}) {{"]
    for name, value in group.attributes.items():
        if name == "values":
            rows = [f'{pad}    "{row}"' for row in value]
            lines.append(f"{pad}  values ( \\")
            lines.append(", \\\n".join(rows) + " \\")
            lines.append(f"{pad}  );")
        elif isinstance(value, list):
            items = ", ".join(f'"{item}"' if name.startswith("index") else str(item) for item in value)
            lines.append(f"{pad}  {name} ({items});")
        else:
            lines.append(f"{pad}  {name} : {_scalar(value)};")
    for child in group.groups:
        lines.extend(format_group(child, depth + 1))
    lines.append(f"{pad}}}")
    return lines


def write(group, path, header=""):
    with open(path, "w") as handle:
        handle.write(header)
        handle.write("\n".join(format_group(group)) + "\n")


def numbers(values, digits=6):
    """A row of a table or an index as Liberty writes it."""
    return ", ".join(f"{value:.{digits}g}" for value in values)
