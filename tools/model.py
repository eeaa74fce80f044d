# ============================================================================
# tools/model.py          real-number model against the transistor sweep
# ============================================================================
# The sweep and the characterisation run as one transient of one circuit,
# because ngspice draws a seed's mismatch once per circuit, and the model
# must carry the draw that the sweep saw.

import argparse
import os
import re
import shutil
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

from tools import linearity, oplog, schedule, stimulus, sweep
from tools.cli import emit, run
from tools.table import ToolError, read_table
from tools.waveform import sample, table_end

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Characterisation plan
# ----------------------------------------------------------------------------
# A bench current source into out sets each point. It carries the load
# current at the target voltage less the nominal current of the cells that
# are on, so out stays within the cells' errors of its target. A source of
# 0 A is an open circuit, so the sweep before it sees the bench of the
# linearity deck.
#
# The cells are turned on one at a time on top of those before them, and a
# cell's current is the step that it adds. The sum of the cells up to any
# segment is then one measured pattern less the pattern with every cell off.
# With each cell on alone, an error common to the points of one target, such
# as the slow recovery of vsh after out moves, was counted once for every
# cell that is on.

HIGH, MID, LOW = sweep.HIGH, sweep.MID, sweep.LOW
RANGES       = sweep.SWEEPS["all"]    # order of the sweep, the cell table and the levels
LABELS       = sweep.LABELS

SLOT_NS      = sweep.CODE_NS          # one pattern, held like a code of the sweep
FIRST_NS     = 150                    # the first pattern
SAMPLE_NS    = sweep.SAMPLE_NS        # before the end of each slot
RANGE_NS     = sweep.RANGE_NS         # vbp settling after the range change
TARGET_NS    = 2000                   # vbc and vbp after out crosses the range
CELLS        = [*sweep.THERMOMETER, *sweep.BINARY]
CELL_UNITS   = [8] * len(sweep.THERMOMETER) + list(sweep.BINARY.values())
UNIT_AMPS    = {HIGH: 0.78125e-6, MID: 0.390625e-6, LOW: 0.1953125e-6}
LOAD_OHMS    = 2000
CODES        = linearity.CODES

# (range, target of out, cells turned on rather than off) of each pass, in
# the order run. The sweep ends near full scale of the 100 mV range. The
# target changes with every cell on, where no off switch couples out into
# vsh, and the range with every cell off.
PASSES       = ((LOW,  0.1, False), (MID,  0.0, True), (MID, 0.2, False),
                (HIGH, 0.0, True),  (HIGH, 0.4, False), (LOW, 0.0, True))
FULL_SCALE   = {range_value: max(volts for pass_range, volts, _ in PASSES
                                 if pass_range == range_value)
                for range_value in RANGES}
SLIP         = 0.25                   # of full scale, out against its target

# ----------------------------------------------------------------------------
# Files in the run folder
# ----------------------------------------------------------------------------

DECK     = "model.spice"
STIMULUS = "stimulus_model.spice"
LOG      = "run.log"
TABLE    = "model.txt"
CELLFILE = "cells.txt"
LEVELS   = "levels.txt"
SIMULATE = "model.vvp"

MODEL_SOURCES = [ROOT / "model" / "puflin_dac.sv", ROOT / "tb" / "puflin_dac_tb.sv"]

ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) = (\S+)")


class Slot(NamedTuple):
    start_ns: float
    stop_ns: float
    range_value: int
    on: int                           # cells on, the first ones of CELLS
    volts: float                      # target of out
    amps: float                       # bench current into out


class CellTable(NamedTuple):
    load: dict                        # {range: S}
    current: dict                     # {range: A at 0 V, one per cell}
    conductance: dict                 # {range: S, one per cell}


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def source_amps(range_value, on, volts):
    return volts / LOAD_OHMS - sum(CELL_UNITS[:on]) * UNIT_AMPS[range_value]


def plan(start_ns=0.0):
    """Slots of the characterisation, one for each pattern of each pass."""
    slots = []
    for index, (range_value, volts, rising) in enumerate(PASSES):
        order = range(len(CELLS) + 1) if rising else range(len(CELLS), -1, -1)
        for position, on in enumerate(order):
            hold = SLOT_NS
            if position == 0:
                hold = FIRST_NS
                if index:
                    hold = RANGE_NS if range_value != PASSES[index - 1][0] else TARGET_NS
            start = slots[-1].stop_ns if slots else start_ns
            slots.append(Slot(start, start + hold, range_value, on, volts,
                              source_amps(range_value, on, volts)))
    return slots


def sweep_stop_ns(with_sweep):
    return sweep.stop_time(RANGES) * 1e9 if with_sweep else 0.0


def slot_level(slot, node):
    if node in sweep.ENABLES:
        return sweep.enable(node, slot.range_value)
    return int(CELLS.index(node) < slot.on)


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def node_edges(node, slots, with_sweep):
    """Initial level and (time in s, new level) edges of a driver input."""
    if with_sweep:
        initial = sweep.node_level(node, RANGES[0], 0)
        edges = [(time * 1e-9, new) for time, new in sweep.edges(node, RANGES)]
        current = edges[-1][1] if edges else initial
    else:
        initial = current = slot_level(slots[0], node)
        edges = []
    for slot in slots:
        new = slot_level(slot, node)
        if new != current:
            edges.append((slot.start_ns * 1e-9, new))
            current = new
    return initial, edges


def current_source(slots, with_sweep):
    """PWL current source into out, 0 A until the characterisation starts."""
    initial = 0.0 if with_sweep else slots[0].amps
    level, points = initial, [f"0 {initial:.9g}"]
    for slot in slots:
        if slot.amps != level:
            for time, value in ((slot.start_ns * 1e-9 - schedule.EDGE / 2, level),
                                (slot.start_ns * 1e-9 + schedule.EDGE / 2, slot.amps)):
                points.append(f"{stimulus.nanoseconds(time)} {value:.9g}")
            level = slot.amps
    lines = ["itest 0 out pwl("]
    for first in range(0, len(points), stimulus.PAIRS_PER_LINE):
        lines.append("+ " + "  ".join(points[first:first + stimulus.PAIRS_PER_LINE]))
    lines.append("+ )")
    return lines


def render_stimulus(with_sweep):
    slots = plan(sweep_stop_ns(with_sweep))
    lines = [
        "* Generated by python3 -m tools.model. Do not edit, run the command again.",
        "* " + "=" * 76,
        f"* {STIMULUS:<28}driver inputs and test current, model bench",
        "* " + "=" * 76,
        "",
        f".param t_stop = {slots[-1].stop_ns * 1e-9:.9g}",
        "",
        "* driver inputs",
    ]
    for node in [*sweep.ENABLES, *CELLS]:
        lines += stimulus.pwl_source(node, *node_edges(node, slots, with_sweep))
    lines += ["", "* test current into out"]
    lines += current_source(slots, with_sweep)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

CORE_PINS = ["vdda", "vddd", "0", "iref", "out", "clk", *sweep.ENABLES]
DRIVER_INPUTS = " ".join(CELLS)


def render_deck(header, netlist, with_sweep):
    title = ("puflin model : transistor sweep and cell characterisation of the core" if with_sweep
             else "puflin model : cell characterisation of the core")
    lines = [
        title,
        "",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice" / "cell_array.spice"}"',
        f'.include "{ROOT / "spice" / "puflin_core.spice"}"',
        f".include {STIMULUS}",
        "",
        "* supplies and reference",
        f'.include "{ROOT / "benches" / "pins.spice"}"',
        "",
        "* clock held low, so the driver latches are transparent",
        "vclk_src clk_src 0 0",
        "rclk_src clk_src clk 200",
        "",
        "* core, without the threshold net as in the linearity bench",
        f"xdut {' '.join(CORE_PINS)}",
        f"+ {DRIVER_INPUTS} puflin_core",
        "",
        ".tran 1n {t_stop} 0 20n",
        ".option klu maxord=1 trtol=1000",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=16",
        "set wr_singlescale",
        "set wr_vecnames",
        "save out",
        "run",
        "rusage time",
        f"wrdata {TABLE} v(out)",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

def held_levels(time, volts, slots):
    """v(out) at the end of each slot, sampled as the sweep samples its codes."""
    at = np.array([slot.stop_ns - SAMPLE_NS for slot in slots]) * 1e-9
    table_end(time, at.max())
    return sample(time, volts, at)


def characterise(slots, volts):
    """Cell currents at 0 V, output conductances and load conductance.

    The bench current that holds out at v with every cell off is the load
    line. A pattern carries the load line at its own v less the bench
    current, and a straight line I = I0 - g v through its two points. A cell
    is the step from the pattern before it.
    """
    points = {}
    for slot, volt in zip(slots, volts):
        if abs(volt - slot.volts) > SLIP * FULL_SCALE[slot.range_value]:
            raise ToolError(f"out reads {volt:.6g} V at {slot.stop_ns:.6g} ns against a "
                            f"target of {slot.volts:.6g} V")
        points.setdefault((slot.range_value, slot.on), []).append((volt, slot.amps))

    load, current, conductance = {}, {}, {}
    for range_value in RANGES:
        name = range_name(range_value)

        # every cell off
        (v1, i1), (v2, i2) = pair(points, range_value, 0)
        load[range_value] = (i2 - i1) / (v2 - v1)
        if load[range_value] <= 0:
            raise ToolError(f"{name}: with every cell off, out does not rise with "
                            f"the current into it ({load[range_value]:.6g} S)")
        offset = i1 - load[range_value] * v1

        # patterns, then the step of each cell
        lines = [(0.0, 0.0)]
        for on in range(1, len(CELLS) + 1):
            (v1, i1), (v2, i2) = pair(points, range_value, on)
            own1 = offset + load[range_value] * v1 - i1
            own2 = offset + load[range_value] * v2 - i2
            slope = -(own2 - own1) / (v2 - v1)
            lines.append((own1 + slope * v1, slope))
        lines = np.array(lines)
        current[range_value] = np.diff(lines[:, 0])
        conductance[range_value] = np.diff(lines[:, 1])
    return CellTable(load, current, conductance)


def range_name(range_value):
    return f"range {range_value} ({LABELS[range_value]})"


def pair(points, range_value, on):
    """The two (v, bench current) points of a pattern, in rising v."""
    found = sorted(points.get((range_value, on), []))
    name = f"{on} cells on" if on else "every cell off"
    if len(found) != 2:
        raise ToolError(f"{range_name(range_value)}, {name}: {len(found)} points, 2 expected")
    if found[1][0] - found[0][0] < FULL_SCALE[range_value] / 2:
        raise ToolError(f"{range_name(range_value)}, {name}: points only "
                        f"{found[1][0] - found[0][0]:.6g} V apart")
    return found


def write_cells(path, table):
    rows = ["# range (1 is 400 mV, 2 is 200 mV, 0 is 100 mV), cell (1 to 34 are t1 to t31, "
            "b2, b1, b0), current at 0 V (A), output conductance (S)"]
    for range_value in RANGES:
        rows.append(f"load {range_value} {table.load[range_value]:.12e}")
    for range_value in RANGES:
        for cell in range(len(CELLS)):
            rows.append(f"{range_value} {cell + 1} {table.current[range_value][cell]:.12e} "
                        f"{table.conductance[range_value][cell]:.12e}")
    values = [table.load[range_value] for range_value in RANGES]
    values += [value for range_value in RANGES
               for value in (*table.current[range_value], *table.conductance[range_value])]
    if not np.all(np.isfinite(values)):
        raise ToolError("the characterisation holds a nan or infinite value")
    Path(path).write_text("\n".join(rows) + "\n")


# ----------------------------------------------------------------------------
# Characterisation of the blocks alone
# ----------------------------------------------------------------------------
# For the mismatch record no transistor sweep is compared, so the cells need
# not share the core's draw. The reference, bias, array, steering cells and
# load are then wired without the drivers, each cell with its own ammeter in
# the drain line that feeds it, out is forced, and two DC points of each range
# give every cell at once.

BLOCK_DECK     = "blocks.spice"
BLOCK_TABLE    = "blocks_{label}.txt"
BLOCK_CELLS    = ["ref_mirror", "bias_gen", "unit_array", "steer_array", "load"]
ENABLE_SOURCES = {"en_mid": "vmid_src", "en_low": "vlow_src"}


def render_block_deck(header, netlist):
    lines = [
        "puflin model : DC characterisation of the blocks",
        "",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* supplies and reference",
        f'.include "{ROOT / "benches" / "pins.spice"}"',
        "",
        "* range enables as the latches drive them, low while a group is enabled",
        "vmid_src mid_src 0 {vddd}",
        "rmid_src mid_src mid_n 200",
        "vlow_src low_src 0 {vddd}",
        "rlow_src low_src low_n 200",
        "",
        "* reference and bias",
        "xref  vdda 0 iref vbc mid_n low_n sw_mid sw_low ref_mirror",
        "xbias vdda 0 iref vbc vsh sw_mid sw_low bias_gen",
        "",
        "* unit sources, each drain line through its own ammeter",
        "xunits vdda iref " + " ".join(f"unit_{cell[2:]}" for cell in CELLS) + " unit_array",
    ]
    lines += [f"vam_{cell[2:]} unit_{cell[2:]} src_{cell[2:]} 0" for cell in CELLS]
    lines += [
        "",
        "* cells switched on, gates at the driver's static levels, vss on and vsh off",
        "xsteer vdda vbc out dump "
        + " ".join(f"src_{cell[2:]}" for cell in CELLS) + " "
        + " ".join("0" for _ in CELLS) + " "
        + " ".join("vsh" for _ in CELLS) + " steer_array",
        "",
        "* load, out forced",
        "vam_load out load_out 0",
        "xload load_out dump 0 load",
        "vout out 0 0",
        "",
        "* Newton starts from the bias levels of the 400 mV range at tt, set below",
        "* vdd. Without them each DC sweep fell back to gmin stepping for about 3 s",
        "* of analysis, and most runs now need none.",
        ".nodeset v(iref)={vdd-0.52} v(vbc)={vdd-0.76} v(vsh)={vdd-0.44}",
        ".option klu",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=16",
        "set wr_singlescale",
        "set wr_vecnames",
        "let high = @vddd_src[dc]",
        'set high = "$&high"',
    ]
    currents = " ".join(f"i(vam_{cell[2:]})" for cell in CELLS) + " i(vam_load)"
    for range_value in RANGES:
        for node, source in ENABLE_SOURCES.items():
            level = "0" if sweep.enable(node, range_value) else "$high"
            lines.append(f"alter {source} dc = {level}")
        lines += [
            f"dc vout 0 {FULL_SCALE[range_value]} {FULL_SCALE[range_value]}",
            "if $sim_status ne 0",
            f'  echo "error: no DC sweep on {range_name(range_value)}"',
            "  quit 1",
            "end",
            f"wrdata {block_table(range_value)} {currents}",
        ]
    lines += ["rusage time", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def block_table(range_value):
    return BLOCK_TABLE.format(label=LABELS[range_value])


def characterise_blocks(tables):
    """CellTable from {range: rows of (v(out), cell currents..., load current)}.

    Each cell and the load are straight lines through their two points.
    """
    load, current, conductance = {}, {}, {}
    for range_value in RANGES:
        name = range_name(range_value)
        if range_value not in tables:
            raise ToolError(f"{name}: no DC points")
        rows = np.asarray(tables[range_value], dtype=float)
        if rows.shape != (2, len(CELLS) + 2):
            raise ToolError(f"{name}: {rows.shape[0]} points of {rows.shape[-1]} columns, "
                            f"2 points of {len(CELLS) + 2} expected")
        (v1, *amps1), (v2, *amps2) = rows
        if abs(v1) > 1e-9 or abs(v2 - FULL_SCALE[range_value]) > 1e-9:
            raise ToolError(f"{name}: out forced to {v1:.6g} and {v2:.6g} V, "
                            f"0 and {FULL_SCALE[range_value]} V expected")
        amps1, amps2 = np.array(amps1), np.array(amps2)
        slope = (amps2 - amps1) / (v2 - v1)
        load[range_value] = slope[-1]
        if load[range_value] <= 0:
            raise ToolError(f"{name}: the load does not draw more current as out "
                            f"rises ({load[range_value]:.6g} S)")
        current[range_value] = amps1[:-1] - slope[:-1] * v1
        conductance[range_value] = -slope[:-1]
        if np.any(current[range_value] <= 0):
            cell = CELLS[int(np.argmin(current[range_value]))]
            raise ToolError(f"{name}: cell {cell} delivers no current")
    return CellTable(load, current, conductance)


def simulate_blocks(folder, header, netlist):
    names = [block_table(range_value) for range_value in RANGES]
    for name in (*names, LOG, CELLFILE, LEVELS):
        (folder / name).unlink(missing_ok=True)
    (folder / BLOCK_DECK).write_text(render_block_deck(header, netlist))
    command(["ngspice", "-b", BLOCK_DECK], folder, log=folder / LOG)
    tables = {}
    for range_value, name in zip(RANGES, names):
        tables[range_value] = read_table(folder / name, columns=len(CELLS) + 2).data
    return characterise_blocks(tables)


# ----------------------------------------------------------------------------
# Levels and comparison
# ----------------------------------------------------------------------------

def read_levels(path):
    """{range: 256 levels} from the model testbench (step, range, code, out)."""
    rows_expected = len(RANGES) * CODES
    table = read_table(path, columns=4, min_rows=rows_expected)
    if len(table.data) != rows_expected:
        raise ToolError(f"{path}: {len(table.data)} rows, exactly {rows_expected} expected")
    levels = {}
    for index, range_value in enumerate(RANGES):
        rows = table.data[index * CODES:(index + 1) * CODES]
        wrong = np.flatnonzero((rows[:, 1] != range_value) | (rows[:, 2] != np.arange(CODES)))
        if wrong.size:
            row = index * CODES + wrong[0]
            raise ToolError(f"{path}: row {row + 1} holds range {table.data[row, 1]:.6g}, "
                            f"code {table.data[row, 2]:.6g}, range {range_value} code "
                            f"{row % CODES} expected")
        levels[range_value] = rows[:, 3]
    return levels


def endpoint_inl(volts):
    """INL of every code against the endpoint line, in LSB of the range."""
    return linearity.curves(volts)[0]


def inl_error(model, transistor):
    """Largest |INL_model - INL_transistor| and its (range, code)."""
    worst = (-1.0, None, None)
    for range_value in RANGES:
        difference = np.abs(endpoint_inl(model[range_value])
                            - endpoint_inl(transistor[range_value]))
        code = int(np.argmax(difference))
        if difference[code] > worst[0]:
            worst = (float(difference[code]), range_value, code)
    return worst


def own_figures(levels, prefix=""):
    """DNL and INL of each range, and the full-scale ratios."""
    figures, full_scale = {}, {}
    for range_value in RANGES:
        label = LABELS[range_value]
        result = linearity.range_linearity(levels[range_value])
        figures[f"dnl_{label}_lsb"] = result["dnl_lsb"]
        figures[f"inl_{label}_lsb"] = result["inl_lsb"]
        full_scale[range_value] = result["fs_v"]
    figures["fs_ratio"] = full_scale[HIGH] / full_scale[LOW]
    figures["ratio_high_mid"] = full_scale[HIGH] / full_scale[MID]
    figures["ratio_mid_low"] = full_scale[MID] / full_scale[LOW]
    return {prefix + name: value for name, value in figures.items()}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise ToolError(f"{name} is not set; run under signoff, which sets the SIGNOFF_* variables")
    return value


def command(arguments, folder, log=None):
    program = shutil.which(arguments[0])
    if program is None:
        raise ToolError(f"{arguments[0]} is not installed")
    try:
        done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ToolError(f"{arguments[0]}: cannot run ({error})") from error
    if log is not None:
        Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise ToolError(f"{' '.join(arguments)} failed with exit {done.returncode}: "
                        + " / ".join(tail))
    return done


def simulate(folder, header, netlist, with_sweep):
    for name in (TABLE, LOG, CELLFILE, LEVELS):
        (folder / name).unlink(missing_ok=True)
    (folder / STIMULUS).write_text(render_stimulus(with_sweep))
    (folder / DECK).write_text(render_deck(header, netlist, with_sweep))
    command(["ngspice", "-b", DECK], folder, log=folder / LOG)
    oplog.check(folder / LOG)

    table = read_table(folder / TABLE, columns=2)
    slots = plan(sweep_stop_ns(with_sweep))
    time = table.column(0)
    table_end(time, slots[-1].stop_ns * 1e-9)
    return table, slots


def analysis_seconds(log):
    found = ANALYSIS_TIME.findall(Path(log).read_text(errors="replace"))
    return float(found[-1]) if found else None


def run_model(folder, cells):
    for source in MODEL_SOURCES:
        if not source.is_file():
            raise ToolError(f"{source}: no such file")
    command(["iverilog", "-g2012", "-o", SIMULATE, *map(str, MODEL_SOURCES)], folder)
    (folder / LEVELS).unlink(missing_ok=True)
    command(["vvp", "-n", SIMULATE, f"+cells={cells}", f"+levels={LEVELS}"], folder)
    return read_levels(folder / LEVELS)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tools.model",
        description="Characterise the cells of the core in ngspice, run the real-number "
                    "model on them in Icarus, and compare its INL with the transistor "
                    "sweep of the same run. Runs in $SIGNOFF_DIR.")
    parser.add_argument("--no-transistor-sweep", action="store_true",
                        help="characterise and run the model only, and print the model's "
                             "own figures")
    parser.add_argument("--blocks", action="store_true",
                        help="characterise the blocks alone at DC, with every cell on its "
                             "own ammeter, and print the model's own figures (mismatch record)")
    arguments = parser.parse_args(argv)
    with_sweep = not (arguments.no_transistor_sweep or arguments.blocks)

    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    if not folder.is_dir():
        raise ToolError(f"{folder}: no such directory")

    if arguments.blocks:
        cells = simulate_blocks(folder, header, netlist)
        write_cells(folder / CELLFILE, cells)
        figures = own_figures(run_model(folder, CELLFILE))
        seconds = analysis_seconds(folder / LOG)
        if seconds is not None:
            figures["cpu_s"] = seconds
        emit(figures)
        return

    # transistors
    table, slots = simulate(folder, header, netlist, with_sweep)
    time, out = table.column(0), table.column(1)
    cells = characterise(slots, held_levels(time, out, slots))
    write_cells(folder / CELLFILE, cells)

    # model
    modelled = run_model(folder, CELLFILE)
    figures = {}
    if with_sweep:
        transistor = {range_value: sample(time, out, at)
                      for range_value, at in sweep.sample_times(RANGES).items()}
        worst, range_value, code = inl_error(modelled, transistor)
        figures.update({"inl_error_lsb": worst, "inl_error_range": range_value,
                        "inl_error_code": code})
    figures.update(own_figures(modelled))
    if with_sweep:
        figures.update(own_figures(transistor, "transistor_"))
    seconds = analysis_seconds(folder / LOG)
    if seconds is not None:
        figures["cpu_s"] = seconds
    emit(figures)


if __name__ == "__main__":
    run(main)
