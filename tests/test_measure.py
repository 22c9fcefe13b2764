"""Measurement scripts: figures, deck composition and nonlinearity"""

import math
from pathlib import Path

import pytest

from measure.decks import compose
from measure.figures import read_figures
from measure.inl import nonlinearity, transitions, worst

CASES = Path(__file__).resolve().parent / "cases" / "measure"


# figures

def test_figures_known_answer():
    text = "Circuit: x\ncode_100 = 128\nrout_ohm = 4.0646E+14\nnoise line = 3 = 4\ncode_100 = 127\n"
    values = read_figures(text, ["code_100", "rout_ohm"])
    assert values == {"code_100": 127.0, "rout_ohm": 4.0646e14}


@pytest.mark.parametrize("text", ["other = 1\n", "", "code_100 = nan\n", "code_100 = 1.2.3\n", "code_100 =\n"])
def test_figures_missing_or_garbled(text):
    with pytest.raises(ValueError):
        read_figures(text, ["code_100"])


# deck composition

def test_compose_known_answer():
    root = Path("/project")
    text = compose(CASES / "deck_top.sp", root, "/run/header.spice", CASES / "netlist.spice",
                   params={"cin": 0}, stdcell="/kit/sg13g2_stdcell.spice")
    lines = text.splitlines()
    assert lines[:5] == [
        "composer case: title line",
        ".include /run/header.spice",
        f".include {CASES / 'netlist.spice'}",
        ".include /kit/sg13g2_stdcell.spice",
        ".param cin = 0",
    ]
    assert "cells/ota.spice" not in text
    assert text.count("sg13g2_stdcell.spice") == 1
    assert 'simulation="/project/build/lib.so"' in text
    assert "r1 a 0 1k" in lines and lines[-1] == ".end"


def test_compose_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include missing.inc\n.end\n")
    with pytest.raises(FileNotFoundError):
        compose(deck, tmp_path, "h", CASES / "netlist.spice", stdcell="s")


def test_compose_no_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".param x = 1\n.end\n")
    with pytest.raises(ValueError):
        compose(deck, tmp_path, "h", CASES / "netlist.spice", stdcell="s")


# nonlinearity

def quantiser(curve, steps=16, codes=256, offset=0.3):
    """(input, code) points of an 8-bit quantiser whose edge k sits at k - offset + curve(k) LSB"""
    points = []
    for index in range(codes * steps + 1):
        x = index / steps
        code = sum(1 for k in range(1, codes) if x >= k - offset + curve(k))
        points.append((x * 1e-12, code))
    return points


def test_inl_ideal_and_gain():
    inl, dnl = nonlinearity(quantiser(lambda k: 0.0))
    assert abs(worst(inl)) < 0.04 and abs(worst(dnl)) < 0.07

    # a gain error alone leaves no INL against the endpoint line
    scaled = [(2 * x, code) for x, code in quantiser(lambda k: 0.0)]
    assert abs(worst(nonlinearity(scaled)[0])) < 0.04


def test_inl_known_bow():
    # a parabola through both endpoints, 0.75 LSB high in the middle
    bow = lambda k: 0.75 * (1 - ((k - 128) / 127) ** 2)
    inl, dnl = nonlinearity(quantiser(bow))
    assert worst(inl) == pytest.approx(0.75, abs=0.07)
    assert inl[127] > 0.68
    sag = lambda k: -bow(k)
    assert worst(nonlinearity(quantiser(sag))[0]) == pytest.approx(-0.75, abs=0.07)


def test_worst_keeps_sign_in_either_order():
    assert worst([0.2, -0.5, 0.4]) == -0.5
    assert worst([-0.4, 0.5, -0.2]) == 0.5
    with pytest.raises(ValueError):
        worst([])


def test_dnl_of_a_wide_code():
    # code 100 twice as wide as the others: DNL +1 there
    shift = lambda k: 1.0 if k > 100 else 0.0
    points = quantiser(lambda k: shift(k) - k / 254.0 * 1.0)
    inl, dnl = nonlinearity(points)
    assert max(dnl) == pytest.approx(1.0, abs=0.1)
    assert dnl.index(max(dnl)) == 99


@pytest.mark.parametrize("points", [
    [],
    [(0.0, 0)],
    [(0.0, 0), (1.0, 1), (1.0, 2)],
    [(float(k), min(k, 200)) for k in range(300)],
])
def test_inl_bad_input(points):
    with pytest.raises(ValueError):
        nonlinearity(points)
