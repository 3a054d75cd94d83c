"""Short tests of the Manchester decoder (leanwake/decode.py): a stream with a known answer, a swapped
edge, a stream shifted by half a chip, idle false ones, and missing or garbled input that must fail."""
from pathlib import Path

import numpy as np
import pytest

from leanwake import decode

CASES = Path(__file__).parent / "cases"


def stream(chips, delay=3.1e-6, ready_from=10e-6, burst=50e-6, chip=10e-6, step=1.25e-6, extra=None):
    time = np.arange(0, 200e-6, step)
    dout = np.zeros_like(time)
    for n, t in enumerate(time):
        index = int((t - burst - delay) // chip) if t >= burst + delay else -1
        if 0 <= index < len(chips):
            dout[n] = 1.8 * chips[index]
    if extra is not None:
        dout[(time >= extra[0]) & (time < extra[1])] = 1.8
    ready = np.where(time >= ready_from, 1.8, 0.0)
    return time, dout, ready


def run(chips, pattern="1001", **kw):
    time, dout, ready = stream(chips, **kw)
    return decode.decode(time, dout, ready, 50e-6, 10e-6, pattern, 0.9)


def test_known_pattern_decodes_exactly():
    result = run(decode.manchester_chips("1001"))
    assert result["bit_errors"] == 0 and result["decoded"] == "1001" and result["idle_ones"] == 0


def test_inverted_chips_give_every_bit_wrong():
    # 0110's chips start with 0; aligned on the first rise they read as shifted garbage, never 1001.
    result = run(decode.manchester_chips("0110"))
    assert result["bit_errors"] >= 2


def test_swapped_edge_in_one_bit_is_one_error():
    chips = decode.manchester_chips("1001")
    chips[4], chips[5] = chips[5], chips[4]  # the third bit's edge swapped: 0 sent as 1
    result = run(chips)
    assert result["decoded"] == "1011" and result["bit_errors"] == 1


def test_chips_that_agree_are_an_error():
    chips = [1, 0, 0, 0, 0, 1, 1, 0]  # the second bit lost its rising half
    result = run(chips)
    assert result["decoded"][1] == "x" and result["bit_errors"] == 1


def test_no_rise_after_the_burst_counts_every_bit():
    result = run([0] * 8)
    assert result["bit_errors"] == 4 and result["aligned_at"] is None


def test_alignment_follows_the_first_rise_not_the_burst_start():
    early = run(decode.manchester_chips("1001"), delay=0.5e-6)
    late = run(decode.manchester_chips("1001"), delay=7.4e-6)
    assert early["bit_errors"] == 0 and late["bit_errors"] == 0
    assert late["aligned_at"] - early["aligned_at"] == pytest.approx(7.5e-6, abs=1.3e-6)


def test_idle_ones_count_only_while_ready_before_the_burst():
    result = run(decode.manchester_chips("1001"), extra=(20e-6, 25e-6))
    assert result["idle_ones"] == 4  # 20, 21.25, 22.5, 23.75 us
    before_ready = run(decode.manchester_chips("1001"), extra=(2e-6, 6e-6))
    assert before_ready["idle_ones"] == 0


def test_file_case_decodes(capsys):
    assert decode.main([str(CASES / "dout_1001.txt"), "--burst-start", "50e-6", "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "bit_errors = 0" in out and "idle_ones = 0" in out


def test_garbled_file_fails(capsys):
    assert decode.main([str(CASES / "dout_garbled.txt"), "--burst-start", "50e-6", "--vdd", "1.8"]) == 2
    assert "bit_errors" not in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert decode.main([str(tmp_path / "none.txt"), "--burst-start", "50e-6", "--vdd", "1.8"]) == 2
    assert "bit_errors" not in capsys.readouterr().out


def test_record_ending_before_the_last_chip_fails():
    time, dout, ready = stream(decode.manchester_chips("1001"))
    keep = time < 110e-6
    with pytest.raises(decode.DecodeError):
        decode.decode(time[keep], dout[keep], ready[keep], 50e-6, 10e-6, "1001", 0.9)


def test_bad_pattern_fails():
    with pytest.raises(decode.DecodeError):
        decode.manchester_chips("10a1")


def two_bursts(first, second, starts=(50e-6, 150e-6), step=1.25e-6):
    time = np.arange(0, 250e-6, step)
    dout = np.zeros_like(time)
    for start, chips in zip(starts, (first, second)):
        shifted = time - start - 3.1e-6
        index = np.floor(shifted / 10e-6).astype(int)
        inside = (shifted >= 0) & (index < len(chips))
        dout[inside] = 1.8 * np.array(chips)[index[inside]]
    ready = np.where(time >= 10e-6, 1.8, 0.0)
    return time, dout, ready


def test_two_bursts_decode_exactly_and_align_each_on_its_own_rise():
    sent = decode.manchester_chips("1001")
    results = decode.decode_bursts(*two_bursts(sent, sent), [50e-6, 150e-6], 10e-6, "1001", 0.9)
    assert [r["bit_errors"] for r in results] == [0, 0]
    assert results[1]["aligned_at"] - results[0]["aligned_at"] == pytest.approx(100e-6, abs=1.3e-6)


def test_swapped_edge_counts_against_its_own_burst_in_either_position():
    sent = decode.manchester_chips("1001")
    swapped = list(sent)
    swapped[4], swapped[5] = swapped[5], swapped[4]
    early = decode.decode_bursts(*two_bursts(swapped, sent), [50e-6, 150e-6], 10e-6, "1001", 0.9)
    late = decode.decode_bursts(*two_bursts(sent, swapped), [50e-6, 150e-6], 10e-6, "1001", 0.9)
    assert [r["decoded"] for r in early] == ["1011", "1001"]
    assert [r["decoded"] for r in late] == ["1001", "1011"]


def test_burst_starts_in_either_order_give_the_same_answer():
    sent = decode.manchester_chips("1001")
    stream_in = two_bursts(sent, [0] * 8)
    forward = decode.decode_bursts(*stream_in, [50e-6, 150e-6], 10e-6, "1001", 0.9)
    backward = decode.decode_bursts(*stream_in, [150e-6, 50e-6], 10e-6, "1001", 0.9)
    assert forward == backward
    assert [r["bit_errors"] for r in forward] == [0, 4]


def test_a_silent_first_burst_does_not_borrow_the_second_ones_rise():
    sent = decode.manchester_chips("1001")
    results = decode.decode_bursts(*two_bursts([0] * 8, sent), [50e-6, 150e-6], 10e-6, "1001", 0.9)
    assert results[0]["aligned_at"] is None and results[0]["bit_errors"] == 4
    assert results[1]["bit_errors"] == 0


def test_idle_ones_count_before_the_first_burst_only():
    sent = decode.manchester_chips("1001")
    time, dout, ready = two_bursts(sent, sent)
    dout[(time >= 20e-6) & (time < 25e-6)] = 1.8
    results = decode.decode_bursts(time, dout, ready, [50e-6, 150e-6], 10e-6, "1001", 0.9)
    assert [r["idle_ones"] for r in results] == [4, 0]


def test_overlapping_bursts_fail():
    sent = decode.manchester_chips("1001")
    with pytest.raises(decode.DecodeError):
        decode.decode_bursts(*two_bursts(sent, sent), [50e-6, 100e-6], 10e-6, "1001", 0.9)


def test_file_case_with_two_bursts_prints_each(capsys):
    args = [str(CASES / "dout_two_bursts.txt"), "--burst-start", "50e-6", "--burst-start", "170e-6", "--vdd", "1.8"]
    assert decode.main(args) == 0
    out = capsys.readouterr().out
    assert out.count("bit_errors = ") == 2
    assert out.index("bit_errors = 0") < out.index("bit_errors = 1")


def test_garbled_file_with_two_bursts_fails(capsys):
    args = [str(CASES / "dout_garbled.txt"), "--burst-start", "50e-6", "--burst-start", "150e-6", "--vdd", "1.8"]
    assert decode.main(args) == 2
    assert "bit_errors" not in capsys.readouterr().out
