"""The README as a user reads it: exactly two commands under "Two commands", and a "Use it in your
design" section whose variables, files and values are the ones the block flow really uses."""
import json
import re
import sys

import pytest

from snippass import build, kit
from snippass.block import readme_flow

README = kit.REPO / "README.md"
CONFIG_MK = kit.REPO / "snippass" / "block" / "config.mk.in"
DESIGN_VARS = {"ADDITIONAL_LEFS", "ADDITIONAL_GDS", "ADDITIONAL_TYP_LIBS", "ADDITIONAL_SLOW_LIBS",
               "ADDITIONAL_FAST_LIBS", "FILL_CELLS", "DONT_USE_CELLS"}


def _section(text: str, heading: str) -> str:
    m = re.search(rf"^## {re.escape(heading)}.*?$(.*?)(?=^## )", text, re.M | re.S)
    assert m, f"README has no section '{heading}'"
    return m.group(1)


def _code(section: str) -> str:
    m = re.search(r"^```\w*\n(.*?)^```", section, re.M | re.S)
    assert m, "section has no code block"
    return m.group(1)


def commands(text: str) -> list[str]:
    """The commands of the "Two commands" code block (comment lines left out)."""
    return [line.split("#")[0].strip() for line in _code(_section(text, "Two commands")).splitlines()
            if line.split("#")[0].strip()]


def design_exports(text: str) -> dict[str, str]:
    """`export NAME = value` lines of the "Use it in your design" code block, read as the
    README flow reads them (snippass/block/readme_flow.py)."""
    return readme_flow.howto_exports(text)


def test_two_commands_are_two():
    assert commands(README.read_text()) == ["make", "make test"]


def test_a_third_command_is_caught():
    text = README.read_text().replace("make test   #", "make xcheck\nmake test   #", 1)
    assert commands(text) != ["make", "make test"]


def test_design_section_names_every_variable_the_user_needs():
    text = README.read_text()
    assert set(design_exports(text)) == DESIGN_VARS
    assert "ADDER_MAP_FILE" in _section(text, "Use it in your design")
    assert re.search(r"Python (\d+)\.(\d+) or newer", text)


def design_problems(text: str) -> list[str]:
    """Every variable but DONT_USE_CELLS (the user's choice) is one the block's config.mk sets,
    FILL_CELLS with the same value, and every named file is the one the build makes."""
    ours = design_exports(text)
    flow = dict(re.findall(r"^export (\w+)\s*=\s*(.*)$", CONFIG_MK.read_text(), re.M))
    out = [f"{v} is not a variable the block flow sets" for v in sorted(set(ours) - {"DONT_USE_CELLS"} - set(flow))]
    if ours.get("FILL_CELLS") != flow["FILL_CELLS"]:
        out.append(f"FILL_CELLS {ours.get('FILL_CELLS')!r}, the block flow uses {flow['FILL_CELLS']!r}")
    files = {"ADDITIONAL_LEFS": f"lib/{build.LIB_NAME}.lef",
             "ADDITIONAL_GDS": build.library_gds().relative_to(kit.BUILD.parent).as_posix(),
             **{f"ADDITIONAL_{c.upper()}_LIBS": f"lib/{build.lib_file(c)}" for c in build.CORNERS}}
    for var, rel in files.items():
        if ours.get(var) != f"$(SNIPPASS)/{rel}":
            out.append(f"{var} = {ours.get(var)}, the build makes $(SNIPPASS)/{rel}")
        elif rel.startswith("lib/") and not (kit.REPO / rel).is_file():
            out.append(f"{rel} does not exist")
    return out


def test_design_variables_are_those_the_block_flow_sets():
    assert design_problems(README.read_text()) == []


@pytest.mark.parametrize("var, value", [("FILL_CELLS", "sg13g2_fill_1 sg13g2_decap_4"),
                                        ("ADDITIONAL_SLOW_LIBS", "$(SNIPPASS)/lib/snippass_typ_1p20V_25C.lib"),
                                        ("ADDITIONAL_LIBS", "$(SNIPPASS)/lib/snippass_typ_1p20V_25C.lib")])
def test_a_wrong_design_value_is_caught(var, value):
    text = README.read_text()
    if f"export {var} " in text:
        text = re.sub(rf"^export {var}\s*=.*$", f"export {var} = {value}", text, flags=re.M)
    else:  # a variable the flow ignores, added
        text = text.replace("export FILL_CELLS", f"export {var} = {value}\nexport FILL_CELLS", 1)
    assert design_problems(text) != []


def test_python_version_stated_is_met():
    m = re.search(r"Python (\d+)\.(\d+) or newer", README.read_text())
    assert sys.version_info[:2] >= (int(m.group(1)), int(m.group(2)))


def _width_table(text: str) -> dict[str, tuple[int, int, int]]:
    rows = re.findall(r"^\| `(\w+)` \| (\d+) \| (\d+) \| (\d+) \|$", text, re.M)
    return {c: (int(w), int(b), int(k)) for c, w, b, k in rows}


def test_width_table_states_the_built_widths():
    """Each shipped cell's width, bound and kit width as the build measured them."""
    figures = json.loads(build.figures_json().read_text())["cells"]
    stated = _width_table(README.read_text())
    assert set(stated) == set(figures), (sorted(stated), sorted(figures))
    for name, f in figures.items():
        assert stated[name] == (f["width_sites"], f["bound_sites"], f["kit_width_sites"]), name


def test_a_wrong_width_is_caught():
    text = README.read_text()
    name = next(iter(_width_table(text)))
    w, b, k = _width_table(text)[name]
    damaged = text.replace(f"| `{name}` | {w} | {b} | {k} |", f"| `{name}` | {w - 1} | {b} | {k} |")
    assert _width_table(damaged)[name] != _width_table(text)[name]
