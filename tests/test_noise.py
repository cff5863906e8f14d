import math

import pytest

from metrolinear import noise

SOURCE = 4 * noise.BOLTZMANN * noise.REFERENCE_KELVIN * 100.0


def test_known_terms():
    figure = noise.nf_dsb(s_in_tc=10 * SOURCE / noise.FOLDING, s_out_bal=2 * 0.5 ** 2 * SOURCE * 30, gain_source=0.5)
    assert figure.transconductor_term == pytest.approx(10)
    assert figure.output_term == pytest.approx(30)
    assert figure.db == pytest.approx(10 * math.log10(40))


def test_source_gain_not_pin_gain():
    # The pin-referred gain is twice the source-referred one, and would hide three quarters of the output term.
    at_source = noise.nf_dsb(SOURCE, SOURCE, gain_source=1.0)
    at_pins = noise.nf_dsb(SOURCE, SOURCE, gain_source=2.0)
    assert at_source.output_term == pytest.approx(4 * at_pins.output_term)


@pytest.mark.parametrize("field", ["s_in_tc", "s_out_bal", "gain_source"])
@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_bad_input_fails(field, value):
    values = {"s_in_tc": SOURCE, "s_out_bal": SOURCE, "gain_source": 1.0, field: value}
    with pytest.raises(noise.NoiseError):
        noise.nf_dsb(**values)


def test_read_row(tmp_path):
    path = tmp_path / "psd.txt"
    path.write_text(" a  s_ab  h_ab\n 1.0  2.5e-18  0.7\n")
    assert noise.read_row(path, ["s_ab", "h_ab"]) == {"s_ab": 2.5e-18, "h_ab": 0.7}


@pytest.mark.parametrize("text", ["", " a s_ab\n", " a s_ab\n 1.0 x\n", " a s_ab\n 1.0\n", " a h_ab\n 1.0 0.7\n"])
def test_read_row_rejects(tmp_path, text):
    path = tmp_path / "psd.txt"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_row(path, ["s_ab"])


def test_read_row_missing_file(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_row(tmp_path / "absent.txt", ["s_ab"])
