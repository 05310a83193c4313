import argparse
import re
import sys
from pathlib import Path

from .errors import JetlvfError

COMMENT = ("internal_power tables written again by python3 -m jetlvf.merge from a jetlvf char run of the delay "
           "and power rows; every other group is the library's own.")
EARLIER = re.compile(r"^\s*/\* (Output )?internal_power tables written again by python3 -m jetlvf\.merge .*\*/\n", re.M)


class MergeError(JetlvfError):
    pass


# GROUPS
def closing(text, opening, where):
    """Index of the brace that closes the one at 'opening', skipping comments and strings."""
    depth = 0
    k = opening
    while k < len(text):
        if text.startswith("/*", k):
            end = text.find("*/", k + 2)
            if end < 0:
                break
            k = end + 2
            continue
        char = text[k]
        if char == '"':
            end = text.find('"', k + 1)
            if end < 0:
                break
            k = end + 1
            continue
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return k
        k += 1
    raise MergeError(f"{where}: a group that opens at character {opening} is never closed")


def groups(text, name, where, start=0, end=None):
    """(argument, start, end) of every group 'name (...) {...}' directly or deeper inside text[start:end]."""
    end = len(text) if end is None else end
    head = re.compile(rf"(?<![A-Za-z_]){re.escape(name)}\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{{")
    found = []
    position = start
    while True:
        match = head.search(text, position, end)
        if not match:
            return found
        close = closing(text, match.end() - 1, where)
        if close >= end:
            raise MergeError(f"{where}: {name} ({match.group(1)}) runs past the group around it")
        found.append((match.group(1), match.start(), close + 1))
        position = close + 1


def cells(text, where):
    """(name, start, end) of every cell of the one library group, which must end the text."""
    libraries = groups(text, "library", where)
    if len(libraries) != 1 or text[libraries[0][2]:].strip():
        raise MergeError(f"{where}: not one library group that ends the file")
    _, start, end = libraries[0]
    return groups(text, "cell", where, start + 1, end - 1)


def related_pin(text):
    match = re.search(r"^\s*related_pin\s*:\s*\"([^\"]+)\"\s*;", text, re.M)
    return match.group(1) if match else None


def indexes(text, kinds, where):
    """{table kind: its index_1 and index_2 lines} of the tables of a group."""
    found = {}
    for kind in kinds:
        for _, start, end in groups(text, kind, where):
            found[kind] = re.findall(r"^\s*(index_[12]\s*\(.*\);)\s*$", text[start:end], re.M)
    return found


def power_groups(text, where):
    """{(cell, pin, related pin or None): (start, end)} of every internal_power group."""
    found = {}
    for cell, cell_start, cell_end in cells(text, where):
        for pin, pin_start, pin_end in groups(text, "pin", where, cell_start + 1, cell_end - 1):
            for _, start, end in groups(text, "internal_power", where, pin_start + 1, pin_end - 1):
                key = (cell, pin, related_pin(text[start:end]))
                if key in found:
                    raise MergeError(f"{where}: {name(key)} has two internal_power groups")
                found[key] = (start, end)
    return found


def name(key):
    cell, pin, related = key
    return f"{cell} pin {pin}" + (f" related to {related}" if related else " (input)")


def delay_indexes(text, where):
    """{(cell, pin, related pin): [{"rise_power": index lines of cell_rise, "fall_power": of cell_fall}]}.

    Each timing group of the arc gives one entry, under the energy table that takes its index.
    """
    found = {}
    for cell, cell_start, cell_end in cells(text, where):
        for pin, pin_start, pin_end in groups(text, "pin", where, cell_start + 1, cell_end - 1):
            for _, start, end in groups(text, "timing", where, pin_start + 1, pin_end - 1):
                body = text[start:end]
                tables = indexes(body, ("cell_rise", "cell_fall"), where)
                if tables:
                    found.setdefault((cell, pin, related_pin(body)), []).append(
                        {f"{kind.split('_')[1]}_power": lines for kind, lines in tables.items()})
    return found


# MERGE
def merge(old_text, new_text, where):
    """The old library with each internal_power group taken from the new one, and the names of the new
    library's cells that the old one lacks, which stay out.

    Both libraries must hold the same groups for every cell of the old one. Each new output group's
    index values must be those of a delay table of the same arc in the old library, and each input
    group's those of the old group.
    """
    old = power_groups(old_text, f"{where} (written)")
    new = power_groups(new_text, f"{where} (new)")
    held = {cell for cell, _, _ in cells(old_text, f"{where} (written)")}
    skipped = sorted({cell for cell, _, _ in new if cell not in held})
    new = {key: span for key, span in new.items() if key[0] in held}
    faults = [f"{name(key)}: no internal_power group in the new library" for key in old if key not in new]
    faults += [f"{name(key)}: the written library has no such internal_power group" for key in new if key not in old]
    delays = delay_indexes(old_text, f"{where} (written)")
    for key, (start, end) in new.items():
        if key not in old:
            continue
        energy = indexes(new_text[start:end], ("rise_power", "fall_power"), where)
        if key[2] is None:
            written = [indexes(old_text[old[key][0]:old[key][1]], ("rise_power", "fall_power"), where)]
        else:
            written = delays.get(key, [])
        if not energy or not any(all(table.get(kind) == lines for kind, lines in energy.items()) for table in written):
            faults.append(f"{name(key)}: the new energy tables' index values are not those of the written "
                          f"{'energy' if key[2] is None else 'delay'} tables")
    if faults:
        raise MergeError(f"{where}: " + "; ".join(faults))
    pieces, position = [], 0
    for key, (start, end) in sorted(old.items(), key=lambda item: item[1][0]):
        new_start, new_end = new[key]
        pieces += [old_text[position:start], new_text[new_start:new_end]]
        position = end
    pieces.append(old_text[position:])
    merged = EARLIER.sub("", "".join(pieces))
    head = re.search(r"^library\s*\([^)]*\)\s*\{\n(\s*)/\*.*?\*/\n", merged, re.M)
    if not head:
        raise MergeError(f"{where}: the written library has no comment after its library line")
    note = f"{head.group(1)}/* {COMMENT} */\n"
    return merged[:head.end()] + note + merged[head.end():], skipped


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MergeError(f"{path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jetlvf.merge",
                                     description="write the internal_power groups of new libraries into "
                                                 "written ones")
    parser.add_argument("libs", help="folder of the written USE.lib files, changed in place")
    parser.add_argument("--from", dest="source", required=True, help="folder of the new USE.lib files")
    parser.add_argument("--uses", default="typ,hot125,cold-40")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    merged = {}
    try:
        for use in args.uses.split(","):
            written, new = Path(args.libs) / f"{use}.lib", Path(args.source) / f"{use}.lib"
            merged[written], skipped = merge(read(written), read(new), str(written))
            for cell in skipped:
                print(f"{written}: {cell} is not in the library and stays out")
    except MergeError as error:
        print(f"jetlvf: {error}; nothing written", file=sys.stderr)
        return 2
    for path, text in merged.items():
        temporary = path.with_suffix(".tmp")
        temporary.write_text(text)
    for path in merged:
        path.with_suffix(".tmp").replace(path)
        print(f"{path}: internal_power groups written again from {args.source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
