# Input faults

import tomllib
from pathlib import Path

class InputError(ValueError):
    """A fault in an input file, with the file and line it came from."""

    def __init__(self, path, line, fault):
        self.path = str(path)
        self.line = line
        self.fault = fault
        super().__init__(f"{path}:{line}: {fault}")


def line_of(text, needle, start=1):
    """First 1-based line at or after start that contains needle, else 0."""
    for number, content in enumerate(text.splitlines(), 1):
        if number >= start and needle in content:
            return number
    return 0


def toml_line(error):
    """Line that tomllib names in its message, else 0."""
    message = str(error)
    marker = "line "
    if marker in message:
        digits = message.split(marker, 1)[1].split(",")[0].split(")")[0].strip()
        if digits.isdigit():
            return int(digits)
    return 0


def read_toml(path, what):
    """Text and table of a TOML input; a missing or garbled file raises InputError."""
    path = Path(path)
    if not path.is_file():
        raise InputError(path, 0, f"{what} file is missing")
    text = path.read_text()
    try:
        return text, tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise InputError(path, toml_line(error), f"garbled {what}: {error}") from None


def spice_lines(text):
    """Logical lines of a SPICE netlist as (line number, text), continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        content = raw.split("$")[0].strip()
        if not content or content.startswith("*"):
            continue

        # An orphan continuation raises ValueError with its line number.
        if content.startswith("+"):
            if not lines:
                raise ValueError(number)
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + content[1:])
        else:
            lines.append((number, content))
    return lines
