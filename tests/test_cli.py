import errno
import os
import signal
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from evelm import build, char, cli, output, ruletable, spice, views
from evelm.cells import schematic

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "views" / "lef"
LIBRARY = "evelm_typ_1p20V_25C"


def refused(capsys, *words):
    err = capsys.readouterr().err
    assert err.startswith("evelm: ") and err.count("\n") == 1, err
    for word in words:
        assert word in err, err


def files(folder):
    return sorted(path for path in Path(folder).rglob("*") if path.is_file())


@pytest.fixture
def netlists(tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    for cell in build.drawn():
        (folder / f"{cell}.spice").write_text(schematic(cell).read_text())
    return folder


@pytest.fixture
def fake(monkeypatch):
    """The characterisation and the views writers stood in for, so no ngspice runs."""
    calls = []

    def characterise(targets, corners, jobs, directory, max_step, between=False):
        calls.append({"cells": [target.name for target in targets], "jobs": jobs, "max_step": max_step,
                      "between": between})
        return {"typ": (SimpleNamespace(library=LIBRARY), {})}, []

    monkeypatch.setattr(char, "characterise", characterise)
    monkeypatch.setattr(views, "liberty_text", lambda results, corner, source: f"library ({LIBRARY}) {{}}\n")
    monkeypatch.setattr(views, "verilog_text", lambda lib, targets, corner: "module evelm; endmodule\n")
    return calls


def run_char(netlists, out, *arguments):
    return cli.main(["char", *arguments, "--corner", "typ", "--netlists", str(netlists), "--lef", str(LEF),
                     "--out", str(out)])


# build

def test_missing_rule_entry_names_it_and_leaves_nothing(tmp_path, monkeypatch, capsys):
    table = {name: entry for name, entry in ruletable.load_rules().items() if name != "metal1_width"}
    monkeypatch.setattr(ruletable, "load_rules", lambda path=None: table)
    assert cli.main(["build", "ev_e_x1", "--out", str(tmp_path)]) == 2
    refused(capsys, "metal1_width", "rules.toml")
    assert not list(tmp_path.iterdir())


def test_failed_build_leaves_no_temporary(tmp_path, monkeypatch):
    def broken(gds, name, site, directions, path):
        path.write_text("half a LEF")
        raise RuntimeError("LEF writer broke")

    monkeypatch.setattr(build.lef, "write", broken)
    with pytest.raises(RuntimeError):
        build.build(["ev_e_x1"], tmp_path)
    assert not files(tmp_path)


# char arguments

@pytest.mark.parametrize("arguments", [["--jobs", "0"], ["--jobs", "-1"], ["--max-step-ps", "0"],
                                       ["--max-step-ps", "-5"]])
def test_bad_limit_fails_before_anything_runs(tmp_path, netlists, fake, capsys, arguments):
    out = tmp_path / "out"
    assert run_char(netlists, out, "ev_p_x1", *arguments) == 2
    refused(capsys, arguments[0])
    assert not fake and not out.exists()


def test_smallest_limits_are_taken(tmp_path, netlists, fake):
    assert run_char(netlists, tmp_path / "out", "ev_p_x1", "--jobs", "1", "--max-step-ps", "0.001") == 0
    assert fake == [{"cells": ["ev_p_x1"], "jobs": 1, "max_step": pytest.approx(1e-15), "between": False}]


def test_midpoints_reach_the_characteriser(tmp_path, netlists, fake):
    assert run_char(netlists, tmp_path / "out", "ev_p_x1", "--midpoints") == 0
    assert [call["between"] for call in fake] == [True]


# output that cannot be written; as root a folder of mode 0o555 still takes files, so the parent of
# each output is a regular file instead

def test_adder_into_a_file_fails(tmp_path, capsys):
    (tmp_path / "file").write_text("")
    assert cli.main(["adder", "--out", str(tmp_path / "file" / "sub" / "adder.v")]) == 2
    refused(capsys, "cannot write")
    assert files(tmp_path) == [tmp_path / "file"]


def test_char_into_a_file_fails_before_simulating(tmp_path, netlists, fake, capsys):
    (tmp_path / "file").write_text("")
    assert run_char(netlists, tmp_path / "file" / "sub") == 2
    refused(capsys, "cannot write to")
    assert not fake


# all files or none

def test_set_is_written_whole_or_not_at_all(tmp_path, monkeypatch):
    first, second = tmp_path / "first.lib", tmp_path / "second.v"
    original = Path.write_text

    def write_text(path, text, *rest, **options):
        if path.name == "second.v.partial":
            raise OSError(errno.ENOSPC, "No space left on device")
        return original(path, text, *rest, **options)

    monkeypatch.setattr(Path, "write_text", write_text)
    with pytest.raises(output.WriteError, match="second.v"):
        output.write({first: "library\n", second: "module\n"})
    assert not files(tmp_path)


def test_char_leaves_the_older_liberty_when_the_verilog_fails(tmp_path, netlists, fake, monkeypatch, capsys):
    out = tmp_path / "out"
    older = out / "lib" / f"{LIBRARY}.lib"
    older.parent.mkdir(parents=True)
    older.write_text("older\n")
    original = Path.write_text

    def write_text(path, text, *rest, **options):
        if path.name == "evelm.v.partial":
            raise OSError(errno.ENOSPC, "No space left on device")
        return original(path, text, *rest, **options)

    monkeypatch.setattr(Path, "write_text", write_text)
    assert run_char(netlists, out) == 2
    refused(capsys, "evelm.v", "No space left on device")
    assert files(out) == [older] and older.read_text() == "older\n"


# a subset of the library

def test_subset_goes_under_subset(tmp_path, netlists, fake, capsys):
    out = tmp_path / "out"
    assert run_char(netlists, out, "ev_p_x1") == 0
    assert fake[0]["cells"] == ["ev_p_x1"]
    assert files(out) == [out / "subset" / "lib" / f"{LIBRARY}.lib", out / "subset" / "verilog" / "evelm.v"]
    assert str(out / "subset") in capsys.readouterr().out


@pytest.mark.parametrize("cells", [[], ["all"], sorted(build.drawn(), reverse=True)])
def test_whole_library_goes_under_lib(tmp_path, netlists, fake, cells):
    out = tmp_path / "out"
    assert run_char(netlists, out, *cells) == 0
    assert sorted(fake[0]["cells"]) == build.drawn()
    assert files(out) == [out / "lib" / f"{LIBRARY}.lib", out / "verilog" / "evelm.v"]


# cell names

def test_unknown_cell_is_neither_kind(tmp_path, capsys):
    assert cli.main(["char", "ev_x_x1", "--corner", "typ", "--out", str(tmp_path)]) == 2
    refused(capsys, "ev_x_x1 is neither a library cell", "nor a kit cell")
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("cell", ["ev_p_x1", "sg13g2_inv_1"])
def test_unextracted_cell_names_the_extraction(tmp_path, capsys, cell):
    assert run_char(tmp_path / "extracted", tmp_path / "out", cell) == 2
    refused(capsys, f"run signoff extract signoff/evelm.toml {cell}")


# interrupt

def ngspice_under(folder):
    found = []
    for entry in Path("/proc").iterdir():
        try:
            if (entry.name.isdigit() and (entry / "comm").read_text().strip() == "ngspice"
                    and Path(os.readlink(entry / "cwd")).is_relative_to(folder)):
                found.append(int(entry.name))
        except OSError:
            continue
    return found


@pytest.mark.parametrize("name, code, message", [("SIGINT", 130, "evelm: interrupted"),
                                                   ("SIGTERM", 143, "evelm: terminated")])
def test_signal_stops_char_at_once(tmp_path, name, code, message):
    # kit cells from the kit's netlist, so the test needs no build of ours
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    cells = ["sg13g2_xor2_1", "sg13g2_a21o_1"]
    for cell in cells:
        (netlists / f"{cell}.spice").write_text(spice.kit_cell(cell).text())
    out = (tmp_path / "out").resolve()
    command = [sys.executable, "-m", "evelm.cli", "char", *cells, "--corner", "typ", "--jobs", "2",
               "--netlists", str(netlists), "--out", str(out)]
    # a shell's background job starts with SIGINT ignored, and the child would inherit that
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    try:
        deadline = time.monotonic() + 60
        while not list(out.glob("char/*/*/session.sp")):
            if process.poll() is not None or time.monotonic() > deadline:
                pytest.fail(f"char wrote no session deck: {process.stderr.read() if process.poll() else ''}")
            time.sleep(0.05)
        signalled, start = time.time(), time.monotonic()
        process.send_signal(getattr(signal, name))
        stdout, stderr = process.communicate(timeout=60)
        stop = time.monotonic() - start
    finally:
        process.kill()
    print(f"stopped {stop:.2f} s after {name}")
    assert process.returncode == code, stderr
    assert stderr.splitlines()[-1] == message
    assert stop < 10
    assert not ngspice_under(out)
    # a worker may start one run between the signal and its handler, so at most one deck per job is late
    assert len([deck for deck in out.glob("char/**/*.sp") if deck.stat().st_mtime > signalled]) <= 2
    assert not [name for name in ("lib", "verilog", "subset") if (out / name).exists()]
    # the progress line of the corner came before the signal
    assert stdout.startswith(f"{LIBRARY}: ")


# where evelm runs

def test_char_outside_the_project_names_its_root(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["char", "ev_p_x1", "--corner", "typ"]) == 2
    refused(capsys, f"evelm runs from the project's root, {ROOT}")
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("command", [["build", "ev_p_x1"], ["adder"], ["char", "ev_p_x1"]])
def test_copy_of_the_checkout_says_whose_code_runs(tmp_path, monkeypatch, capsys, command):
    # a copy of the checkout with its .venv still runs the first checkout's package
    (tmp_path / "evelm").mkdir()
    (tmp_path / "evelm" / "cli.py").write_text("")
    monkeypatch.chdir(tmp_path)
    assert cli.main(command) == 2
    refused(capsys, f"this is the evelm of {ROOT}", "belongs to another folder", "make venv")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["evelm"]


# names given twice

def test_corner_named_twice_is_refused(tmp_path, netlists, fake, capsys):
    out = tmp_path / "out"
    assert cli.main(["char", "ev_p_x1", "--corner", "typ,slow,typ", "--netlists", str(netlists), "--lef", str(LEF),
                     "--out", str(out)]) == 2
    refused(capsys, "corner typ named twice")
    assert not fake and not out.exists()


@pytest.mark.parametrize("arguments, words", [(["--style", "hybrid,kit,hybrid"], "style hybrid named twice"),
                                              (["--corner", "slow,slow"], "corner slow named twice")])
def test_noise_name_twice_is_refused(tmp_path, capsys, arguments, words):
    out = tmp_path / "noise"
    assert cli.main(["noise", "adder8", *arguments, "--out", str(out)]) == 2
    refused(capsys, words)
    assert not out.exists()


def test_fanout_corner_named_twice_is_refused(tmp_path, capsys):
    from evelm import fanout

    out = tmp_path / "fanout.json"
    assert fanout.main(["ev_p_x1", "--corner", "typ,typ", "--out", str(out), "--work", str(tmp_path / "work")]) == 2
    assert "corner typ named twice" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


# the outputs: standard output, symlinks, FIFOs and devices

def test_adder_out_dash_is_standard_output(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["adder", "--bits", "4", "--out", "-"]) == 0
    assert capsys.readouterr().out.startswith("// written by evelm adder --bits 4 --style hybrid\n")
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("command", [["build", "ev_p_x1"], ["char", "ev_p_x1", "--corner", "typ"],
                                     ["datasheet", "ev_p_x1"], ["noise", "adder8"]])
def test_folder_out_dash_is_refused(tmp_path, monkeypatch, capsys, command):
    monkeypatch.chdir(ROOT)
    before = set(ROOT.iterdir())
    assert cli.main([*command, "--out", "-", *(["--stamp", "a test run"] if command[0] == "datasheet" else [])]) == 2
    refused(capsys, "--out -: standard output takes a single file")
    assert set(ROOT.iterdir()) == before


def test_write_through_a_symlink_to_its_target(tmp_path):
    target, link = tmp_path / "adder.v", tmp_path / "link.v"
    target.write_text("older\n")
    link.symlink_to(target)
    output.write({link: "module\n"})
    assert link.is_symlink() and target.read_text() == "module\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["adder.v", "link.v"]


def test_write_through_a_dangling_symlink_makes_its_target(tmp_path):
    link = tmp_path / "link.v"
    link.symlink_to(tmp_path / "new" / "adder.v")
    output.write({link: "module\n"})
    assert link.is_symlink() and (tmp_path / "new" / "adder.v").read_text() == "module\n"


def test_adder_into_a_fifo_writes_it_in_place(tmp_path):
    import stat
    import threading

    fifo = tmp_path / "adder.fifo"
    os.mkfifo(fifo)
    got = []
    reader = threading.Thread(target=lambda: got.append(fifo.read_text()))
    reader.start()
    try:
        assert cli.main(["adder", "--bits", "2", "--out", str(fifo)]) == 0
    finally:
        reader.join(timeout=30)
    assert not reader.is_alive()
    assert got and got[0].startswith("// written by evelm adder --bits 2 --style hybrid\n")
    assert stat.S_ISFIFO(fifo.stat().st_mode)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["adder.fifo"]


def test_a_device_is_written_in_place_and_a_folder_refused(tmp_path):
    # only read: the device's kind is asked, nothing is written to it
    assert output.target(Path("/dev/null")) == (Path("/dev/null"), True)
    assert output.target(Path("/dev/stdout"))[1] is True
    with pytest.raises(output.WriteError, match="it is a folder"):
        output.write({tmp_path: "module\n"})
    assert not list(tmp_path.iterdir())


# progress

def test_char_prints_each_corner_as_it_runs(tmp_path):
    cell = char.target("sg13g2_inv_1", spice.kit_root() / spice.KIT_CELLS)
    lines = []
    done, figures = char.characterise([cell], ["typ", "slow"], 1, tmp_path, points=[(0, 0)], log=lines.append)
    assert len(lines) == 4 and list(done) == ["typ", "slow"]
    assert lines[0].startswith(f"{LIBRARY}: ") and lines[2].startswith("evelm_slow_1p08V_125C: ")
    assert "corner 1 of 2" in lines[0] and "corner 2 of 2" in lines[2]
    assert lines[1] == figures[0].line() and lines[3] == figures[1].line()


# reproducible layout

def test_two_builds_are_equal_byte_for_byte(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    build.build(["ev_e_x1", "ev_fa_x1"], first)
    time.sleep(1.1)
    build.build(["ev_e_x1", "ev_fa_x1"], second)
    found = [path.relative_to(first) for path in files(first)]
    assert len(found) == 6
    for path in found:
        assert (first / path).read_bytes() == (second / path).read_bytes(), path


def test_adder_into_dev_stdout_keeps_an_appended_log(tmp_path):
    log = tmp_path / "log"
    log.write_text("earlier\n")
    with open(log, "a") as stream:
        result = subprocess.run([sys.executable, "-m", "evelm.cli", "adder", "--bits", "2", "--out", "/dev/stdout"],
                                cwd=ROOT, stdout=stream, stderr=subprocess.PIPE, text=True)
    assert result.returncode == 0, result.stderr
    text = log.read_text()
    assert text.startswith("earlier\n// written by evelm adder --bits 2 --style hybrid\n") and text.endswith("endmodule\n")


def test_adder_into_dev_stdout_on_a_pipe():
    result = subprocess.run([sys.executable, "-m", "evelm.cli", "adder", "--bits", "2", "--out", "/dev/stdout"],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("// written by evelm adder --bits 2 --style hybrid\n")
