# ============================================================================
# tests/test_model.py     cell characterisation and model comparison
# ============================================================================

import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from tools import linearity, model, sweep
from tools.cli import parse_figures
from tools.table import ToolError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CODES = 256
HIGH, MID, LOW = model.HIGH, model.MID, model.LOW
RANGES = model.RANGES

icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                            reason="Icarus Verilog is not installed")


# ----------------------------------------------------------------------------
# Known cells
# ----------------------------------------------------------------------------

def known_cells(seed=3):
    """Cells with their own currents and conductances, and unequal loads."""
    generator = np.random.default_rng(seed)
    units = np.array(model.CELL_UNITS, dtype=float)
    current = {value: units * model.UNIT_AMPS[value] * (1 + 0.02 * generator.standard_normal(34))
               for value in RANGES}
    conductance = {value: units * 2e-10 * (1 + generator.random(34)) for value in RANGES}
    return model.CellTable({HIGH: 4.9e-4, MID: 5.0e-4, LOW: 5.1e-4}, current, conductance)


# bench current that holds out at 0 V, every cell off
OFFSET = {HIGH: -3e-9, MID: -2e-9, LOW: -1e-9}


def on_cells(code):
    thermometer = [k for k in range(31) if code >> 3 >= k + 1]
    binary = [31 + k for k, weight in enumerate((4, 2, 1)) if code & weight]
    return thermometer + binary


def equation(table, value, code):
    cells = on_cells(code)
    return (table.current[value][cells].sum()
            / (table.load[value] + table.conductance[value][cells].sum()))


def held_volts(table, slot):
    """out with the bench current of a slot, from I_x + I0 - g v = offset + G v."""
    cells = list(range(slot.on))
    source = table.current[slot.range_value][cells].sum()
    sink = table.load[slot.range_value] + table.conductance[slot.range_value][cells].sum()
    return (slot.amps + source - OFFSET[slot.range_value]) / sink


def measured_points(table):
    slots = model.plan()
    return slots, np.array([held_volts(table, slot) for slot in slots])


def assert_cells(found, expected, tolerance=1e-9):
    assert set(found.load) == set(RANGES)
    for value in RANGES:
        assert found.load[value] == pytest.approx(expected.load[value], rel=tolerance)
        np.testing.assert_allclose(found.current[value], expected.current[value], rtol=tolerance)
        np.testing.assert_allclose(found.conductance[value], expected.conductance[value],
                                   rtol=1e-6, atol=1e-15)


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def test_plan_measures_every_pattern_once_at_each_target():
    slots = model.plan()
    assert model.FULL_SCALE == {HIGH: 0.4, MID: 0.2, LOW: 0.1}
    for value in RANGES:
        targets = sorted(volts for pass_range, volts, _ in model.PASSES if pass_range == value)
        assert targets == [0.0, model.FULL_SCALE[value]]
        for on in range(35):
            found = sorted(slot.volts for slot in slots
                           if slot.range_value == value and slot.on == on)
            assert found == targets


def test_patterns_change_one_cell_at_a_time():
    slots = model.plan()
    for before, after in zip(slots, slots[1:]):
        assert abs(after.on - before.on) <= 1
        if after.range_value != before.range_value:
            assert after.on == before.on == 0
        elif after.volts != before.volts:
            assert after.on == before.on == 34


def test_plan_starts_on_the_range_where_the_sweep_ends():
    assert model.RANGES == (HIGH, MID, LOW)
    assert model.plan()[0].range_value == model.RANGES[-1]


def test_bench_current_holds_nominal_cells_at_target():
    for slot in model.plan():
        units = sum(model.CELL_UNITS[:slot.on])
        volts = (slot.amps + units * model.UNIT_AMPS[slot.range_value]) * model.LOAD_OHMS
        assert volts == pytest.approx(slot.volts, abs=1e-12)


def test_unit_current_halves_from_range_to_range():
    assert model.UNIT_AMPS[HIGH] * 255 * model.LOAD_OHMS == pytest.approx(0.3984375)
    assert model.UNIT_AMPS[HIGH] == 2 * model.UNIT_AMPS[MID] == 4 * model.UNIT_AMPS[LOW]


def test_slots_follow_each_other():
    slots = model.plan(1000.0)
    assert slots[0].start_ns == 1000.0
    for before, after in zip(slots, slots[1:]):
        assert after.start_ns == before.stop_ns
        hold = after.stop_ns - after.start_ns
        if after.range_value != before.range_value:
            assert hold == model.RANGE_NS
        elif after.volts != before.volts:
            assert hold == model.TARGET_NS
        else:
            assert hold == model.SLOT_NS


def points(text, node):
    """(time in ns, level) pairs of one PWL source of a stimulus file."""
    body = re.search(rf"^v{node}_src {node}_src 0 pwl\((.*?)^\+ \)", text, re.S | re.M).group(1)
    tokens = body.replace("+", " ").split()
    pairs = []
    for time, level in zip(tokens[0::2], tokens[1::2]):
        pairs.append((float(time.rstrip("n")), 1 if level == "{vddd}" else 0))
    return pairs


def test_sweep_part_equals_linearity_stimulus():
    ours, theirs = model.render_stimulus(True), sweep.render("all")
    stop = sweep.stop_time(RANGES) * 1e9
    for node in [*sweep.ENABLES, *model.CELLS]:
        before = [pair for pair in points(ours, node) if pair[0] < stop - sweep.SAMPLE_NS]
        assert before == points(theirs, node), node


def level_at(initial, edges, time):
    level = initial
    for edge, new in edges:
        if edge <= time:
            level = new
    return level


@pytest.mark.parametrize("with_sweep", [True, False])
def test_enables_select_the_range_of_each_slot(with_sweep):
    slots = model.plan(model.sweep_stop_ns(with_sweep))
    expected = {HIGH: (0, 0), MID: (1, 0), LOW: (1, 1)}
    edges = {node: model.node_edges(node, slots, with_sweep) for node in sweep.ENABLES}
    for slot in slots:
        middle = (slot.start_ns + slot.stop_ns) / 2 * 1e-9
        found = tuple(level_at(*edges[node], middle) for node in sweep.ENABLES)
        assert found == expected[slot.range_value], slot


def test_sweep_visits_the_three_ranges_in_order():
    slots = model.plan(model.sweep_stop_ns(True))
    edges = {node: model.node_edges(node, slots, True) for node in sweep.ENABLES}
    for index, value in enumerate(RANGES):
        middle = sweep.slot_start(index, 128) * 1e-9
        found = tuple(level_at(*edges[node], middle) for node in sweep.ENABLES)
        assert found == (sweep.enable("en_mid", value), sweep.enable("en_low", value))


def test_test_current_is_off_through_the_sweep():
    text = model.render_stimulus(True)
    body = re.search(r"^itest 0 out pwl\((.*?)^\+ \)", text, re.S | re.M).group(1)
    tokens = body.replace("+", " ").split()
    stop = sweep.stop_time(RANGES) * 1e9 - sweep.SAMPLE_NS
    before = [float(level) for time, level in zip(tokens[0::2], tokens[1::2])
              if float(time.rstrip("n")) < stop]
    assert before and not any(before)
    assert float(tokens[-1]) == pytest.approx(model.plan()[-1].amps)


def test_deck_holds_the_linearity_bench():
    bench = (ROOT / "benches" / "linearity.spice").read_text().splitlines()
    deck = model.render_deck("header.spice", "cells.spice", True).splitlines()
    for first, line in enumerate(bench):
        if line.startswith("xdut"):
            break
    for line in bench[first:first + 3] + ["vclk_src clk_src 0 0", "rclk_src clk_src clk 200",
                                           ".tran 1n {t_stop} 0 20n",
                                           ".option klu maxord=1 trtol=1000"]:
        assert line in bench
        assert line in deck, line


# ----------------------------------------------------------------------------
# Characterisation fit
# ----------------------------------------------------------------------------

def test_fit_recovers_known_cells():
    table = known_cells()
    assert_cells(model.characterise(*measured_points(table)), table)


def test_fit_does_not_depend_on_slot_order():
    table = known_cells()
    slots, volts = measured_points(table)
    assert_cells(model.characterise(slots[::-1], volts[::-1]), table)


def test_fit_keeps_cells_apart():
    table = known_cells()
    found = model.characterise(*measured_points(table))
    for value in RANGES:
        assert found.current[value][0] != pytest.approx(found.current[value][1], rel=1e-4)
        assert found.current[value][31] == pytest.approx(4 * model.UNIT_AMPS[value], rel=0.1)
        assert found.current[value][33] == pytest.approx(1 * model.UNIT_AMPS[value], rel=0.1)
    assert found.current[HIGH][5] == pytest.approx(4 * found.current[LOW][5], rel=0.1)
    assert found.current[HIGH][5] == pytest.approx(2 * found.current[MID][5], rel=0.1)
    assert found.current[MID][5] == pytest.approx(2 * found.current[LOW][5], rel=0.1)


@pytest.mark.parametrize("value", [HIGH, MID])
def test_fit_conductance_sign(value):
    table = known_cells()
    table.conductance[value][7] = -table.conductance[value][7]
    found = model.characterise(*measured_points(table))
    assert found.conductance[value][7] < 0
    assert found.conductance[value][8] > 0


def test_missing_point_fails():
    slots, volts = measured_points(known_cells())
    with pytest.raises(ToolError, match=r"range 0 \(low\), 34 cells on: 1 points, 2 expected"):
        model.characterise(slots[1:], volts[1:])


def test_missing_point_of_the_middle_range_fails():
    slots, volts = measured_points(known_cells())
    keep = [index for index, slot in enumerate(slots)
            if not (slot.range_value == MID and slot.on == 12 and slot.volts == 0.2)]
    assert len(keep) == len(slots) - 1
    with pytest.raises(ToolError, match=r"range 2 \(mid\), 12 cells on: 1 points"):
        model.characterise([slots[index] for index in keep], volts[keep])


def test_repeated_point_fails():
    slots, volts = measured_points(known_cells())
    with pytest.raises(ToolError, match="3 points, 2 expected"):
        model.characterise(slots + slots[:1], np.append(volts, volts[0]))


def test_out_off_target_fails():
    slots, volts = measured_points(known_cells())
    volts[10] += 0.3
    with pytest.raises(ToolError, match="target"):
        model.characterise(slots, volts)


@pytest.mark.parametrize("value", RANGES)
def test_falling_load_line_fails(value):
    slots, volts = measured_points(known_cells())
    first, second = [index for index, slot in enumerate(slots)
                     if slot.on == 0 and slot.range_value == value]
    slots[first], slots[second] = (slots[first]._replace(amps=slots[second].amps),
                                   slots[second]._replace(amps=slots[first].amps))
    with pytest.raises(ToolError, match=f"range {value} .*does not rise"):
        model.characterise(slots, volts)


# ----------------------------------------------------------------------------
# Characterisation of the blocks alone
# ----------------------------------------------------------------------------

def block_rows(table):
    """Two DC points a range: v(out), each cell's ammeter, the load's ammeter."""
    rows = {}
    for value in RANGES:
        points = []
        for volts in (0.0, model.FULL_SCALE[value]):
            cells = table.current[value] - table.conductance[value] * volts
            points.append([volts, *cells, table.load[value] * volts])
        rows[value] = points
    return rows


def test_block_fit_recovers_known_cells():
    table = known_cells()
    assert_cells(model.characterise_blocks(block_rows(table)), table)


@pytest.mark.parametrize("value", [LOW, MID])
def test_block_fit_conductance_sign(value):
    table = known_cells()
    table.conductance[value][3] = -table.conductance[value][3]
    found = model.characterise_blocks(block_rows(table))
    assert found.conductance[value][3] < 0
    assert found.conductance[value][4] > 0


@pytest.mark.parametrize("value, message", [
    (LOW, "range 0 .*0 and 0.1 V expected"),
    (MID, "range 2 .*0 and 0.2 V expected"),
])
def test_block_fit_wrong_voltage_fails(value, message):
    rows = block_rows(known_cells())
    rows[value][1][0] = 0.4
    with pytest.raises(ToolError, match=message):
        model.characterise_blocks(rows)


@pytest.mark.parametrize("value", [HIGH, MID])
def test_block_fit_short_table_fails(value):
    rows = block_rows(known_cells())
    rows[value] = rows[value][:1]
    with pytest.raises(ToolError, match=f"range {value} .*2 points"):
        model.characterise_blocks(rows)


def test_block_fit_missing_range_fails():
    rows = block_rows(known_cells())
    del rows[MID]
    with pytest.raises(ToolError, match=r"range 2 \(mid\): no DC points"):
        model.characterise_blocks(rows)


@pytest.mark.parametrize("value, cell, name", [(HIGH, 12, "d_t13"), (MID, 32, "d_b1")])
def test_block_fit_dead_cell_fails(value, cell, name):
    table = known_cells()
    table.current[value][cell] = 0.0
    with pytest.raises(ToolError, match=f"range {value} .*cell {name} delivers no current"):
        model.characterise_blocks(block_rows(table))


def test_block_deck_has_an_ammeter_a_cell_and_three_ranges():
    deck = model.render_block_deck("header.spice", "cells.spice")
    assert len(re.findall(r"^vam_(?:t\d+|b\d) ", deck, re.M)) == 34
    assert re.search(r"^vam_t31 unit_t31 src_t31 0$", deck, re.M)
    assert re.search(r"^vam_b0 unit_b0 src_b0 0$", deck, re.M)
    steer = re.search(r"^xsteer vdda vbc out dump (.*) steer_array$", deck, re.M)
    assert steer and steer.group(1).split() == (
        [f"src_{cell[2:]}" for cell in model.CELLS] + ["0"] * 34 + ["vsh"] * 34)
    assert re.search(r"^xref .* mid_n low_n sw_mid sw_low ref_mirror$", deck, re.M)
    assert re.search(r"^xbias .* sw_mid sw_low bias_gen$", deck, re.M)
    sweeps = [deck.index(f"dc vout 0 {volts} {volts}") for volts in (0.4, 0.2, 0.1)]
    assert sweeps == sorted(sweeps)


def test_block_deck_sets_the_enables_of_each_range():
    deck = model.render_block_deck("header.spice", "cells.spice").splitlines()
    levels, found = {}, {}
    for line in deck:
        match = re.match(r"alter (v(?:mid|low)_src) dc = (\S+)$", line)
        if match:
            levels[match.group(1)] = match.group(2)
        match = re.match(r"wrdata blocks_(\w+)\.txt ", line)
        if match:
            found[match.group(1)] = (levels["vmid_src"], levels["vlow_src"])
    assert found == {"high": ("$high", "$high"), "mid": ("0", "$high"), "low": ("0", "0")}


# ----------------------------------------------------------------------------
# Held levels
# ----------------------------------------------------------------------------

def staircase(slots, levels):
    """Rows through each slot, off its level early and settled after the middle."""
    time, volts = [], []
    for slot, level in zip(slots, levels):
        middle = (slot.start_ns + slot.stop_ns) / 2
        for at, off in ((slot.start_ns + 0.2, 0.05), (middle, 0.0), (slot.stop_ns - 0.2, 0.0)):
            time.append(at * 1e-9)
            volts.append(level + off)
    return np.array(time), np.array(volts)


def test_held_levels_read_the_settled_level():
    slots = model.plan()
    levels = np.linspace(0.0, 0.4, len(slots))
    time, volts = staircase(slots, levels)
    np.testing.assert_allclose(model.held_levels(time, volts, slots), levels, rtol=0, atol=1e-12)


def test_held_levels_keep_slot_order():
    slots = model.plan()
    levels = np.zeros(len(slots))
    levels[40], levels[41] = 0.3, 0.1
    time, volts = staircase(slots, levels)
    held = model.held_levels(time, volts, slots)
    assert held[40] == pytest.approx(0.3) and held[41] == pytest.approx(0.1)


def test_held_levels_short_table_fails():
    slots = model.plan()
    time, volts = staircase(slots, np.zeros(len(slots)))
    with pytest.raises(ToolError, match="table ends"):
        model.held_levels(time[:-20], volts[:-20], slots)


# ----------------------------------------------------------------------------
# INL comparison
# ----------------------------------------------------------------------------

def ramp(lsb, bumps=None):
    volts = 1e-3 + np.arange(CODES) * lsb
    for code, error in (bumps or {}).items():
        volts[code] += error * lsb
    return volts


def test_endpoint_inl_matches_linearity_tool():
    volts = ramp(0.4 / 255, {40: 0.3, 200: -0.1})
    inl = model.endpoint_inl(volts)
    assert inl[40] == pytest.approx(0.3, abs=1e-9)
    assert np.abs(inl).max() == pytest.approx(linearity.range_linearity(volts)["inl_lsb"])


LSB = {HIGH: 0.4 / 255, MID: 0.2 / 255, LOW: 0.1 / 255}


def ramps(bumps=None):
    return {value: ramp(LSB[value], (bumps or {}).get(value)) for value in RANGES}


def test_gain_and_offset_are_no_inl_error():
    transistor = ramps({HIGH: {90: 0.2}, MID: {140: 0.15}, LOW: {30: -0.1}})
    scaled = {value: 1.03 * volts + 2e-3 for value, volts in transistor.items()}
    worst, _, _ = model.inl_error(scaled, transistor)
    assert worst < 1e-9


@pytest.mark.parametrize("high, mid, low, expected", [
    (0.1, 0.15, -0.2, (0.2, LOW, 50)),
    (-0.2, 0.1, 0.15, (0.2, HIGH, 100)),
    (0.15, -0.2, 0.1, (0.2, MID, 150)),
    (0.1, 0.2, 0.15, (0.2, MID, 150)),
])
def test_inl_error_takes_the_worst_range(high, mid, low, expected):
    transistor = ramps()
    modelled = ramps({HIGH: {100: high}, MID: {150: mid}, LOW: {50: low}})
    worst, value, code = model.inl_error(modelled, transistor)
    assert worst == pytest.approx(expected[0], abs=1e-9)
    assert (value, code) == expected[1:]


@pytest.mark.parametrize("value", RANGES)
def test_inl_error_of_opposite_signs_adds(value):
    transistor = ramps({value: {60: 0.1}})
    modelled = ramps({value: {60: -0.1}})
    worst, found, code = model.inl_error(modelled, transistor)
    assert worst == pytest.approx(0.2, abs=1e-9)
    assert (found, code) == (value, 60)


@pytest.mark.parametrize("value", RANGES)
def test_falling_levels_fail(value):
    transistor = ramps()
    modelled = dict(transistor)
    modelled[value] = transistor[value][::-1]
    with pytest.raises(ToolError, match="rising"):
        model.inl_error(modelled, transistor)


# ----------------------------------------------------------------------------
# Figures of one set of levels
# ----------------------------------------------------------------------------

def test_own_figures_of_each_range():
    levels = {HIGH: ramp(LSB[HIGH], {100: 0.3}),
              MID:  1.01 * ramp(LSB[MID], {150: -0.2}),
              LOW:  0.98 * ramp(LSB[LOW], {50: 0.1})}
    figures = model.own_figures(levels, "transistor_")
    assert list(figures) == ["transistor_" + name for name in (
        "dnl_high_lsb", "inl_high_lsb", "dnl_mid_lsb", "inl_mid_lsb", "dnl_low_lsb",
        "inl_low_lsb", "fs_ratio", "ratio_high_mid", "ratio_mid_low")]
    assert figures["transistor_inl_high_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert figures["transistor_dnl_high_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert figures["transistor_inl_mid_lsb"] == pytest.approx(0.2, abs=1e-9)
    assert figures["transistor_dnl_mid_lsb"] == pytest.approx(0.2, abs=1e-9)
    assert figures["transistor_inl_low_lsb"] == pytest.approx(0.1, abs=1e-9)
    assert figures["transistor_dnl_low_lsb"] == pytest.approx(0.1, abs=1e-9)
    assert figures["transistor_fs_ratio"] == pytest.approx(4 / 0.98, rel=1e-9)
    assert figures["transistor_ratio_high_mid"] == pytest.approx(2 / 1.01, rel=1e-9)
    assert figures["transistor_ratio_mid_low"] == pytest.approx(2 * 1.01 / 0.98, rel=1e-9)


def test_own_figures_agree_with_the_linearity_tool():
    levels = ramps({HIGH: {7: 0.12, 200: -0.05}, MID: {9: 0.04}, LOW: {33: -0.21}})
    figures = model.own_figures(levels)
    expected = linearity.measure(levels[HIGH], levels[LOW])
    for name in ("dnl_high_lsb", "inl_high_lsb", "dnl_low_lsb", "inl_low_lsb", "fs_ratio"):
        assert figures[name] == expected[name]


def test_own_figures_of_a_falling_range_fail():
    levels = ramps()
    levels[MID] = levels[MID][::-1]
    with pytest.raises(ToolError, match="rising"):
        model.own_figures(levels)


# ----------------------------------------------------------------------------
# Model levels
# ----------------------------------------------------------------------------

def write_levels(path, levels, rows=None, order=RANGES):
    lines = ["step range code out"]
    for step in range(len(order) * CODES):
        value, code = order[step // CODES], step % CODES
        lines.append(f"{step} {value} {code} {levels[value][code]:.12e}")
    path.write_text("\n".join(lines[:rows]) + "\n")
    return path


def test_levels_read_back(tmp_path):
    levels = ramps({MID: {3: 0.5}})
    found = model.read_levels(write_levels(tmp_path / "levels.txt", levels))
    assert set(found) == set(RANGES)
    for value in RANGES:
        np.testing.assert_allclose(found[value], levels[value])


@pytest.mark.parametrize("name, message", [
    ("no_such_levels.txt",         "no such file"),
    ("model_levels_truncated.txt", "at least 768 needed"),
    ("model_levels_garbled.txt",   "non-numeric field"),
])
def test_bad_levels_fail(name, message):
    with pytest.raises(ToolError, match=message):
        model.read_levels(CASES / name)


def test_levels_of_two_ranges_fail(tmp_path):
    path = write_levels(tmp_path / "levels.txt", ramps(), order=(HIGH, LOW))
    with pytest.raises(ToolError, match="512 data rows, at least 768 needed"):
        model.read_levels(path)


def test_levels_with_an_extra_row_fail(tmp_path):
    path = write_levels(tmp_path / "levels.txt", ramps())
    path.write_text(path.read_text() + f"768 0 0 {1e-3:.12e}\n")
    with pytest.raises(ToolError, match="769 rows, exactly 768 expected"):
        model.read_levels(path)


@pytest.mark.parametrize("line, old, new, message", [
    (10, " 1 9 ", " 0 9 ", "row 10 holds range 0, code 9, range 1 code 9 expected"),
    (266, " 2 9 ", " 0 9 ", "row 266 holds range 0, code 9, range 2 code 9 expected"),
    (522, " 0 9 ", " 2 9 ", "row 522 holds range 2, code 9, range 0 code 9 expected"),
    (300, " 2 43 ", " 2 44 ", "row 300 holds range 2, code 44, range 2 code 43 expected"),
])
def test_levels_out_of_order_fail(tmp_path, line, old, new, message):
    path = write_levels(tmp_path / "levels.txt", ramps())
    lines = path.read_text().splitlines()
    assert old in lines[line]
    lines[line] = lines[line].replace(old, new)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ToolError, match=message):
        model.read_levels(path)


def test_cpu_seconds(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 12\nTotal analysis time (seconds) = 41.5\n")
    assert model.analysis_seconds(log) == 41.5
    log.write_text("No. of Data Rows : 12\n")
    assert model.analysis_seconds(log) is None


# ----------------------------------------------------------------------------
# Real-number model in Icarus
# ----------------------------------------------------------------------------

@icarus
def test_model_follows_its_equation(tmp_path):
    table = known_cells()
    model.write_cells(tmp_path / "cells.txt", table)
    levels = model.run_model(tmp_path, "cells.txt")
    for value in RANGES:
        expected = [equation(table, value, code) for code in range(CODES)]
        np.testing.assert_allclose(levels[value], expected, rtol=1e-9, atol=1e-15)


def test_cell_table_lists_the_ranges_in_sweep_order(tmp_path):
    model.write_cells(tmp_path / "cells.txt", known_cells())
    rows = [line.split() for line in (tmp_path / "cells.txt").read_text().splitlines()[1:]]
    assert [row[:2] for row in rows[:3]] == [["load", "1"], ["load", "2"], ["load", "0"]]
    assert [row[0] for row in rows[3::34]] == ["1", "2", "0"]
    assert len(rows) == 3 + 3 * 34


def test_cell_table_with_a_nan_fails(tmp_path):
    table = known_cells()
    table.conductance[MID][20] = np.nan
    with pytest.raises(ToolError, match="nan"):
        model.write_cells(tmp_path / "cells.txt", table)
    assert not (tmp_path / "cells.txt").exists()


RANGE_PINS_TB = """
`timescale 1ns / 1ps
module range_pins_tb;
    logic       clk = 1'b0, rst_n = 1'b1;
    logic [1:0] range = 2'b11;
    logic [7:0] code = 8'd200;
    real        out;
    puflin_dac dut (.*);
    always #50 clk = ~clk;
    initial begin
        #10 rst_n = 1'b0;
        #20 $display("reset %.12e", out);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        #25 $display("range3 %.12e", out);
        range = 2'b10;
        repeat (2) @(negedge clk);
        #25 $display("range2 %.12e", out);
        $finish;
    end
endmodule
"""


@icarus
def test_model_takes_range_pins_three_as_the_middle_range(tmp_path):
    table = known_cells()
    model.write_cells(tmp_path / "cells.txt", table)
    (tmp_path / "range_pins_tb.sv").write_text(RANGE_PINS_TB)
    model.command(["iverilog", "-g2012", "-o", "pins.vvp", str(model.MODEL_SOURCES[0]),
                   "range_pins_tb.sv"], tmp_path)
    done = model.command(["vvp", "-n", "pins.vvp", "+cells=cells.txt"], tmp_path)
    found = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" ")
        if name in ("reset", "range3", "range2"):
            found[name] = value
    assert float(found["reset"]) == pytest.approx(0.0, abs=1e-15)
    assert float(found["range3"]) == pytest.approx(equation(table, MID, 200), rel=1e-9)
    assert float(found["range2"]) == pytest.approx(equation(table, MID, 200), rel=1e-9)
    assert equation(table, MID, 200) != pytest.approx(equation(table, HIGH, 200), rel=0.1)


@icarus
@pytest.mark.parametrize("name, message", [
    ("no_such_cells.txt",          "cannot open"),
    ("model_cells_short.txt",      "row of range 1 cell 3 missing"),
    ("model_cells_bad.txt",        "row of range 1 cell 2 missing or garbled"),
    ("model_cells_long.txt",       "more than 102 cell rows"),
    ("model_cells_two_ranges.txt", "load row of range 2 missing or garbled"),
    ("model_cells_order.txt",      "row of range 2 cell 1 missing or garbled"),
])
def test_bad_cell_table_is_fatal(tmp_path, name, message):
    source = CASES / name
    if source.is_file():
        shutil.copy(source, tmp_path / name)
    with pytest.raises(ToolError, match=message):
        model.run_model(tmp_path, name)
    assert not (tmp_path / model.LEVELS).exists()


# ----------------------------------------------------------------------------
# Whole bench with a stand-in simulator
# ----------------------------------------------------------------------------
# The stand-in prints a prepared log and copies a prepared table, so the
# bench runs end to end in seconds. Icarus runs for real.

LOG_OK = "Initial Transient Solution\nNo. of Data Rows : 999\nTotal analysis time (seconds) = 12.5\n"


def transistor_levels(table, bumps=None):
    levels = {}
    for value in RANGES:
        levels[value] = np.array([equation(table, value, code) for code in range(CODES)])
        for code, error in (bumps or {}).get(value, {}).items():
            levels[value][code] += error * (levels[value][-1] - levels[value][0]) / 255
    return levels


def prepared_table(path, table, with_sweep, bumps=None):
    rows = []
    if with_sweep:
        levels = transistor_levels(table, bumps)
        for index, value in enumerate(RANGES):
            for code in range(CODES):
                start = sweep.slot_start(index, code)
                for offset in (0.6, sweep.CODE_NS - 0.2):
                    rows.append(((start + offset) * 1e-9, levels[value][code]))
        rows.sort()
    slots = model.plan(model.sweep_stop_ns(with_sweep))
    for slot in slots:
        level = held_volts(table, slot)
        middle = (slot.start_ns + slot.stop_ns) / 2
        for at in (slot.start_ns + 0.6, middle + 1, slot.stop_ns - 0.2):
            rows.append((at * 1e-9, level))
    rows.append((slots[-1].stop_ns * 1e-9, rows[-1][1]))
    path.write_text("time v(out)\n" + "".join(f"{time:.16e} {volts:.16e}\n" for time, volts in rows))


def bench(tmp_path, monkeypatch, log=LOG_OK, status=0, table=True):
    folder = tmp_path / "run"
    folder.mkdir()
    tools = tmp_path / "bin"
    tools.mkdir()
    (tmp_path / "prepared.log").write_text(log)
    copy = f"cp {tmp_path / 'prepared.txt'} {model.TABLE}\n" if table else ""
    stand_in = tools / "ngspice"
    stand_in.write_text(f"#!/bin/sh\ncat {tmp_path / 'prepared.log'}\n{copy}exit {status}\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return folder


@icarus
def test_bench_agrees_with_transistors_it_was_fitted_to(tmp_path, monkeypatch, capsys):
    bench(tmp_path, monkeypatch)
    prepared_table(tmp_path / "prepared.txt", known_cells(), True)
    model.main([])
    figures = parse_figures(capsys.readouterr().out)
    assert figures["inl_error_lsb"] < 1e-6
    for name in ("fs_ratio", "ratio_high_mid", "ratio_mid_low", "inl_mid_lsb"):
        assert figures[name] == pytest.approx(figures[f"transistor_{name}"], rel=1e-6, abs=1e-6)
    assert figures["ratio_high_mid"] == pytest.approx(2, rel=0.05)
    assert figures["cpu_s"] == 12.5


@icarus
@pytest.mark.parametrize("bumps, expected", [
    ({HIGH: {70: 0.15}, MID: {90: 0.1}, LOW: {20: -0.05}}, (0.15, HIGH, 70)),
    ({HIGH: {70: 0.05}, MID: {90: 0.1}, LOW: {20: -0.15}}, (0.15, LOW, 20)),
    ({HIGH: {70: 0.1}, MID: {90: -0.15}, LOW: {20: 0.05}}, (0.15, MID, 90)),
])
def test_bench_reads_transistor_inl_the_model_lacks(tmp_path, monkeypatch, capsys,
                                                    bumps, expected):
    bench(tmp_path, monkeypatch)
    prepared_table(tmp_path / "prepared.txt", known_cells(), True, bumps)
    model.main([])
    figures = parse_figures(capsys.readouterr().out)
    assert figures["inl_error_lsb"] == pytest.approx(expected[0], abs=2e-3)
    assert (figures["inl_error_range"], figures["inl_error_code"]) == expected[1:]


@icarus
def test_bench_without_sweep_prints_model_figures_only(tmp_path, monkeypatch, capsys):
    bench(tmp_path, monkeypatch)
    prepared_table(tmp_path / "prepared.txt", known_cells(), False)
    model.main(["--no-transistor-sweep"])
    figures = parse_figures(capsys.readouterr().out)
    assert set(figures) == {"dnl_high_lsb", "inl_high_lsb", "dnl_mid_lsb", "inl_mid_lsb",
                            "dnl_low_lsb", "inl_low_lsb", "fs_ratio", "ratio_high_mid",
                            "ratio_mid_low", "cpu_s"}
    own = model.own_figures(transistor_levels(known_cells()))
    for name, value in own.items():
        assert figures[name] == pytest.approx(value, rel=1e-4, abs=1e-6)


@pytest.mark.parametrize("log, status, table, message", [
    (LOG_OK, 1, True, "failed with exit 1"),
    ("Trying transient op\n" + LOG_OK, 0, True, "fell back to a transient"),
    ("", 0, True, "no transient ran"),
    (LOG_OK, 0, False, "no such file"),
])
def test_bench_failures(tmp_path, monkeypatch, log, status, table, message):
    bench(tmp_path, monkeypatch, log, status, table)
    prepared_table(tmp_path / "prepared.txt", known_cells(), True)
    with pytest.raises(ToolError, match=message):
        model.main([])


def test_bench_short_table_fails(tmp_path, monkeypatch):
    bench(tmp_path, monkeypatch)
    prepared_table(tmp_path / "prepared.txt", known_cells(), True)
    lines = (tmp_path / "prepared.txt").read_text().splitlines()
    (tmp_path / "prepared.txt").write_text("\n".join(lines[:-30]) + "\n")
    with pytest.raises(ToolError, match="table ends"):
        model.main([])


def block_bench(tmp_path, monkeypatch, table, ranges=RANGES):
    """Stand-in that leaves the DC tables of the given ranges behind."""
    folder = bench(tmp_path, monkeypatch, table=False)
    names = " ".join(["v-sweep", *(f"i(vam_{cell[2:]})" for cell in model.CELLS), "i(vam_load)"])
    copies = ""
    for value, rows in block_rows(table).items():
        if value in ranges:
            prepared = tmp_path / f"prepared_{model.LABELS[value]}.txt"
            prepared.write_text(names + "\n" + "".join(
                " ".join(f"{number:.16e}" for number in row) + "\n" for row in rows))
            copies += f"cp {prepared} {model.block_table(value)}\n"
    stand_in = tmp_path / "bin" / "ngspice"
    stand_in.write_text(f"#!/bin/sh\ncat {tmp_path / 'prepared.log'}\n{copies}exit 0\n")
    return folder


@icarus
def test_block_bench_prints_the_model_figures(tmp_path, monkeypatch, capsys):
    table = known_cells()
    folder = block_bench(tmp_path, monkeypatch, table)
    model.main(["--blocks"])
    figures = parse_figures(capsys.readouterr().out)
    expected = model.own_figures(transistor_levels(table))
    assert list(figures) == [*expected, "cpu_s"]
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-6)
    assert figures["ratio_mid_low"] == pytest.approx(2, rel=0.05)
    assert "alter vlow_src dc = 0" in (folder / model.BLOCK_DECK).read_text()


def test_block_bench_without_the_middle_table_fails(tmp_path, monkeypatch):
    block_bench(tmp_path, monkeypatch, known_cells(), ranges=(HIGH, LOW))
    with pytest.raises(ToolError, match="blocks_mid.txt.*no such file"):
        model.main(["--blocks"])


def test_bench_without_simulator_fails(tmp_path, monkeypatch):
    bench(tmp_path, monkeypatch)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ToolError, match="ngspice is not installed"):
        model.main([])


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ToolError, match="SIGNOFF_DIR"):
        model.main([])
