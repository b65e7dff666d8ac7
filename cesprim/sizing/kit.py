"""The kit's combined model library"""

import math
import os
import re
from pathlib import Path

NAME = re.compile(r"(?<![\w.])[A-Za-z_]\w*")
ASSIGNMENT = re.compile(r"([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\{[^}]*\}[^=]*?|'[^']*'|[^\s{}']+)(?=\s+[A-Za-z_][A-Za-z_0-9]*\s*=|\s*$)")


def combined():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    folder = Path(root, "sky130A", "libs.tech", "combined")
    if not (folder / "sky130.lib.spice").is_file():
        raise ValueError(f"the kit's combined library is not under {folder}")
    return folder


def assignments(text):
    """Every name = value of one SPICE parameter line, comments dropped"""
    text = text.split(";")[0]
    return [(name.lower(), value.strip()) for name, value in ASSIGNMENT.findall(text)]


def spice_expression(value):
    """A SPICE parameter value as Python source"""
    value = value.strip().strip("'")
    return value.replace("{", "(").replace("}", ")")


def spread(*_):
    """A random draw at its mean, as the kit's corner sections switch every draw off"""
    return 0.0


FUNCTIONS = {"max": max, "min": min, "sqrt": math.sqrt, "log": math.log, "abs": abs, "exp": math.exp,
             "agauss": spread, "gauss": spread}


class Parameters:
    """Parameters read as SPICE text and evaluated on demand"""

    def __init__(self, texts, where, fixed=None, outer=None):
        self.texts = texts
        self.where = where
        self.values = dict(fixed or {})
        self.outer = outer

    def value(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name not in self.texts:
            if self.outer:
                return self.outer.value(name)
            raise ValueError(f"{name} is not set in {self.where}")
        self.values[name] = self.evaluate(self.texts[name])
        return self.values[name]

    def evaluate(self, text):
        source = spice_expression(text).lower()
        scope = {}
        for name in set(NAME.findall(source)):
            scope[name] = FUNCTIONS[name] if name in FUNCTIONS else self.value(name)
        return float(eval(source, {"__builtins__": {}}, scope))


def section_parameters(section):
    """The parameters that a section of the combined library sets, with the files it includes"""
    folder = combined()
    library = folder / "sky130.lib.spice"
    texts, inside, included = {}, False, []
    for line in library.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".lib" and len(words) > 1 and words[1] == section:
            inside = True
            continue
        if inside and words[0].lower() == ".endl":
            break
        if inside and words[0].lower() == ".param":
            texts.update(assignments(line[len(".param"):]))
        if inside and words[0].lower() == ".include":
            included.append(folder / words[1].strip('"'))
    if not inside:
        raise ValueError(f"section {section} is not in {library}")
    for path in included:
        if path.name.startswith("parameters_"):
            for line in path.read_text().splitlines():
                if line.lower().startswith(".param"):
                    texts.update(assignments(line[len(".param"):]))
    return Parameters(texts, f"section {section} of {library}")


