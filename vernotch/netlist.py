"""DAC units in a netlist, found by their nets"""

import re


class NetlistError(RuntimeError):
    """The netlist does not hold the DAC as expected."""


def dac_body(text):
    """Start and end offsets of the body of .subckt dac."""
    match = re.search(r"(?ims)^\.subckt\s+dac\s.*?^\.ends\b", text)
    if not match:
        raise NetlistError("no .subckt dac in the netlist")
    return match.start(), match.end()


def unit_halves(text, element):
    """Spans of the two cap_cmim lines of one element, between each top plate and its bottom plate.

    An extracted netlist names devices as it likes, so the halves are found by their nets, and
    wiring capacitors between the same nets (plain C lines) are left out.
    """
    start, end = dac_body(text)
    halves = {}
    for line in re.finditer(r"(?m)^[xX]\S*[ \t]+(\S+)[ \t]+(\S+)[ \t]+cap_cmim\b.*$", text[start:end]):
        nets = {line[1].lower(), line[2].lower()}
        for side in "pn":
            if nets == {f"top{side}", f"bottom{element}{side}"}:
                halves.setdefault(side, []).append((start + line.start(), start + line.end()))
    for side in "pn":
        if len(halves.get(side, [])) != 1:
            raise NetlistError(f"found {len(halves.get(side, []))} cap_cmim between top{side} and "
                               f"bottom{element}{side}, not 1")
    return [halves["p"][0], halves["n"][0]]


def enlarge(text, element, factor):
    """A copy with both halves of one element widened by factor."""
    spans = unit_halves(text, element)
    for start, end in sorted(spans, reverse=True):
        line = text[start:end]
        widened, count = re.subn(r"(?i)\bw\s*=\s*(\S+)", lambda match: f"w={{{factor}*{match[1]}}}", line)
        if count != 1:
            raise NetlistError(f"no single w= on the line {line!r}")
        text = text[:start] + widened + text[end:]
    return text
