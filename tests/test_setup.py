# -----------------------------------------------------------------------------
# test_setup.py      set-up, bad inputs and what they leave behind
# -----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import require
from pohl.environment import problem
from sizing import agreement, report
from sizing.errors import SizingError

ROOT = Path(__file__).resolve().parents[1]
OTA = ROOT / "blocks" / "ota"
# a PATH that holds the system's tools but not those under /usr/local
BARE_PATH = "/usr/bin:/bin"


def run(*command, env=None, cwd=ROOT):
    environment = dict(os.environ, **(env or {}))
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=600, env=environment)


def sizes_with(tmp_path, old, new):
    text = (OTA / "sizes.toml").read_text()
    assert old in text
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def one_line(text):
    lines = [line for line in text.splitlines() if line.strip()]
    assert len(lines) == 1, f"expected one line, got {lines}"
    return lines[0]


# -----------------------------------------------------------------------------
# Python and kit
# -----------------------------------------------------------------------------

def test_a_python_without_klayout_names_the_fix():
    result = run(sys.executable, "-c", "import sys; sys.modules['klayout'] = None; "
                                       "sys.modules['klayout.db'] = None; import pohl")
    assert result.returncode != 0
    line = one_line(result.stderr)
    assert "needs the klayout module" in line and "PYTHON" in line


@pytest.mark.parametrize("version, bad", [((3, 10, 12), True), ((3, 11, 0), False), ((3, 13, 1), False)])
def test_python_older_than_3_11_is_refused(version, bad):
    found = problem(version)
    assert (found is not None) == bad
    if bad:
        assert "3.11 or newer" in found and "3.10" in found and "\n" not in found


def test_a_kit_root_that_holds_no_kit_names_pdk_root(tmp_path):
    output = tmp_path / "ota.spice"
    result = run(sys.executable, "-m", "pohl.render", str(OTA / "ota.spice"), str(OTA / "sizes.toml"), str(output),
                 env={"PDK_ROOT": "/nonexistent"})
    assert result.returncode != 0 and not output.exists()
    assert "PDK_ROOT=/nonexistent holds no ihp-sg13g2 kit" in one_line(result.stderr)


# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("new, message", [
    ('w       = "wide"', "[input_pair]: w = 'wide' is not a positive number of um"),
    ("w       = -0.25", "[input_pair]: w = -0.25 is not a positive number of um"),
    ("w       = 0.145", "[input_pair]: w = 0.145 um is below the minimum 0.15 um (nmos_minW)"),
])
def test_a_bad_width_is_refused_before_anything_is_written(tmp_path, new, message):
    sizes = sizes_with(tmp_path, "w       = 1.1", new)
    netlist, gds = tmp_path / "ota.spice", tmp_path / "ota.gds"
    result = run(sys.executable, "-m", "pohl.render", str(OTA / "ota.spice"), str(sizes), str(netlist))
    assert result.returncode != 0 and not netlist.exists()
    line = one_line(result.stderr)
    assert str(sizes) in line and message in line
    result = run(sys.executable, str(OTA / "layout.py"), str(sizes), str(gds))
    assert result.returncode != 0 and not gds.exists()
    assert str(sizes) in one_line(result.stderr)


def test_a_width_just_inside_the_limit_renders(tmp_path):
    sizes = sizes_with(tmp_path, "w       = 1.1", "w       = 0.15")
    netlist = tmp_path / "ota.spice"
    result = run(sys.executable, "-m", "pohl.render", str(OTA / "ota.spice"), str(sizes), str(netlist))
    assert result.returncode == 0, result.stderr
    assert "w=0.15u" in netlist.read_text()


# -----------------------------------------------------------------------------
# Missing ngspice
# -----------------------------------------------------------------------------

def test_size_check_without_ngspice_names_it():
    result = run(sys.executable, "-m", "sizing.search", "--evaluations", "24", "--popsize", "2", "--workers", "1",
                 "--corners", "slow", "--name", "no_ngspice", "--variables", "input_pair.w",
                 env={"PATH": BARE_PATH})
    assert result.returncode != 0
    assert "ngspice is not on PATH" in one_line(result.stderr)


def test_agreement_without_ngspice_leaves_no_old_verdict(tmp_path, monkeypatch):
    (tmp_path / "agreement.json").write_text('{"corner": "slow", "rows": []}')
    extracted = tmp_path / "ota.spice"
    extracted.write_text((ROOT / "build" / "netlist" / "ota.spice").read_text())
    monkeypatch.setenv("PATH", BARE_PATH)
    with pytest.raises(SizingError, match="ngspice is not on PATH"):
        agreement.check("slow", extracted=extracted, output=tmp_path)
    assert not (tmp_path / "agreement.json").exists()


def test_a_report_refuses_an_agreement_older_than_its_sources(tmp_path):
    result, source = tmp_path / "agreement.json", tmp_path / "sizes.toml"
    result.write_text("{}")
    source.write_text("")
    os.utime(result, (1000, 1000))
    with pytest.raises(SizingError, match="is older than .*sizes.toml"):
        report.stale(result, [source])
    os.utime(source, (500, 500))
    report.stale(result, [source])


# -----------------------------------------------------------------------------
# A second make
# -----------------------------------------------------------------------------

def test_a_second_make_does_nothing():
    require("make")
    result = run(shutil.which("make"), "-q", "all", env={"PYTHON": sys.executable})
    assert result.returncode == 0, f"make would rebuild:\n{run('make', '-n', 'all').stdout}"
