import pytest

from asadel import conversion

VDD = 1.8


def log_for(code, raw, valid_before=0.0, valid_during=VDD, supply=-95e-6, drop=None, level=None):
    lines = [f"valid_before = {valid_before}", f"valid_during = {valid_during}", f"supply_current = {supply}"]
    for prefix, value, width in (("code", code, 12), ("raw", raw & 0x3FFF, 14)):
        for bit in range(width):
            lines.append(f"{prefix}{bit} = {VDD * ((value >> bit) & 1)}")
    if drop:
        lines = [line for line in lines if not line.startswith(drop + " ")]
    if level:
        lines = [f"{level[0]} = {level[1]}" if line.startswith(level[0] + " ") else line for line in lines]
    return "\n".join(lines)


def test_code_raw_and_supply_are_read():
    result = conversion.parse(log_for(2629, 2628), VDD)
    assert result == [{"code": 2629, "raw": 2628, "supply_ua": pytest.approx(95)}]


def test_frames_are_read_in_order():
    log = "\n".join([log_for(205, 3277), log_for(3891, 62259, supply=-101e-6), log_for(206, 3293)])
    results = conversion.parse(log, VDD, frames=3)
    assert [result["code"] for result in results] == [205, 3891, 206]
    assert results[1]["supply_ua"] == pytest.approx(101)


def test_a_frame_short_of_a_measure_fails():
    log = "\n".join([log_for(205, 3277), log_for(3891, 62259, drop="code7")])
    with pytest.raises(conversion.ConversionError, match="code7 1 times for 2 frames"):
        conversion.parse(log, VDD, frames=2)
    with pytest.raises(conversion.ConversionError, match="2 times for 1 frames"):
        conversion.parse("\n".join([log_for(205, 3277), log_for(206, 3293)]), VDD, frames=1)


def test_negative_raw_keeps_its_sign():
    assert conversion.parse(log_for(0, -37), VDD)[0]["raw"] == -37


def test_bit_order_is_not_swapped():
    assert conversion.parse(log_for(1, 1), VDD)[0]["code"] == 1
    assert conversion.parse(log_for(2048, 2048), VDD)[0]["code"] == 2048


def test_a_missing_bit_fails():
    with pytest.raises(conversion.ConversionError, match="no code7"):
        conversion.parse(log_for(100, 100, drop="code7"), VDD)


def test_an_undefined_bit_fails():
    with pytest.raises(conversion.ConversionError, match="neither low nor high"):
        conversion.parse(log_for(100, 100, level=("code3", 0.9)), VDD)


def test_a_frame_out_of_place_fails():
    with pytest.raises(conversion.ConversionError, match="valid"):
        conversion.parse(log_for(100, 100, valid_during=0.0), VDD)
    with pytest.raises(conversion.ConversionError, match="valid"):
        conversion.parse(log_for(100, 100, valid_before=VDD), VDD)
    with pytest.raises(conversion.ConversionError, match="no supply_current"):
        conversion.parse(log_for(100, 100, drop="supply_current"), VDD)


def test_trim_words_are_twos_complement_least_significant_first():
    assert conversion.word_bits(5, 11) == [1, 0, 1] + [0] * 8
    assert conversion.word_bits(-1, 9) == [1] * 9
    assert conversion.word_bits(-256, 9) == [0] * 8 + [1]
    with pytest.raises(conversion.ConversionError):
        conversion.word_bits(1024, 11)


def test_deck_sets_the_input_and_the_trim_bits():
    text = conversion.deck([0.95], trim_offset=-2, trim_gain=3, vdd=1.62, temp=-40)
    assert "vin_source vin_s 0 pwl(0n 1.260000)" in text
    assert "let frames = 1" in text
    assert "aoffset0 offset0_d low" in text and "aoffset1 offset1_d high" in text and "aoffset10 offset10_d high" in text
    assert "again0 gain0_d high" in text and "again1 gain1_d high" in text and "again2 gain2_d low" in text
    assert text.index(".temp -40") < text.index("vdd avdd 0") and ".param vdd=1.62" in text


def test_ideal_codes_of_the_test_inputs():
    assert conversion.ideal_code(0.05) == pytest.approx(204.8)
    assert conversion.input_volts(0.4525) == pytest.approx(0.862)
    assert conversion.input_volts(0.95) == pytest.approx(1.26)


def test_frames_change_the_input_in_clock_76_of_the_frame_before():
    text = conversion.deck([0.05, 0.95, 0.05])
    assert "vin_source vin_s 0 pwl(0n 0.540000 9700n 0.540000 9710n 1.260000 19700n 1.260000 19710n 0.540000)" in text
    assert "let frames = 3" in text
    with pytest.raises(conversion.ConversionError):
        conversion.deck([])


def test_deck_reaches_the_kit_cells():
    text = conversion.deck([0.5])
    assert "$PDK_ROOT" not in text and "$ROOT" not in text
    assert "sky130_fd_sc_hd.spice" in text
