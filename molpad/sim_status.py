"""Exit status of make sim at a gain code below 7, from what signoff sim printed."""

import argparse
import re
import sys
from pathlib import Path

from molpad import configuration

VERDICT = re.compile(r"^row (\w+), ([^:]*)")


def listed(words):
    words = [str(word) for word in words]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + f" and {words[-1]}"


def codes_text(codes):
    return f"code {listed(sorted(codes))}" if len(codes) == 1 else f"codes {listed(sorted(codes))}"


def preamble(code, rows):
    """What a run below code 7 is judged against, row by row."""
    by_codes = {}
    for name, row in rows.items():
        codes = configuration.row_codes(row)
        by_codes.setdefault("every code" if codes is None else codes_text(codes), []).append(name)
    held = ", and ".join(f"{codes} for {listed(names)}" for codes, names in by_codes.items())
    return (f"at code {code} signoff still judges every row against its own limit, which holds at {held}. "
            f"A row that does not hold at code {code} may read missed, and that does not fail make sim.")


def verdict(text, code, status, rows):
    """(passed, lines) for one bench's run. rows maps each row of the bench to its configuration entry.

    signoff sim judges every row at the code that --at gives, so a row held at
    code 7 alone reads missed at a lower code. Only such a miss is let through.
    A row that was not measured means the bench crashed or printed no figure.
    """
    if status == 0:
        return True, []
    if status != 1:
        return False, [f"signoff sim exited {status}, so the bench did not run"]

    found = {}
    for line in text.splitlines():
        match = VERDICT.match(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2).strip())

    failures, notes = [], []
    for name in rows:
        if name not in found:
            failures.append(f"row {name} got no verdict, so the bench did not run to its figures")
    for name, words in found.items():
        row = rows.get(name)
        if row is None:
            failures.append(f"row {name} is not a row of this bench")
            continue
        codes = configuration.row_codes(row)
        held = codes is None or code in codes
        for word in words:
            if word.startswith("met"):
                continue
            if not word.startswith("missed"):
                failures.append(f"row {name} reads '{word}', so the bench did not give its figure")
            elif held and not row.get("stretch", False):
                failures.append(f"row {name} missed at code {code}, where it holds")
            elif not held:
                notes.append(f"row {name} reads missed against its limit at {codes_text(codes)}, "
                             f"which does not hold at code {code}")
    if failures:
        return False, failures
    if not notes:
        return False, ["signoff sim exited 1 with no row missed or unmeasured, so it failed elsewhere; read its output"]
    return True, notes


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", help="what signoff sim printed")
    parser.add_argument("--bench", required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--status", type=int, help="exit status of signoff sim")
    parser.add_argument("--explain", action="store_true", help="say what the rows are judged against, and read no run")
    parser.add_argument("--config", default="signoff/molpad.toml")
    options = parser.parse_args(arguments)
    if not options.explain and (options.log is None or options.status is None):
        parser.error("a log and --status are needed unless --explain is given")

    try:
        rows = configuration.bench_rows(options.bench, options.config)
        text = "" if options.explain else Path(options.log).read_text()
    except (OSError, configuration.ConfigurationError) as error:
        print(f"make sim: {error}")
        return 1
    if not rows:
        print(f"make sim: {options.config} holds no row of bench {options.bench}")
        return 1

    if options.explain:
        print(f"make sim: {preamble(options.code, rows)}")
        return 0
    passed, lines = verdict(text, options.code, options.status, rows)
    for line in lines:
        print(f"make sim: {line}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
