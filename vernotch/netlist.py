"""DAC units in a netlist, found by their nets"""

import re

TOKEN = re.compile(r"[^\s=]+=(?:\{[^}]*\}|'[^']*'|\S+)|\{[^}]*\}|\S+")


class NetlistError(RuntimeError):
    """The netlist does not hold the DAC as expected."""


def logical_lines(text):
    """Netlist lines without inline comments, with continuation lines joined."""
    lines = []
    statement = None
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            lines.append(line)
            continue
        line = re.sub(r"(^|\s)\$.*|;.*", "", line).rstrip()
        if line.startswith("+") and statement is not None:
            lines[statement] += " " + line[1:].strip()
        else:
            lines.append(line)
            if line.strip():
                statement = len(lines) - 1
    return lines


def tokens(line):
    return TOKEN.findall(re.sub(r"\s*=\s*", "=", line))


def keyword(line):
    words = line.split()
    return words[0].lower() if words else ""


def subcircuit_span(lines, name):
    """First and last line of the one top-level definition of a subcircuit."""
    spans = []
    start = None
    depth = 0
    for index, line in enumerate(lines):
        if keyword(line) == ".subckt":
            words = line.split()
            if depth == 0 and len(words) > 1 and words[1].lower() == name:
                start = index
            depth += 1
        elif keyword(line) == ".ends":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"the netlist has an .ends without its .subckt (line {index + 1})")
            if depth == 0 and start is not None:
                spans.append((start, index))
                start = None
    if depth != 0:
        raise NetlistError("the netlist ends inside a subcircuit")
    if len(spans) != 1:
        raise NetlistError(f"the netlist defines subcircuit {name} {len(spans)} times, not once")
    return spans[0]


def ports(lines, name):
    """Port names of a subcircuit, in order."""
    start, _ = subcircuit_span(lines, name)
    return [word.lower() for word in tokens(lines[start])[2:] if "=" not in word and word.lower() != "params:"]


def capacitor_nets(line):
    """The two nets of a cap_cmim device, whether an X line or a C line naming it, else None."""
    words = tokens(line)
    if not words or words[0][0].lower() not in "xc":
        return None
    plain = [word.lower() for word in words[1:] if "=" not in word]
    if words[0][0].lower() == "x":
        return (plain[0], plain[1]) if len(plain) == 3 and plain[2] == "cap_cmim" else None
    return (plain[0], plain[1]) if len(plain) >= 3 and "cap_cmim" in plain[2:] else None


def unit_halves(lines, span, unit):
    """Line of the cap_cmim device of each half of a unit, found by its nets."""
    start, end = span
    found = {"p": [], "n": []}
    depth = 0
    for index in range(start + 1, end):
        if keyword(lines[index]) == ".subckt":
            depth += 1
        elif keyword(lines[index]) == ".ends":
            depth -= 1
        elif depth == 0 and (nets := capacitor_nets(lines[index])):
            for side, indices in found.items():
                if set(nets) == {f"top{side}", f"bottom{unit}{side}"}:
                    indices.append(index)
    for side, indices in found.items():
        if len(indices) != 1:
            raise NetlistError(f"found {len(indices)} cap_cmim devices between top{side} and bottom{unit}{side} "
                               f"in subcircuit dac, not 1")
    return {side: indices[0] for side, indices in found.items()}


def enlarged(line, factor):
    """A device line with its multiplier scaled by factor."""
    words = tokens(line)
    for index, word in enumerate(words):
        key, _, value = word.partition("=")
        if key.lower() == "m" and value:
            bare = value.strip("{}'")
            words[index] = f"m={{{factor:g}*({bare})}}"
            return " ".join(words)
    return " ".join(words + [f"m={factor:g}"])


def planted_copy(text, unit, factor, name):
    """A copy of subcircuit dac, renamed, with both halves of one unit scaled by factor."""
    lines = logical_lines(text)
    defined = {line.split()[1].lower() for line in lines if keyword(line) == ".subckt" and len(line.split()) > 1}
    if name in defined:
        raise NetlistError(f"the netlist already defines a subcircuit {name}")
    start, end = subcircuit_span(lines, "dac")
    halves = unit_halves(lines, (start, end), unit)
    copy = lines[start:end + 1]
    copy[0] = re.sub(r"(?i)^(\s*\.subckt\s+)dac\b", rf"\g<1>{name}", copy[0])
    copy[-1] = re.sub(r"(?i)^(\s*\.ends)\s+dac\b", rf"\g<1> {name}", copy[-1])
    for index in halves.values():
        copy[index - start] = enlarged(lines[index], factor)
    return "\n".join(copy) + "\n"


def planted_in_place(text, unit, factor):
    """The whole netlist with both halves of one unit of subcircuit dac scaled by factor."""
    lines = logical_lines(text)
    for index in unit_halves(lines, subcircuit_span(lines, "dac"), unit).values():
        lines[index] = enlarged(lines[index], factor)
    return "\n".join(lines) + "\n"
