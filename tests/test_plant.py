"""Known answers of the logic bench's plant (model/plant.py)."""
import json
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import plant  # noqa: E402
from model.prbs import prbs7  # noqa: E402

STEP = 3.0


def params(**change):
    raw = {"cursors_mv": [100.0], "main_index": 0,
           "dac_dfe_mv": [STEP * c for c in range(-64, 64)],
           "dac_err_mv": [2 * STEP * c for c in range(-64, 64)],
           "offsets_mv": [0.0] * 9, "noise_mv_rms": 0.0, "sensitivity_mv": 0.0,
           "cal_short_gain": 0.5, "seed": 1}
    raw.update(change)
    return raw


def received(lane, codes, words):
    bits = []
    errors = []
    for _ in range(words):
        q, e = lane.word(codes)
        bits += [(q >> n) & 1 for n in range(32)]
        errors += [(e >> r) & 1 for r in range(8)]
    return np.array(bits), np.array(errors)


def test_one_cursor_channel_gives_the_bits_back_in_order():
    lane = plant.Plant(params())
    lane.set_transmitter(True)
    bits, _ = received(lane, plant.Codes(), 8)
    assert np.array_equal(bits, np.array(lane.sent))
    assert np.array_equal(bits[:127], prbs7(127))
    assert bits.sum() == 128                      # 64 ones in each 127 bits, and one more


def test_precursor_and_main_cursor_land_on_their_bits():
    lane = plant.Plant(params(cursors_mv=[10.0, 100.0, 40.0], main_index=1))
    lane.set_transmitter(True)
    bus = np.concatenate([lane.bus() for _ in range(4)])
    s = 2.0 * np.array(lane.sent) - 1.0
    n = np.arange(2, 100)
    # the symbol generated first is sampled main_index words of bits later
    expected = 10.0 * s[n] + 100.0 * s[n - 1] + 40.0 * s[n - 2]
    assert np.allclose(bus[n], expected)


def test_plus_h1_slicer_is_taken_after_a_one():
    h1 = 120.0                                    # larger than h0: without the DFE the eye is shut
    lane = plant.Plant(params(cursors_mv=[100.0, h1]))
    lane.set_transmitter(True)
    code = int(h1 / STEP)
    good, _ = received(lane, plant.Codes(cp=[code] * 4, cm=[-code] * 4), 8)
    sent = np.array(lane.sent)
    assert np.array_equal(good[1:], sent[1:])     # the first bit follows an idle line, not a zero

    swapped = plant.Plant(params(cursors_mv=[100.0, h1]))
    swapped.set_transmitter(True)
    bad, _ = received(swapped, plant.Codes(cp=[-code] * 4, cm=[code] * 4), 8)
    assert np.count_nonzero(bad != np.array(swapped.sent)) > 50


def test_forced_mux_uses_one_slicer_only():
    lane = plant.Plant(params())
    lane.set_transmitter(True)
    codes = plant.Codes(cp=[63] * 4, cm=[-64] * 4, frc_en=True, frc_sel=True)
    bits, _ = received(lane, codes, 4)
    assert bits.sum() == 0                        # +h1 slicers at +189 mV never see 100 mV
    codes.frc_sel = False
    bits, _ = received(lane, codes, 4)
    assert bits.sum() == len(bits)


def test_decision_below_the_sensitivity_is_stale():
    lane = plant.Plant(params(cursors_mv=[5.0], sensitivity_mv=7.0))
    lane.set_transmitter(True)
    forced = plant.Codes(frc_en=True, frc_sel=True)
    bits, _ = received(lane, forced, 8)
    sent = np.array(lane.sent)
    # every decision is late, so each phase repeats its own decision of four bits before
    assert np.array_equal(bits[4:], sent[:-4])
    assert not np.array_equal(bits, sent)

    fast = plant.Plant(params(cursors_mv=[10.0], sensitivity_mv=7.0))
    fast.set_transmitter(True)
    bits, _ = received(fast, forced, 8)
    assert np.array_equal(bits, np.array(fast.sent))


def test_cal_short_leaks_the_live_line_by_its_gain():
    def ones_share(cal_short, threshold_mv):
        lane = plant.Plant(params(cal_short_gain=0.5))
        lane.set_transmitter(True)
        code = int(threshold_mv / STEP)
        codes = plant.Codes(cp=[code] * 4, frc_en=True, frc_sel=True, cal_short=cal_short)
        bits, _ = received(lane, codes, 16)
        return bits.mean()

    assert ones_share(False, 60.0) == pytest.approx(0.5, abs=0.02)
    assert ones_share(True, 60.0) == 0.0          # 0.5 x 100 mV stays below 60 mV
    assert ones_share(True, 45.0) == pytest.approx(0.5, abs=0.02)


def test_offset_adds_to_the_threshold_on_an_idle_line():
    lane = plant.Plant(params(offsets_mv=[6.0, -6.0] + [0.0] * 7, noise_mv_rms=1.0))
    bits, _ = received(lane, plant.Codes(frc_en=True, frc_sel=True), 64)
    assert bits[0::4].sum() == 0                  # noise never reaches +6 mV
    assert bits[1::4].mean() == 1.0               # and always clears -6 mV
    assert 0.35 < bits[2::4].mean() < 0.65        # no offset: noise alone


def test_error_slicer_decides_phase_zero_with_its_own_table():
    lane = plant.Plant(params())
    lane.set_transmitter(True)
    _, errors = received(lane, plant.Codes(ce=8), 8)         # 48 mV: every one is above it
    sent = np.array(lane.sent)
    assert np.array_equal(errors, sent[0::4])
    lane = plant.Plant(params())
    lane.set_transmitter(True)
    _, errors = received(lane, plant.Codes(ce=17), 8)        # 102 mV: none is
    assert errors.sum() == 0


def test_injected_error_flips_one_bit():
    lane = plant.Plant(params())
    lane.set_transmitter(True)
    received(lane, plant.Codes(), 2)
    lane.inject_error()
    bits, _ = received(lane, plant.Codes(), 4)
    assert np.count_nonzero(bits != np.array(lane.sent[64:])) == 1


def test_noise_is_seeded():
    def run(seed):
        lane = plant.Plant(params(noise_mv_rms=2.0, seed=seed))
        return received(lane, plant.Codes(), 8)[0]
    assert np.array_equal(run(3), run(3))
    assert not np.array_equal(run(3), run(4))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plant.read_params(tmp_path / "plant.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "plant.json"
    path.write_text('{"cursors_mv": [1.0, ')
    with pytest.raises(ValueError):
        plant.read_params(path)


@pytest.mark.parametrize("change", [
    {"dac_dfe_mv": [0.0] * 127},
    {"offsets_mv": [0.0] * 8},
    {"cursors_mv": []},
    {"cursors_mv": [1.0, "a"]},
    {"main_index": 1},
    {"noise_mv_rms": -1.0},
    {"cal_short_gain": None},
    {"seed": 1.5},
])
def test_wrong_values_fail(tmp_path, change):
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(params(**change)))
    with pytest.raises(ValueError):
        plant.read_params(path)


def test_missing_key_fails():
    raw = params()
    del raw["sensitivity_mv"]
    with pytest.raises(ValueError, match="sensitivity_mv"):
        plant.Plant(raw)


def trained(trim, state="DONE"):
    return {"state": state, "trim": list(trim)}


def test_trim_code_error_is_the_largest_difference_either_way():
    idle = trained([0, 1, -2, 3, 0, 0, 5, -1, 2])
    assert plant.trim_code_error(idle, idle) == 0
    live = trained([0, 1, -2, 3, 0, 0, 5, -1, 4])            # last slicer 2 codes up
    assert plant.trim_code_error(idle, live) == 2
    assert plant.trim_code_error(live, idle) == 2
    live = trained([-3, 1, -2, 3, 0, 0, 5, -1, 3])           # first slicer 3 codes down, last 1 up
    assert plant.trim_code_error(idle, live) == 3
    assert plant.trim_code_error(live, idle) == 3


@pytest.mark.parametrize("live", [
    trained([0] * 9, state="FAIL"),
    trained([0] * 8),
    trained([0] * 8 + [1.0]),
    trained([0] * 8 + [True]),
    {"state": "DONE"},
    None,
])
def test_trim_code_error_refuses_a_failed_or_garbled_training(live):
    with pytest.raises(ValueError):
        plant.trim_code_error(trained([0] * 9), live)
    with pytest.raises(ValueError):
        plant.trim_code_error(live, trained([0] * 9))
