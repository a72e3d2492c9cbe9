"""Cut a release: stamp the version into the header of every Liberty file in
lib/, commit that, and tag it vVERSION (VERSION from pyproject.toml).

    python -m ocsel.release [--root DIR]

Refused (exit 1, nothing written) while unmet.toml holds a row, while the work
tree has uncommitted changes, or when the tag exists already.  The stamp is a
comment on the Liberty file's second line, `/* release: ocsel VERSION */`,
replaced if present; a comment changes no value (libcheck and ocsel.char.compare
read values), and the LEF files stay byte-equal to the ones `make lib` writes.
"""
from __future__ import annotations

import argparse
import glob
import os
import re
import subprocess
import sys
import tomllib

from . import unmet

STAMP = re.compile(r"^/\* release: ocsel \S+ \*/\n", re.M)


def version(root: str) -> str:
    with open(os.path.join(root, "pyproject.toml"), "rb") as f:
        v = tomllib.load(f)["project"]["version"]
    if not re.fullmatch(r"\d+\.\d+\.\d+", v):
        raise SystemExit(f"pyproject.toml: version {v!r} is not MAJOR.MINOR.PATCH")
    return v


def stamp_text(text: str, ver: str) -> str:
    text = STAMP.sub("", text)
    first, nl, rest = text.partition("\n")
    if not first.startswith("/*"):
        raise ValueError("the file does not start with its header comment")
    return f"{first}\n/* release: ocsel {ver} */\n{rest}"


def git(root: str, *args) -> str:
    p = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    if p.returncode:
        raise SystemExit(f"git {' '.join(args)}: {p.stderr.strip()}")
    return p.stdout


def release(root: str) -> str:
    rows = unmet.load(os.path.join(root, "unmet.toml"))
    if rows:
        raise SystemExit(f"release refused: unmet.toml holds {len(rows)} row(s) "
                         f"({', '.join(list(rows)[:3])}{', ...' if len(rows) > 3 else ''})")
    ver = version(root)
    tag = f"v{ver}"
    if git(root, "status", "--porcelain"):
        raise SystemExit("release refused: the work tree has uncommitted changes")
    if git(root, "tag", "--list", tag).strip():
        raise SystemExit(f"release refused: tag {tag} exists")
    libs = sorted(glob.glob(os.path.join(root, "lib", "*.lib")))
    if not libs:
        raise SystemExit(f"release refused: no Liberty in {root}/lib")
    new = {}
    for p in libs:
        try:
            new[p] = stamp_text(open(p).read(), ver)
        except ValueError as e:
            raise SystemExit(f"release refused: {p}: {e}") from None
    for p, text in new.items():         # all checked first: no half-stamped lib/
        with open(p, "w") as f:
            f.write(text)
    git(root, "add", *libs)
    git(root, "commit", "-q", "-m", f"release {tag}: version stamp in lib/*.lib")
    git(root, "tag", "-a", tag, "-m", f"ocsel {ver}")
    return tag


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--root", default=unmet.ROOT)
    a = ap.parse_args(argv)
    try:
        tag = release(os.path.abspath(a.root))
    except unmet.UnmetError as e:
        raise SystemExit(f"release refused: {e}") from None
    print(f"released {tag}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
