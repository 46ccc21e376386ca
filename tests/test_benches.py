"""The figures of the transfer and rejection benches from known codes."""

import pytest

import synth
from cadphlog import rejection, transfer, stagerule as sr
from cadphlog.waveform import WaveformError


def results(codes, after=None, watts=None):
    after = after or {}
    watts = watts or {}
    return {ph: (code, after.get(ph, codes[transfer.far_end(ph)]), watts.get(ph, 100e-6)) for ph, code in codes.items()}


LINE = {ph: 20 + 36 * (ph - 4) for ph in range(4, 11)}  # 20, 56, ..., 236


def test_transfer_figures_known_line():
    fig = transfer.figures(results(LINE))
    assert fig["err_lsb"] == 0
    assert fig["code_ph4"] == 20 and fig["code_ph10"] == 236
    assert fig["margin_low_codes"] == 20 and fig["margin_high_codes"] == 19
    assert fig["step_err_lsb"] == 0
    assert fig["power_uw"] == pytest.approx(100)


@pytest.mark.parametrize("ph, delta", [(6, 5), (6, -5), (8, 5), (9, -4)])
def test_transfer_worst_error_either_sign(ph, delta):
    codes = dict(LINE)
    codes[ph] += delta
    fig = transfer.figures(results(codes))
    assert fig["err_lsb"] == abs(delta) and fig["err_ph"] == ph


def test_transfer_worst_power_and_step_both_orders():
    for a, b in ((90e-6, 180e-6), (180e-6, 90e-6)):
        fig = transfer.figures(results(LINE, watts={5: a, 9: b}))
        assert fig["power_uw"] == pytest.approx(180)
    for a, b in ((2, 7), (7, 2)):
        # pH 5 steps to pH 10, pH 9 to pH 4
        fig = transfer.figures(results(LINE, after={5: LINE[10] - a, 9: LINE[4] + b}))
        assert fig["step_err_lsb"] == 7


def test_transfer_step_goes_to_far_end():
    assert [transfer.far_end(ph) for ph in range(4, 11)] == [10, 10, 10, 4, 4, 4, 4]
    # the step lands a quarter period after the falling clock edge E(2m-1), between sample m-1's
    # and sample m's stage-1 phases
    assert transfer.step_time(0.2e-6, 1e-6, 5) == pytest.approx(0.2e-6 + 4.75e-6)


def conversions(codes):
    return [(n, None, c) for n, c in enumerate(codes)]


def test_rejection_shift_known_and_signs():
    base = [0, 128, 128, 128]
    assert rejection.shift(conversions(base + [0, 129, 129, 129] + [0, 128, 128, 128]))[1] == 1
    assert rejection.shift(conversions(base + [0, 128, 128, 128] + [0, 125, 125, 125]))[1] == 3
    assert rejection.shift(conversions(base + [0, 131, 131, 131] + [0, 126, 126, 126]))[1] == 3
    assert rejection.shift(conversions(base + [0, 126, 126, 126] + [0, 131, 131, 131]))[1] == 3


def test_rejection_refuses_short_or_unsettled():
    with pytest.raises(WaveformError):
        rejection.shift(conversions([0, 128, 128, 128, 0, 128, 128]))
    with pytest.raises(WaveformError):
        rejection.shift(conversions([0, 128, 140, 128] + [0, 128, 128, 128] * 2))


def test_rejection_main_on_waveforms(tmp_path, capsys):
    # 400 nA is code 128; 420 nA is 256 log16(4.2) = 131.4, which the digits round to 132
    currents = [400e-9] * 4 + [420e-9] * 4 + [400e-9] * 4
    synth.write(tmp_path / "wave.txt", currents)
    assert rejection.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert sr.code_of_digits(sr.ideal_digits(420e-9)) == 132
    assert "code_nominal = 128" in out and "code_plus = 132" in out and "shift_lsb = 4" in out


def test_rejection_main_missing_and_garbled(tmp_path):
    assert rejection.main([str(tmp_path)]) == 1
    (tmp_path / "wave.txt").write_text("time v(clk)\n0 0\n1e-9 zz\n")
    assert rejection.main([str(tmp_path)]) == 1


def test_step_sign_follows_the_isfet_model(tmp_path):
    # the model: V(G) - V(Gi) = 53 mV x (pH - 7); the step source Vstep vg gis adds 53 mV a pH unit
    model = (transfer.channel.ROOT / "models" / "cph_isfet.spice").read_text()
    assert "Vph G Gi {0.053*(ph-7)}" in model
    assert transfer.step_volts(4) == pytest.approx(0.318)
    assert transfer.step_volts(10) == pytest.approx(-0.318)
    assert transfer.step_volts(7) == pytest.approx(-0.159)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    deck = transfer.channel.deck(tmp_path / "h.spice", netlist, 4, 1e-6, 2, gate_step=(3e-6, transfer.step_volts(4)))
    assert "Vstep vg gis pwl(0 0 3e-06 0 3.002e-06 0.318)" in deck
    assert "Xis isd gis src src cph_isfet" in deck
    # the transient op of 300 us comes before the transient, not the 10 us default
    assert deck.index("optran 1 1 1 1u 300u 0") < deck.index("\ntran ")
    assert ".options klu method=gear" in deck


def test_plain_rejection_deck_solves_as_the_channel_deck():
    # benches/rejection.sp is written by hand; it must keep the channel deck's solver and op lines
    plain = (transfer.channel.ROOT / "benches" / "rejection.sp").read_text()
    assert ".options klu method=gear" in plain
    assert plain.index("optran 1 1 1 1u 300u 0") < plain.index("\ntran ")
