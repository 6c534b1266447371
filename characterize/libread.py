# Reader for the Liberty subset that the characteriser writes

import re
from dataclasses import dataclass, field

from characterize.waves import CharacterisationError

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or (group.names and group.names[0] == name)]
        if len(found) != 1:
            raise CharacterisationError(f"{self.kind} {' '.join(self.names)}: {len(found)} {kind} groups{' ' + name if name else ''}, not one")
        return found[0]

    def attribute(self, name):
        try:
            return self.attributes[name]
        except KeyError:
            raise CharacterisationError(f"{self.kind} {' '.join(self.names)} has no {name}") from None

    def values(self):
        """The rows of a table's values, as floats."""
        rows = self.complex.get("values")
        if rows is None:
            raise CharacterisationError(f"{self.kind} {' '.join(self.names)} has no values")
        try:
            return [[float(value) for value in text.split(",")] for text in rows]
        except ValueError:
            raise CharacterisationError(f"{self.kind} {' '.join(self.names)}: unparsable values") from None


def tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise CharacterisationError(f"Liberty: unreadable text at {text[position:position + 30]!r}")
            return
        position = match.end()
        if match[1]:
            continue
        if match[2]:
            yield ("string", match[2][1:-1])
        elif match[3]:
            yield ("mark", match[3])
        elif match[4]:
            yield ("word", match[4])


def parse(text):
    """The library group of a Liberty text."""
    stream = list(tokens(text))
    position = 0

    def take():
        nonlocal position
        if position >= len(stream):
            raise CharacterisationError("Liberty: the text ends inside a group")
        position += 1
        return stream[position - 1]

    def arguments():
        found = []
        while True:
            kind, value = take()
            if (kind, value) == ("mark", ")"):
                return found
            if (kind, value) != ("mark", ","):
                found.append(value)

    def body(group):
        while True:
            kind, value = take()
            if (kind, value) == ("mark", "}"):
                return group
            if kind == "mark":
                raise CharacterisationError(f"Liberty: unexpected {value!r} in {group.kind}")
            mark = take()
            if mark == ("mark", ":"):
                words = []
                while (item := take()) != ("mark", ";"):
                    words.append(item[1])
                group.attributes[value] = " ".join(words)
            elif mark == ("mark", "("):
                names = arguments()
                after = take()
                if after == ("mark", "{"):
                    group.groups.append(body(Group(value, names)))
                elif after == ("mark", ";"):
                    group.complex[value] = names
                else:
                    raise CharacterisationError(f"Liberty: {value} (...) is followed by {after[1]!r}")
            else:
                raise CharacterisationError(f"Liberty: {value} is followed by {mark[1]!r}")

    kind, value = take()
    if value != "library" or take() != ("mark", "("):
        raise CharacterisationError("Liberty: the text does not begin with library (")
    names = arguments()
    if take() != ("mark", "{"):
        raise CharacterisationError("Liberty: library (...) has no {")
    library = body(Group("library", names))
    if position != len(stream):
        raise CharacterisationError("Liberty: text after the library group")
    return library
