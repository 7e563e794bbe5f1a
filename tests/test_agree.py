import pytest

from grovedac import agree, stimulus
from grovedac.measure import MeasurementError


def levels(offset=None):
    """Differential current at the spread codes, one LSB being 10 uA of OUTP less OUTN."""
    result = {code: (2 * code - 255) * 5e-6 for code in stimulus.spread_codes()}
    for code, shift in (offset or {}).items():
        result[code] += shift
    return result


def test_agreement_picks_the_worst_code_in_both_orders():
    assert agree.compare(levels(), levels())["err_lsb"] == 0
    high_then_low = agree.compare(levels(), levels({8: 2.5e-6, 247: -4e-6}))
    assert high_then_low["err_lsb"] == pytest.approx(0.4) and high_then_low["err_code"] == 247
    low_then_high = agree.compare(levels(), levels({8: -4e-6, 247: 2.5e-6}))
    assert low_then_high["err_lsb"] == pytest.approx(0.4) and low_then_high["err_code"] == 8
    assert low_then_high["err_signed_lsb"] == pytest.approx(-0.4)


def test_agreement_refuses_swapped_or_missing_outputs():
    swapped = {code: -value for code, value in levels().items()}
    with pytest.raises(MeasurementError):
        agree.compare(swapped, levels())
    with pytest.raises(MeasurementError):
        agree.compare(levels(), swapped)
    short = levels()
    del short[stimulus.spread_codes()[16]]
    with pytest.raises(MeasurementError):
        agree.compare(levels(), short)


def test_model_levels_turn_volts_into_current():
    output = {"raw": {code: (2 * code - 255) * 5e-6 * 250 for code in range(256)}}
    assert agree.model_levels(output, [0, 255]) == pytest.approx({0: -1.275e-3, 255: 1.275e-3})


def test_deck_keeps_the_run_cells_only(tmp_path):
    text = agree.deck_text("HEADER.spice", "NETLIST.spice")
    includes = [line for line in text.split("\n") if line.lower().startswith(".include")]
    assert includes[:2] == [".include HEADER.spice", ".include NETLIST.spice"]
    assert not any("unary_array.sp" in line or "bias.sp" in line for line in includes)
    assert "$ROOT" not in text
