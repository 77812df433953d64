"""Corners and rows of a signoff configuration, with the files it includes."""

import argparse
import sys
import tomllib
from pathlib import Path

from molpad.bench import ROOT


class ConfigurationError(RuntimeError):
    """A configuration that is missing, unreadable or lacks what is asked of it."""


def load(path, root=ROOT):
    """Corners and rows of a configuration and of every file it includes, includes first."""
    try:
        table = tomllib.loads((Path(root) / path).read_text())
    except OSError as error:
        raise ConfigurationError(f"can't read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigurationError(f"can't read {path}: {error}") from None
    corners, rows = [], []
    include = table.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        found = load(name, root)
        corners += found["corner"]
        rows += found["spec"]
    corners += table.get("corner", [])
    rows += table.get("spec", [])
    names = [corner.get("name") for corner in corners]
    if not all(isinstance(name, str) and name for name in names):
        raise ConfigurationError(f"{path}: a corner has no name")
    return {"corner": corners, "spec": rows}


def corner_names(path, root=ROOT):
    names = [corner["name"] for corner in load(path, root)["corner"]]
    if not names:
        raise ConfigurationError(f"{path} and its includes hold no corner")
    return names


def check_corner(name, path, root=ROOT):
    names = corner_names(path, root)
    if name not in names:
        raise ConfigurationError(f"CORNER={name} is not a corner of {path}, which holds {', '.join(names)}")


def row_codes(row):
    """The gain codes at which a row holds, or None where its `at` sets no code."""
    code = row.get("at", {}).get("code")
    if code is None:
        return None
    return {int(value) for value in (code if isinstance(code, list) else [code])}


def bench_rows(bench, path, root=ROOT):
    """Every row whose figure the bench prints, by name."""
    return {row["name"]: row for row in load(path, root)["spec"] if row.get("figure", "").split(".")[0] == bench}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("--check", metavar="CORNER", help="fail unless the configuration holds this corner")
    options = parser.parse_args(arguments)
    try:
        if options.check is not None:
            check_corner(options.check, options.config)
        else:
            print(",".join(corner_names(options.config)))
    except ConfigurationError as error:
        print(error)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
