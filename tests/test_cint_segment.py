"""Tests of the C_int segment's series resistance from the capacitance run."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import characterise as ch  # noqa: E402


def segment_values(resistance=240.0, capacitance=13.5e-12, c_fixed=41e-12, conductance=2e-10):
    """Source currents at SEGMENT_FREQUENCY for a fixed C_int and a segment of R in series with C."""
    omega = 2 * math.pi * ch.SEGMENT_FREQUENCY
    fixed = conductance + 1j * omega * c_fixed
    segment = 1 / (resistance + 1 / (1j * omega * capacitance))
    values = {}
    for select, admittance in ((0, fixed), (1, fixed + segment)):
        current = -admittance
        values.update({f"seg_re_{select}": current.real, f"seg_im_{select}": current.imag,
                       f"seg_freq_{select}": ch.SEGMENT_FREQUENCY})
    return values


def test_segment_resistance_known_answer():
    print("segment of 240 ohm and 13.5 pF read back from its admittance")
    resistance, capacitance = ch.segment_resistance(segment_values())
    assert resistance == pytest.approx(240.0, rel=1e-9)
    assert capacitance == pytest.approx(13.5e-12, rel=1e-9)


def test_segment_resistance_from_printed_text():
    print("printed ngspice lines of a 10 kohm switch")
    values = segment_values(resistance=10e3, capacitance=12e-12)
    text = "\n".join(f"{name} = {value:.6e}" for name, value in values.items())
    resistance, capacitance = ch.segment_resistance(ch.printed(text))
    assert resistance == pytest.approx(10e3, rel=1e-3)
    assert capacitance == pytest.approx(12e-12, rel=1e-3)


@pytest.mark.parametrize("case", ["missing", "frequency", "resistive", "negative", "nan"])
def test_segment_resistance_garbled_run_fails(case):
    print(f"garbled capacitance run: {case}")
    values = segment_values()
    if case == "missing":
        del values["seg_im_1"]
    elif case == "frequency":
        values["seg_freq_1"] = 1e5
    elif case == "resistive":
        values["seg_im_1"] = values["seg_im_0"]
    elif case == "negative":
        values["seg_re_1"] = values["seg_re_0"] + 1e-4
    else:
        values["seg_re_0"] = math.nan
    with pytest.raises(ch.CharacterisationError):
        ch.segment_resistance(values)


def test_capacitance_deck_reads_the_segment_at_both_codes():
    print("capacitance deck prints the segment's currents with cint_sel at 0 and 1")
    env = {"vdd": 1.8, "header": "header.spice", "netlist": "netlist.spice"}
    deck = ch.capacitance_deck(env)
    assert deck.count(f"ac lin 3 {ch.AC_FREQUENCY:g} {ch.SEGMENT_FREQUENCY:g}") == 2
    for select in (0, 1):
        assert f"print int_total_{select} seg_re_{select} seg_im_{select} seg_freq_{select}" in deck
