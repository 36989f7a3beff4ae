"""The folder rules every command keeps (usable_droop.folders), on scratch folders: what may be used as a
command's folder, removal only inside an own folder, and results replaced only once complete."""
from __future__ import annotations

import os

import pytest

from usable_droop import folders
from usable_droop.commands import Refusal, plain_name


@pytest.mark.parametrize("name", ["tt", "sky130_fd_sc_hd__nor2_1", "line.tt.both.s+0.w25.a200", "a=b", "x-1"])
def test_plain_names_pass(name):
    assert plain_name(name, "name") == name


@pytest.mark.parametrize("name", ["", ".", "..", ".hidden", "a/b", "../x", "a b", "a\nb", "x" * 121, None, 3])
def test_other_names_are_refused(name):
    with pytest.raises(Refusal, match="not a plain name"):
        plain_name(name, "name")


def test_check_folder(tmp_path):
    assert folders.check_folder(tmp_path / "new") == (tmp_path / "new").resolve()      # new: fine, not made
    assert not (tmp_path / "new").exists()
    (tmp_path / "empty").mkdir()
    folders.check_folder(tmp_path / "empty")
    (tmp_path / "theirs").mkdir()
    (tmp_path / "theirs" / "x").write_text("x")
    with pytest.raises(Refusal, match="not made by this tool"):
        folders.check_folder(tmp_path / "theirs")
    (tmp_path / "theirs" / folders.MARKER).write_text("")
    folders.check_folder(tmp_path / "theirs")                                          # now the tool's own
    (tmp_path / "file").write_text("f")
    for bad, words in ((tmp_path / "file", "is a file"), ("", "empty path"), ("/", "filesystem root")):
        with pytest.raises(Refusal, match=words):
            folders.check_folder(bad)


def test_remove_only_inside_an_own_folder(tmp_path):
    own = tmp_path / "own"
    with folders.OwnFolder(own, "test", building=False):
        pass
    (own / "sub").mkdir()
    (own / "sub" / "f").write_text("f")
    outside = tmp_path / "outside"
    outside.mkdir()
    (outside / "keep").write_text("k")
    (own / "link").symlink_to(outside)
    folders.remove(own / "link")                 # the link goes, not what it points to
    assert (outside / "keep").read_text() == "k"
    for bad in (outside / "keep", own / "sub" / ".." / ".." / "outside", own, tmp_path):
        with pytest.raises(RuntimeError, match="not removed"):
            folders.remove(bad)
    with pytest.raises(RuntimeError, match="not removed"):
        folders.remove(outside / "keep", own)
    assert (outside / "keep").read_text() == "k"
    folders.remove(own / "sub")
    assert not (own / "sub").exists() and (own / folders.MARKER).is_file()


def test_publish_replaces_only_when_called_and_keeps_the_rest(tmp_path):
    out = tmp_path / "out"
    with folders.OwnFolder(out, "first", last=("report.md",)) as f:
        (f.building / "report.md").write_text("one\n")
        (f.building / "liberty").mkdir()
        (f.building / "liberty" / "a.lib").write_text("a\n")
        f.publish()
        f.finished()
    (out / "runs").mkdir()
    (out / "runs" / "r").write_text("kept\n")
    # a second run that fails: the first's results stand, and its record says so
    with pytest.raises(KeyError):
        with folders.OwnFolder(out, "second", last=("report.md",)) as f:
            (f.building / "report.md").write_text("two\n")
            assert "stay as they were" in (out / folders.INCOMPLETE).read_text()
            raise KeyError("failed")
    assert (out / "report.md").read_text() == "one\n" and (out / "liberty" / "a.lib").read_text() == "a\n"
    # a third that completes with other names: the old ones go, runs/ stays
    with folders.OwnFolder(out, "third", last=("report.md",)) as f:
        (f.building / "report.md").write_text("three\n")
        (f.building / "waveforms").mkdir()
        assert sorted(f.publish()) == ["report.md", "waveforms"]
        f.finished()
    assert sorted(p.name for p in out.iterdir() if p.name not in folders.RESERVED) == ["report.md", "runs", "waveforms"]
    assert (out / "runs" / "r").read_text() == "kept\n"
    assert not (out / folders.INCOMPLETE).exists() and not (out / folders.LOCK).exists()


def test_a_locked_folder_is_refused_naming_the_holder(tmp_path):
    out = tmp_path / "out"
    with folders.OwnFolder(out, "first"):
        assert (out / folders.LOCK).read_text() == f"{os.getpid()}\n"
        with pytest.raises(Refusal, match=f"in use by process {os.getpid()}"):
            folders.check_folder(out)
    assert folders.lock_holder(out) is None


def test_temporary_folder_is_marked_and_removed(tmp_path, monkeypatch):
    monkeypatch.setenv("TMPDIR", str(tmp_path))
    import tempfile
    monkeypatch.setattr(tempfile, "tempdir", None)
    with folders.TemporaryFolder("usable-droop-test-") as t:
        assert t.path.parent == tmp_path and folders.is_own(t.path)
        (t.path / "x").write_text("x")
    assert not t.path.exists()
