"""What the macro benches share: the host, the macro's starting states and control-language pieces."""
import random

PERIOD = 20.0
FIRST_EDGE = 10.0
EDGE_RATE = 0.1
SETUP_AFTER_EDGE = 0.5
STROBE_AFTER_EDGE = 19.0
RESET_RELEASE_EDGE = 6
WAKE_CYCLES = 2
BITS = 16
ROWS = 16
POWER_UP_SEED = 7
MARK_FROM = 0.45
MARK_TO = 1.75

# retention at the clamp level, shared by wake_from_clamp and retention
RETAINED_RESET_EDGE = 0
SYNC_EDGES = 2
HOLD_RELEASE_NS = 400.0
GUESS_HIGH = "{vdd-0.35}"


def edge(k):
    return FIRST_EDGE + k * PERIOD


def checkerboard(row):
    return sum(1 << bit for bit in range(BITS) if (row + bit) % 2 == 0)


def stored(row, bit):
    return (checkerboard(row) >> bit) & 1


class Host:
    """Input levels of the host, set 0.5 ns after chosen rising edges."""

    def __init__(self, **initial):
        self.levels = {}
        self.initial = initial

    def set(self, after_edge, **pins):
        for pin, value in pins.items():
            self.levels.setdefault(pin, []).append((edge(after_edge) + SETUP_AFTER_EDGE, value))

    def access(self, after_edge, row, write=False, word=0):
        pins = {"CE": 1, "WE": int(write)}
        pins.update({f"A{bit}": (row >> bit) & 1 for bit in range(4)})
        if write:
            pins.update({f"D{bit}": (word >> bit) & 1 for bit in range(BITS)})
        self.set(after_edge, **pins)

    def pwl(self, pin):
        points = [(0.0, self.initial.get(pin, 0))]
        for time, value in sorted(self.levels.get(pin, [])):
            level = points[-1][1]
            if value != level:
                points += [(time, level), (time + EDGE_RATE, value)]
        return " ".join(f"{t:.2f}n {'{vdd}' if v else '0'}" for t, v in points)


def clock_source(edges):
    points = ["0 0"]
    for k in edges:
        rise = edge(k)
        fall = rise + PERIOD / 2
        points += [f"{rise:.2f}n 0", f"{rise + EDGE_RATE:.2f}n {{vdd}}",
                   f"{fall:.2f}n {{vdd}}", f"{fall + EDGE_RATE:.2f}n 0"]
    return " ".join(points)


def macro_and_host(host, clock_edges):
    """The macro on its own supply, driven and loaded as a host would."""
    pins = ["RST_N", "SLEEP", "CE", "WE"] + [f"A{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(BITS)]
    address = " ".join(f"a{bit}" for bit in range(4))
    data = " ".join(f"d{bit}" for bit in range(BITS))
    outputs = " ".join(f"q{bit}" for bit in range(BITS))
    lines = [
        "* supplies: the macro's own and the host's",
        "vmacro vddm 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "",
        "* macro",
        f"xmacro vddm 0 clk rst_n sleep ce we {address} {data} {outputs} ready napwell_sram",
        "",
        "* host stimulus through kit buffers",
        f"vclk clk_h 0 pwl({clock_source(clock_edges)})",
        "xbuf_clk clk clk_h vbench 0 sg13g2_buf_4",
    ]
    for pin in pins:
        lines.append(f"v{pin.lower()} {pin.lower()}_h 0 pwl({host.pwl(pin)})")
        lines.append(f"xbuf_{pin.lower()} {pin.lower()} {pin.lower()}_h vbench 0 sg13g2_buf_1")
    lines += ["", "* Q and READY loads"]
    lines += [f"xload_q{bit} qo{bit} q{bit} vbench 0 sg13g2_buf_1" for bit in range(BITS)]
    lines += ["xload_ready readyo ready vbench 0 sg13g2_buf_1", ""]
    return lines


def netlist(host, clock_edges, meter=False):
    lines = [
        ".include $ROOT/circuits/napwell_column.spice",
        ".include $ROOT/circuits/napwell_sram.spice",
        "",
    ]
    lines += macro_and_host(host, clock_edges)
    if meter:
        lines += supply_meter()
    lines += power_up_state()
    lines += [
        "* KLU gets the first wake at ss, -40 C through at the default tolerance,",
        "* where Sparse stalls as the periphery and array rails come up together.",
        ".option klu",
        "",
    ]
    return lines


def supply_meter():
    # The average of the supply current's sampled points reads low where a
    # large step follows a current spike (1.8% at a 1 ns step limit), so the
    # charge is integrated by the simulator's own method instead. The 1 F
    # capacitor starts at 1 V, so that its charge never limits the time step.
    return [
        "* supply charge meter: the charge delivered is 1 - v(meter), in coulombs",
        "fmeter 0 meter vmacro 1",
        "cmeter meter 0 1",
        ".ic v(meter)=1",
        "",
    ]


def power_up_pattern():
    """Stored values of every cell, [bit][row], and of every output latch, [bit], after power-up."""
    chooser = random.Random(POWER_UP_SEED)
    cells = [[chooser.random() < 0.5 for _ in range(ROWS)] for _ in range(BITS)]
    latches = [chooser.random() < 0.5 for _ in range(BITS)]
    return cells, latches


def power_up_word(row):
    """The word that power_up_state leaves in one row."""
    cells, _ = power_up_pattern()
    return sum(1 << bit for bit in range(BITS) if cells[bit][row])


def power_up_state():
    """The state of a slow power-up, at t = 0, in a fixed random pattern.

    The supply is present from t = 0 and the transient starts from these
    values (uic). Every cell and every output latch holds a rail, and VDDA is
    at the supply. Started from 0 V instead, the nominal cells sit near their
    metastable point on the clamped rail at ss and sf, -40 C, and all 256 tip
    over together when the first wake turns the array header on, which stalls
    the time step unless reltol is tightened for the whole run.
    """
    cells, latches = power_up_pattern()
    # The column is simulated as extracted, where a cell's nodes are flat nets of
    # the column (xcell0_q). signoff renames schematic paths only one level below
    # the deck, so the macro's paths are written flat here.
    lines = ["* power-up state: cells, output latches and the array rail",
             ".ic v(xmacro.vdda)={vdd}"]
    for bit in range(BITS):
        levels = []
        for row in range(ROWS):
            one = cells[bit][row]
            cell = f"xmacro.xcol{bit}.xcell{row}"
            levels.append(f"v({cell}_q)={'{vdd}' if one else '0'} v({cell}_qb)={'0' if one else '{vdd}'}")
        lines.append(".ic " + " ".join(levels))
    levels = [f"v(xmacro.xout{bit}.qi)={'{vdd}' if one else '0'} v(xmacro.xout{bit}.qb)={'0' if one else '{vdd}'}"
              for bit, one in enumerate(latches)]
    lines.append(".ic " + " ".join(levels))
    return lines + [""]


def marks(accepts, step):
    """A PWL source with a time point every step (ns) through each read's wordline and SAE."""
    steps = int(round((MARK_TO - MARK_FROM) / step))
    times = [edge(accept) + MARK_FROM + k * step for accept in accepts for k in range(steps + 1)]
    return [
        "vmark mark 0 pwl(" + " ".join(f"{time:.3f}n 0" for time in times) + ")",
        "rmark mark 0 1meg",
    ]


# Retention at the clamp level


def cell_levels(column, high_level):
    """The checkerboard's node levels, one line of pairs a column: high_level on the high node, 0 on the low."""
    lines = []
    for bit in range(BITS):
        pairs = []
        for row in range(ROWS):
            high, low = ("q", "qb") if stored(row, bit) else ("qb", "q")
            pairs.append(f"v({column}{bit}.xcell{row}_{high})={high_level} v({column}{bit}.xcell{row}_{low})=0")
        lines.append(" ".join(pairs))
    return lines


def replica():
    """The retention switch and 16 columns in RETAIN, as in hold_snm, whose operating point gives VDDA."""
    grounded = " ".join(["0"] * (ROWS + 5))
    lines = [
        "* The retention switch and the 16 columns in RETAIN: headers off, wordlines",
        "* clamped, periphery unpowered. Their operating point gives the level",
        "* where the clamp carries the array's leakage.",
        "vreplica replica_vdd 0 {vdd}",
        "xreplica_switch replica_vdd replica_vdda replica_vddp 0 replica_vdd replica_vdd napwell_retention_switch",
    ]
    for bit in range(BITS):
        lines.append(f"xreplica{bit} replica_bl{bit} replica_blb{bit} {grounded} replica_sao{bit} replica_saob{bit} "
                     "replica_vdda replica_vddp replica_vdd 0 napwell_column")
    lines.append(f".nodeset v(replica_vdda)={GUESS_HIGH} v(replica_vddp)=0")
    lines += [".nodeset " + levels for levels in cell_levels("xreplica", GUESS_HIGH)]
    return lines + [""]


def retained_state(first_word):
    """Initial conditions of the macro in retention.

    The transient starts from them (uic). Every cell holds the checkerboard
    at the clamp level found on the replica, and every output latch holds the
    complement of the first word read after the wake, so that each Q bit must
    change. The output latch has no reset, and left free its two keeper nodes
    would settle at the metastable point. The sequencer's outputs start at
    their reset levels, so that neither header conducts while the reset
    settles the flip-flops.
    """
    lines = ["* retention: checkerboard at the clamp level, Q the complement of the first read",
             ".ic v(xmacro.vdda)={vdda_clamp} v(xmacro.vddp)=0",
             ".ic v(xmacro.array_sleep)={vdd} v(xmacro.periph_sleep)={vdd} "
             "v(xmacro.wl_clamp)={vdd} v(xmacro.pre_force)={vdd}"]
    lines += [".ic " + levels for levels in cell_levels("xmacro.xcol", "{vdda_clamp}")]
    latches = []
    for bit in range(BITS):
        held = 1 - ((first_word >> bit) & 1)
        latches.append(f"v(xmacro.xout{bit}.qb)={'0' if held else '{vdd}'} v(xmacro.xout{bit}.qi)={'{vdd}' if held else '0'}")
    for first in range(0, BITS, 4):
        lines.append(".ic " + " ".join(latches[first:first + 4]))
    return lines + [""]


def replica_then_macro(macro):
    """The replica in the first run, the macro's lines in the second."""
    lines = [
        ".include $ROOT/circuits/napwell_column.spice",
        ".include $ROOT/circuits/napwell_sram.spice",
        "",
        "* The replica is solved first. Its VDDA then goes into the macro's initial",
        "* conditions through vdda_clamp, and a reset swaps the replica for the macro.",
        ".param macro_run=0 vdda_clamp=0",
        "",
        "* The macro starts from its retained state (uic). Its operating point is",
        "* no help there: at ss, -40 C it fails with Sparse, and with KLU it either",
        "* converges or falls back to a transient op that leaves VDDA elsewhere.",
        ".option klu",
        "",
        ".if (macro_run == 0)",
    ]
    lines += replica()
    lines += [".else"]
    lines += macro
    return lines + [".endif", ""]


def clamp_level(bench):
    """Control lines that solve the replica, check its cells and switch the deck to the macro."""
    lines = [
        "* clamp level on the replica",
        "save replica_vdda replica_vddp",
    ]
    for bit in range(BITS):
        nodes = " ".join(f"xreplica{bit}.xcell{row}_{node}" for row in range(ROWS) for node in ("q", "qb"))
        lines.append(f"save {nodes}")
    lines += [
        "op",
        "let vdda_clamp_v = v(replica_vdda)",
        "",
        "* Every replica cell must hold its value, the right way round: cell (c, r)",
        "* stores 1 when r + c is even. A cell at its saddle point would load the clamp.",
        "let least_separation_v = 1e3",
        "foreach c " + numbers(BITS),
        "  foreach r " + numbers(ROWS),
        "    let held = cos(pi * ($c + $r)) * (v(xreplica{$c}.xcell{$r}_q) - v(xreplica{$c}.xcell{$r}_qb))",
        "    let least_separation_v = min(least_separation_v, held)",
        "  end",
        "end",
        f"echo {bench}: replica VDDA $&vdda_clamp_v V, least cell separation $&least_separation_v V",
        "if least_separation_v lt (0.5 * vdda_clamp_v)",
        "  echo error: a replica cell holds no rail in retention",
        "  quit 1",
        "end",
        "",
        "* the macro, from that level",
        "delete all",
        "set clamp_level = \"$&vdda_clamp_v\"",
        "alterparam vdda_clamp=$clamp_level",
        "alterparam macro_run=1",
        "reset",
    ]
    return lines


# Control-language pieces. The measures run on the joined waveforms of
# sim/resume.py, loaded from a raw file, where a source's current is i(NAME).


def numbers(count):
    return " ".join(str(number) for number in range(count))


def indented(lines):
    return ["  " + line for line in lines]


def read_errors(reads):
    """bit_errors over reads given as (accept edge, expected word), each Q strobed late in its cycle."""
    strobes = " ".join(f"{edge(accept) + STROBE_AFTER_EDGE:.1f}n" for accept, _ in reads)
    return [
        "compose expected_words values " + " ".join(str(word) for _, word in reads),
        "let read_number = 0",
        "let bit_errors = 0",
        f"foreach strobe {strobes}",
        f"  foreach bit {numbers(BITS)}",
        "    meas tran level find v(q{$bit}) at={$strobe}",
        "    let expected = floor(expected_words[read_number] / 2^{$bit})"
        " - 2 * floor(expected_words[read_number] / 2^({$bit} + 1))",
        "    let bit_errors = bit_errors + ((level gt half) ne expected)",
        "  end",
        "  let read_number = read_number + 1",
        "end",
    ]


def last_q_crossing(name, start_ns):
    """Control lines that set NAME_last to the latest of every Q bit's first crossing after start_ns."""
    return [
        f"let {name}_last = 0",
        f"foreach bit {numbers(BITS)}",
        f"  meas tran crossing when v(q{{$bit}})=half cross=1 td={start_ns:.2f}n",
        f"  let {name}_last = max({name}_last, crossing)",
        "end",
    ]


def supply_average(name, start_ns, stop_ns):
    """Control lines that set NAME to the supply current in uA from start_ns to stop_ns, from the charge meter."""
    return [
        f"meas tran {name}_from find delivered at={start_ns:.1f}n",
        f"meas tran {name}_to find delivered at={stop_ns:.1f}n",
        f"let {name} = ({name}_to - {name}_from) / {stop_ns - start_ns:.1f}e-9 * 1e6",
    ]


def cycle_energy(kind, accepts):
    """Control lines that set KIND_energy_pj to the mean supply energy of the cycles accepted at these edges."""
    starts = " ".join(f"{edge(accept):.1f}n" for accept in accepts)
    return [
        f"let {kind}_charge = 0",
        f"foreach start {starts}",
        f"  let cycle_end = {{$start}} + {PERIOD:.0f}n",
        "  meas tran charge_from find delivered at={$start}",
        "  meas tran charge_to find delivered at=cycle_end",
        f"  let {kind}_charge = {kind}_charge + charge_to - charge_from",
        "end",
        f"let {kind}_energy_pj = {kind}_charge / {len(accepts)} * supply_v * 1e12",
    ]
