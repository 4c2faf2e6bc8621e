import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

CORNER_PARAMETERS = ("vdd", "vrefp", "vrefn")
PARAMETER_LINE = re.compile(r"^\s*(\.param|alterparam)\b(.*)$", re.IGNORECASE)
TEMPERATURE_LINE = re.compile(r"^\s*(\.temp\b|\.options?\b.*\btemp\s*=)", re.IGNORECASE)
ASSIGNED_NAME = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=")


class DeckError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].strip()
        if line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def corner_overrides(text):
    found = []
    for line in logical_lines(text):
        parameters = PARAMETER_LINE.match(line)
        if parameters:
            names = {name.lower() for name in ASSIGNED_NAME.findall(parameters.group(2))}
            found += [f"{parameters.group(1).lower()} {name}" for name in CORNER_PARAMETERS if name in names]
        elif TEMPERATURE_LINE.match(line):
            found.append(".temp")
    return found


def check_decks(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise DeckError(f"{folder} is not a readable folder")
    decks = sorted(folder.glob("*.sp"))
    if not decks:
        raise DeckError(f"{folder} holds no deck")
    faults = []
    for deck in decks:
        try:
            text = deck.read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            raise DeckError(f"{deck.name} cannot be read: {error}") from error
        faults += [f"{deck.name}: {line}" for line in corner_overrides(text)]
    return faults


CLEAN_DECK = """Clean deck
.param vin_volts=1.2 stretch=0
vdd avdd 0 {vdd}
* .param vdd=1.8 in a comment is harmless
.control
alterparam vin_volts = 0.9
.endc
.end
"""


def test_project_decks_set_no_supply_reference_or_temperature():
    assert check_decks(ROOT / "benches") == []


def test_clean_deck_passes(tmp_path):
    (tmp_path / "clean.sp").write_text(CLEAN_DECK)
    assert check_decks(tmp_path) == []


@pytest.mark.parametrize("line, expected", [
    (".param vdd=1.8 vrefp=1.4 vrefn=0.4", [".param vdd", ".param vrefp", ".param vrefn"]),
    (".param vrefn=0.4 vrefp=1.4 vdd=1.8", [".param vdd", ".param vrefp", ".param vrefn"]),
    (".PARAM   VRefP =  1.4", [".param vrefp"]),
    ("  .Param x=1  Vdd\t= 1.62", [".param vdd"]),
    (".param x=1\n+ vrefn=0.4", [".param vrefn"]),
    ("alterparam vdd = 1.8", ["alterparam vdd"]),
    (".temp 27", [".temp"]),
    ("  .TEMP   -40", [".temp"]),
    (".options reltol=1e-4 TEMP = 105", [".temp"]),
])
def test_override_is_caught(tmp_path, line, expected):
    (tmp_path / "clean.sp").write_text(CLEAN_DECK)
    (tmp_path / "fixed.sp").write_text(CLEAN_DECK.replace(".control", line + "\n.control"))
    assert check_decks(tmp_path) == [f"fixed.sp: {item}" for item in expected]


def test_similar_names_are_not_overrides(tmp_path):
    (tmp_path / "deck.sp").write_text(CLEAN_DECK.replace(".control", ".param vdd_half=0.9 myvdd=1\n.temperature_note\n.control"))
    assert check_decks(tmp_path) == []


def test_missing_folder_fails(tmp_path):
    with pytest.raises(DeckError, match="not a readable folder"):
        check_decks(tmp_path / "nowhere")


def test_file_in_place_of_folder_fails(tmp_path):
    (tmp_path / "benches").write_text("not a folder")
    with pytest.raises(DeckError, match="not a readable folder"):
        check_decks(tmp_path / "benches")


def test_empty_folder_fails(tmp_path):
    (tmp_path / "notes.txt").write_text("no deck here")
    with pytest.raises(DeckError, match="holds no deck"):
        check_decks(tmp_path)


def test_undecodable_deck_fails(tmp_path):
    (tmp_path / "clean.sp").write_text(CLEAN_DECK)
    (tmp_path / "binary.sp").write_bytes(b"\xff\xfe\x00\x81 binary")
    with pytest.raises(DeckError, match="binary.sp cannot be read"):
        check_decks(tmp_path)
