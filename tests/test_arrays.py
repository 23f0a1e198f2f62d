# -----------------------------------------------------------------------------
# test_arrays.py : codes, parsing and figures of the array simulation
# -----------------------------------------------------------------------------

import pytest

from dewsar import arrays
from dewsar.arrays import ArrayError, TERM

UNIT_MV = 2.0


def ideal_values(eta=0.98, unit_mv=UNIT_MV, lsb_gain=1.0, settle=None, reference=1.6, drift=None, vdda=1.8):
    """Measures of an ideal array: every step is -unit_mv per unit, split over both tops."""
    weights = arrays.nominal_weights()
    values = {}
    for capacitor in arrays.CAPACITORS:
        gain = lsb_gain if capacitor == TERM or capacitor < 6 else 1.0
        step = -unit_mv * 1e-3 * weights[capacitor] * gain
        values[f"lo{capacitor}p"], values[f"lo{capacitor}n"] = 0.8, 0.8
        values[f"hi{capacitor}p"], values[f"hi{capacitor}n"] = 0.8 + step / 2, 0.8 - step / 2
    swing = eta * reference / 2
    for name, sign in (("alla", 1), ("allb", -1), ("allc", 1)):
        values[f"{name}p"], values[f"{name}n"] = 0.8 + sign * swing, 0.8 - sign * swing
        values[f"{name}r"], values[f"{name}z"] = reference, 0.0
    for index in range(arrays.BITS):
        error = (settle or {}).get(index, 0.0)
        values[f"slow{index}p"], values[f"slow{index}n"] = 0.8, 0.8
        values[f"fast{index}p"], values[f"fast{index}n"] = 0.8 + error / 2, 0.8 - error / 2
    for name, held, _ in arrays.held_cases():
        for node in ("topp", "topn", "lsbp", "lsbn"):
            values[f"{name}_{node}_min"], values[f"{name}_{node}_max"] = 0.1, 1.5
        error = (drift or {}).get(name, 0.0)
        values[f"{name}_beforep"], values[f"{name}_beforen"] = 0.8 + held / 2, 0.8 - held / 2
        values[f"{name}_afterp"], values[f"{name}_aftern"] = 0.8 + held / 2 + error / 2, 0.8 - held / 2 - error / 2
    values["vdda_v"] = vdda
    return values


# -----------------------------------------------------------------------------
# Codes
# -----------------------------------------------------------------------------

def test_nominal_weights_total():
    assert sum(arrays.nominal_weights().values()) == pytest.approx(1445.7, abs=0.1)


def test_sampling_code_is_half_scale():
    assert arrays.units(arrays.SAMPLING_CODE) == pytest.approx(1445.7 / 2, abs=0.1)


def test_direct_tests_first_code_is_msb_alone():
    tests = arrays.direct_tests(arrays.RESET_CODE)
    assert len(tests) == arrays.BITS
    assert tests[0] == arrays.code((11,))


def test_direct_tests_move_the_msb():
    # The reset code lies below bit 11 alone, so the second test drops it
    tests = arrays.direct_tests(arrays.RESET_CODE)
    assert tests[1] == arrays.code((10,))


def test_direct_tests_converge_on_the_reset_level():
    target = arrays.units(arrays.RESET_CODE)
    last = arrays.direct_tests(arrays.RESET_CODE)[-1]
    final = arrays.units(last) if arrays.units(last) <= target else arrays.units(last) - 1.0
    assert 0.0 <= target - final < 1.0


def test_reverse_tests_start_and_first_decision():
    # Bits 10 to 0 with the termination sum to 803.1 units, above the reset level
    tests = arrays.reverse_tests(arrays.RESET_CODE)
    assert len(tests) == arrays.BITS
    assert tests[0] == arrays.code(range(11), 1)
    assert arrays.units(tests[0]) == pytest.approx(803.1, abs=0.1)
    assert tests[1] == arrays.code(range(10), 1)


def test_reverse_tests_keep_a_bit_below_the_level():
    # 1398.2 units lie above bits 10 to 0 and the termination, so bit 11 stays
    tests = arrays.reverse_tests(arrays.held_target(1.45))
    assert tests[1] == arrays.code({11, *range(10)}, 1)


def test_reverse_tests_converge_on_the_reset_level():
    targets = [arrays.units(arrays.RESET_CODE), arrays.held_target(-1.45), arrays.held_target(1.45)]
    for target in targets:
        sums = [arrays.units(test) for test in arrays.reverse_tests(target)]
        assert all(test[1] == 1 for test in arrays.reverse_tests(target))
        assert min(abs(total - target) for total in sums[-3:]) < 1.0


def test_direct_and_reverse_tests_accept_a_code_or_its_units():
    units = arrays.units(arrays.RESET_CODE)
    assert arrays.direct_tests(units) == arrays.direct_tests(arrays.RESET_CODE)
    assert arrays.reverse_tests(units) == arrays.reverse_tests(arrays.RESET_CODE)


def test_held_targets_of_the_range_ends():
    # 722.80 units of sampling code plus the level over 3.2 V at eta 0.97
    assert arrays.held_target(1.45) == pytest.approx(722.80 + 1.45 * 1445.79 / (3.2 * 0.97), abs=0.01)
    assert arrays.held_target(-1.6) == pytest.approx(-22.45, abs=0.02)
    assert arrays.held_target(1.6) == pytest.approx(1468.05, abs=0.02)
    assert arrays.held_target(1.45, eta=1.0) < arrays.held_target(1.45)


def test_range_ends_convert_to_the_end_codes():
    # +1.6 V lies beyond the whole array, so every direct decision is 1; -1.6 V
    # lies below zero, so every one is 0 and the direct tests hold one bit each.
    high = arrays.direct_tests(arrays.held_target(1.6))
    assert high[-1] == arrays.code(range(arrays.BITS))
    low = arrays.direct_tests(arrays.held_target(-1.6))
    assert all(len(test[0]) == 1 for test in low)
    assert arrays.reverse_tests(arrays.held_target(-1.6))[-1] == arrays.code((), 1)


def test_level_names():
    assert [arrays.level_name(held) for held in arrays.HELD_LEVELS] == ["m1600mv", "m1450mv", "p1450mv", "p1600mv"]
    assert arrays.level_name(0.15) == "p0150mv"


def test_code_rejects_bit_out_of_range():
    with pytest.raises(ArrayError):
        arrays.code((12,))


def test_stepped_termination_and_bit():
    low, high = arrays.stepped(arrays.SAMPLING_CODE, 11)
    assert 11 not in low[0] and 11 in high[0]
    low, high = arrays.stepped(arrays.SAMPLING_CODE, TERM)
    assert (low[1], high[1]) == (0, 1)


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

def test_pwl_edges():
    text = arrays.pwl([(0.0, 0), (10.0, 1), (20.0, 1), (30.0, 0)], "vddd")
    assert text == "PWL(0.0000n 0 10.0000n 0 10.3000n {vddd} 30.0000n {vddd} 30.3000n 0)"


def test_pwl_rejects_backward_time():
    with pytest.raises(ArrayError):
        arrays.pwl([(0.0, 0), (10.0, 1), (5.0, 0)], "vddd")


def test_plan_strobes_and_probes_in_order():
    changes, resets, probes, stop, tests, windows, samplings, inputs = arrays.plan()
    times = [time for time, _ in changes]
    assert times == sorted(times) and stop > times[-1]
    assert len(resets) == 3 + len(arrays.held_cases()) and resets[0][0] == 0.0
    assert not any(start <= time <= end for time in probes.values() for start, end in resets)
    first = next(time for time, state in changes if state == tests[0])
    assert probes["fast0"] - first == pytest.approx(arrays.STROBE_NS)
    assert probes["fast1"] - probes["fast0"] == pytest.approx(arrays.CYCLE_NS)


def test_plan_windows_hold_both_conversions():
    changes, resets, probes, stop, _, windows, samplings, inputs = arrays.plan()
    cases = arrays.held_cases()
    assert [level for _, level in inputs] == [0.0, *(held for _, held, _ in cases)]
    for (name, held, sampled), (sample_start, sample_end, hold_end) in zip(cases, samplings):
        start, end = windows[name]
        assert start == sample_start and sample_end - sample_start == pytest.approx(4 * arrays.CYCLE_NS)
        # the window ends inside the next reset, which starts with the sampling code
        following = next(begin for begin, finish in resets if begin > sample_end)
        assert end == pytest.approx(following + arrays.RESET_WINDOW_NS)
        assert [state for time, state in changes if time <= following + arrays.CYCLE_NS][-1] == arrays.SAMPLING_CODE
        back = [state for time, state in changes if following <= time <= following + arrays.CYCLE_NS]
        if sampled != arrays.SAMPLING_CODE:
            assert back == arrays.restore_steps(sampled, arrays.SAMPLING_CODE, held > 0)
        assert not any(begin <= end and finish >= start for begin, finish in resets if begin != following)
        # the input moves inside the reset before its sampling, never in a window
        moved = next(time for time, level in inputs[1:] if start - 300 < time < start and level == held)
        assert any(begin <= moved <= finish for begin, finish in resets if finish < start)
        assert not any(first <= moved <= last for first, last in windows.values())
        inside = [(time, state) for time, state in changes if start < time < probes[f"{name}_after"]]
        states = [state for _, state in inside]
        if sampled != arrays.SAMPLING_CODE:
            # the dither code is taken 1.5 clocks before SAMPLE falls, and the
            # LSB node is let go half a clock before that
            assert inside[0] == (pytest.approx(sample_end - 1.5 * arrays.CYCLE_NS), sampled)
            assert hold_end == pytest.approx(sample_end - 2 * arrays.CYCLE_NS)
            states = states[1:]
        else:
            assert hold_end == sample_end
        # 12 direct tests, restore in two steps, 12 reverse tests, restore
        target = arrays.held_target(held, sampled=sampled)
        direct, reverse = arrays.direct_tests(target), arrays.reverse_tests(target)
        assert states == [*direct, *arrays.restore_steps(direct[-1], sampled, held > 0),
                          *reverse, *arrays.restore_steps(reverse[-1], sampled, held > 0)]
        assert states[arrays.BITS + 1] == sampled and states[-1] == sampled
        # the direct search starts half a clock after SAMPLE falls
        first = next(time for time, state in changes if time > sample_end)
        assert first - sample_end == pytest.approx(arrays.CYCLE_NS / 2)
        assert sample_end < probes[f"{name}_before"] < first
        assert start < probes[f"{name}_after"] < end


def test_restore_moves_away_from_the_held_input_first():
    last = arrays.code((10, 7, 0), 0)
    sampled = arrays.code((11, 9, 7, 5), 0)
    # negative input: the plates of bits 10 and 0 rise first, then 11, 9 and 5 fall
    assert arrays.restore_steps(last, sampled, False) == [arrays.code((7,), 0), sampled]
    # positive input: 11, 9 and 5 fall first, then 10 and 0 rise
    assert arrays.restore_steps(last, sampled, True) == [arrays.code((11, 10, 9, 7, 5, 0), 0), sampled]
    # C0A takes its sampled state in the first step
    assert arrays.restore_steps(arrays.code((3,), 1), arrays.code((10,), 0), True)[0] == arrays.code((10, 3), 0)


def test_dither_codes_of_both_families():
    # sign 0: bit 11 and the draw; sign 1: bit 10, the draw's complement and C0A
    assert arrays.units(arrays.dither_code(0, 0)) == pytest.approx(1.8 ** 11 + 1.8 ** 8 + 1.8 ** 5)
    assert arrays.units(arrays.dither_code(1, 0)) == pytest.approx(1445.79 - 1.8 ** 11 - 1.8 ** 8 - 1.8 ** 5, abs=0.01)
    assert arrays.units(arrays.dither_code(0, 0x3FF)) == pytest.approx(1087.74, abs=0.01)
    assert arrays.units(arrays.dither_code(1, 0x3FF)) == pytest.approx(1.8 ** 10 + 1, abs=0.01)
    # bit 8 is forced only where bits 9 and 8 are both clear, and bit 5 always
    assert arrays.dither_code(0, 0x200) == arrays.code((11, 9, 5), 0)
    assert arrays.dither_code(0, 0x001) == arrays.code((11, 8, 5, 0), 0)
    assert 5 not in arrays.dither_code(1, 0x000)[0] and 11 in arrays.dither_code(0, 0x3DF)[0]
    with pytest.raises(ArrayError):
        arrays.dither_code(0, 1 << 10)


def test_dither_points_towards_the_centre():
    zero = arrays.units(arrays.SAMPLING_CODE)
    for draw in range(1 << 10):
        assert 48.7 < arrays.units(arrays.dither_code(0, draw)) - zero < 365.1
        assert 48.7 < zero - arrays.units(arrays.dither_code(1, draw)) < 365.1


def test_held_cases_fold_the_range_ends_inwards():
    zero = arrays.units(arrays.SAMPLING_CODE)
    cases = {name: (held, sampled) for name, held, sampled in arrays.held_cases()}
    assert cases["m1600mv"] == (-1.6, arrays.SAMPLING_CODE)
    assert arrays.units(cases["p1600mv_near"][1]) == pytest.approx(zero - 48.85, abs=0.1)
    assert arrays.units(cases["p1600mv_far"][1]) == pytest.approx(zero - 364.9, abs=0.2)
    assert arrays.units(cases["m1600mv_far"][1]) == pytest.approx(zero + 365.0, abs=0.2)
    # the wrong sign takes the outward family at its far end, still inside the range
    assert arrays.units(cases["p0410mv_wrong"][1]) > zero + 360
    assert 0 < arrays.held_target(0.41, sampled=cases["p0410mv_wrong"][1]) < 1445.79
    assert 0 < arrays.held_target(-0.41, sampled=cases["m0410mv_wrong"][1]) < 1445.79


def test_deck_measures_held_node_extremes():
    text, names = arrays.deck("header.spice", "cells.spice", "kit.spice")
    start, end = arrays.plan()[5]["m1600mv"]
    assert f".meas tran m1600mv_lsbn_min min v(lsbn) from={start:.4f}n to={end:.4f}n" in text
    assert "p1450mv_topp_max" in names and "v(lsbp)" in text and "vdda_v" in names


def test_deck_samples_the_levels_through_the_bootstraps():
    text, _ = arrays.deck("header.spice", "cells.spice", "kit.spice")
    lines = text.split("\n")
    source = next(line for line in lines if line.startswith("VINPS"))
    other = next(line for line in lines if line.startswith("VINNS"))
    # +1.6 V puts VINP at 1.6 V and VINN at 0 V
    assert "1.600000" in source and "0.000000" in source and "1.525000" in source
    assert "0.000000" in other and "0.075000" in other
    assert "XBSAMPLE SAMPLE_L VSSD VSSD VDDD VDDD SAMPLE sky130_fd_sc_hd__buf_4" in text
    assert "XBHOLDLSB HOLDLSB_L VSSD VSSD VDDD VDDD HOLDLSB sky130_fd_sc_hd__dlygate4sd3_1" in text
    sample = next(line for line in lines if line.startswith("VSAMPLEL"))
    assert sample.count("{vddd}") == 2 * len(arrays.held_cases())


def test_short_deck_holds_no_sampling():
    text, names = arrays.deck("header.spice", "cells.spice", "kit.spice", short=True)
    sample = next(line for line in text.split("\n") if line.startswith("VSAMPLEL"))
    assert "{vddd}" not in sample and "vdda_v" not in names
    assert next(line for line in text.split("\n") if line.startswith("VINPS")) == "VINPS INPS 0 PWL(0.0000n 0.800000)"


def test_deck_drives_both_sides_complementary():
    text, names = arrays.deck("header.spice", "cells.spice", "kit.spice")
    assert "Xdacp TOPP LSBP DP11" in text and "Xdacn TOPN LSBN DN11" in text
    positive = next(line for line in text.split("\n") if line.startswith("VDP5L"))
    negative = next(line for line in text.split("\n") if line.startswith("VDN5L"))
    # Bit 5 is set on P in the sampling code. The kit inverter and the array's
    # predriver and driver invert three times, so the source carries the code.
    assert positive.split("PWL(")[1].split()[1] == "{vddd}"
    assert negative.split("PWL(")[1].split()[1] == "0"
    assert "XBDP5 DP5_L VSSD VSSD VDDD VDDD DP5 sky130_fd_sc_hd__inv_1" in text
    assert "fast0p" in names and "allbr" in names


def test_kit_cells_missing_name(tmp_path):
    source = tmp_path / "kit.spice"
    source.write_text(".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n")
    assert "buf_2" in arrays.kit_cells(["sky130_fd_sc_hd__buf_2"], source)
    with pytest.raises(ArrayError):
        arrays.kit_cells(["sky130_fd_sc_hd__buf_4"], source)


# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------

def test_parse_reads_measures():
    log = "fast0p              =  8.012345e-01\nfast0n = 7.9e-01 at= 4.2e-07\n"
    assert arrays.parse(log, ["fast0p", "fast0n"]) == {"fast0p": 0.8012345, "fast0n": 0.79}


def test_parse_failed_measure():
    with pytest.raises(ArrayError):
        arrays.parse("fast0p = failed\nfast0n = 0.79\n", ["fast0p", "fast0n"])


def test_parse_missing_measure():
    with pytest.raises(ArrayError):
        arrays.parse("fast0p = 0.8\n", ["fast0p", "fast0n"])


def test_parse_garbled_number():
    with pytest.raises(ArrayError):
        arrays.parse("fast0p = 0.8.1\n", ["fast0p"])


def test_parse_simulator_error():
    with pytest.raises(ArrayError):
        arrays.parse("Error: no such vector\nfast0p = 0.8\n", ["fast0p"])


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_figures_steps_are_signed_millivolts():
    result = arrays.figures(ideal_values())
    assert result["w0"] == pytest.approx(-UNIT_MV)
    assert result["w11"] == pytest.approx(-UNIT_MV * 1.8 ** 11)
    assert result["wterm"] == pytest.approx(-UNIT_MV)


def test_figures_eta_both_sides():
    result = arrays.figures(ideal_values(eta=0.975))
    assert result["eta_p"] == pytest.approx(0.975)
    assert result["eta_n"] == pytest.approx(0.975)


def test_figures_eta_uses_measured_reference():
    values = ideal_values(eta=0.975)
    for name in ("alla", "allb", "allc"):
        values[f"{name}r"] = 1.5
    assert arrays.figures(values)["eta_p"] == pytest.approx(0.975 * 1.6 / 1.5)


def test_figures_swapped_side_gives_negative_eta():
    values = ideal_values()
    for name in ("alla", "allb", "allc"):
        values[f"{name}p"], values[f"{name}n"] = values[f"{name}n"], values[f"{name}p"]
    result = arrays.figures(values)
    assert result["eta_p"] < 0 and result["eta_n"] < 0


def test_figures_lsb_scale():
    assert arrays.figures(ideal_values())["lsb_scale"] == pytest.approx(1.0)
    assert arrays.figures(ideal_values(lsb_gain=1.2))["lsb_scale"] == pytest.approx(1.2)
    assert arrays.figures(ideal_values(lsb_gain=0.5))["lsb_scale"] == pytest.approx(0.5)


def test_figures_redundancy_margins_of_nominal_weights():
    result = arrays.figures(ideal_values())
    unit_lsb = UNIT_MV / (arrays.LSB_V * 1e3)
    assert result["margin1_lsb"] == pytest.approx((1 + 1 - 1.8) * unit_lsb)
    assert result["margin11_lsb"] == pytest.approx((sum(1.8 ** bit for bit in range(11)) + 1 - 1.8 ** 11) * unit_lsb)
    assert result["margin_min_lsb"] == pytest.approx(result["margin1_lsb"])
    assert "margin0_lsb" not in result


def test_figures_redundancy_margin_goes_negative_with_a_large_bit():
    values = ideal_values()
    step = values["hi9p"] - values["lo9p"]
    values["hi9p"], values["hi9n"] = values["lo9p"] + 1.3 * step, values["lo9n"] - 1.3 * step
    result = arrays.figures(values)
    assert result["margin9_lsb"] < 0 < result["margin10_lsb"]
    assert result["margin_min_lsb"] == pytest.approx(result["margin9_lsb"])


def test_figures_settling_worst_in_both_orders():
    one = arrays.figures(ideal_values(settle={1: 0.2 * arrays.LSB_V, 7: -0.05 * arrays.LSB_V}))
    two = arrays.figures(ideal_values(settle={1: 0.05 * arrays.LSB_V, 7: -0.2 * arrays.LSB_V}))
    assert one["settle_err_lsb"] == pytest.approx(0.2)
    assert two["settle_err_lsb"] == pytest.approx(0.2)
    assert two["strobe7_err_lsb"] == pytest.approx(-0.2)


def test_figures_held_extremes_worst_in_both_orders():
    values = ideal_values()
    values["m1600mv_topp_min"], values["p1600mv_topn_min"] = -0.3, -0.1
    values["m1450mv_lsbn_max"], values["p1450mv_lsbp_max"] = 1.7, 1.9
    result = arrays.figures(values)
    assert result["top_min_v"] == pytest.approx(-0.3) and result["topp_min_v"] == pytest.approx(-0.3)
    assert result["topn_min_v"] == pytest.approx(-0.1)
    assert result["lsb_max_v"] == pytest.approx(1.9) and result["lsbp_max_v"] == pytest.approx(1.9)
    assert result["lsbn_max_v"] == pytest.approx(1.7)
    values["m1600mv_topp_min"], values["p1600mv_topn_min"] = -0.1, -0.3
    values["m1450mv_lsbn_max"], values["p1450mv_lsbp_max"] = 1.9, 1.7
    result = arrays.figures(values)
    assert result["top_min_v"] == pytest.approx(-0.3) and result["topn_min_v"] == pytest.approx(-0.3)
    assert result["lsb_max_v"] == pytest.approx(1.9) and result["lsbn_max_v"] == pytest.approx(1.9)
    assert result["top_max_v"] == pytest.approx(1.5) and result["lsb_min_v"] == pytest.approx(0.1)


def test_figures_window_margin_low_side():
    values = ideal_values(vdda=1.8)
    values["p1450mv_topn_min"] = -0.25
    result = arrays.figures(values)
    assert result["top_window_high_v"] == pytest.approx(1.98)
    assert result["top_window_margin_v"] == pytest.approx(0.05)
    values["p1450mv_topn_min"] = -0.35
    assert arrays.figures(values)["top_window_margin_v"] == pytest.approx(-0.05)


def test_figures_window_high_side_follows_vdda():
    # At 1.62 V the window ends at VDDA + 0.3 V; at 1.8 V it is held at 1.98 V
    values = ideal_values(vdda=1.62)
    values["m1600mv_topn_max"] = 1.9
    result = arrays.figures(values)
    assert result["top_window_high_v"] == pytest.approx(1.92)
    assert result["top_window_margin_v"] == pytest.approx(0.02)
    values["vdda_v"] = 1.8
    assert arrays.figures(values)["top_window_margin_v"] == pytest.approx(0.08)
    values["m1600mv_topn_max"] = 2.0
    assert arrays.figures(values)["top_window_margin_v"] == pytest.approx(-0.02)


def test_figures_window_margin_worst_side_in_both_orders():
    values = ideal_values(vdda=1.62)
    values["m1600mv_topp_min"], values["p1600mv_topn_max"] = -0.2, 1.9
    assert arrays.figures(values)["top_window_margin_v"] == pytest.approx(0.02)
    values["m1600mv_topp_min"], values["p1600mv_topn_max"] = -0.29, 1.8
    assert arrays.figures(values)["top_window_margin_v"] == pytest.approx(0.01)


def test_figures_dead_vdda():
    values = ideal_values()
    values["vdda_v"] = 0.0
    with pytest.raises(ArrayError):
        arrays.figures(values)


def test_figures_hold_drift_signed_and_worst():
    one = arrays.figures(ideal_values(drift={"m1600mv": -0.5 * arrays.LSB_V, "p1450mv": 0.2 * arrays.LSB_V}))
    two = arrays.figures(ideal_values(drift={"m1600mv": 0.2 * arrays.LSB_V, "p1450mv": -0.5 * arrays.LSB_V}))
    assert one["hold_m1600mv_drift_lsb"] == pytest.approx(-0.5)
    assert one["hold_p1450mv_drift_lsb"] == pytest.approx(0.2)
    assert one["hold_drift_lsb"] == pytest.approx(0.5)
    assert two["hold_drift_lsb"] == pytest.approx(0.5)
    assert two["hold_p1450mv_drift_lsb"] == pytest.approx(-0.5)
    assert two["hold_m1450mv_drift_lsb"] == pytest.approx(0.0)


def test_figures_hold_drift_of_a_tenth_of_an_lsb():
    # 0.31 mV differential is 0.1 LSB of 3.125 mV
    result = arrays.figures(ideal_values(drift={"p1600mv": 0.3125e-3}))
    assert result["hold_p1600mv_drift_lsb"] == pytest.approx(0.1)


def test_figures_missing_extreme():
    values = ideal_values()
    del values["p1600mv_lsbn_max"]
    with pytest.raises(ArrayError):
        arrays.figures(values)


def test_figures_missing_vdda():
    values = ideal_values()
    del values["vdda_v"]
    with pytest.raises(ArrayError):
        arrays.figures(values)


def test_analog_pwl_levels_and_order():
    assert arrays.analog_pwl([(0.0, 0.0), (10.0, 1.6)], 0.5) == \
        "PWL(0.0000n 0.800000 10.0000n 0.800000 11.0000n 1.600000)"
    assert arrays.analog_pwl([(0.0, 0.0), (10.0, 1.6)], -0.5).endswith("11.0000n 0.000000)")
    with pytest.raises(ArrayError):
        arrays.analog_pwl([(0.0, 0.0), (10.0, 1.6), (5.0, -1.6)], 0.5)


def test_parse_failed_extreme():
    log = "neg_topp_min = -2.1e-01\nneg_topp_max = failed\n"
    with pytest.raises(ArrayError):
        arrays.parse(log, ["neg_topp_min", "neg_topp_max"])


def test_figures_missing_measure():
    values = ideal_values()
    del values["hi5p"]
    with pytest.raises(ArrayError):
        arrays.figures(values)


def test_figures_dead_reference():
    values = ideal_values()
    values["allbr"] = 0.0
    with pytest.raises(ArrayError):
        arrays.figures(values)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_main_fails_without_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert arrays.main() == 1


def test_main_fails_on_missing_files(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert arrays.main() == 1


def test_window_room_on_either_side_in_both_orders():
    # 1.62 V puts the upper bound at 1.92 V; 1.8 V at 1.98 V
    assert arrays.window(-0.25, 1.80, 1.62) == (pytest.approx(1.92), pytest.approx(0.05))
    assert arrays.window(-0.10, 1.90, 1.62) == (pytest.approx(1.92), pytest.approx(0.02))
    assert arrays.window(-0.10, 1.90, 1.80)[1] == pytest.approx(0.08)
    assert arrays.window(-0.35, 1.00, 1.80)[1] == pytest.approx(-0.05)
    with pytest.raises(ArrayError):
        arrays.window(0.0, 1.0, 0.0)
