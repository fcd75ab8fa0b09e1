# ==============================================================================
# test_ngrun.py: corner header and isothermal netlist
# ==============================================================================
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import ngrun  # noqa: E402


def test_isothermal_parameter_lands_before_inline_comments(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "a.sp").write_text(
        ".subckt a c b e vss\n"
        "XQ1 c b e vss npn13G2 Nx=2 ; two emitters\n"
        "XQ2 c b e vss npn13G2 Nx=1 $ one emitter\n"
        "XQ3 c b e vss npn13G2 Nx=4\n"
        ".ends a\n")
    lines = ngrun.write_isothermal(tmp_path, cells).read_text().splitlines()
    devices = [line for line in lines if line.startswith("XQ")]
    assert devices[0].startswith("XQ1 c b e vss npn13G2 Nx=2 selft=0")
    assert devices[1].startswith("XQ2 c b e vss npn13G2 Nx=1 selft=0")
    assert devices[2] == "XQ3 c b e vss npn13G2 Nx=4 selft=0"


def test_header_names_the_corner_libraries():
    text = ngrun.header("slow")
    assert "mos_ss" in text and "hbt_wcs" in text and "res_wcs" in text
    assert ".temp 100" in text and ".param vcc=2.375" in text
