#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

# Kit devices whose models draw mismatch unless the instance sets mm_ok=0
MISMATCH_DEVICES = {
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
    "rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim",
}
# Kit elements that carry no mismatch
PLAIN_DEVICES = {"cparasitic"}


class QuietError(Exception):
    pass


# READING

def statements(path, seen=()):
    # Yields (code, comment) for each statement, with .include files read in place.
    path = Path(path)
    if not path.is_file():
        raise QuietError(f"{path}: missing")
    if path.resolve() in seen:
        raise QuietError(f"{path}: includes itself")
    seen = seen + (path.resolve(),)

    current = None
    held = []
    for line in path.read_text().splitlines() + ["."]:
        stripped = line.strip()

        # comment lines may sit between a statement and its continuation
        if not stripped or stripped.startswith("*"):
            if stripped:
                held.append(stripped[1:].strip())
            continue
        if stripped.startswith("+"):
            if current is None:
                raise QuietError(f"{path}: continuation line with no statement: {stripped}")
            code, comment = split_comment(stripped[1:])
            current[0].append(code)
            if comment:
                current[1].append(comment)
            continue

        if current is not None:
            code = " ".join(part.strip() for part in current[0] if part.strip())
            keyword = code.split(None, 1)[0].lower() if code else ""
            if keyword in (".include", ".inc"):
                yield from statements(include_path(code, path), seen)
            else:
                yield code, " ".join(current[1])
        for comment in held:
            yield "", comment
        held = []
        code, comment = split_comment(stripped)
        current = ([code], [comment] if comment else [])


def split_comment(text):
    # ngspice takes ';' anywhere and '$' after a blank as the start of an inline comment.
    match = re.search(r";|(?:^|\s)\$", text)
    if not match:
        return text.rstrip(), ""
    start = match.start()
    return text[:start].rstrip(), text[match.end():].strip()


def include_path(code, including):
    parts = code.split(None, 1)
    if len(parts) != 2:
        raise QuietError(f"{including}: .include without a file")
    name = parts[1].strip().strip("'\"")
    target = Path(name)
    if not target.is_absolute():
        target = including.parent / target
    return target


def tokens(code):
    # Whitespace splits tokens except inside braces or quotes, and 'a = b' is joined to 'a=b'.
    found = []
    word = ""
    depth = 0
    quote = None
    for char in code:
        if quote:
            word += char
            if char == quote:
                quote = None
        elif char in "'\"":
            word += char
            quote = char
        elif char == "{":
            depth += 1
            word += char
        elif char == "}":
            depth -= 1
            word += char
        elif char.isspace() and depth == 0:
            if word:
                found.append(word)
            word = ""
        else:
            word += char
    if depth or quote:
        raise QuietError(f"unbalanced braces or quotes in: {code}")
    if word:
        found.append(word)

    joined = []
    for token in found:
        if joined and (token.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += token
        else:
            joined.append(token)
    return joined


def model_index(words):
    # The subcircuit name is the last token before the first parameter.
    words = [word for word in words if word.lower() != "params:"]
    for index, word in enumerate(words):
        if "=" in word:
            return index - 1
    return len(words) - 1


# WRITING

def quiet_cell(path, cell, quiet):
    parsed = list(statements(path))
    local = set()
    for code, _ in parsed:
        words = tokens(code)
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            local.add(words[1].lower())
    if cell.lower() not in local:
        raise QuietError(f"{path}: no .subckt {cell}")

    # Every cell's netlist carries its own copy of the blocks that it includes, and ngspice keeps
    # the first definition of a name, so helper blocks get the cell's name as a suffix.
    def rename(name):
        lowered = name.lower()
        if lowered in local and lowered != cell.lower():
            return f"{name}_{cell}"
        return name

    output = []
    changed = 0
    for code, comment in parsed:
        words = tokens(code)
        if words:
            keyword = words[0].lower()
            if keyword in (".subckt", ".ends") and len(words) > 1:
                words[1] = rename(words[1])
            elif keyword.startswith("x"):
                index = model_index(words)
                if index < 1:
                    raise QuietError(f"{path}: no subcircuit name in: {code}")
                model = words[index].lower()
                if model in MISMATCH_DEVICES:
                    if quiet:
                        words = [word for word in words if not word.lower().startswith("mm_ok=")]
                        words.append("mm_ok=0")
                        changed += 1
                elif model in local:
                    words[index] = rename(words[index])
                elif model not in PLAIN_DEVICES:
                    raise QuietError(f"{path}: '{words[index]}' is neither a kit device nor "
                                     f"a block of the cell, in: {code}")
        line = " ".join(words)
        if comment:
            line = f"{line} ; {comment}" if line else f"* {comment}"
        output.append(line)

    if quiet and changed == 0:
        raise QuietError(f"{path}: no kit device line to quiet")
    return "\n".join(output) + "\n", changed


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Copy cells into a folder with mismatch off (mm_ok=0) in all but the noisy ones.")
    parser.add_argument("--library", default="cells", help="folder of the cell files")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--noisy", nargs="*", default=[], help="cells that keep their mismatch")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        unknown = sorted(set(args.noisy) - set(args.cells))
        if unknown:
            raise QuietError(f"noisy cell not in the list: {', '.join(unknown)}")
        out = Path(args.out)
        written = {}
        for cell in args.cells:
            quiet = cell not in args.noisy
            written[cell] = quiet_cell(Path(args.library) / f"{cell}.spice", cell, quiet)
        out.mkdir(parents=True, exist_ok=True)
        for cell, (text, changed) in written.items():
            (out / f"{cell}.spice").write_text(text)
            state = f"quiet, {changed} devices" if cell not in args.noisy else "noisy"
            print(f"{cell}: {state}")
    except (QuietError, OSError) as error:
        print(f"quiet_cells.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
