"""Tests of the synthetic lane stand-in"""

import random
import sys

from farpel import wakeup

sys.path.insert(0, str(wakeup.BENCH))
from standin import DriftLane, EyeLane, JitterLane, StandInLink  # noqa: E402


def run_lane(lane, words, pw_code, phase_code, cal=False, trims=(32, 32)):
    pairs = []
    for word in words:
        for _, even, odd in lane.clock(word, pw_code, True, phase_code, trims[0], trims[1], cal, True, False):
            pairs.append((even, odd))
    return pairs


def sent_words(count=48, seed=3):
    draw = random.Random(seed)
    return [draw.getrandbits(16) for _ in range(count)]


def test_open_point_delivers_the_words_at_its_offset():
    print("open eye, bit offset 5, phase in the second UI")
    words = sent_words()
    lane = EyeLane({7: [(30, 50)]}, ui_codes=32, bit_offset=5)
    found = wakeup.bit_offset(words, run_lane(lane, words, 7, 40))
    assert found is not None
    lag, offset = found
    # one UI of phase adds one bit to the offset
    assert offset == 6


def test_closed_point_gives_errors():
    words = sent_words()
    lane = EyeLane({7: [(30, 50)]}, ui_codes=32)
    assert wakeup.bit_offset(words, run_lane(lane, words, 7, 20)) is None
    assert wakeup.bit_offset(words, run_lane(EyeLane({7: [(30, 50)]}), words, 11, 40)) is None


def test_calibration_decisions_cross_at_the_offset():
    print("shorted input, offset of 5 mV on the even comparator")
    lane = EyeLane({}, offset_even_v=5e-3, offset_odd_v=-5e-3, trim_step_v=2e-3, resolution_v=0.1e-3)
    ones = []
    for trim in (28, 29, 30, 34, 35, 36):
        pairs = run_lane(lane, [0] * 8, 0, 0, cal=True, trims=(trim, trim))
        ones.append((trim, pairs[-1][0] == 0xFF, pairs[-1][1] == 0xFF))
    # threshold below the input up to code 29 on the even side, from code 35 on the odd side
    assert [even for _, even, _ in ones] == [True, True, False, False, False, False]
    assert [odd for _, _, odd in ones] == [True, True, True, True, False, False]


def test_stand_in_replaces_one_lane():
    class Base:
        pipeline_words = 0
        lanes = ["model"] * 8

        def clock(self, *args):
            return [[(0.1e-9, 1, 2)] for _ in range(8)]

    link = StandInLink(Base(), {3: EyeLane({})})
    events = link.clock([0] * 8, [0] * 8, True, [0] * 8, [32] * 8, [32] * 8, False, True, False)
    assert events[0] == [(0.1e-9, 1, 2)]
    assert len(events[3]) == 1 and events[3][0][0] != 0.1e-9
    assert isinstance(link.lanes[3], EyeLane) and link.lanes[2] == "model"


def test_status_fields_follow_the_register_map():
    print("STATUS with done, cause 8, state 3, lanes 2 and 5 in error")
    from harness import status_fields

    fields = status_fields(0x24FF_0385)
    assert fields == {"done": 1, "error": 0, "cal_error": 1, "slip": 0, "cause": 8, "state": 3, "trained": 0xFF,
                      "lane_errors": 0x24}
    assert status_fields(0x0000_0002)["error"] == 1
    assert status_fields(0x0000_0026)["cal_error"] == 1
    slipped = status_fields(0x0100_08DA)
    assert (slipped["slip"], slipped["cal_error"], slipped["cause"], slipped["state"]) == (1, 0, 13, 8)
    assert slipped["lane_errors"] == 1


def test_crossed_link_swaps_the_routes():
    print("lanes 2 and 3 crossed: each receives the other's words and codes")
    from standin import CrossedLink

    class Base:
        pipeline_words = 0
        lanes = ["model"] * 8

        def clock(self, tx_words, tx_pw_codes, *others):
            return [[(0.1e-9, word & 0xFF, code)] for word, code in zip(tx_words, tx_pw_codes)]

    events = CrossedLink(Base(), [(2, 3)]).clock(list(range(8)), [10 + lane for lane in range(8)], True)
    assert [event[0][1] for event in events] == [0, 1, 3, 2, 4, 5, 6, 7]
    assert events[2][0][2] == 13 and events[3][0][2] == 12


def test_corrupting_stand_in_flips_one_bit_a_few_words():
    words = sent_words()
    lane = EyeLane({7: [(0, 63)]})
    clean = run_lane(lane, words, 7, 10)
    lane = EyeLane({7: [(0, 63)]})
    lane.corrupt_every = 4
    corrupted = run_lane(lane, words, 7, 10)
    flips = [bin((a[0] ^ b[0]) | (a[1] ^ b[1]) << 8).count("1") for a, b in zip(clean, corrupted)]
    assert sum(flips) == len(words) // 4 and max(flips) == 1


def drift_run(ppm, calls=2100):
    """Delays in ps of every edge of an open drifting lane, each with its call, and the words it carried."""
    words = sent_words(calls, seed=5)
    lane = DriftLane({7: [(0, 63)]}, ppm, latency_words=4)
    edges, pairs = [], []
    for call, word in enumerate(words):
        for delay_s, even, odd in lane.clock(word, 7, True, 0, 32, 32, False, True, False):
            edges.append((call, round(delay_s * 1e12)))
            pairs.append((even, odd))
    return words, edges, pairs


def test_slow_lane_drops_an_edge_every_thousand_words():
    print("a lane 1,000 ppm slow has an edge every 1001 ps and a call without one every 1,000 calls")
    words, edges, pairs = drift_run(1000)
    times = [1000 * call + delay for call, delay in edges]
    assert {later - earlier for earlier, later in zip(times, times[1:])} == {1001}
    assert all(500 <= delay <= 1500 for _, delay in edges)
    assert edges[:3] == [(0, 600), (1, 601), (2, 602)] and len(edges) == 2098
    assert len({call for call, _ in edges}) == 2098


def test_fast_lane_adds_an_edge_every_thousand_words():
    print("a lane 1,000 ppm fast has an edge every 999 ps and a call with two every 1,000 calls")
    words, edges, pairs = drift_run(-1000)
    times = [1000 * call + delay for call, delay in edges]
    assert {later - earlier for earlier, later in zip(times, times[1:])} == {999}
    assert edges[:3] == [(0, 600), (1, 599), (2, 598)] and len(edges) == 2103
    calls = [call for call, _ in edges]
    assert sum(calls.count(call) == 2 for call in set(calls)) == 3


def test_drifting_lane_carries_consecutive_words():
    print("each edge of a drifting lane carries the next word, four words behind, whatever the calls")
    for ppm in (1000, -1000):
        words, edges, pairs = drift_run(ppm)
        carried = [wakeup.pair_bits([pair]) for pair in pairs]
        sent = [wakeup.word_bits([word]) for word in words]
        assert carried[8:2000] == sent[4:1996]
        assert carried[8:2000] != sent[5:1997] and carried[8:2000] != sent[3:1995]


def test_jitter_lane_stays_near_the_clk_edge():
    print("a jittered lane's edges lie 1 to 20 ps either side of 1 ns, both sides drawn")
    lane = JitterLane({7: [(0, 63)]}, jitter_seed=3)
    shifts = []
    for word in sent_words(400):
        shifts += [round(delay_s * 1e12) - 1000 for delay_s, _, _ in lane.clock(word, 7, True, 40, 32, 32,
                                                                                  False, True, False)]
    assert len(shifts) == 400
    assert all(1 <= abs(shift) <= 20 for shift in shifts)
    assert min(shifts) < -15 and max(shifts) > 15


def test_gray_pointers_of_the_metastability_model():
    print("3-bit Gray codes and back")
    from harness import binary_of, gray_of

    assert [gray_of(number) for number in range(8)] == [0, 1, 3, 2, 6, 7, 5, 4]
    assert [binary_of(gray) for gray in (0, 1, 3, 2, 6, 7, 5, 4)] == list(range(8))
    assert binary_of(gray_of(13)) == 13
