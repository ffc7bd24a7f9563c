import subprocess
import sys
from pathlib import Path

import pytest

from hearef.netlist import NetlistError, check_cells, read_cell_file

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "netlist"

CELL_NAMES = (
    "hearef", "hearef_core", "hearef_amp",
    "hearef_pnp", "hearef_resistors", "hearef_amp_pair", "hearef_amp_stage",
    "hearef_sources", "hearef_startup", "hearef_trim",
)

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
RES = "sky130_fd_pr__res_high_po"
SWITCH = f"{NFET} w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3"
TOP = f"""\
.subckt hearef VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 EN
xrtop VDD VREF VSS {RES} w=1.41 l=40
xrbot VREF VSS VSS {RES} w=1.41 l=40
xtrim0 VREF TRIM0 VSS VSS {SWITCH}
xtrim1 VREF TRIM1 VSS VSS {SWITCH}
xtrim2 VREF TRIM2 VSS VSS {SWITCH}
xtrim3 VREF TRIM3 VSS VSS {SWITCH}
xen VREF EN VSS VSS {SWITCH}
{{extra}}
.ends hearef
"""


def rules(findings):
    return {finding.rule for finding in findings}


def report(findings):
    return "\n".join(str(finding) for finding in findings)


def write_cells(folder, files):
    for name, text in files.items():
        (folder / f"{name}.spice").write_text(text)
    return folder


# Real cells

def test_real_cells_present():
    missing = [name for name in CELL_NAMES if not (CELLS / f"{name}.spice").is_file()]
    assert not missing, f"cells not found: {', '.join(missing)}"


def test_real_cells_clean():
    findings = check_cells(CELLS)
    assert not findings, report(findings)


# Planted cases

def test_clean_case():
    findings = check_cells(CASES / "clean")
    assert not findings, report(findings)


@pytest.mark.parametrize("case, expected", [
    ("port_open", {"port-open"}),
    ("floating_gate", {"gate-dc"}),
    ("gate_rc", {"gate-dc"}),
    ("voltage_source", {"element"}),
    ("mult", {"mult"}),
    ("missing_ad", {"mos-params"}),
    ("unknown_device", {"unknown-subckt"}),
    ("name_mismatch", {"file"}),
    ("garbled", {"parse", "not-run"}),
])
def test_broken_case(case, expected):
    findings = check_cells(CASES / case)
    assert rules(findings) == expected, report(findings)


def test_every_case_is_listed():
    folders = {path.name for path in CASES.iterdir() if path.is_dir()}
    listed = {"clean", "port_open", "floating_gate", "gate_rc", "voltage_source", "mult",
              "missing_ad", "unknown_device", "name_mismatch", "garbled"}
    assert folders == listed


def test_gate_rc_names_both_nets():
    [finding] = check_cells(CASES / "gate_rc")
    assert "xfilter.g " in finding.message and "xfilter.gc" in finding.message


# Smaller slips

@pytest.mark.parametrize("extra, files, expected", [
    ("xsub VREF VSS hearef_sub", {"hearef_sub": f".subckt hearef_sub A B C\n"
                                                f"xr A B C {RES} w=1.41 l=5\n.ends\n"},
     {"node-count"}),
    ("xsub VREF VSS hearef_sub", {"hearef_sub": f".subckt hearef_sub A B SPARE\n"
                                                f"xr A B B {RES} w=1.41 l=5\n.ends\n"},
     {"node-count", "port-unused"}),
    ("cload VREF VSS 1p", {}, {"element"}),
    ("cwire VREF VSS 1p $ estimated wire load", {}, set()),
    ("rload VREF VSS 10k", {}, {"element"}),
    ("xq VSS VSS VREF sky130_fd_pr__pnp_05v5_W3p40L3p40 m=4", {}, {"mult"}),
    (".include models.spice", {}, {"card"}),
    ("xm5 VREF nbias VSS VSS " + SWITCH, {}, {"gate-dc"}),
    ("xm5 VREF VDD VSS VSS " + SWITCH, {}, set()),
])
def test_small_slip(tmp_path, extra, files, expected):
    write_cells(tmp_path, {"hearef": TOP.format(extra=extra), **files})
    findings = check_cells(tmp_path)
    assert rules(findings) == expected, report(findings)


def test_unended_subckt(tmp_path):
    write_cells(tmp_path, {"hearef": TOP.format(extra="").replace(".ends hearef\n", "")})
    assert rules(check_cells(tmp_path)) == {"file"}


def test_wrong_top_ports(tmp_path):
    top = TOP.format(extra="").replace(" EN\n", " EN SPARE\n")
    write_cells(tmp_path, {"hearef": top})
    findings = check_cells(tmp_path)
    assert rules(findings) == {"top-cell", "port-unused"}, report(findings)


def test_missing_top(tmp_path):
    write_cells(tmp_path, {"hearef_unit": f".subckt hearef_unit A B\n"
                                          f"xr A B B {RES} w=1.41 l=5\n.ends\n"})
    assert rules(check_cells(tmp_path)) == {"top-cell"}


def test_empty_folder(tmp_path):
    assert rules(check_cells(tmp_path)) == {"file"}


def test_missing_folder(tmp_path):
    with pytest.raises(NetlistError, match="cell folder not found"):
        check_cells(tmp_path / "nowhere")


# Reader

def test_reader_syntax(tmp_path):
    path = tmp_path / "hearef_demo.spice"
    path.write_text(
        "* demo\n"
        ".SUBCKT Hearef_Demo In OUT vss PARAMS: gain=2\n"
        "XM1 out IN VSS VSS SKY130_FD_PR__NFET_G5V0D10V5 $ input device\n"
        "* comment between continuation lines\n"
        "+ W = 2 L=0.5\n"
        "+ ad=1 as=1 pd=5 ps=5 ; junctions\n"
        "\n"
        "cwire out vss 20f $ estimated wire load\n"
        ".ends HEAREF_DEMO\n")
    [subckt] = read_cell_file(path).subckts
    assert subckt.name == "Hearef_Demo" and subckt.ports == ["In", "OUT", "vss"]
    assert subckt.ended
    device, wire = subckt.elements
    assert device.nodes == ["out", "IN", "VSS", "VSS"]
    assert device.model == "SKY130_FD_PR__NFET_G5V0D10V5"
    assert device.params == {"w": "2", "l": "0.5", "ad": "1", "as": "1", "pd": "5", "ps": "5"}
    assert device.line == 3
    assert wire.value == "20f" and "estimated wire load" in wire.comment


@pytest.mark.parametrize("text, message", [
    ("+ w=1\n.subckt a b\n.ends\n", "continuation"),
    (".subckt a b\nxr b c b sky130_fd_pr__res_high_po w=1.41 l={40\n.ends\n", "unclosed"),
    (".subckt a b\nxr b c b sky130_fd_pr__res_high_po w=1.41 l=\n.ends\n", "no value"),
    (".subckt a b\nxr b c b sky130_fd_pr__res_high_po w=1 w=2\n.ends\n", "twice"),
    (".subckt a b\nxr b c b w=1.41 sky130_fd_pr__res_high_po\n.ends\n", "follows"),
    (".subckt a b\n.frobnicate\n.ends\n", "unknown control card"),
    (".subckt a b\n1.41 l=20\n.ends\n", "cannot read"),
    (".subckt a b\ncwire b\n.ends\n", "two nodes and a value"),
    (".subckt a b\n.ends c\n", "closes"),
    (".ends\n", "without an open"),
    (".subckt a b b\n.ends\n", "listed twice"),
])
def test_reader_rejects(tmp_path, text, message):
    path = tmp_path / "a.spice"
    path.write_text(text)
    with pytest.raises(NetlistError, match=message) as error:
        read_cell_file(path)
    assert str(path) in str(error.value)


def test_reader_reports_line(tmp_path):
    path = tmp_path / "a.spice"
    path.write_text("* a\n.subckt a b\n\nxr b c b sky130_fd_pr__res_high_po l={4\n.ends\n")
    with pytest.raises(NetlistError) as error:
        read_cell_file(path)
    assert error.value.line == 4


def test_reader_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="file not found"):
        read_cell_file(tmp_path / "absent.spice")


# Command line

def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "hearef.netlist", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_clean():
    result = run_cli(str(CASES / "clean"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "0 finding(s)" in result.stdout


def test_cli_findings():
    result = run_cli(str(CASES / "floating_gate"))
    assert result.returncode == 1
    assert "gate-dc" in result.stdout


def test_cli_missing_folder(tmp_path):
    result = run_cli(str(tmp_path / "nowhere"))
    assert result.returncode == 2
    assert "cell folder not found" in result.stderr
