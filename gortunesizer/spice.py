"""Reading SPICE netlists: continuation lines and quoted parameter expressions."""

OPENING = {"'": "'", '"': '"', "{": "}"}


def logical_lines(text):
    """Lines with their '+' continuations joined, comments and blank lines left out."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def words(line):
    """The words of one line, where a quoted or braced expression stays one word with what it holds."""
    found, current, closing = [], "", None
    for char in line:
        if closing:
            current += char
            if char == closing:
                closing = None
        elif char in OPENING:
            current += char
            closing = OPENING[char]
        elif char.isspace():
            if current:
                found.append(current)
            current = ""
        else:
            current += char
    if closing:
        raise ValueError(f"unclosed {closing} in: {line}")
    if current:
        found.append(current)
    return found


def instances(text, cell):
    """The instances of one subcircuit: {name: (nodes, model, {parameter: value})}, all lower case
    but the values, whose quotes are taken off."""
    placed, inside = {}, False
    for line in logical_lines(text):
        parts = words(line)
        keyword = parts[0].lower()
        if keyword == ".subckt":
            inside = parts[1].lower() == cell.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            plain = [word for word in parts[1:] if "=" not in word]
            parameters = {}
            for word in parts[1 + len(plain):]:
                if "=" not in word:
                    raise ValueError(f"{parts[0]}: node {word} after the parameters")
                key, _, value = word.partition("=")
                parameters[key.lower()] = value.strip("'\"")
            if keyword in placed:
                raise ValueError(f"{parts[0]} is placed twice")
            placed[keyword] = ([node.lower() for node in plain[:-1]], plain[-1].lower(), parameters)
    return placed


def pins(text, cell):
    for line in logical_lines(text):
        parts = words(line)
        if parts[0].lower() == ".subckt" and parts[1].lower() == cell.lower():
            return [word.lower() for word in parts[2:] if "=" not in word]
    raise ValueError(f"no subcircuit {cell}")
