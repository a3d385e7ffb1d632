"""Text helpers shared by the netlist and bench generators."""


def wrap(words, indent="+ ", width=100):
    """Words joined into SPICE lines of at most `width` characters, continued with `indent`."""
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = indent + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)
