"""Tests of the precision mode's measurement code (meas/prec.py)."""
import numpy as np
import pytest

from meas import prec
from meas.conv import CPB, N_BITS, T_CLK, ConvError, trial_codes
from meas.waveform import first_crossing

VDD = 1.2


def test_sequence_rotates_the_unit_and_swaps_every_other_conversion():
    seq = [prec.expected(j) for j in range(prec.N_PREC)]
    assert [u for u, _, _ in seq] == list(range(9)) * 2
    assert [s for _, s, _ in seq] == [j % 2 for j in range(18)]
    # every unit is on the I side once with each group
    assert {(u, s) for u, s, _ in seq} == {(u, s) for u in range(9) for s in (0, 1)}


def test_logic_mean_rounds_half_up_to_sixteenths():
    assert prec.logic_mean16([400] * 18) == 400 * 16
    # sum 7201: 16 x 7201 / 18 = 6400.89, rounds to 6401
    assert prec.logic_mean16([400] * 17 + [401]) == 6401
    # the largest sum still fits code[9:0] and frac[3:0]
    assert prec.logic_mean16([1023] * 18) == 1023 * 16


def synthetic(codes, chps, vdd=VDD, flip=True):
    """Waveforms of conversions whose decisions give `codes`, the comparator's sense
    flipped where chp is 1 (unless flip is False), with the b bus showing each trial."""
    dt = 10e-9
    n = len(codes)
    t_trk = [2e-6 + j * 14e-6 for j in range(n)]
    t_end = t_trk[-1] + 14e-6 + 1e-6
    t = np.arange(0, t_end, dt)
    w = {k: np.zeros_like(t) for k in prec.VECTORS}
    w["en"][t > 0.5e-6] = vdd
    for j, (code, chp) in enumerate(zip(codes, chps)):
        t0 = t_trk[j]
        t_bit0 = t0 + 4e-6
        smp = (t >= t0) & (t < t_bit0)
        w["smp"][smp] = vdd
        w["smpt"][(t >= t0) & (t < t_bit0 - 0.25e-6)] = vdd
        conv = (t >= t0) & (t < t0 + 14e-6)
        w["chp"][conv] = vdd * chp
        w["swp"][conv] = vdd * (j % 2)
        unit = j % 9
        for k in range(9):
            w[f"pg{k}"][conv] = vdd * ((k == unit) ^ (j % 2))
        trials = trial_codes(code)
        for k in range(N_BITS):
            a = t_bit0 + k * CPB * T_CLK
            sel = (t >= a) & (t < a + CPB * T_CLK)
            for i in range(10):
                w[f"b{i}"][sel] = vdd * ((trials[k] >> i) & 1)
            keep = (code >> (N_BITS - 1 - k)) & 1
            cmp_high = (0 if keep else 1) ^ (chp if flip else 0)
            w["cmp"][sel & (t >= a + 0.75e-6)] = vdd * cmp_high
        w["vbh"][conv] = 0.68
        w["vbl"][conv] = 0.625
    return t, w


def test_codes_are_read_from_the_decisions_under_chop():
    codes = [397, 398]
    t, w = synthetic(codes, [0, 1])
    convs = []
    after = 0.5e-6
    for j in range(2):
        t_trk = first_crossing(t, w["smp"], VDD / 2, after=after)
        t_hold = first_crossing(t, w["smpt"], VDD / 2, rising=False, after=t_trk)
        t_bit0 = first_crossing(t, w["smp"], VDD / 2, rising=False, after=t_trk)
        w2 = dict(w, time=t)
        convs.append(prec.conversion(w2, j, t_hold, t_bit0, 7.8, VDD))
        after = t_bit0
    assert [c["code"] for c in convs] == codes
    assert [(c["unit"], c["swp"], c["chp"]) for c in convs] == [prec.expected(0), prec.expected(1)]


def test_a_comparator_sense_not_flipped_under_chop_is_caught_by_the_trial_bus():
    t, w = synthetic([397, 398], [0, 1], flip=False)
    t_trk = first_crossing(t, w["smp"], VDD / 2, after=14e-6)
    t_hold = first_crossing(t, w["smpt"], VDD / 2, rising=False, after=t_trk)
    t_bit0 = first_crossing(t, w["smp"], VDD / 2, rising=False, after=t_trk)
    with pytest.raises(ConvError):
        prec.conversion(dict(w, time=t), 1, t_hold, t_bit0, 7.8, VDD)
