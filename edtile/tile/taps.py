"""Tap check of a placed block"""

import argparse
import re
import sys
import traceback
from dataclasses import dataclass

from edtile.template import PAL3V3
from edtile.tile.lef import LefError, read_macros

TAP = "tap"

# distance units that DEF 5.8 allows
DEF_UNITS = (100, 200, 400, 800, 1000, 2000, 4000, 8000, 10000, 20000)

ORIENTS = ("N", "S", "E", "W", "FN", "FS", "FE", "FW")

# A cell may also be mirrored about the y axis in its row, since the site has SYMMETRY Y. Rows turned by 90 degrees
# are not read at all.
ROW_ORIENTS = {"N": ("N", "FN"), "FN": ("N", "FN"), "FS": ("FS", "S"), "S": ("FS", "S")}

SECTIONS = (
    "PROPERTYDEFINITIONS", "VIAS", "STYLES", "NONDEFAULTRULES", "REGIONS", "COMPONENTS",
    "PINS", "PINPROPERTIES", "BLOCKAGES", "SLOTS", "FILLS", "SPECIALNETS", "NETS", "SCANCHAINS", "GROUPS",
)

COMPONENT_OPTIONS = (
    "EEQMASTER", "SOURCE", "MASKSHIFT", "HALO", "ROUTEHALO", "WEIGHT", "REGION", "PROPERTY", "FOREIGN", "GENERATE",
)

_TOKEN = re.compile(r'"[^"]*"|[();]|[^\s();"]+|"')
_INTEGER = re.compile(r"-?\d+")


class TapError(ValueError):
    pass


@dataclass
class Row:
    name: str
    site: str
    x: int
    y: int
    orient: str
    count: int
    step: int
    line: int

    @property
    def end(self):
        return self.x + self.count * self.step


@dataclass
class Component:
    name: str
    macro: str
    x: int
    y: int
    orient: str
    line: int


@dataclass
class Placement:
    path: str
    units: int
    rows: list
    components: list


@dataclass(frozen=True)
class Finding:
    subject: str
    text: str

    def __str__(self):
        return self.text


@dataclass
class _Cell:
    name: str
    macro: str
    start: float
    end: float


def _read_text(path, kind):
    try:
        with open(path, encoding="utf-8") as source:
            return source.read()
    except OSError as error:
        raise TapError(f"{path}: cannot read the {kind}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise TapError(f"{path}: cannot read the {kind}: not a text file") from None


def _tokens(text):
    """Tokens of a LEF or DEF text with their line numbers, without comments."""
    tokens = []
    for number, line in enumerate(text.splitlines(), 1):
        for match in _TOKEN.finditer(line):
            token = match.group()
            if token.startswith("#"):
                break
            tokens.append((token, number))
    return tokens


def _integer(path, token, line, what):
    if not _INTEGER.fullmatch(token):
        raise TapError(f"{path} line {line}: cannot read {what} {token!r}, an integer was expected")
    return int(token)


def _statement(path, tokens, index):
    """The tokens from index up to the next ';', and the index after it."""
    start = index
    while index < len(tokens) and tokens[index][0] != ";":
        index += 1
    if index == len(tokens):
        word, line = tokens[start]
        raise TapError(f"{path} line {line}: {word} statement has no ';'")
    return tokens[start:index], index + 1


def _skip_section(path, tokens, index):
    """The index after the END of the section that starts at index."""
    word, line = tokens[index]
    ending = ["ENDEXT"] if word == "BEGINEXT" else ["END", word]
    for position in range(index + 1, len(tokens) - len(ending) + 1):
        if [token for token, _ in tokens[position:position + len(ending)]] == ending:
            return position + len(ending)
    raise TapError(f"{path} line {line}: {word} section has no {' '.join(ending)}")


def _read_units(path, statement):
    words = [token for token, _ in statement]
    line = statement[0][1]
    if len(words) != 4 or words[1:3] != ["DISTANCE", "MICRONS"]:
        raise TapError(f"{path} line {line}: cannot read {' '.join(words)!r}, UNITS DISTANCE MICRONS n expected")
    units = _integer(path, words[3], line, "the DEF units")
    if units not in DEF_UNITS:
        raise TapError(f"{path} line {line}: DEF units of {units} per um are not read, only "
                       f"{', '.join(str(value) for value in DEF_UNITS)}")
    return units


def _read_row(path, statement):
    words = [token for token, _ in statement]
    line = statement[0][1]
    if len(words) < 6:
        raise TapError(f"{path} line {line}: cannot read ROW statement {' '.join(words)!r}")
    name, site = words[1], words[2]
    x = _integer(path, words[3], line, f"the x of row {name}")
    y = _integer(path, words[4], line, f"the y of row {name}")
    orient = words[5]
    if orient not in ROW_ORIENTS:
        raise TapError(f"{path} line {line}: row {name} is {orient}, only rows in N, FN, FS or S are read")

    # the end of a row comes from DO and STEP, so both are needed
    repeat = words[6:13]
    if len(repeat) < 7 or repeat[0] != "DO" or repeat[2] != "BY" or repeat[4] != "STEP":
        raise TapError(f"{path} line {line}: row {name} needs DO n BY 1 STEP x 0 to give its end")
    count = _integer(path, repeat[1], line, f"the DO of row {name}")
    across = _integer(path, repeat[3], line, f"the BY of row {name}")
    step = _integer(path, repeat[5], line, f"the STEP of row {name}")
    rise = _integer(path, repeat[6], line, f"the STEP of row {name}")
    if count < 1 or across != 1 or step <= 0 or rise != 0:
        raise TapError(f"{path} line {line}: row {name} is DO {count} BY {across} STEP {step} {rise}, "
                       f"only horizontal rows of one or more sites are read")
    rest = words[13:]
    if rest and rest[0] != "+":
        raise TapError(f"{path} line {line}: cannot read {' '.join(rest)!r} after row {name}")
    return Row(name, site, x, y, orient, count, step, line)


def _read_component(path, statement):
    line = statement[0][1]
    words = [token for token, _ in statement]
    text = " ".join(words)
    if len(words) < 3 or words[0] != "-" or words[1] == "+" or words[2] == "+":
        raise TapError(f"{path} line {line}: cannot read component {text!r}")
    name, macro = words[1], words[2]

    # split the options at each +
    options = []
    for token, token_line in statement[3:]:
        if token == "+":
            options.append([])
        elif not options:
            raise TapError(f"{path} line {token_line}: cannot read {token!r} in component {name}")
        else:
            options[-1].append((token, token_line))

    placement = None
    for option in options:
        if not option:
            raise TapError(f"{path} line {line}: empty option in component {name}")
        key, key_line = option[0]
        arguments = [token for token, _ in option[1:]]
        if key in ("FIXED", "PLACED", "COVER"):
            if (len(arguments) != 5 or arguments[0] != "(" or arguments[3] != ")" or arguments[4] not in ORIENTS
                    or not _INTEGER.fullmatch(arguments[1]) or not _INTEGER.fullmatch(arguments[2])):
                raise TapError(f"{path} line {key_line}: cannot read the placement of {name}: "
                               f"{key} {' '.join(arguments)}")
            if placement:
                raise TapError(f"{path} line {key_line}: component {name} is placed twice")
            placement = (int(arguments[1]), int(arguments[2]), arguments[4])
        elif key == "UNPLACED":
            raise TapError(f"{path} line {key_line}: component {name} is UNPLACED")
        elif key not in COMPONENT_OPTIONS:
            raise TapError(f"{path} line {key_line}: cannot read option +{key} of component {name}")
    if placement is None:
        raise TapError(f"{path} line {line}: component {name} has no placement")
    return Component(name, macro, *placement, line)


def _read_components(path, tokens, index):
    """The components of the section that starts at index, and the index after its END."""
    statement, index = _statement(path, tokens, index)
    line = statement[0][1]
    if len(statement) != 2:
        raise TapError(f"{path} line {line}: cannot read {' '.join(token for token, _ in statement)!r}")
    declared = _integer(path, statement[1][0], line, "the number of COMPONENTS")

    components = []
    while True:
        if index >= len(tokens):
            raise TapError(f"{path} line {line}: COMPONENTS section has no END COMPONENTS")
        word, word_line = tokens[index]
        if word == "END" and index + 1 < len(tokens) and tokens[index + 1][0] == "COMPONENTS":
            break
        if word != "-":
            raise TapError(f"{path} line {word_line}: cannot read {word!r} in the COMPONENTS section")
        statement, index = _statement(path, tokens, index)
        components.append(_read_component(path, statement))

    if len(components) != declared:
        raise TapError(f"{path} line {line}: COMPONENTS declares {declared} components, the section holds "
                       f"{len(components)}")
    return components, index + 2


def read_def(path):
    """The units, rows and components of a placed DEF.

    Every other section is skipped. A DEF without UNITS, ROW, COMPONENTS or END DESIGN fails, and so does any
    statement of the rows and components that cannot be read.
    """
    tokens = _tokens(_read_text(path, "DEF"))
    units = None
    rows = []
    components = None
    ended = False

    index = 0
    while index < len(tokens):
        word, line = tokens[index]
        if word == "END" and index + 1 < len(tokens) and tokens[index + 1][0] == "DESIGN":
            ended = True
            break
        if word == "COMPONENTS":
            if components is not None:
                raise TapError(f"{path} line {line}: a second COMPONENTS section")
            components, index = _read_components(path, tokens, index)
        elif word in SECTIONS or word == "BEGINEXT":
            index = _skip_section(path, tokens, index)
        else:
            statement, index = _statement(path, tokens, index)
            if word == "UNITS":
                units = _read_units(path, statement)
            elif word == "ROW":
                rows.append(_read_row(path, statement))

    if not ended:
        raise TapError(f"{path}: no END DESIGN, the DEF may be cut short")
    if units is None:
        raise TapError(f"{path}: no UNITS DISTANCE MICRONS")
    if not rows:
        raise TapError(f"{path}: no ROW")
    if not components:
        raise TapError(f"{path}: no COMPONENTS")
    for kind, items in (("row", rows), ("component", components)):
        seen = {}
        for item in items:
            if item.name in seen:
                raise TapError(f"{path} line {item.line}: {kind} {item.name} again, first on line {seen[item.name]}")
            seen[item.name] = item.line
    return Placement(str(path), units, rows, components)


def read_sizes(lef_paths):
    """The SIZE of every macro of the LEFs, as (width, height) in um."""
    if not lef_paths:
        raise TapError("no LEF given")
    try:
        macros = read_macros(lef_paths)
    except LefError as error:
        raise TapError(str(error)) from None
    return {name: (macro.width, macro.height) for name, macro in macros.items()}


def _um(value, units):
    return f"{value / units:.4f}".rstrip("0").rstrip(".")


def _distance(start, end, centres):
    """The largest distance from a point of [start, end] to the nearest of the sorted centres."""
    points = [start, end]
    points += [(left + right) / 2 for left, right in zip(centres, centres[1:]) if start < (left + right) / 2 < end]
    return max(min(abs(point - centre) for centre in centres) for point in points)


def check(placement, sizes, template=PAL3V3, tap=TAP, report=None):
    """Findings of the tap policy of the row template on a placement.

    Every row needs a `tap` as its first cell at its start x and as its last cell ending at its end x, and
    neighbouring taps of a row at most `tap_pitch_max` apart, centre to centre. Every cell must lie within
    `latchup_distance` of a tap centre of its own row: the distance of a cell is the greatest distance from a point
    of its horizontal extent to the nearest tap centre, so the cell ends and the midpoints between tap centres
    inside the cell are measured. Only horizontal distance within a row counts; a tap of the row above or below
    is not taken into account. Components in no row, overlapping components and macros without a LEF size are
    found too.

    `report` is called with one line for each row as it is checked.
    """
    units = placement.units
    if tap not in sizes:
        raise TapError(f"no LEF gives the size of the tap cell {tap}, pass its LEF")
    pitch_max = round(template.tap_pitch_max * units, 6)
    latchup = round(template.latchup_distance * units, 6)
    site_width = round(template.site_width * units, 6)
    findings = []

    # check the rows against the template
    for row in placement.rows:
        if row.site != template.name:
            findings.append(Finding(row.name, f"{row.name}: site {row.site}, not {template.name}"))
        if row.step != site_width:
            findings.append(Finding(row.name, f"{row.name}: step {_um(row.step, units)} um, not the site width "
                                              f"{_um(site_width, units)} um"))

    # place each component in its row
    members = {row.name: [] for row in placement.rows}
    for component in placement.components:
        label = f"{component.name} ({component.macro})"
        if component.macro not in sizes:
            findings.append(Finding(component.name, f"{label} has no LEF size"))
            continue
        start = component.x
        end = component.x + round(sizes[component.macro][0] * units, 6)
        level = [row for row in placement.rows if row.y == component.y]
        fitting = [row for row in level if component.orient in ROW_ORIENTS[row.orient]]
        home = next((row for row in fitting if row.x <= start and end <= row.end), None)
        if home:
            members[home.name].append(_Cell(component.name, component.macro, start, end))
            continue
        partly = [row for row in fitting if start < row.end and end > row.x]
        if partly:
            row = partly[0]
            text = (f"{label} from x {_um(start, units)} to {_um(end, units)} um reaches outside {row.name}, "
                    f"which runs from {_um(row.x, units)} to {_um(row.end, units)} um")
        elif level and not fitting:
            text = f"{label} is {component.orient} at the y of {level[0].name}, which is {level[0].orient}"
        else:
            text = (f"{label} at x {_um(component.x, units)} y {_um(component.y, units)} um {component.orient} "
                    f"sits in no row")
        findings.append(Finding(component.name, text))

    for row in placement.rows:
        cells = sorted(members[row.name], key=lambda cell: (cell.start, cell.end))
        taps = [cell for cell in cells if cell.macro == tap]
        centres = [(cell.start + cell.end) / 2 for cell in taps]

        # check the taps at the row ends
        if not cells:
            findings.append(Finding(row.name, f"{row.name}: no {tap} at either end, the row is empty"))
        else:
            first = cells[0]
            if first.macro != tap or first.start != row.x:
                findings.append(Finding(row.name, f"{row.name}: no {tap} at its start x {_um(row.x, units)} um, "
                                                  f"the first cell is {first.name} ({first.macro}) at "
                                                  f"{_um(first.start, units)} um"))
            last = max(cells, key=lambda cell: (cell.end, cell.macro == tap))
            if last.macro != tap or last.end != row.end:
                findings.append(Finding(row.name, f"{row.name}: no {tap} ending at its end x {_um(row.end, units)} um, "
                                                  f"the last cell is {last.name} ({last.macro}) ending at "
                                                  f"{_um(last.end, units)} um"))

        # check the tap pitch
        for (left, left_centre), (right, right_centre) in zip(zip(taps, centres), zip(taps[1:], centres[1:])):
            if right_centre - left_centre > pitch_max:
                findings.append(Finding(row.name, f"{row.name}: taps {left.name} and {right.name} are "
                                                  f"{_um(right_centre - left_centre, units)} um apart, over "
                                                  f"{_um(pitch_max, units)} um"))

        # find overlaps
        reach = None
        for cell in cells:
            if reach and cell.start < reach.end:
                overlap = min(reach.end, cell.end) - cell.start
                findings.append(Finding(cell.name, f"{reach.name} ({reach.macro}) and {cell.name} ({cell.macro}) "
                                                   f"overlap by {_um(overlap, units)} um in {row.name}"))
            if reach is None or cell.end > reach.end:
                reach = cell

        # measure each cell against the nearest tap
        largest = None
        for cell in cells:
            label = f"{cell.name} ({cell.macro}) in {row.name}"
            if not centres:
                findings.append(Finding(cell.name, f"{label} has no {tap} in its row"))
                continue
            distance = _distance(cell.start, cell.end, centres)
            largest = distance if largest is None else max(largest, distance)
            if distance > latchup:
                findings.append(Finding(cell.name, f"{label} is {_um(distance, units)} um from the nearest {tap}, "
                                                   f"over {_um(latchup, units)} um"))

        if report:
            names = " ".join(cell.name for cell in taps) or "none"
            spread = f"no {tap}" if largest is None else f"largest distance {_um(largest, units)} um"
            report(f"{row.name} {row.orient} y {_um(row.y, units)} um: {len(cells)} cells, taps {names}, {spread}")
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m edtile.tile.taps", description="Check the taps of a placed DEF.")
    parser.add_argument("def_path", metavar="DEF")
    parser.add_argument("lef_paths", metavar="LEF", nargs="+")
    parser.add_argument("--tap", default=TAP, help="name of the tap cell")
    arguments = parser.parse_args(argv)

    try:
        placement = read_def(arguments.def_path)
        sizes = read_sizes(arguments.lef_paths)
        findings = check(placement, sizes, PAL3V3, arguments.tap, report=print)
    except TapError as error:
        print(f"tap check error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        traceback.print_exc()
        print(f"tap check error: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    for finding in findings:
        print(finding)
    if findings:
        print(f"tap check failed: {len(findings)} findings")
        return 1
    print(f"tap check: {len(placement.rows)} rows, {len(placement.components)} cells, no finding")
    return 0


if __name__ == "__main__":
    sys.exit(main())
