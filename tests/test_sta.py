"""OpenSTA checks of the written slew and load limits."""

import re
import shutil
import subprocess
from pathlib import Path

import liberty.parser
import pytest

from itwin import kit, tools
from itwin.liberty import load_result, write_cell

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "liberty"
SCRIPT = ROOT / "sta" / "limits.tcl"
NETLIST = ROOT / "sta" / "dfrtp_4.v"
FLOP = "sky130_fd_sc_hd__dfrtp_4"
INPUTS = ("CLK", "D", "RESET_B")
MARGIN = 0.002

# OpenSTA takes a violation below 1e-15 in SI units for none, which is 1 fF of load
LOAD_STEP = 0.002
ROW = re.compile(r"^(\S+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+) \((MET|VIOLATED)\)$")
HEADING = re.compile(r"^(Pin\s+Limit\s+(Slew|Cap)\s+Slack|-+)$")


def design(source, corner, folder):
    """Return the library, netlist and cell of the committed library or of the written case."""
    if source == "committed":
        return ROOT / "lib" / f"itwin_{corner}.lib", NETLIST, FLOP
    library = folder / f"casecell_ff_{corner}.lib"
    result = load_result(CASES / corner / "casecell_ff" / "result.json")
    write_cell(result, kit.read_kit(corner, []).header, library, "itwin liberty (test)")
    netlist = folder / "casecell_ff.v"
    netlist.write_text(NETLIST.read_text().replace(FLOP, "casecell_ff"))
    return library, netlist, "casecell_ff"


def written_limits(library, cell):
    """Return the max_transition of every input and the max_capacitance of Q."""
    found = [group for group in liberty.parser.parse_liberty(library.read_text()).get_groups("cell")
             if str(getattr(group.args[0], "value", group.args[0])) == cell]
    if len(found) != 1:
        pytest.fail(f"{library} holds {len(found)} cells {cell}, not one")
    pins = {str(getattr(group.args[0], "value", group.args[0])): group for group in found[0].get_groups("pin")}
    limits = {}
    for pin, attribute in [(pin, "max_transition") for pin in INPUTS] + [("Q", "max_capacitance")]:
        if pins[pin][attribute] is None:
            pytest.fail(f"{library}: pin {pin} has no {attribute}")
        limits[pin] = float(pins[pin][attribute])
    return limits


def check_types(library, netlist, transition, load, folder):
    """Run sta/limits.tcl and return the violators and every pin, per check."""
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not installed, so the written limits cannot be checked")
    script = folder / "limits.tcl"
    script.write_text(f"set liberty {library}\nset netlist {netlist}\nset transition {transition:.6g}\n"
                      f"set load {load:.6g}\nsource {SCRIPT}\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         timeout=120, env=tools.environment(folder))
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not re.search(r"\b(warning|error)\b", output, re.I), output

    # read the two reports line by line
    lines = run.stdout.splitlines()
    if "itwin: violators" not in lines or "itwin: end" not in lines:
        pytest.fail(f"sta did not run the whole script:\n{output}")
    reports = {"itwin: violators": {}, "itwin: every pin": {}}
    report = check = None
    for line in lines[lines.index("itwin: violators"):lines.index("itwin: end")]:
        line = line.strip()
        row = ROW.match(line)
        if line in reports:
            report, check = reports[line], None
        elif line in ("max slew", "max capacitance"):
            check = report.setdefault(line, {})
        elif row and check is not None:
            check[row.group(1)] = (float(row.group(2)), float(row.group(3)), row.group(5))
        elif line and not HEADING.match(line):
            pytest.fail(f"unparsed line of sta: {line!r}\n{output}")
    return reports["itwin: violators"], reports["itwin: every pin"]


@pytest.mark.parametrize("source", ["committed", "case"])
@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_max_slew(source, corner, tmp_path):
    library, netlist, cell = design(source, corner, tmp_path)
    limits = written_limits(library, cell)
    load = 0.5 * limits["Q"]
    for pin in INPUTS:
        limit = limits[pin]

        print(f"{source} {corner}: {pin} at {limit * (1 + MARGIN):.6g} ns, just above its {limit:g} ns")
        violators, _ = check_types(library, netlist, limit * (1 + MARGIN), load, tmp_path)
        assert violators["max slew"][f"flop/{pin}"][0] == pytest.approx(limit, abs=1e-5)
        assert violators["max slew"][f"flop/{pin}"][2] == "VIOLATED"

        print(f"{source} {corner}: {pin} at {limit * (1 - MARGIN):.6g} ns, just below it")
        violators, every = check_types(library, netlist, limit * (1 - MARGIN), load, tmp_path)
        assert f"flop/{pin}" not in violators.get("max slew", {})
        assert every["max slew"][f"flop/{pin}"][0] == pytest.approx(limit, abs=1e-5)
        assert every["max slew"][f"flop/{pin}"][2] == "MET"
        assert "max capacitance" not in violators


@pytest.mark.parametrize("source", ["committed", "case"])
def test_max_capacitance(source, tmp_path):
    corner = "ss_100C_1v60"
    library, netlist, cell = design(source, corner, tmp_path)
    limits = written_limits(library, cell)
    limit = limits["Q"]
    transition = 0.5 * min(limits[pin] for pin in INPUTS)

    print(f"{source} {corner}: Q loaded with {limit + LOAD_STEP:.6g} pF, just above its {limit:g} pF")
    violators, _ = check_types(library, netlist, transition, limit + LOAD_STEP, tmp_path)
    assert violators["max capacitance"]["flop/Q"][0] == pytest.approx(limit, abs=1e-5)
    assert violators["max capacitance"]["flop/Q"][2] == "VIOLATED"
    assert "max slew" not in violators

    print(f"{source} {corner}: Q loaded with {limit - LOAD_STEP:.6g} pF, just below it")
    violators, every = check_types(library, netlist, transition, limit - LOAD_STEP, tmp_path)
    assert violators == {}
    assert every["max capacitance"]["flop/Q"][0] == pytest.approx(limit, abs=1e-5)
    assert every["max capacitance"]["flop/Q"][2] == "MET"
