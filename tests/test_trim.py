"""Tests of the trim words and of the trim logic's arithmetic in Python."""
import math
import random

import pytest

from meas import trim

G_LSB = 2.0 ** -14  # C a code
O_LSB = 2.0 ** -6  # C


def ref_temp(code, gain_word, offset_word):
    """Real-valued gain*code + offset in 1/16 C, half up, saturated to 12 bits."""
    x = gain_word * G_LSB * code + offset_word * O_LSB
    return min(max(math.floor(16 * x + 0.5), -2048), 2047)


def test_words_match_the_float_fit_within_their_resolution():
    rng = random.Random(20261225)
    for _ in range(500):
        c27 = rng.uniform(250, 450)
        c85 = c27 + rng.uniform(60, 150)
        gain, offset = trim.fit(c27, 27.0, c85, 85.0)
        g, o = trim.words(c27, c85)
        assert abs(g * G_LSB - gain) <= G_LSB / 2
        # the offset follows the rounded gain through the middle of the two points
        mid = (c27 + c85) / 2
        assert abs(o * O_LSB - offset) <= O_LSB / 2 + G_LSB / 2 * mid + 1e-12
        # the trimmed line at the two trim codes
        half = (c85 - c27) / 2
        for c, t in ((c27, 27.0), (c85, 85.0)):
            assert abs(g * G_LSB * c + o * O_LSB - t) <= O_LSB / 2 + G_LSB / 2 * half + 1e-12


@pytest.mark.parametrize("c27, c85, what", [
    (400.0, 410.0, "gain"),  # 5.8 C a code, above 4
    (473.0, 397.2, "gain"),  # codes falling with temperature
    (1000.0, 1023.0, "offset"),  # offset -2495 C, beyond -512
    (-1.0, 400.0, "code_27"),
    (400.0, 1024.5, "code_85"),
])
def test_words_out_of_range_fail_clearly(c27, c85, what):
    with pytest.raises(trim.TrimWordError, match=what):
        trim.words(c27, c85)


def test_words_of_equal_codes_fail():
    with pytest.raises(ValueError, match="equal"):
        trim.words(400.0, 400.0)


@pytest.mark.parametrize("code, gain_word, offset_word, temp_word", [
    (0, 0, 0, 0),
    (0, 0, 64, 16),  # 1 C
    (1, 512, 0, 1),  # +0.5/16 C rounds up
    (1, 512, -4, 0),  # -0.5/16 C rounds up to 0
    (3, 512, -8, 0),  # -0.5 again, from 1.5 - 2
    (1, 1536, -6, 0),  # 1.5 - 1.5
    (2, 512, -10, -1),  # 1.0 - 2.5 = -1.5 rounds up to -1
    (0, 0, 8189, 2047),  # 2047.25
    (0, 0, 8190, 2047),  # 2047.5 rounds to 2048, saturates
    (0, 0, -8192, -2048),
    (0, 0, -8194, -2048),  # -2048.5 rounds up to -2048
    (0, 0, -8195, -2048),  # -2048.75 saturates
    (1023, 65535, 32767, 2047),
    (1023, 65535, -32768, 2047),  # 65471 - 8192, saturates
    (0, 65535, -32768, -2048),
    (397, 12537, -17724, 430),  # 4977189 - 4537344 = 439845 (2^-14 C): 429.54 -> 430
    (473, 12537, -17724, 1360),  # 5930001 - 4537344 = 1392657: 1360.02 -> 1360
])
def test_apply_against_hand_worked_values(code, gain_word, offset_word, temp_word):
    assert trim.apply(code, gain_word, offset_word) == temp_word


def test_apply_against_the_real_valued_reference():
    rng = random.Random(7)
    for _ in range(20000):
        c = rng.randrange(1024)
        g = rng.randrange(65536)
        o = rng.randrange(-32768, 32768)
        assert trim.apply(c, g, o) == ref_temp(c, g, o)


@pytest.mark.parametrize("args, err", [
    ((1024, 100, 0), trim.TrimWordError),
    ((-1, 100, 0), trim.TrimWordError),
    ((10, 65536, 0), trim.TrimWordError),
    ((10, -1, 0), trim.TrimWordError),
    ((10, 100, 32768), trim.TrimWordError),
    ((10, 100, -32769), trim.TrimWordError),
    ((397.2, 100, 0), TypeError),
])
def test_apply_refuses_values_off_its_pins(args, err):
    with pytest.raises(err):
        trim.apply(*args)


def test_worked_example_of_the_datasheet():
    # mean integer codes of the model at tt in the CI run of 983f3ad
    g, o = trim.words(396.7, 472.5)
    assert (g, o) == (12537, -17700)
    assert g * G_LSB == pytest.approx(0.76519775, abs=1e-8)
    assert o * O_LSB == pytest.approx(-276.5625)
    table = {309: (-642, -40.125), 396: (423, 26.4375), 397: (436, 27.25), 473: (1366, 85.375)}
    for code, (word, temp) in table.items():
        assert trim.apply(code, g, o) == word
        assert trim.temp_c(word) == temp


def test_fractional_codes_fitted_as_they_are_read_high_codes_low():
    # a bench's fractional codes (about 1024 mu) are half a code above the mean integer
    # code; words fitted to them read the integer codes about half a code low
    g_f, o_f = trim.words(397.2, 473.0)
    g_m, o_m = trim.words(396.7, 472.5)
    low = [trim.temp_c(trim.apply(c, g_f, o_f)) - trim.temp_c(trim.apply(c, g_m, o_m))
           for c in range(309, 474)]
    assert sum(low) / len(low) == pytest.approx(-0.5 * g_m * G_LSB, abs=0.05)


# ---- precision mode: code + frac/16, its own pair of words (R25) ----

def ref_temp_frac(code, frac, gain_word, offset_word):
    """Real-valued gain*(code + frac/16) + offset in 1/16 C, half up, saturated."""
    x = gain_word * G_LSB * (code + frac / 16) + offset_word * O_LSB
    return min(max(math.floor(16 * x + 0.5), -2048), 2047)


@pytest.mark.parametrize("code, frac, gain_word, offset_word, temp_word", [
    (0, 1, 8192, 0, 1),  # 1/32 C is half a sixteenth: rounds up
    (0, 1, 8192, -1, 0),  # 0.5 - 0.25
    (0, 1, 8192, -4, 0),  # 0.5 - 1 = -0.5 rounds up to 0
    (0, 3, 8192, -8, 0),  # 1.5 - 2 = -0.5
    (0, 15, 8192, -12, 5),  # 7.5 - 3 = 4.5
    (1, 8, 1, 0, 0),  # 1.5 x 2^-14 C
    (400, 8, 16384, -25600, 8),  # 400.5 C - 400 C
    (1023, 15, 65535, 32767, 2047),
    (1023, 15, 65535, -32768, 2047),  # 4095.7 - 512 C, saturates
    (0, 15, 0, -32768, -2048),
])
def test_apply_with_a_fraction_against_hand_worked_values(code, frac, gain_word, offset_word,
                                                          temp_word):
    assert trim.apply(code, gain_word, offset_word, frac) == temp_word


def test_apply_with_a_fraction_against_the_real_valued_reference():
    rng = random.Random(11)
    for _ in range(20000):
        c = rng.randrange(1024)
        f = rng.randrange(16)
        g = rng.randrange(65536)
        o = rng.randrange(-32768, 32768)
        assert trim.apply(c, g, o, f) == ref_temp_frac(c, f, g, o)


def test_apply_frac_0_is_the_single_mode():
    rng = random.Random(12)
    for _ in range(5000):
        c, g, o = rng.randrange(1024), rng.randrange(65536), rng.randrange(-32768, 32768)
        assert trim.apply(c, g, o, 0) == trim.apply(c, g, o) == ref_temp(c, g, o)


@pytest.mark.parametrize("frac, err", [(16, trim.TrimWordError), (-1, trim.TrimWordError),
                                       (0.5, TypeError), (True, TypeError)])
def test_apply_refuses_a_fraction_off_its_pins(frac, err):
    with pytest.raises(err):
        trim.apply(400, 12537, -17700, frac)


def test_precision_words_fit_the_sixteenths():
    rng = random.Random(20261226)
    for _ in range(500):
        m27 = rng.randrange(250 * 16, 450 * 16)
        m85 = m27 + rng.randrange(60 * 16, 150 * 16)
        c27, c85 = m27 / 16, m85 / 16
        g, o = trim.words(c27, c85, prec=True)
        gain, offset = trim.fit(c27, 27.0, c85, 85.0)
        assert abs(g * G_LSB - gain) <= G_LSB / 2
        # the trim logic reads 27 and 85 C at the two readings, within the words'
        # resolution and the temperature word's half sixteenth
        half = (c85 - c27) / 2
        for m, t in ((m27, 27.0), (m85, 85.0)):
            word = trim.apply(m // 16, g, o, m % 16)
            assert abs(trim.temp_c(word) - t) <= O_LSB / 2 + G_LSB / 2 * half + 1 / 32 + 1e-12


def test_precision_words_take_the_top_sixteenth_and_no_more():
    trim.words(400.0, 1023.9375, prec=True)
    with pytest.raises(trim.TrimWordError, match="code_85"):
        trim.words(400.0, 1023.5)  # single mode: integer codes up to 1023
    with pytest.raises(trim.TrimWordError, match="code_85"):
        trim.words(400.0, 1024.0, prec=True)


def test_each_mode_reads_its_own_pair():
    single = trim.words(396.7, 472.5)
    precision = trim.words(397.3125, 473.1875, prec=True)
    assert single != precision
    for code, frac in ((397, 5), (430, 0), (473, 3)):
        assert trim.temp_word(code, frac, True, single, precision) == \
            trim.apply(code, *precision, frac)
        assert trim.temp_word(code, 0, False, single, precision) == trim.apply(code, *single)
    with pytest.raises(ValueError, match="single mode"):
        trim.temp_word(397, 5, False, single, precision)
