"""dl gen and dl check"""

import os
import sys
from pathlib import Path

import pytest

from dual_latch.cli import main

CASES = Path(__file__).parent / "cases"

# Stand-in for signoff: logs its arguments and leaves a report where signoff would
FAKE_SIGNOFF = """#!{python}
import shutil
import os
import sys
from pathlib import Path

arguments = sys.argv[1:]
with open({calls!r}, "a") as log:
    log.write(" ".join(arguments) + "\\n")
out = Path(arguments[arguments.index("--out") + 1] if "--out" in arguments else "build/signoff/dual-latch")
shutil.rmtree(out, ignore_errors=True)
out.mkdir(parents=True)
shutil.copy({report!r}, out / "report.json")
"""


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    """Put a fake signoff on PATH, work in tmp_path and return the file of its calls."""
    folder = tmp_path / "fake_bin"
    folder.mkdir()
    calls = tmp_path / "signoff_calls.txt"
    script = folder / "signoff"
    script.write_text(FAKE_SIGNOFF.format(python=sys.executable, calls=str(calls),
                                          report=str(CASES / "report_pass.json")))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{sys.prefix}/bin")
    monkeypatch.chdir(tmp_path)
    return calls


def check(report, *cells):
    return main(["check", *(cells or ["DIV2S_X1"]), "--drc", "--lvs", "--report", str(report)])


def test_check_passes_on_passing_items(capsys):
    assert check(CASES / "report_pass.json") == 0
    out = capsys.readouterr().out
    assert "pass  lvs DIV2S_X1/port_order" in out


def test_check_fails_on_failing_item(capsys):
    assert check(CASES / "report_lvs_fail.json") == 1
    assert "fail  lvs DIV2S_X1: XN7" in capsys.readouterr().out


@pytest.mark.parametrize("report, stream, text", [
    ("missing.json", "err", "no report"),
    ("report_garbled.json", "err", "unreadable report"),
    ("report_other_cell.json", "out", "fail  drc DIV2S_X1: no item"),
    ("report_no_lvs.json", "out", "fail  lvs: not in the report"),
])
def test_check_fails_on_a_bad_report(report, stream, text, capsys):
    assert check(CASES / report) == 1
    assert text in getattr(capsys.readouterr(), stream)


def test_check_needs_a_check(capsys):
    assert main(["check", "DIV2S_X1", "--report", str(CASES / "report_pass.json")]) == 1


def test_check_leaves_the_full_run_alone(fake_signoff, capsys):
    full = Path("build/signoff/dual-latch")
    (full / "spec").mkdir(parents=True)
    (full / "report.json").write_text('{"verdict": "OPEN", "checks": {}}\n')
    (full / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    before = {path: path.read_bytes() for path in full.rglob("*") if path.is_file()}

    assert main(["check", "DIV2S_X1", "--drc", "--lvs"]) == 0
    out = capsys.readouterr().out
    print(out, end="")
    assert fake_signoff.read_text() == "run signoff/dual-latch.toml --only drc,lvs --out build/signoff/check\n"
    assert "pass  lvs DIV2S_X1/port_order" in out
    assert Path("build/signoff/check/report.json").is_file()
    assert {path: path.read_bytes() for path in full.rglob("*") if path.is_file()} == before


@pytest.mark.parametrize("cells, text", [
    (["NOPE"], "unknown cell NOPE"),
    (["DIV2S_X1", "DIV2S_X2"], "DIV2S_X2 is not built yet"),
    (["DIV2CML_KA", "DIV2S_X1"], "DIV2CML_KA is not built yet"),
])
def test_check_refuses_a_cell_before_signoff(fake_signoff, capsys, cells, text):
    assert main(["check", *cells, "--drc"]) == 1
    err = capsys.readouterr().err
    print(err, end="")
    assert text in err
    assert not fake_signoff.exists()


@pytest.mark.parametrize("command", ["gen", "sheet"])
def test_planned_cell_is_not_built_yet(tmp_path, capsys, command):
    arguments = [command, "DIV2S_X2"] + (["--out", str(tmp_path)] if command == "gen" else [])
    assert main(arguments) == 1
    err = capsys.readouterr().err
    print(err, end="")
    assert f"dl {command}: error: DIV2S_X2 is not built yet" in err
    assert "unknown" not in err


def test_gen_unknown_cell(tmp_path, capsys):
    assert main(["gen", "DIV9_X1", "--out", str(tmp_path)]) == 1
    assert "unknown cell DIV9_X1" in capsys.readouterr().err
    assert not list(tmp_path.rglob("*.gds")) and not list(tmp_path.rglob("*.lef"))


def test_gen_wrong_kit(tmp_path, capsys):
    assert main(["gen", "DIV2S_X1", "--out", str(tmp_path), "--kit", "nokit"]) == 1
    assert "kit nokit has no Magic setup" in capsys.readouterr().err
    assert not list(tmp_path.rglob("*.gds")) and not list(tmp_path.rglob("*.lef"))


def test_gen_without_magic(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert main(["gen", "DIV2S_X1", "--out", str(tmp_path)]) == 1
    assert "magic is not on PATH" in capsys.readouterr().err
    assert not list(tmp_path.rglob("*.gds"))


def test_gen_without_pdk_root(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main(["gen", "DIV2S_X1", "--out", str(tmp_path)]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


@pytest.mark.parametrize("code, text", [(3, "Magic exited with 3"), (0, "Magic wrote no GDS")])
def test_gen_bad_magic_run_leaves_nothing(tmp_path, monkeypatch, capsys, code, text):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "magic").write_text(f"#!/bin/sh\nexit {code}\n")
    (fake / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", str(fake))
    out = tmp_path / "out"
    assert main(["gen", "DIV2S_X1", "--out", str(out)]) == 1
    assert text in capsys.readouterr().err
    assert not list(out.rglob("*.gds")) and not list(out.rglob("*.lef"))


def test_char_refuses_build(fake_signoff, capsys):
    with pytest.raises(SystemExit) as stop:
        main(["char", "--build", "x"])
    err = capsys.readouterr().err
    print(err, end="")
    assert stop.value.code == 2
    assert "unrecognized arguments: --build x" in err
    assert not fake_signoff.exists()


@pytest.fixture
def fake_magic(tmp_path, monkeypatch):
    """Put a fake magic on PATH and return the file that it touches when called."""
    folder = tmp_path / "magic_bin"
    folder.mkdir()
    called = tmp_path / "magic_called"
    (folder / "magic").write_text(f"#!/bin/sh\ntouch {called}\nexit 3\n")
    (folder / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return called


def one_error_line(err):
    print(err, end="")
    lines = err.splitlines()
    return len(lines) == 1 and lines[0].startswith("dl gen: error: ") and "Traceback" not in err


def test_gen_out_below_a_file(tmp_path, fake_magic, capsys):
    blocker = tmp_path / "blocker"
    blocker.write_text("a regular file\n")
    before = sorted(tmp_path.rglob("*"))
    assert main(["gen", "DIV2S_X1", "--out", str(blocker / "out")]) == 1
    err = capsys.readouterr().err
    assert one_error_line(err) and "is not writable" in err
    assert not fake_magic.exists()
    assert sorted(tmp_path.rglob("*")) == before
    assert blocker.read_text() == "a regular file\n"


def test_gen_out_in_proc(fake_magic, capsys):
    assert main(["gen", "DIV2S_X1", "--out", "/proc"]) == 1
    err = capsys.readouterr().err
    assert one_error_line(err) and "output folder /proc is not writable" in err
    assert not fake_magic.exists()
    assert not Path("/proc/gds").exists() and not Path("/proc/lef").exists()


def test_gen_out_without_write_permission(tmp_path):
    # Root writes through a 0555 folder, so as root the command runs as nobody
    import shutil
    import subprocess
    import tempfile
    base = Path(tempfile.mkdtemp(prefix="dl_readonly_"))
    try:
        base.chmod(0o777)
        bin_folder = base / "magic_bin"
        bin_folder.mkdir()
        bin_folder.chmod(0o755)
        called = base / "magic_called"
        (bin_folder / "magic").write_text(f"#!/bin/sh\ntouch {called}\nexit 3\n")
        (bin_folder / "magic").chmod(0o755)
        out = base / "out"
        out.mkdir()
        out.chmod(0o555)
        source = Path(__file__).resolve().parents[1] / "src"
        command = [sys.executable, "-c", "import sys; from dual_latch.cli import main; "
                   "sys.exit(main(sys.argv[1:]))", "gen", "DIV2S_X1", "--out", str(out)]
        if os.geteuid() == 0:
            assert shutil.which("setpriv"), "setpriv is needed to drop root for this test"
            command = ["setpriv", "--reuid=65534", "--regid=65534", "--clear-groups"] + command
        environment = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}", PYTHONPATH=str(source),
                           HOME=str(base))
        run = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=base)
        assert run.returncode == 1, run.stderr
        assert one_error_line(run.stderr) and "is not writable" in run.stderr
        assert not called.exists()
        assert list(out.iterdir()) == []
    finally:
        (base / "out").chmod(0o755)
        shutil.rmtree(base)


def test_gen_writes_one_flat_cell(tmp_path):
    import klayout.db as db
    assert main(["gen", "DIV2S_X1", "--out", str(tmp_path)]) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "DIV2S_X1.gds"))
    assert [cell.name for cell in layout.each_cell()] == ["DIV2S_X1"]
    assert (tmp_path / "lef" / "DIV2S_X1.lef").read_text().count("MACRO DIV2S_X1") == 1
    assert "SITE DLSite" in (tmp_path / "lef" / "dual_latch.lef").read_text()
