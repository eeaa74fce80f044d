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

icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                            reason="Icarus Verilog is not installed")


# ----------------------------------------------------------------------------
# Known cells
# ----------------------------------------------------------------------------

def known_cells(seed=3):
    """Cells with their own currents and conductances, and unequal loads."""
    generator = np.random.default_rng(seed)
    units = np.array(model.CELL_UNITS, dtype=float)
    current = {bit: units * model.UNIT_AMPS[bit] * (1 + 0.02 * generator.standard_normal(34))
               for bit in (1, 0)}
    conductance = {bit: units * 2e-10 * (1 + generator.random(34)) for bit in (1, 0)}
    return model.CellTable({1: 4.9e-4, 0: 5.1e-4}, current, conductance)


OFFSET = {1: -3e-9, 0: -1e-9}           # bench current that holds out at 0 V, every cell off


def on_cells(code):
    thermometer = [k for k in range(31) if code >> 3 >= k + 1]
    binary = [31 + k for k, weight in enumerate((4, 2, 1)) if code & weight]
    return thermometer + binary


def equation(table, bit, code):
    cells = on_cells(code)
    return table.current[bit][cells].sum() / (table.load[bit] + table.conductance[bit][cells].sum())


def held_volts(table, slot):
    """out with the bench current of a slot, from I_x + I0 - g v = offset + G v."""
    cells = list(range(slot.on))
    source = table.current[slot.range_bit][cells].sum()
    sink = table.load[slot.range_bit] + table.conductance[slot.range_bit][cells].sum()
    return (slot.amps + source - OFFSET[slot.range_bit]) / sink


def measured_points(table):
    slots = model.plan()
    return slots, np.array([held_volts(table, slot) for slot in slots])


def assert_cells(found, expected, tolerance=1e-9):
    for bit in (1, 0):
        assert found.load[bit] == pytest.approx(expected.load[bit], rel=tolerance)
        np.testing.assert_allclose(found.current[bit], expected.current[bit], rtol=tolerance)
        np.testing.assert_allclose(found.conductance[bit], expected.conductance[bit],
                                   rtol=1e-6, atol=1e-15)


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def test_plan_measures_every_pattern_once_at_each_target():
    slots = model.plan()
    for bit in (1, 0):
        targets = sorted(volts for pass_bit, volts, _ in model.PASSES if pass_bit == bit)
        assert targets[0] == 0.0 and targets[1] == model.FULL_SCALE[bit]
        for on in range(35):
            found = sorted(slot.volts for slot in slots if slot.range_bit == bit and slot.on == on)
            assert found == targets


def test_patterns_change_one_cell_at_a_time():
    slots = model.plan()
    for before, after in zip(slots, slots[1:]):
        assert abs(after.on - before.on) <= 1
        if after.range_bit != before.range_bit:
            assert after.on == before.on == 0
        elif after.volts != before.volts:
            assert after.on == before.on == 34


def test_bench_current_holds_nominal_cells_at_target():
    for slot in model.plan():
        units = sum(model.CELL_UNITS[:slot.on])
        volts = (slot.amps + units * model.UNIT_AMPS[slot.range_bit]) * model.LOAD_OHMS
        assert volts == pytest.approx(slot.volts, abs=1e-12)


def test_slots_follow_each_other():
    slots = model.plan(1000.0)
    assert slots[0].start_ns == 1000.0
    for before, after in zip(slots, slots[1:]):
        assert after.start_ns == before.stop_ns
        hold = after.stop_ns - after.start_ns
        if after.range_bit != before.range_bit:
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
    ours, theirs = model.render_stimulus(True), sweep.render()
    stop = sweep.stop_time() * 1e9
    for node in ["range_q", *model.CELLS]:
        before = [pair for pair in points(ours, node) if pair[0] < stop - sweep.SAMPLE_NS]
        assert before == points(theirs, node), node


def test_test_current_is_off_through_the_sweep():
    text = model.render_stimulus(True)
    body = re.search(r"^itest 0 out pwl\((.*?)^\+ \)", text, re.S | re.M).group(1)
    tokens = body.replace("+", " ").split()
    stop = sweep.stop_time() * 1e9 - sweep.SAMPLE_NS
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
    for bit in (1, 0):
        assert found.current[bit][0] != pytest.approx(found.current[bit][1], rel=1e-4)
        assert found.current[bit][31] == pytest.approx(4 * model.UNIT_AMPS[bit], rel=0.1)
        assert found.current[bit][33] == pytest.approx(1 * model.UNIT_AMPS[bit], rel=0.1)
    assert found.current[1][5] == pytest.approx(4 * found.current[0][5], rel=0.1)


def test_fit_conductance_sign():
    table = known_cells()
    table.conductance[1][7] = -table.conductance[1][7]
    found = model.characterise(*measured_points(table))
    assert found.conductance[1][7] < 0
    assert found.conductance[1][8] > 0


def test_missing_point_fails():
    slots, volts = measured_points(known_cells())
    with pytest.raises(ToolError, match="34 cells on: 1 points, 2 expected"):
        model.characterise(slots[1:], volts[1:])


def test_repeated_point_fails():
    slots, volts = measured_points(known_cells())
    with pytest.raises(ToolError, match="3 points, 2 expected"):
        model.characterise(slots + slots[:1], np.append(volts, volts[0]))


def test_out_off_target_fails():
    slots, volts = measured_points(known_cells())
    volts[10] += 0.3
    with pytest.raises(ToolError, match="target"):
        model.characterise(slots, volts)


def test_falling_load_line_fails():
    slots, volts = measured_points(known_cells())
    first, second = [index for index, slot in enumerate(slots)
                     if slot.on == 0 and slot.range_bit == 1]
    slots[first], slots[second] = (slots[first]._replace(amps=slots[second].amps),
                                   slots[second]._replace(amps=slots[first].amps))
    with pytest.raises(ToolError, match="does not rise"):
        model.characterise(slots, volts)


# ----------------------------------------------------------------------------
# Characterisation of the blocks alone
# ----------------------------------------------------------------------------

def block_rows(table):
    """Two DC points a range: v(out), each cell's ammeter, the load's ammeter."""
    rows = {}
    for bit in (1, 0):
        points = []
        for volts in (0.0, model.FULL_SCALE[bit]):
            cells = table.current[bit] - table.conductance[bit] * volts
            points.append([volts, *cells, table.load[bit] * volts])
        rows[bit] = points
    return rows


def test_block_fit_recovers_known_cells():
    table = known_cells()
    assert_cells(model.characterise_blocks(block_rows(table)), table)


def test_block_fit_conductance_sign():
    table = known_cells()
    table.conductance[0][3] = -table.conductance[0][3]
    found = model.characterise_blocks(block_rows(table))
    assert found.conductance[0][3] < 0
    assert found.conductance[0][4] > 0


def test_block_fit_wrong_voltage_fails():
    rows = block_rows(known_cells())
    rows[0][1][0] = 0.4
    with pytest.raises(ToolError, match="0 and 0.1 V expected"):
        model.characterise_blocks(rows)


def test_block_fit_short_table_fails():
    rows = block_rows(known_cells())
    rows[1] = rows[1][:1]
    with pytest.raises(ToolError, match="2 points"):
        model.characterise_blocks(rows)


def test_block_fit_dead_cell_fails():
    table = known_cells()
    table.current[1][12] = 0.0
    with pytest.raises(ToolError, match="cell d_t13 delivers no current"):
        model.characterise_blocks(block_rows(table))


def test_block_deck_has_an_ammeter_a_cell_and_both_ranges():
    deck = model.render_block_deck("header.spice", "cells.spice")
    assert len(re.findall(r"^vam_(?:t\d+|b\d) ", deck, re.M)) == 34
    assert re.search(r"^xcell_b0 .* steer_cell n=1$", deck, re.M)
    assert re.search(r"^xcell_t31 .* steer_cell n=8$", deck, re.M)
    assert "dc vout 0 0.4 0.4" in deck and "dc vout 0 0.1 0.1" in deck
    assert deck.index("dc vout 0 0.4") < deck.index("dc vout 0 0.1")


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


def test_gain_and_offset_are_no_inl_error():
    transistor = {1: ramp(0.4 / 255, {90: 0.2}), 0: ramp(0.1 / 255, {30: -0.1})}
    scaled = {bit: 1.03 * volts + 2e-3 for bit, volts in transistor.items()}
    worst, _, _ = model.inl_error(scaled, transistor)
    assert worst < 1e-9


@pytest.mark.parametrize("high, low, expected", [
    (0.1, -0.2, (0.2, 0, 50)),
    (-0.2, 0.1, (0.2, 1, 100)),
])
def test_inl_error_takes_the_worst_range(high, low, expected):
    transistor = {1: ramp(0.4 / 255), 0: ramp(0.1 / 255)}
    modelled = {1: ramp(0.4 / 255, {100: high}), 0: ramp(0.1 / 255, {50: low})}
    worst, bit, code = model.inl_error(modelled, transistor)
    assert worst == pytest.approx(expected[0], abs=1e-9)
    assert (bit, code) == expected[1:]


def test_inl_error_of_opposite_signs_adds():
    transistor = {1: ramp(0.4 / 255, {60: 0.1}), 0: ramp(0.1 / 255)}
    modelled = {1: ramp(0.4 / 255, {60: -0.1}), 0: ramp(0.1 / 255)}
    worst, bit, code = model.inl_error(modelled, transistor)
    assert worst == pytest.approx(0.2, abs=1e-9)
    assert (bit, code) == (1, 60)


def test_falling_levels_fail():
    transistor = {1: ramp(0.4 / 255), 0: ramp(0.1 / 255)}
    with pytest.raises(ToolError, match="rising"):
        model.inl_error({1: transistor[1][::-1], 0: transistor[0]}, transistor)


# ----------------------------------------------------------------------------
# Model levels
# ----------------------------------------------------------------------------

def write_levels(path, levels, rows=None):
    lines = ["step range code out"]
    for step in range(2 * CODES):
        bit, code = (1 if step < CODES else 0), step % CODES
        lines.append(f"{step} {bit} {code} {levels[bit][code]:.12e}")
    path.write_text("\n".join(lines[:rows]) + "\n")
    return path


def test_levels_read_back(tmp_path):
    levels = {1: ramp(0.4 / 255), 0: ramp(0.1 / 255)}
    found = model.read_levels(write_levels(tmp_path / "levels.txt", levels))
    np.testing.assert_allclose(found[1], levels[1])
    np.testing.assert_allclose(found[0], levels[0])


@pytest.mark.parametrize("name, message", [
    ("no_such_levels.txt",         "no such file"),
    ("model_levels_truncated.txt", "at least 512 needed"),
    ("model_levels_garbled.txt",   "non-numeric field"),
])
def test_bad_levels_fail(name, message):
    with pytest.raises(ToolError, match=message):
        model.read_levels(CASES / name)


def test_levels_out_of_order_fail(tmp_path):
    path = write_levels(tmp_path / "levels.txt", {1: ramp(0.4 / 255), 0: ramp(0.1 / 255)})
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace(" 1 9 ", " 0 9 ")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ToolError, match="range 1 code 9 expected"):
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
    for bit in (1, 0):
        expected = [equation(table, bit, code) for code in range(CODES)]
        np.testing.assert_allclose(levels[bit], expected, rtol=1e-9, atol=1e-15)


@icarus
@pytest.mark.parametrize("name, message", [
    ("no_such_cells.txt",     "cannot open"),
    ("model_cells_short.txt", "row of range 1 cell 3 missing"),
    ("model_cells_bad.txt",   "row of range 1 cell 2 missing or garbled"),
    ("model_cells_long.txt",  "more than 68 cell rows"),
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
    for bit in (1, 0):
        levels[bit] = np.array([equation(table, bit, code) for code in range(CODES)])
        for code, error in (bumps or {}).get(bit, {}).items():
            levels[bit][code] += error * (levels[bit][-1] - levels[bit][0]) / 255
    return levels


def prepared_table(path, table, with_sweep, bumps=None):
    rows = []
    if with_sweep:
        levels = transistor_levels(table, bumps)
        for index, bit in enumerate(sweep.RANGES):
            for code in range(CODES):
                start = sweep.slot_start(index, code)
                for offset in (0.6, sweep.CODE_NS - 0.2):
                    rows.append(((start + offset) * 1e-9, levels[bit][code]))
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
    assert figures["fs_ratio"] == pytest.approx(figures["transistor_fs_ratio"], rel=1e-6)
    assert figures["cpu_s"] == 12.5


@icarus
@pytest.mark.parametrize("bumps, expected", [
    ({1: {70: 0.15}, 0: {20: -0.05}}, (0.15, 1, 70)),
    ({1: {70: 0.05}, 0: {20: -0.15}}, (0.15, 0, 20)),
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
    assert set(figures) == {"dnl_high_lsb", "inl_high_lsb", "dnl_low_lsb", "inl_low_lsb",
                            "fs_ratio", "cpu_s"}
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


def test_bench_without_simulator_fails(tmp_path, monkeypatch):
    bench(tmp_path, monkeypatch)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ToolError, match="ngspice is not installed"):
        model.main([])


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ToolError, match="SIGNOFF_DIR"):
        model.main([])
