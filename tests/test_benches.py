# ------------------------------------------------------------------
# test_benches.py   bench decks and the pin-row netlist
# ------------------------------------------------------------------
import re

import pytest

from conftest import BUILD
from tapbank import ROOT
from tapbank import benches
from tapbank.errors import SpecError
from tapbank.block.pinrow import block_netlist
from tapbank.spec import SLICE_SPEC, load_spec


def instances(deck, cell):
    return [line.split() for line in deck.splitlines() if line.startswith("X") and line.split()[-1] == cell]


# ------------------------------------------------------------------
# line decks
# ------------------------------------------------------------------

@pytest.mark.parametrize("count", [3, 4])
def test_range_line_caps_every_n_stages_and_measures_two_groups(count):
    deck = benches.range_deck(count)
    caps = [words[2] for words in instances(deck, "tdc_cap") if words[0].startswith("XC")]
    assert caps == [f"n{count}", f"n{2 * count}", f"n{3 * count}"]
    line = [words for words in instances(deck, "tdc_dly_1") if re.fullmatch(r"X\d+", words[0])]
    assert len(line) == 4 * count
    assert f"trig v(n{count}) val=$&half rise=1 targ v(n{3 * count})" in deck
    assert f"fast_rise / {2 * count} * 1e12" in deck
    assert f"({2 * count - 2} * plain_fall + 2 * capped_fall) / {2 * count}" in deck


@pytest.mark.parametrize("count", [3, 4])
def test_lock_lines_share_the_measured_span(count):
    deck = benches.lock_deck(count)
    for prefix, node in (("XD", "d"), ("XC", "c")):
        stages = [words for words in instances(deck, "tdc_dly_1") if re.fullmatch(prefix + r"\d+", words[0])]
        assert len(stages) == 3 * count + 1
        caps = [words[2] for words in instances(deck, "tdc_cap") if words[0].startswith(prefix + "C")]
        assert caps == [f"{node}{count}", f"{node}{2 * count}", f"{node}{3 * count}"]
    assert deck.count(f"trig v(d{count}) val=$&half fall=1 targ v(d{3 * count})") == 2
    assert f"(data_rise + data_fall) / {4 * count} * 1e12" in deck


def test_sub_gate_step_is_the_clock_stage_less_the_data_stage():
    # Δt_r = Δt_c - Δt_d, so a swapped sense would print a negative step.
    deck = benches.lock_deck(4)
    assert "let sub_gate_step_ps = dly_clock_ps - dly_data_ps" in deck
    assert deck.index("let sub_gate_step_ps") > deck.index("let dly_clock_ps")
    assert "print dly_data_ps dly_clock_ps sub_gate_step_ps" in deck


@pytest.mark.parametrize("count", [3, 4])
def test_sigma_line_is_capped_as_the_block_line(count):
    deck = benches.sigma_deck(count)
    line = [words for words in instances(deck, "tdc_dly_1") if re.fullmatch(r"X\d+", words[0])]
    assert len(line) == benches.TAPS + 1
    caps = [words[2] for words in instances(deck, "tdc_cap")]
    assert caps == [f"n{stage}" for stage in range(count, benches.TAPS + 1, count)]
    for tap in (1, benches.TAPS):
        assert f"meas tran tap{tap} trig v(n0) val=$&half rise=1 targ v(tp{tap}) val=$&half rise=1" in deck
    assert "meas tran stage trig v(sa) val=$&half rise=1 targ v(sb) val=$&half rise=1" in deck
    assert "{vctrl_data}" in deck


@pytest.mark.parametrize("count", [3, 4])
def test_vernier_lines_meet_on_the_flop_at_tap_ten(count):
    deck = benches.vernier_deck(count)
    data = [words for words in instances(deck, "tdc_dly_1") if re.fullmatch(r"X\d+", words[0])]
    clock = [words for words in instances(deck, "tdc_dly_1") if re.fullmatch(r"XK\d+", words[0])]
    assert len(data) == len(clock) == benches.VERNIER_TAP + 1
    assert {words[4] for words in data} == {"vdata"} and {words[4] for words in clock} == {"vclock"}
    assert instances(deck, "tdc_dff_1") == [["XF", "dp10", "kp10", "q", "vdd", "0", "tdc_dff_1"]]
    # the clock line is the later one, so the position is clock less data
    assert "let vernier_ps = (clock_tap - data_tap) * 1e12" in deck


def test_aperture_search_moves_each_bound_the_right_way():
    deck = benches.aperture_deck()
    assert f"repeat {benches.APERTURE_STEPS}" in deck
    # a rising D that Q took was early enough, so the offset may grow
    assert "if rise_q > half\n    let rise_low = rise_try" in deck
    assert "if fall_q < half\n    let fall_low = fall_try" in deck
    assert f"let rise_low  = -{benches.APERTURE_SPAN_PS}e-12" in deck
    assert f"let rise_high = {benches.APERTURE_SPAN_PS}e-12" in deck


def test_bitline_reads_each_word_after_one_that_left_the_other_level():
    deck = benches.bitline_deck("bitline_2", 4.55)
    starts = {word: [float(value) for value in re.findall(r"(\d+)n 0 \S+n \{vdd\}", line)]
              for word, line in enumerate(l for l in deck.splitlines() if l.startswith("Vre"))}
    reads = sorted((start, word) for word, times in starts.items() for start in times)
    levels = [benches.STORED[word] for _, word in reads]
    assert [word for _, word in reads] == [3, 0, 1, 2, 3]
    assert all(first != second for first, second in zip(levels, levels[1:]))
    # every read is followed by a gap in which no enable is high
    for (start, _), (following, _) in zip(reads, reads[1:]):
        assert following - start == benches.READ_NS + benches.GAP_NS


def test_bitline_figures_take_the_worst_word_against_the_stored_rail():
    deck = benches.bitline_deck("bitline_2", 4.55)
    assert "let miss0 = abs(read0 - v(vdd)[0]) / v(vdd)[0]" in deck
    assert "let miss1 = abs(read1 - 0) / v(vdd)[0]" in deck
    for name, stem in (("bitline_miss", "miss"), ("bitline_drift", "drift"), ("read_delay", "delay")):
        assert all(f"if {stem}{word} > {name}" in deck for word in range(1, 4))


def test_bitline_carries_the_routed_wire_beside_keeper_and_buffer():
    deck = benches.bitline_deck("bitline_2", 4.55)
    assert "\nCW bl 0 4.5500f\n" in deck
    assert "XK bl vdd 0 sg13g2_sighold" in deck and "XB out bl vdd 0 sg13g2_buf_1" in deck
    assert "bitline_2, the block's\n* bitline with the most, 4.550 fF" in deck


# ------------------------------------------------------------------
# routed bitline wire
# ------------------------------------------------------------------

SPEF = ROOT / "tests" / "cases" / "block" / "bitlines.spef"


def test_routed_bitline_is_the_one_with_most_wire_and_no_other_net():
    # sample_1 and bitline_buffer_1 carry more, but neither is a bitline
    net, wire = benches.routed_bitline(SPEF)
    assert net == "bitline_2" and wire == pytest.approx(4.55)


def test_routed_bitline_takes_the_larger_in_either_order(tmp_path):
    path = tmp_path / "swapped.spef"
    path.write_text(SPEF.read_text().replace("*D_NET *1 0.00152", "*D_NET *1 0.00455X")
                    .replace("*D_NET *2 0.00455", "*D_NET *2 0.00152").replace("0.00455X", "0.00455"))
    assert benches.routed_bitline(path) == ("bitline_1", pytest.approx(4.55))


def test_routed_bitline_reads_a_femtofarad_unit(tmp_path):
    path = tmp_path / "femto.spef"
    path.write_text(SPEF.read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF").replace("0.00455", "4.55"))
    assert benches.routed_bitline(path) == ("bitline_2", pytest.approx(4.55))


@pytest.mark.parametrize("old, new, message", [
    ("*C_UNIT 1 PF\n", "", "no capacitance unit"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 HENRY", "no capacitance unit"),
    ("*C_UNIT 1 PF", "*C_UNIT one PF", "cannot be read"),
    ("*D_NET *2 0.00455", "*D_NET *2 4.55e-3x", "cannot read the capacitance of bitline_2"),
    ("*D_NET *2 0.00455", "*D_NET *2", "cannot read"),
    ("*1 bitline_1\n*2 bitline_2", "*1 line_1\n*2 line_2", "no bitline net"),
])
def test_garbled_parasitics_fail(tmp_path, old, new, message):
    path = tmp_path / "garbled.spef"
    path.write_text(SPEF.read_text().replace(old, new))
    with pytest.raises(SpecError, match=message):
        benches.routed_bitline(path)


def test_missing_parasitics_fail(tmp_path):
    with pytest.raises(SpecError, match="parasitics missing"):
        benches.routed_bitline(tmp_path / "6_final.spef")
    assert benches.main(["bitline", "--spef", str(tmp_path / "6_final.spef"), "--output", str(tmp_path)]) == 2
    assert not (tmp_path / benches.BITLINE_DECK).exists()


def test_made_bitline_deck_carries_the_built_block_wire():
    net, wire = benches.routed_bitline(benches.BANK_SPEF)
    assert (BUILD / "benches" / "bitline_read.sp").read_text() == benches.bitline_deck(net, wire)


# ------------------------------------------------------------------
# latch write
# ------------------------------------------------------------------

def test_flop_drives_the_four_words_and_only_word_zero_opens():
    deck = benches.write_deck()
    assert instances(deck, "tdc_dff_1") == [["XF", "d", "ck", "sample", "vdd", "0", "tdc_dff_1"]]
    words = instances(deck, "tdc_latrd_1")
    assert [words[0] for words in words] == ["XW0", "XW1", "XW2", "XW3"]
    assert {tuple(word[1:5]) for word in words[1:]} == {("sample", "0", "0", "bl")}
    assert words[0][1:5] == ["sample", "g", "re", "bl"]


def edges(deck, source):
    """Times in ns at which a PWL source starts to rise."""
    points = re.search(rf"(?m)^{source}\s+\S+\s+0\s+pwl\((.*)\)$", deck).group(1).split()
    pairs = list(zip(points[::2], points[1::2]))
    return [float(time.rstrip("n")) for (time, level), (_, after) in zip(pairs, pairs[1:])
            if level == "0" and after == "{vdd}"]


def test_each_write_follows_its_clock_and_is_read_before_the_next_data():
    deck = benches.write_deck()
    clock, gate, enable = edges(deck, "Vck"), edges(deck, "Vg"), edges(deck, "Vre")
    data = edges(deck, "Vd")
    assert len(clock) == len(gate) == len(enable) == len(benches.WRITTEN)
    for step, (tick, write, read) in enumerate(zip(clock, gate, enable)):
        assert tick < write < read < (step + 1) * benches.WRITE_STEP_NS
    # D rises once, for the 1 of the second step, before that step's clock
    assert benches.WRITTEN == (0, 1, 0) and len(data) == 1 and clock[0] < data[0] < clock[1]


def test_write_figure_is_the_worse_write_against_its_rail():
    deck = benches.write_deck()
    assert "meas tran stored1 find v(bl) at=7.4n" in deck and "meas tran stored2 find v(bl) at=11.4n" in deck
    assert "let miss1 = abs(stored1 - v(vdd)[0]) / v(vdd)[0]" in deck
    assert "let miss2 = abs(stored2 - 0) / v(vdd)[0]" in deck
    assert "let write_miss = miss1\nif miss2 > write_miss\n  let write_miss = miss2\nend" in deck
    assert "stored0" not in deck


def test_edges_wait_longer_for_a_longer_span():
    three, four = benches.range_deck(3), benches.range_deck(4)
    assert "alterparam gap  = 100e-9" in three and "tran 20p 200n 0 50p" in three
    assert "alterparam gap  = 134e-9" in four and "tran 20p 268n 0 50p" in four
    assert "8e-9 {vdd} 8.05e-9 0)" in benches.lock_deck(3)


def test_made_decks_follow_the_spec():
    count = load_spec().slice.max_slices_between_caps
    assert (BUILD / "benches" / "dly_range.sp").read_text() == benches.range_deck(count)
    assert (BUILD / "benches" / "dly_lock.sp").read_text() == benches.lock_deck(count)
    assert (BUILD / "benches" / "latch_write.sp").read_text() == benches.write_deck()
    assert (BUILD / "benches" / "dly_sigma.sp").read_text() == benches.sigma_deck(count)
    assert (BUILD / "benches" / "vernier.sp").read_text() == benches.vernier_deck(count)
    assert (BUILD / "benches" / "aperture.sp").read_text() == benches.aperture_deck()


@pytest.mark.parametrize("value", ["0", "-1", '"four"', "true"])
def test_garbled_count_fails(tmp_path, value):
    path = tmp_path / "slice_spec.toml"
    path.write_text(re.sub(r"(?m)^max_slices_between_caps = \d+$", f"max_slices_between_caps = {value}",
                           SLICE_SPEC.read_text()))
    with pytest.raises(SpecError, match="max_slices_between_caps"):
        benches.write(tmp_path / "out", load_spec(path))
    assert not (tmp_path / "out").exists()


def test_missing_count_fails(tmp_path):
    path = tmp_path / "slice_spec.toml"
    path.write_text(re.sub(r"(?m)^max_slices_between_caps = \d+\n", "", SLICE_SPEC.read_text()))
    with pytest.raises(SpecError, match="key slice.max_slices_between_caps missing"):
        benches.write(tmp_path / "out", load_spec(path))


# ------------------------------------------------------------------
# pin-row netlist
# ------------------------------------------------------------------

@pytest.mark.parametrize("count", [3, 4, 5])
def test_pinrow_arrays_take_n_slices(count):
    text = block_netlist(count)
    assert f".n{count}(z_a_pin)" in text
    assert f".TP{count}(tap_a{count})" in text and f".TP{count + 1}(" not in text
    assert f"output wire q_a{count}," in text
    assert text.count("sg13g2_buf_1") == 4 * (count + 2) + 1 + (count + 2) + 3 + count


# The single latches of rows 2 and 3 stand in the third slice column, so the
# array's third bitline is theirs whatever n is.
@pytest.mark.parametrize("count", [3, 4])
def test_pinrow_third_bitline_runs_through_the_single_latches(count):
    text = block_netlist(count)
    assert ".BL3(bl)" in text and "bl_a3" not in text
    assert ".BL2(bl_a2_pin)" in text and "output wire bl_a2," in text
    if count > 3:
        assert f".BL{count}(bl_a{count}_pin)" in text and f"output wire bl_a{count}," in text


def test_made_pinrow_netlist_follows_the_spec():
    count = load_spec().slice.max_slices_between_caps
    assert (BUILD / "pinrow" / "pinrow.v").read_text() == block_netlist(count)


@pytest.mark.parametrize("count", [2, 0, "4", True])
def test_pinrow_garbled_count_fails(count):
    with pytest.raises(SpecError, match="max_slices_between_caps"):
        block_netlist(count)
