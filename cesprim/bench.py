"""Committed benches outside signoff"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from cesprim.sizing import kit

BLOCK = "gilbert_mixer"
TIMEOUT = 1800
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
PRINTED = re.compile(r"^([a-z_]+)\s*=\s*(\S+)\s*$")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CheckFailed(Exception):
    pass


def seconds(text):
    """A SPICE time such as 1.3u or 5e-07 in seconds"""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?s?", text.lower())
    if not match:
        raise CheckFailed(f"the bench's tran gives {text}, not a time")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def statements(text):
    """Each statement of a netlist as the indices of its lines, continuation lines joined"""
    found = []
    for index, line in enumerate(text.splitlines()):
        if line.startswith("+") and found:
            found[-1].append(index)
        elif line.strip() and not line.lstrip().startswith("*"):
            found.append([index])
    return found


def words_of(lines, indices):
    """The words of one statement, with the line of each word"""
    words = []
    for index in indices:
        body = lines[index][1:] if lines[index].startswith("+") else lines[index]
        words += [(word, index) for word in body.split(";")[0].split()]
    return words


def subcircuit_name(words):
    """The subcircuit an X line instantiates, the last word before the first parameter"""
    named = []
    for word, _ in words[1:]:
        if "=" in word:
            break
        named.append(word)
    return named[-1] if named else ""


def own_lines(path, block=BLOCK):
    """The bench's lines after its title, with its own copy of the block and its .end cut out"""
    path = Path(path)
    if not path.is_file():
        raise CheckFailed(f"{path}: no such bench")
    lines, inside, found = [], False, False
    for line in path.read_text().splitlines()[1:]:
        words = line.lower().split()
        if words[:2] == [".subckt", block]:
            inside = found = True
        elif not inside and words != [".end"]:
            lines.append(line)
        if inside and words[:1] == [".ends"]:
            inside = False
    if not found or inside:
        raise CheckFailed(f"{path}: no whole .subckt {block} to cut out")
    if not any("{vdd}" in line for line in lines):
        raise CheckFailed(f"{path}: no {{vdd}} to set the supply")
    return lines


def deck(title, process, temp, vdd, lines, includes=(), block=BLOCK):
    """A whole deck: the kit's corner, the temperature and the block netlist ahead of the bench's lines"""
    head = [title, f".lib {kit.combined() / 'sky130.lib.spice'} {process}"]
    head += [f".include {path}" for path in includes]
    head += [f".temp {temp}", f".include {block}.spice"]
    body = [line.replace("{vdd}", f"{vdd:g}") for line in lines]
    return "\n".join(head + body + [".end", ""])


def ngspice(folder):
    """Run deck.sp in its folder with one thread; the exit status and everything it printed"""
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise CheckFailed("ngspice is not on the PATH") from error
    except subprocess.TimeoutExpired as error:
        raise CheckFailed(f"ngspice ran past {TIMEOUT} s in {folder}") from error
    return result.returncode, result.stdout + result.stderr


def run(folder, text, netlist, outputs=(), runner=None, block=BLOCK):
    """Write the deck and the block netlist into the run folder, run ngspice and return what it printed

    The files the deck writes are removed first, so that no earlier run's
    output can be read as this one's.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("deck.log", *outputs):
        (folder / old).unlink(missing_ok=True)
    shutil.copy(kit.combined() / "spinit", folder / ".spiceinit")
    (folder / f"{block}.spice").write_text(netlist)
    (folder / "deck.sp").write_text(text)

    # run ngspice and refuse a failed run
    status, output = (runner or ngspice)(folder)
    (folder / "deck.log").write_text(output)
    if status != 0:
        raise CheckFailed(f"ngspice exited {status} in {folder}")
    errors = [line.strip() for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise CheckFailed(f"ngspice reported {errors[0]!r} in {folder}")
    return output


def figures(output, names):
    """Each named figure as the bench printed it, once and finite"""
    printed = {}
    for line in output.splitlines():
        match = PRINTED.match(line.strip())
        if match and match.group(1) in names:
            printed.setdefault(match.group(1), []).append(match.group(2))
    found = {}
    for name in names:
        values = printed.get(name, [])
        if len(values) != 1:
            raise CheckFailed(f"{name} printed {len(values)} times, once is needed")
        if not NUMBER.fullmatch(values[0]) or not math.isfinite(float(values[0])):
            raise CheckFailed(f"{name} printed as {values[0]!r}, not a number")
        found[name] = float(values[0])
    return found
