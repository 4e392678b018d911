import numpy as np
import pytest

from rxbench import demux
from rxbench.prbs import prbs


def words(bits, first, count):
    return np.asarray(bits[first:first + 8 * count]).reshape(count, 8)


def test_aligned_edges_give_no_errors():
    data, edges = prbs(7, 120), prbs(7, 120, seed=0x35)
    misplaced, shift, errors = demux.edge_alignment_errors(data, edges, words(data, 12, 10), words(edges, 12, 10), 24)
    assert (misplaced, shift, errors) == (0, 12, 0)


@pytest.mark.parametrize("offset", [4, -4])
def test_edge_word_half_a_word_away_is_counted_either_way(offset):
    data, edges = prbs(7, 120), prbs(7, 120, seed=0x35)
    misplaced, shift, _ = demux.edge_alignment_errors(data, edges, words(data, 12, 10), words(edges, 12 + offset, 10), 24)
    assert shift == 12
    assert misplaced == 40


def test_a_wrong_edge_bit_counts_once():
    data, edges = prbs(7, 120), prbs(7, 120, seed=0x35)
    received = words(edges, 12, 10).copy()
    received[3, 5] ^= 1
    assert demux.edge_alignment_errors(data, edges, words(data, 12, 10), received, 24)[0] == 1


def test_garbled_words_fail():
    data, edges = prbs(7, 120), prbs(7, 120, seed=0x35)
    with pytest.raises(ValueError):
        demux.edge_alignment_errors(data, edges, words(data, 12, 10), words(edges, 12, 10)[:, :7], 24)
    bad = words(edges, 12, 10).astype(float)
    bad[0, 0] = 0.5
    with pytest.raises(ValueError):
        demux.edge_alignment_errors(data, edges, words(data, 12, 10), bad, 24)


def test_margins_of_changes_between_edges():
    edges = np.array([0.0, 4.0, 8.0, 12.0]) * 1e-9
    changes = np.array([1.0, 3.0, 9.5, 13.0]) * 1e-9
    setup, hold = demux.sampling_margins(changes, edges)
    assert setup == pytest.approx(1e-9)
    assert hold == pytest.approx(1e-9)


def test_margins_swap_when_the_changes_move_late():
    edges = np.array([0.0, 4.0, 8.0]) * 1e-9
    early = demux.sampling_margins(np.array([1.0, 5.0]) * 1e-9, edges)
    late = demux.sampling_margins(np.array([3.0, 7.0]) * 1e-9, edges)
    assert early == pytest.approx((3e-9, 1e-9))
    assert late == pytest.approx((1e-9, 3e-9))


def test_margins_need_edges_and_changes():
    with pytest.raises(ValueError):
        demux.sampling_margins([1e-9], [0.0])
    with pytest.raises(ValueError):
        demux.sampling_margins([9e-9], [0.0, 4e-9])


def test_releases_straddle_one_ck2_edge():
    edge = demux.FIRST_EDGE + 2 * demux.UI + 2 * demux.RING
    early, late = demux.RELEASES
    assert late - early == pytest.approx(demux.RING / 2)
    assert early < edge < late


def test_word_latency_reads_the_last_change_before_each_read():
    sampled = np.arange(40) * 1e-9
    falls = np.array([10.5, 18.5, 26.5, 34.5]) * 1e-9
    changes = np.array([16.0, 17.0, 25.5, 33.0]) * 1e-9
    # words 1, 2 and 3 start at bits 8, 16 and 24 and last change 9, 9.5 and 9 ns later
    assert demux.word_latency(sampled, 0, changes, falls) == pytest.approx(9.5e-9)
    assert demux.word_latency(sampled, 2, changes, falls) == pytest.approx(7.5e-9)


def test_word_latency_picks_the_longest_in_either_order():
    sampled = np.arange(40) * 1e-9
    falls = np.array([10.5, 18.5, 26.5, 34.5]) * 1e-9
    first = demux.word_latency(sampled, 0, np.array([18.0, 25.0]) * 1e-9, falls)
    second = demux.word_latency(sampled, 0, np.array([17.0, 26.0]) * 1e-9, falls)
    assert first == pytest.approx(10e-9)
    assert second == pytest.approx(10e-9)
    assert demux.word_latency(sampled, 0, np.array([17.0, 25.0]) * 1e-9, falls) == pytest.approx(9e-9)


def test_word_latency_needs_changes_and_reads():
    with pytest.raises(ValueError):
        demux.word_latency(np.arange(8) * 1e-9, 0, [], [0.0, 1e-9])
    with pytest.raises(ValueError):
        demux.word_latency(np.arange(8) * 1e-9, 0, [1e-9], [0.0])
