import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wevolt import build
from wevolt.library import CELLS
from wevolt.rules import RuleError, kit_root
from wevolt.template import TEMPLATE

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = Path(__file__).with_name("pin_access.tcl")
CASES = ROOT / "tests" / "cases" / "lef"
UP, TAP, FILL = "wevolt_upshift_1", "wevolt_tap", "wevolt_fill_1"
DRAWN = tuple(CELLS)
CASE_CELLS = (UP, TAP, FILL)

# the template gives each signal pin two crossings of Metal2 and Metal1 tracks at least
LEAST_ACCESS = 2
ORIENTATIONS = ("R0", "MX", "MY", "R180")

# the row template's routing tracks, which the block makes too
TRACKS = {"HORIZONTAL_PITCH": TEMPLATE.track_pitch, "HORIZONTAL_OFFSET": TEMPLATE.m1_offset,
          "VERTICAL_PITCH": TEMPLATE.site_width, "VERTICAL_OFFSET": TEMPLATE.m2_offset}

NO_ACCESS = re.compile(r"\[ERROR DRT-0073\] No access point for (\S+)/(\S+) ")


class PinAccessError(Exception):
    def __init__(self, message, pins=()):
        super().__init__(message)
        self.pins = tuple(pins)


def instance_names(cells):
    return {f"u_{cell}_{orientation}": (cell, orientation) for cell in cells for orientation in ORIENTATIONS}


def parse_report(text, cells):
    """Access point counts by (cell, orientation, pin) from the lines that pin_access.tcl prints."""
    instances = instance_names(cells)
    pins = {}
    counts = {}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("cell", "access", "end"):
            continue
        if ended:
            raise PinAccessError(f"line {number} follows the end line: {line!r}")

        if words[0] == "cell":
            if len(words) < 2 or words[1] not in cells:
                raise PinAccessError(f"line {number} is not a cell line for {', '.join(cells)}: {line!r}")
            if words[1] in pins:
                raise PinAccessError(f"line {number} lists the pins of {words[1]} a second time: {line!r}")
            pins[words[1]] = tuple(words[2:])
        elif words[0] == "access":
            if len(words) != 4 or words[1] not in instances or not words[3].isdigit():
                raise PinAccessError(f"line {number} is not 'access INSTANCE PIN COUNT': {line!r}")
            cell, orientation = instances[words[1]]
            if words[2] not in pins.get(cell, ()):
                raise PinAccessError(f"line {number} gives {words[2]}, which no cell line lists as a signal pin of "
                                     f"{cell}: {line!r}")
            key = (cell, orientation, words[2])
            if key in counts:
                raise PinAccessError(f"line {number} counts {words[1]} {words[2]} a second time: {line!r}")
            counts[key] = int(words[3])
        else:
            if len(words) != 1:
                raise PinAccessError(f"line {number} is not a bare end line: {line!r}")
            ended = True

    if not ended:
        raise PinAccessError("the report has no end line, so it was cut short")
    unlisted = [cell for cell in cells if cell not in pins]
    if unlisted:
        raise PinAccessError(f"the report has no cell line for {', '.join(unlisted)}")
    expected = [(cell, orientation, pin) for cell in cells for orientation in ORIENTATIONS for pin in pins[cell]]
    missing = [f"u_{cell}_{orientation} {pin}" for cell, orientation, pin in expected
               if (cell, orientation, pin) not in counts]
    if missing:
        raise PinAccessError(f"the report has no access line for {', '.join(missing)}")
    return counts


def blocked_pins(output, cells):
    instances = instance_names(cells)
    blocked = []
    for instance, pin in NO_ACCESS.findall(output):
        if instance not in instances:
            raise PinAccessError(f"openroad finds no access point for {instance}/{pin}, an instance it was not given")
        blocked.append((*instances[instance], pin))
    return blocked


def run_pin_access(lef, cells, folder):
    """Run pin_access.tcl on the cells of a library LEF in folder; return its access point counts.

    The script takes the LEF, the cells and the tracks from PIN_ACCESS_* environment variables and the
    kit from PDK_ROOT, and writes its netlist into the folder it runs in.
    """
    openroad = shutil.which("openroad")
    if not openroad:
        raise PinAccessError("openroad is not on PATH")
    lef = Path(lef).resolve()
    if not lef.is_file():
        raise PinAccessError(f"no LEF file at {lef}")
    try:
        kit_root()
    except RuleError as error:
        raise PinAccessError(str(error)) from None

    environment = {**os.environ, "PIN_ACCESS_LEF": str(lef), "PIN_ACCESS_CELLS": " ".join(cells)}
    environment.update({f"PIN_ACCESS_{name}": str(value) for name, value in TRACKS.items()})
    command = [openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)]
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log = Path(folder) / "pin_access.log"
    log.write_text(output)

    if result.returncode != 0:
        blocked = blocked_pins(output, cells)
        if blocked:
            by_pin = {}
            for cell, orientation, pin in sorted(blocked, key=lambda item: ORIENTATIONS.index(item[1])):
                by_pin.setdefault((cell, pin), []).append(orientation)
            named = "; ".join(f"{pin} of {cell} in {', '.join(orientations)}"
                              for (cell, pin), orientations in by_pin.items())
            raise PinAccessError(f"no access point on {named} in {lef} (log {log})", blocked)
        errors = [line for line in output.splitlines() if "ERROR" in line or line.startswith("Error:")]
        raise PinAccessError(f"openroad exited with status {result.returncode} on {lef}: "
                             f"{' | '.join(errors) or 'no error line'} (log {log})")
    try:
        return parse_report(result.stdout, cells)
    except PinAccessError as error:
        raise PinAccessError(f"{error} (log {log})") from None


def build_lef(folder):
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    steps = [
        ["-m", "wevolt.build", "--out", str(folder / "gds"), *DRAWN],
        ["-m", "wevolt.lef", "--gds", str(folder / "gds"), "--out", str(folder / "lef"), *DRAWN],
    ]
    for step in steps:
        result = subprocess.run([sys.executable, *step], cwd=ROOT, env=environment, capture_output=True, text=True)
        assert result.returncode == 0, f"python {' '.join(step)} failed: {result.stderr}"
    return folder / "lef" / "wevolt.lef"


def report(counts):
    lines = ["cell wevolt_upshift_1 A Y", "cell wevolt_tap", "cell wevolt_fill_1"]
    lines += [f"access u_{cell}_{orientation} {pin} {count}" for (cell, orientation, pin), count in counts.items()]
    return "\n".join(lines + ["end"]) + "\n"


GOOD_COUNTS = {(UP, orientation, pin): 13 for orientation in ORIENTATIONS for pin in ("A", "Y")}


# built library


def test_every_signal_pin_of_the_built_library_has_access(tmp_path):
    counts = run_pin_access(build_lef(tmp_path), DRAWN, tmp_path)

    signals = {(cell, port.name) for cell in DRAWN for port in CELLS[cell].signals}
    assert {(cell, pin) for cell, _, pin in counts} == signals
    for cell, pin in signals:
        assert {orientation for name, orientation, port in counts if (name, port) == (cell, pin)} == set(ORIENTATIONS)
    blocked = [f"u_{cell}_{orientation} {pin}" for (cell, orientation, pin), count in counts.items()
               if count < LEAST_ACCESS]
    assert not blocked, f"fewer than {LEAST_ACCESS} access points on {', '.join(blocked)}"


# committed cases


def test_library_of_ed2d37e_has_no_access_to_y(tmp_path):
    with pytest.raises(PinAccessError, match="no access point on Y of wevolt_upshift_1") as failure:
        run_pin_access(CASES / "wevolt_ed2d37e.lef", CASE_CELLS, tmp_path)
    assert {(cell, pin) for cell, _, pin in failure.value.pins} == {(UP, "Y")}
    assert sorted(orientation for _, orientation, _ in failure.value.pins) == sorted(ORIENTATIONS)


# refused inputs


def test_missing_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PinAccessError, match="openroad is not on PATH"):
        run_pin_access(CASES / "wevolt_ed2d37e.lef", CASE_CELLS, tmp_path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(PinAccessError, match="no LEF file at .*nosuch.lef"):
        run_pin_access(tmp_path / "nosuch.lef", DRAWN, tmp_path)


@pytest.mark.parametrize("garble", [lambda text: "this is no LEF\n" + text, lambda text: text[:3000]],
                         ids=["not LEF", "cut short"])
def test_garbled_lef_fails(tmp_path, garble):
    garbled = tmp_path / "garbled.lef"
    garbled.write_text(garble((CASES / "wevolt_ed2d37e.lef").read_text()))
    with pytest.raises(PinAccessError, match=r"exited with status [1-9]\d* on .*garbled\.lef.*ODB-0292"):
        run_pin_access(garbled, CASE_CELLS, tmp_path)


def test_cell_missing_from_lef_fails(tmp_path):
    with pytest.raises(PinAccessError, match="has no cell wevolt_nosuch_1"):
        run_pin_access(CASES / "wevolt_ed2d37e.lef", (TAP, "wevolt_nosuch_1"), tmp_path)


# report parser


def test_report_parses():
    text = "[INFO DRT-0166] Complete pin access.\n" + report(GOOD_COUNTS)
    assert parse_report(text, CASE_CELLS) == GOOD_COUNTS


def test_zero_count_is_kept():
    counts = {**GOOD_COUNTS, (UP, "MX", "Y"): 0}
    assert parse_report(report(counts), CASE_CELLS)[(UP, "MX", "Y")] == 0


@pytest.mark.parametrize("old, new, message", [
    ("access u_wevolt_upshift_1_MY Y 13\n", "access u_wevolt_upshift_1_MY Y\n", "not 'access INSTANCE PIN COUNT'"),
    ("access u_wevolt_upshift_1_MY Y 13\n", "access u_wevolt_upshift_1_MY Y 1x\n", "not 'access INSTANCE PIN COUNT'"),
    ("access u_wevolt_upshift_1_MY Y 13\n", "access u_wevolt_upshift_1_R90 Y 13\n", "not 'access INSTANCE PIN COUNT'"),
    ("access u_wevolt_upshift_1_MY Y 13\n", "access u_wevolt_upshift_1_MY Z 13\n", "no cell line lists"),
    ("access u_wevolt_upshift_1_MY Y 13\n", "", "no access line for u_wevolt_upshift_1_MY Y"),
    ("access u_wevolt_upshift_1_MY Y 13\n", "access u_wevolt_upshift_1_MY A 13\n", "a second time"),
    ("cell wevolt_tap\n", "", "no cell line for wevolt_tap"),
    ("cell wevolt_upshift_1 A Y\n", "cell wevolt_upshift_1 A\n", "no cell line lists"),
    ("end\n", "", "no end line"),
    ("end\n", "end 8\n", "not a bare end line"),
], ids=["count cut", "count garbled", "unknown orientation", "unknown pin", "line missing", "line twice",
        "cell missing", "cell line cut", "end missing", "end garbled"])
def test_damaged_report_fails(old, new, message):
    text = report(GOOD_COUNTS)
    assert old in text
    with pytest.raises(PinAccessError, match=message):
        parse_report(text.replace(old, new, 1), CASE_CELLS)


def test_report_cut_inside_a_count_fails():
    text = report(GOOD_COUNTS)
    cut = text[:text.rindex("13\nend")] + "1"
    with pytest.raises(PinAccessError, match="no end line"):
        parse_report(cut, CASE_CELLS)


def test_blocked_pins_are_named():
    output = ("[ERROR DRT-0073] No access point for u_wevolt_upshift_1_MX/Y (wevolt_upshift_1).\n"
              "[ERROR DRT-0073] No access point for u_wevolt_upshift_1_R0/Y (wevolt_upshift_1).\n")
    assert blocked_pins(output, CASE_CELLS) == [(UP, "MX", "Y"), (UP, "R0", "Y")]


def test_blocked_pin_of_an_unknown_instance_fails():
    output = "[ERROR DRT-0073] No access point for u_wevolt_upshift_1_R90/Y (wevolt_upshift_1).\n"
    with pytest.raises(PinAccessError, match="u_wevolt_upshift_1_R90/Y"):
        blocked_pins(output, CASE_CELLS)
