"""Damaged netlists declared as edits of a hand schematic.

A damaged test input is not a copy of cells/<cell>/<cell>.spice but the name of
its cell and a list of edits (tests/cases/lsdl/damages.toml, tests/cases/char/damages.toml); `damaged(name,
folder)` applies them to the current hand schematic and writes the result into
the test's own folder.  `apply(text, edits)` is the editor itself (test_03 uses
it to show the plan check failing).

Edits (each a table):
  note    = ["line", ...]               comment lines put first, each as "* line"
  comment = ["* old", ...], to = [...]  a run of whole comment lines replaced
  size    = "XDEV", w = .., l = ..      W and/or L of a device (w= and l= then both
                                        written with three decimals)
  model   = "XDEV", to = "sky130_..."   the device's model
  net     = "XDEV", pin = "d"|"g"|"s"|"b", to = "NET"   a net on a device pin
  drop    = "XDEV"                      the device's line removed
  add     = "LINE", after = "XDEV"      a line added after a device (default: before .ends)
  move    = "XDEV", before = "XDEV"     a device's line moved before another's

Every edit must apply (a device, comment or pin that is not there is an error),
so a declaration cannot silently go stale when the schematic changes.
"""
from __future__ import annotations

import tomllib
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
LSDL_DAMAGES = REPO / "tests" / "cases" / "lsdl" / "damages.toml"
PIN = {"d": 1, "g": 2, "s": 3, "b": 4}


def schematic(cell: str) -> Path:
    return REPO / "cells" / cell / f"{cell}.spice"


def _dev_index(lines, dev):
    hits = [i for i, ln in enumerate(lines) if ln.split()[:1] == [dev]]
    if len(hits) != 1:
        raise ValueError(f"device {dev}: {len(hits)} lines in the schematic")
    return hits[0]


def _set(tokens, key, value):
    for i, t in enumerate(tokens):
        if t.lower().startswith(key + "="):
            tokens[i] = f"{key}={value:.3f}"
            return
    raise ValueError(f"{tokens[0]}: no {key}=")


def apply(text: str, edits: list, note: list | None = None) -> str:
    lines = text.splitlines()
    for e in edits:
        if "comment" in e:
            old, new = list(e["comment"]), list(e["to"])
            if not all(ln.startswith("*") for ln in old + new):
                raise ValueError(f"comment edit on lines that are not comments: {old} -> {new}")
            at = [i for i in range(len(lines)) if lines[i:i + len(old)] == old]
            if len(at) != 1:
                raise ValueError(f"comment {old[0]!r}...: found {len(at)} times")
            lines[at[0]:at[0] + len(old)] = new
        elif "size" in e:
            i = _dev_index(lines, e["size"])
            t = lines[i].split()
            kv = {x.split("=")[0].lower(): float(x.split("=")[1]) for x in t if "=" in x}
            _set(t, "w", e.get("w", kv["w"]))
            _set(t, "l", e.get("l", kv["l"]))
            lines[i] = " ".join(t)
        elif "model" in e:
            i = _dev_index(lines, e["model"])
            t = lines[i].split()
            t[5] = e["to"]
            lines[i] = " ".join(t)
        elif "net" in e:
            i = _dev_index(lines, e["net"])
            t = lines[i].split()
            t[PIN[e["pin"]]] = e["to"]
            lines[i] = " ".join(t)
        elif "drop" in e:
            del lines[_dev_index(lines, e["drop"])]
        elif "add" in e:
            if "after" in e:
                i = _dev_index(lines, e["after"]) + 1
            else:
                i = max(k for k, ln in enumerate(lines) if ln.split()[:1] == [".ends"])
            lines.insert(i, e["add"])
        elif "move" in e:
            ln = lines.pop(_dev_index(lines, e["move"]))
            lines.insert(_dev_index(lines, e["before"]), ln)
        else:
            raise ValueError(f"unknown edit {e}")
    head = [f"* {ln}" for ln in (note or [])]
    return "\n".join(head + lines) + "\n"


def declarations(path: Path = LSDL_DAMAGES) -> dict:
    with open(path, "rb") as f:
        return tomllib.load(f)


def damaged_text(name: str, path: Path = LSDL_DAMAGES) -> tuple[str, str]:
    """(cell, damaged netlist text) of the declared damage `name`."""
    d = declarations(path)[name]
    text = apply(schematic(d["cell"]).read_text(), d["edits"], d.get("note"))
    return d["cell"], text


def damaged(name: str, folder, path: Path = LSDL_DAMAGES) -> str:
    """Write the declared damage `name` as <folder>/<cell>.<name>.spice; its path."""
    cell, text = damaged_text(name, path)
    out = Path(folder) / f"{cell}.{name}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return str(out)
