from pathlib import Path

import numpy as np
import pytest

from simulator import ngspice as spice
from simulator.ngspice import NgspiceSession, SpiceError, analysis_temperatures, error_lines, ngspice_library

RC_DECK = """* rc low-pass, corner at 1/(2 pi 1k 1n) = 159.155 kHz
vin in 0 dc 0 ac 1 pulse(0 1 0 1n 1n 10u 20u)
r1 in out 1k
c1 out 0 1n
.end
"""


@pytest.fixture
def rc(tmp_path):
    with NgspiceSession(RC_DECK, tmp_path, tmp_path / "rc.log") as session:
        yield session


def test_ac_gives_the_rc_corner(rc):
    lines = rc.command("ac lin 3 100k 159.154943k")
    assert analysis_temperatures(lines) == [27.0]
    out = rc.vector("v(out)")
    assert np.iscomplexobj(out) and out.size == 3
    assert abs(out[-1]) == pytest.approx(2**-0.5, rel=1e-6)
    assert np.angle(out[-1], deg=True) == pytest.approx(-45, abs=1e-3)
    assert rc.vector("frequency").real[0] == pytest.approx(1e5)


def test_tran_and_noise_give_their_vectors(rc):
    rc.command("tran 100n 10u")
    out = rc.vector("v(out)")
    time = rc.vector("time")
    assert not np.iscomplexobj(out)
    # charging through 1k into 1n: 1 - exp(-t/1u)
    assert np.interp(5e-6, time, out) == pytest.approx(1 - np.exp(-5), abs=0.01)

    rc.command("noise v(out) vin lin 1 1k 1k")
    density = rc.vector("onoise_spectrum")
    assert density[0] == pytest.approx(np.sqrt(4 * 1.380649e-23 * 300.15 * 1e3), rel=0.01)


def test_ngspice_error_raises(rc):
    with pytest.raises(SpiceError):
        rc.command("alter rmissing 2k")


def test_missing_vector_raises(rc):
    rc.command("ac lin 3 1k 3k")
    with pytest.raises(SpiceError):
        rc.vector("v(nowhere)")


def test_analysis_that_did_not_run_raises(rc):
    rc.command("remcirc")
    with pytest.raises(SpiceError):
        rc.command("ac lin 3 1k 3k")


def test_bad_deck_raises(tmp_path):
    with pytest.raises(SpiceError):
        NgspiceSession(RC_DECK.replace("c1 out 0 1n", "x1 out 0 nosuchcell"), tmp_path,
                       tmp_path / "bad.log")


def test_controlled_exit_ends_the_session(rc):
    with pytest.raises(SpiceError):
        rc.command("quit")
    with pytest.raises(SpiceError):
        rc.command("ac lin 3 1k 3k")


def test_two_sessions_in_one_process(rc, tmp_path):
    other = RC_DECK.replace("r1 in out 1k", "r1 in out 2k")
    with NgspiceSession(other, tmp_path, tmp_path / "other.log") as second:
        second.command("ac lin 1 79.577472k 79.577472k")
        rc.command("ac lin 1 159.154943k 159.154943k")
        assert abs(second.vector("v(out)")[0]) == pytest.approx(2**-0.5, rel=1e-6)
        assert abs(rc.vector("v(out)")[0]) == pytest.approx(2**-0.5, rel=1e-6)


def test_log_file_follows_the_session(rc):
    rc.command("ac lin 3 1k 3k")
    text = rc.log_path.read_text()
    assert "> ac lin 3 1k 3k" in text and "Doing analysis at TEMP" in text


def test_error_lines():
    assert error_lines(["stderr Error: unknown subckt: x1", "stdout Circuit: rc"]) == \
        ["stderr Error: unknown subckt: x1"]
    assert error_lines(["stderr Warning: singular matrix", "stdout Note: no compatibility mode"]) == []
    assert error_lines(["stderr doAnalyses: TRAN:  Timestep too small"]) != []


def test_library_from_the_environment(monkeypatch, tmp_path):
    library = tmp_path / "libngspice.so"
    library.write_bytes(b"")
    monkeypatch.setenv("NGSPICE_LIBRARY", str(library))
    assert ngspice_library() == str(library)


def test_made_up_library_path_fails_by_name(monkeypatch, tmp_path):
    monkeypatch.setenv("NGSPICE_LIBRARY", str(tmp_path / "nowhere" / "libngspice.so"))
    with pytest.raises(SpiceError, match="nowhere"):
        ngspice_library()


def test_library_from_the_loader_search(monkeypatch):
    monkeypatch.delenv("NGSPICE_LIBRARY", raising=False)
    monkeypatch.setattr(spice.ctypes.util, "find_library", lambda name: "libngspice.so.0" if name == "ngspice" else None)
    assert ngspice_library() == "libngspice.so.0"


def test_no_library_names_what_was_tried(monkeypatch):
    monkeypatch.delenv("NGSPICE_LIBRARY", raising=False)
    monkeypatch.setattr(spice.ctypes.util, "find_library", lambda name: None)
    with pytest.raises(SpiceError, match="NGSPICE_LIBRARY.*loader"):
        ngspice_library()
