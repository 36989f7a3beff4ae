"""The binary raw reader (usable_droop.raw) on a real ngspice run of a small RC deck with two plots in one
file, checked against the RC's analytic ramp response; and on truncated, garbled, ASCII and empty files."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path
from string import Template

import numpy as np
import pytest

from usable_droop.raw import RawError, read_raw

CASES = Path(__file__).parent / "cases" / "raw"
R1, R2, C, TR = 1e3, 2e3, 1e-12, 1e-10      # ohm, ohm, F, s (input ramp 0 -> 1 V)
TSTOP1, TSTOP2, TMAX = 5e-9, 8e-9, 2e-12     # s


def ramp_in(t: np.ndarray) -> np.ndarray:
    return np.clip(t / TR, 0.0, 1.0)


def ramp_response(t: np.ndarray, tau: float) -> np.ndarray:
    """Output of an RC low-pass (time constant tau) driven by a 0 -> 1 V ramp of duration TR, from rest."""
    t = np.asarray(t, float)
    early = (t - tau * (1.0 - np.exp(-t / tau))) / TR
    late = 1.0 - (tau / TR) * (np.exp(-(t - TR) / tau) - np.exp(-t / tau))
    return np.where(t <= TR, early, late)


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    """One ngspice run of tests/cases/raw/rc.sp; returns (folder, binary raw path, ASCII raw path)."""
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH: the raw reader test cannot run"
    folder = tmp_path_factory.mktemp("raw")
    text = Template((CASES / "rc.sp").read_text()).substitute(
        r1=f"{R1:g}", r2=f"{R2:g}", c=f"{C:g}", tr=f"{TR:g}", tstop1=f"{TSTOP1:g}", tstop2=f"{TSTOP2:g}",
        tmax=f"{TMAX:g}", raw="rc.raw", ascii_raw="rc_ascii.raw")
    (folder / "rc.sp").write_text(text)
    proc = subprocess.run([exe, "-b", "rc.sp"], cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"),
                          timeout=60)
    assert proc.returncode == 0, proc.stdout[-2000:]
    assert not [ln for ln in proc.stdout.splitlines() if ln.lstrip().lower().startswith(("error", "fatal"))]
    raw, ascii_raw = folder / "rc.raw", folder / "rc_ascii.raw"
    assert raw.is_file() and ascii_raw.is_file(), proc.stdout[-2000:]
    return folder, raw, ascii_raw


def _data_offsets(buf: bytes) -> list[int]:
    """Byte offset of the first data byte of each plot (just after its 'Binary:' line)."""
    out, pos = [], 0
    while True:
        k = buf.find(b"Binary:\n", pos)
        if k < 0:
            return out
        out.append(k + len(b"Binary:\n"))
        pos = k + 1


def test_two_plots_with_their_variables(rc_run):
    _, raw, _ = rc_run
    plots = read_raw(raw)
    assert len(plots) == 2
    assert plots[0].names == ["time", "v(in)", "v(out)"]
    assert plots[1].names == ["time", "v(out)", "i(v1)"]
    for p, tstop in zip(plots, (TSTOP1, TSTOP2)):
        assert p.plotname.lower().startswith("transient")
        assert p.data.dtype == np.float64 and p.data.shape[1] == 3 and p.data.shape[0] > 100
        t = p.time
        assert t[0] == 0.0 and t[-1] == pytest.approx(tstop, rel=1e-9)
        assert np.all(np.diff(t) > 0)
    with pytest.raises(KeyError):
        plots[0]["i(v1)"]
    # names are matched without regard to case
    assert np.array_equal(plots[0]["V(OUT)"], plots[0]["v(out)"])


def test_values_match_the_rc_analytic_response(rc_run):
    _, raw, _ = rc_run
    p1, p2 = read_raw(raw)
    t1, t2 = p1.time, p2.time
    # plot 1: R1 C; input ramp and output against the closed form, within 1% of the 1 V step
    assert np.max(np.abs(p1["v(in)"] - ramp_in(t1))) <= 0.01
    assert np.max(np.abs(p1["v(out)"] - ramp_response(t1, R1 * C))) <= 0.01
    # plot 2: R2 C (after alterparam + reset): a slower response, and a source current that follows it
    vout2 = ramp_response(t2, R2 * C)
    assert np.max(np.abs(p2["v(out)"] - vout2)) <= 0.01
    i_expected = -(ramp_in(t2) - vout2) / R2          # current into the source's + terminal
    assert np.max(np.abs(p2["i(v1)"] - i_expected)) <= 0.01 * np.max(np.abs(i_expected))
    # the two plots differ as their time constants do: at t = tau1, 1 - e^-1 of the step against less
    k1, k2 = np.searchsorted(t1, R1 * C), np.searchsorted(t2, R1 * C)
    assert p1["v(out)"][k1] > p2["v(out)"][k2] + 0.1


def test_file_cut_in_the_second_plots_data_names_that_plot(rc_run, tmp_path):
    _, raw, _ = rc_run
    buf = raw.read_bytes()
    offs = _data_offsets(buf)
    assert len(offs) == 2
    cut = tmp_path / "cut2.raw"
    cut.write_bytes(buf[: offs[1] + (len(buf) - offs[1]) // 2])
    with pytest.raises(RawError, match=r"plot 1 holds \d+ of \d+ points"):
        read_raw(cut)


def test_file_cut_in_the_first_plots_data_names_that_plot(rc_run, tmp_path):
    _, raw, _ = rc_run
    buf = raw.read_bytes()
    offs = _data_offsets(buf)
    cut = tmp_path / "cut1.raw"
    cut.write_bytes(buf[: offs[0] + 8 * 3 * 10 + 5])       # ten points and part of an eleventh
    with pytest.raises(RawError, match=r"plot 0 holds 10 of \d+ points"):
        read_raw(cut)


def test_file_cut_in_a_header_raises(rc_run, tmp_path):
    _, raw, _ = rc_run
    buf = raw.read_bytes()
    second = buf.find(b"Plotname:", _data_offsets(buf)[0])
    cut = tmp_path / "cut_head.raw"
    cut.write_bytes(buf[:second + 4])
    with pytest.raises(RawError, match="header cut short"):
        read_raw(cut)


@pytest.mark.parametrize("key", [b"No. Points:", b"No. Variables:"])
def test_garbled_header_raises(rc_run, tmp_path, key):
    """A header without its point count or its variable count is refused with RawError. The variable
    count is read when the 'Variables:' line is met; without it the reader must still raise RawError
    (not a KeyError from its dictionary)."""
    _, raw, _ = rc_run
    buf = raw.read_bytes()
    assert buf.count(key) == 2
    bad = tmp_path / "garbled.raw"
    bad.write_bytes(buf.replace(key, b"No. Garbled:", 1))
    with pytest.raises(RawError):
        read_raw(bad)


@pytest.mark.parametrize("key", [b"No. Points:", b"No. Variables:"])
def test_unreadable_count_raises(rc_run, tmp_path, key):
    _, raw, _ = rc_run
    buf = raw.read_bytes()
    k = buf.find(key)
    nl = buf.find(b"\n", k)
    bad = tmp_path / "count.raw"
    bad.write_bytes(buf[:k] + key + b" many" + buf[nl:])
    with pytest.raises(RawError):
        read_raw(bad)


def test_ascii_raw_raises(rc_run):
    _, _, ascii_raw = rc_run
    assert b"Values:" in ascii_raw.read_bytes()
    with pytest.raises(RawError, match="ASCII"):
        read_raw(ascii_raw)


def test_empty_file_raises(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawError):
        read_raw(empty)


def test_text_without_a_header_raises(tmp_path):
    junk = tmp_path / "junk.raw"
    junk.write_bytes(b"this is not a raw file\n")
    with pytest.raises(RawError):
        read_raw(junk)
