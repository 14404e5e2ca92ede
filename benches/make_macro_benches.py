#!/usr/bin/env python3
"""Types out the macro benches macro_sequence.sp, read_split.sp, model_read.sp and retention.sp.

Both decks drive the macro like a host would: every input comes from a
stimulus on the bench supply through a kit buffer, changing 0.5 ns after a
rising edge of CLK, and every Q pin drives a kit buffer.
"""
import random
from pathlib import Path

PERIOD = 20.0
FIRST_EDGE = 10.0
EDGE_RATE = 0.1
SETUP_AFTER_EDGE = 0.5
STROBE_AFTER_EDGE = 19.0
RESET_RELEASE_EDGE = 6
WAKE_CYCLES = 2
BITS = 16
ROWS = 16
SETTLE_NS = 20000.0
WINDOW_NS = 1000.0
POWER_UP_SEED = 7
MARK_FROM = 0.45
MARK_TO = 1.75
MARK_STEP = 0.01
SPLIT_MARK_STEP = 0.02
# Largest time steps, in ns. The "timestep too small" stops are an overflow
# inside the kit's PSP model on one Newton iteration, after which ngspice
# never recovers (design notes). Each setting below is the one that took
# the most of its bench's runs through.
STEP_LIMIT = 0.25
SEQUENCE_STEP_LIMIT = 2
SEQUENCE_RELTOL = "5e-4"
SPLIT_LIMIT_MV = 90.0
SLOPE_BEFORE_PS = 20.0
RAMP_NS = 100.0
DRIFT_NS = 100.0

HERE = Path(__file__).parent


def edge(k):
    return FIRST_EDGE + k * PERIOD


def checkerboard(row):
    return sum(1 << bit for bit in range(BITS) if (row + bit) % 2 == 0)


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


def netlist(host, clock_edges):
    lines = [
        ".include $ROOT/circuits/napwell_column.spice",
        ".include $ROOT/circuits/napwell_sram.spice",
        "",
    ]
    lines += macro_and_host(host, clock_edges)
    lines += power_up_state()
    lines += [
        "* KLU gets the first wake at ss, -40 C through at the default tolerance,",
        "* where Sparse stalls as the periphery and array rails come up together.",
        ".option klu",
        "",
    ]
    return lines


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


def extreme(name, values, keep="gt"):
    """Control lines that set name to the largest (gt) or least (lt) of values."""
    lines = [f"let {name} = {values[0]}"]
    for value in values[1:]:
        lines += [f"if {value} {keep} {name}", f"  let {name} = {value}", "end"]
    return lines


def marks(accepts, step):
    """A PWL source with a time point every step (ns) through each read's wordline and SAE."""
    steps = int(round((MARK_TO - MARK_FROM) / step))
    times = [edge(accept) + MARK_FROM + k * step for accept in accepts for k in range(steps + 1)]
    return [
        "vmark mark 0 pwl(" + " ".join(f"{time:.3f}n 0" for time in times) + ")",
        "rmark mark 0 1meg",
    ]


def least_with(name, values, companion, companions):
    """Control lines that set name to the least of values and companion to the matching entry of companions."""
    lines = [f"let {name} = {values[0]}", f"let {companion} = {companions[0]}"]
    for value, other in zip(values[1:], companions[1:]):
        lines += [f"if {value} lt {name}", f"  let {name} = {value}", f"  let {companion} = {other}", "end"]
    return lines


def read_errors(reads):
    """bit_errors over reads given as (accept edge, expected word), each Q strobed late in its cycle."""
    lines = ["let bit_errors = 0"]
    for number, (accept, word) in enumerate(reads):
        strobe = edge(accept) + STROBE_AFTER_EDGE
        for bit in range(BITS):
            test = "lt" if (word >> bit) & 1 else "gt"
            lines.append(f"meas tran r{number}_{bit} find v(q{bit}) at={strobe:.1f}n")
            lines.append(f"let bit_errors = bit_errors + (r{number}_{bit} {test} half)")
    return lines


def last_q_crossing(name, start_ns):
    """Measures of every Q bit's first crossing after start_ns, and the last of them."""
    lines = [f"meas tran {name}_q{bit} when v(q{bit})=half cross=1 td={start_ns:.2f}n" for bit in range(BITS)]
    return lines + extreme(f"{name}_last", [f"{name}_q{bit}" for bit in range(BITS)])


def power_on(host):
    """Every input starts low, so reset is held over the supply ramp."""
    host.set(RESET_RELEASE_EDGE, RST_N=1)


def rail_shares(start_ns, stop_ns):
    """Probes and control lines that split the supply current over a window by rail."""
    probes = {name: f"@n.xmacro.xswitch.x{name}.nsg13_lv_pmos[ids]" for name in ("head_a", "clamp", "head_p")}
    lines = [f"meas tran active_{name} avg {probe} from={start_ns:.1f}n to={stop_ns:.1f}n"
             for name, probe in probes.items()]
    # The kit's PMOS reports ids positive from source to drain, so current
    # into VDDA and VDDP is positive and a reverse flow subtracts.
    lines += [
        "let active_array_ua = (active_head_a + active_clamp) * 1e6",
        "let active_periphery_ua = active_head_p * 1e6",
        "let active_always_on_ua = active_current_ua - active_array_ua - active_periphery_ua",
    ]
    return list(probes.values()), lines


def cycle_energy(kind, accepts):
    """Control lines that set KIND_energy_pj to the mean supply energy of the cycles accepted at these edges."""
    charges = [f"{kind}_charge{number}" for number in range(len(accepts))]
    lines = [f"meas tran {charge} integ vmacro#branch from={edge(accept):.1f}n to={edge(accept + 1):.1f}n"
             for charge, accept in zip(charges, accepts)]
    total = " + ".join(charges)
    return lines + [f"let {kind}_energy_pj = -({total}) / {len(accepts)} * supply_v * 1e12"]


def macro_sequence():
    host = Host()
    power_on(host)
    reads = []

    # checkerboard
    first = 14
    for row in range(ROWS):
        host.access(first + row - 1, row, write=True, word=checkerboard(row))
    accept = first + ROWS

    # read each row, then write its inverse; SLEEP rises with the last write
    for row in range(ROWS):
        host.access(accept - 1, row)
        reads.append((accept, checkerboard(row)))
        host.access(accept, row, write=True, word=checkerboard(row) ^ 0xFFFF)
        accept += 2
    last_write = accept - 1
    host.set(last_write - 1, SLEEP=1)
    active_from, active_to = edge(first + ROWS), edge(last_write - 1)
    active_reads = list(range(first + ROWS, last_write - 1, 2))
    active_writes = [read + 1 for read in active_reads]
    header_probes, rail_lines = rail_shares(active_from, active_to)

    # retention: the read request for row 15 is held from here through the wake
    host.access(last_write, ROWS - 1)
    stop_after = last_write + WAKE_CYCLES + 1
    resume = stop_after + 51
    sleep_fall = resume + 1
    host.set(sleep_fall, SLEEP=0)
    wake_accept = sleep_fall + WAKE_CYCLES + 2

    # read back from row 15 down to row 0
    for index, row in enumerate(reversed(range(ROWS))):
        accept = wake_accept + index
        if index:
            host.access(accept - 1, row)
        reads.append((accept, checkerboard(row) ^ 0xFFFF))
    last_read = wake_accept + ROWS - 1

    # one-cycle SLEEP pulse, then one more read, held until accepted
    host.set(last_read, SLEEP=1, CE=0)
    host.set(last_read + 1, SLEEP=0)
    host.access(last_read + 1, 1)
    pulse_accept = last_read + 3
    reads.append((pulse_accept, checkerboard(1) ^ 0xFFFF))
    end = pulse_accept + 1

    clock_edges = [k for k in range(end + 1) if not stop_after < k < resume]
    lines = ["Napwell macro sequence: checkerboard, inverse, retention, wake",
             "* Typed out by benches/make_macro_benches.py; edit the script, not this file.", ""]
    lines += netlist(host, clock_edges)
    lines += [
        f".option reltol={SEQUENCE_RELTOL}",
        "",
        ".control",
        "set num_threads=1",
        "save vbench vddm vmacro#branch ready sleep rst_n " + " ".join(f"q{bit}" for bit in range(BITS)),
        "save " + " ".join(header_probes),
        f"tran 0.1n {edge(end):.1f}n 0 {SEQUENCE_STEP_LIMIT}n uic",
        "",
        "* start-up",
        "let half = vecmax(v(vbench)) / 2",
        f"meas tran ready_rise when v(ready)=half rise=1 td={edge(RESET_RELEASE_EDGE):.1f}n",
        f"let power_on_ready_ns = (ready_rise - {edge(RESET_RELEASE_EDGE) + SETUP_AFTER_EDGE:.2f}e-9) * 1e9",
        "",
        "* supply current, alternating reads and writes",
        f"meas tran supply_avg avg vmacro#branch from={active_from:.1f}n to={active_to:.1f}n",
        "let active_current_ua = -supply_avg * 1e6",
        "",
        "* the same current by rail",
    ]
    lines += rail_lines
    lines += ["", "* supply energy of a read and of a write, rising edge to rising edge",
              "let supply_v = vecmax(v(vddm))"]
    lines += cycle_energy("read", active_reads)
    lines += cycle_energy("write", active_writes)
    lines += [
        "",
        "* read data, each read the complement of the one before",
    ]
    lines += read_errors(reads)
    lines += ["", "* wake from retention and from the one-cycle pulse, at the last Q bit to cross"]
    for name, fall in (("retention", sleep_fall), ("pulse", last_read + 1)):
        start = edge(fall) + SETUP_AFTER_EDGE
        lines += last_q_crossing(name, start)
        lines.append(f"let {name}_wake_ns = ({name}_last - {start:.2f}e-9) * 1e9")
    lines += extreme("wake_to_read_ns", ["retention_wake_ns", "pulse_wake_ns"])
    lines += [
        "",
        "print bit_errors power_on_ready_ns active_current_ua",
        "print active_array_ua active_periphery_ua active_always_on_ua read_energy_pj write_energy_pj",
        "print retention_wake_ns pulse_wake_ns wake_to_read_ns",
        ".endc",
        ".end",
        "",
    ]
    (HERE / "macro_sequence.sp").write_text("\n".join(lines))


def read_split():
    """Rows 0 and 15 hold complementary words and are read 0, 15, 0.

    Every column sees both data values, and the second and third reads flip
    every Q bit, which times the access.
    """
    host = Host()
    power_on(host)
    first = 14
    host.access(first - 1, 0, write=True, word=checkerboard(0))
    host.access(first, ROWS - 1, write=True, word=checkerboard(ROWS - 1))
    reads = [(first + 2, 0), (first + 3, ROWS - 1), (first + 4, 0)]
    for accept, row in reads:
        host.access(accept - 1, row)
    host.set(reads[-1][0], CE=0)
    end = reads[-1][0] + 1

    lines = ["Napwell bitline split at sense enable",
             "* Typed out by benches/make_macro_benches.py; edit the script, not this file.", ""]
    lines += netlist(host, range(end + 1))
    lines += ["* time points through each read's wordline and SAE"]
    # Without these time points the split at tt came out 11 mV low (142.5
    # against 153.6 mV with 5 ps points). 20 ps points give it within 0.4 mV
    # at a quarter of the 5 ps run's added time.
    lines += marks([accept for accept, _ in reads], SPLIT_MARK_STEP)
    lines += [""]
    bitlines = " ".join(f"xmacro.bl{bit} xmacro.blb{bit}" for bit in range(BITS))
    wordlines = " ".join(sorted({f"xmacro.wl{row}" for _, row in reads}))
    outputs = " ".join(f"q{bit}" for bit in range(BITS))
    lines += [
        ".control",
        "set num_threads=1",
        f"save vbench vmacro#branch clk xmacro.sae {wordlines} {bitlines} {outputs}",
        f"tran 0.1n {edge(end) + 1:.1f}n 0 {STEP_LIMIT}n uic",
        "let half = vecmax(v(vbench)) / 2",
        "",
        "* split of every column at SAE's half-supply crossing",
    ]
    lines += [f"let difference{bit} = v(xmacro.bl{bit}) - v(xmacro.blb{bit})" for bit in range(BITS)]
    splits, slopes, margins, high_levels = [], [], [], []
    for number, (accept, row) in enumerate(reads, 1):
        start = edge(accept)
        lines += [
            "",
            f"* read {number}, row {row}",
            f"meas tran wordline{number} when v(xmacro.wl{row})=half rise=1 td={start:.1f}n",
            f"meas tran wordline_fall{number} when v(xmacro.wl{row})=half fall=1 td={start:.1f}n",
            f"meas tran sae{number} when v(xmacro.sae)=half rise=1 td={start:.1f}n",
            f"let wordline_to_sae{number}_ps = (sae{number} - wordline{number}) * 1e12",
            f"let before_sae{number} = sae{number} - {SLOPE_BEFORE_PS:.0f}e-12",
        ]
        for bit in range(BITS):
            lines.append(f"meas tran split{number}_{bit} find difference{bit} "
                         f"when v(xmacro.sae)=half rise=1 td={start:.1f}n")
            splits.append(f"abs(split{number}_{bit})")
        word = checkerboard(row)
        for bit in range(BITS):
            high = "bl" if (word >> bit) & 1 else "blb"
            lines += [
                f"meas tran early{number}_{bit} find difference{bit} at=before_sae{number}",
                f"let slope{number}_{bit} = (abs(split{number}_{bit}) - abs(early{number}_{bit})) "
                f"/ {SLOPE_BEFORE_PS:.0f} * 1e3",
                f"let margin{number}_{bit} = (abs(split{number}_{bit}) * 1e3 - {SPLIT_LIMIT_MV:.0f}) / slope{number}_{bit}",
                f"meas tran high{number}_{bit} min v(xmacro.{high}{bit}) from=wordline{number} to=wordline_fall{number}",
            ]
            slopes.append(f"slope{number}_{bit}")
            margins.append(f"margin{number}_{bit}")
            high_levels.append(f"high{number}_{bit}")
        lines.append(f"let read{number}_errors = 0")
        for bit in range(BITS):
            test = "lt" if (word >> bit) & 1 else "gt"
            lines += [f"meas tran data{number}_{bit} find v(q{bit}) at={start + STROBE_AFTER_EDGE:.1f}n",
                      f"let read{number}_errors = read{number}_errors + (data{number}_{bit} {test} half)"]
        if number > 1:
            lines.append(f"meas tran clock{number} when v(clk)=half rise=1 td={start - 1:.1f}n")
            lines += last_q_crossing(f"access{number}", start)
            lines.append(f"let access{number}_ns = (access{number}_last - clock{number}) * 1e9")
    lines += ["", "* least split, longest access"]
    lines += extreme("split_mv", splits, keep="lt")
    lines += [
        "let split_mv = split_mv * 1e3",
        "let bit_errors = " + " + ".join(f"read{number}_errors" for number in range(1, len(reads) + 1)),
    ]
    lines += extreme("access_ns", [f"access{number}_ns" for number in range(2, len(reads) + 1)])
    lines += ["", "* split slope at the least split, least SAE margin, lowest high bitline"]
    lines += least_with("least_split", splits, "split_slope_mv_per_ps", slopes)
    lines += extreme("sae_margin_ps", margins, keep="lt")
    lines += extreme("high_bitline_least_v", high_levels, keep="lt")
    lines += [
        "",
        "* supply current of the three reads",
        f"meas tran read_supply avg vmacro#branch from={edge(reads[0][0]):.1f}n to={edge(reads[-1][0]) + PERIOD:.1f}n",
        "let read_current_ua = -read_supply * 1e6",
    ]
    intervals = " ".join(f"wordline_to_sae{number}_ps" for number in range(1, len(reads) + 1))
    lines += [
        f"print split_mv {intervals} access_ns bit_errors",
        "print split_slope_mv_per_ps sae_margin_ps high_bitline_least_v read_current_ua",
        ".endc",
        ".end",
        "",
    ]
    (HERE / "read_split.sp").write_text("\n".join(lines))


def model_read():
    """Three reads of the powered-up data, resolved in time for the read-path model.

    Rows 0, 15 and 0 are read from the first accepted edge after READY, as in
    read_split but without its writes. The model takes its wordline waveform,
    SAE instant and bitline levels from the second read and is compared with
    the third, so both follow a read. The time points are held to MARK_STEP
    through those two reads, where read_split's step is up to 40 ps.
    """
    host = Host()
    power_on(host)
    first = 12
    reads = [(first, 0), (first + 1, ROWS - 1), (first + 2, 0)]
    for accept, row in reads:
        host.access(accept - 1, row)
    host.set(reads[-1][0], CE=0)
    end = reads[-1][0] + 1
    timed = reads[1:]

    lines = ["Napwell reads for the read-path model",
             "* Typed out by benches/make_macro_benches.py; edit the script, not this file.", ""]
    lines += netlist(host, range(end + 1))
    lines += [
        "* time points through the timed reads",
    ]
    lines += marks([accept for accept, _ in timed], MARK_STEP)
    lines += [""]
    bitlines = " ".join(f"xmacro.bl{bit} xmacro.blb{bit}" for bit in range(BITS))
    outputs = " ".join(f"q{bit}" for bit in range(BITS))
    wordlines = " ".join(sorted({f"xmacro.wl{row}" for _, row in reads}))
    lines += [
        ".control",
        "set num_threads=1",
        f"save vbench clk xmacro.sae {wordlines} xmacro.vdda xmacro.vddp {bitlines} {outputs}",
        f"tran 0.1n {edge(end):.1f}n 0 {STEP_LIMIT}n uic",
        "let half = vecmax(v(vbench)) / 2",
        "let start_level = 0.02 * vecmax(v(vbench))",
    ]
    lines += [f"let difference{bit} = v(xmacro.bl{bit}) - v(xmacro.blb{bit})" for bit in range(BITS)]
    for number, (accept, row) in enumerate(timed, 1):
        start = edge(accept)
        lines += [
            "",
            f"* timed read {number}, row {row}",
            f"meas tran wordline_half{number} when v(xmacro.wl{row})=half rise=1 td={start:.1f}n",
            f"meas tran wordline_start{number} when v(xmacro.wl{row})=start_level rise=1 td={start:.1f}n",
            f"meas tran sae_half{number} when v(xmacro.sae)=half rise=1 td={start:.1f}n",
        ]
        for bit in range(BITS):
            lines += [f"meas tran split{number}_{bit} find difference{bit} at=sae_half{number}"]
        if number == 1:
            lines += ["meas tran vdda_read find v(xmacro.vdda) at=sae_half1",
                      "meas tran vddp_least min v(xmacro.vddp) from=wordline_start1 to=sae_half1"]
            for bit in range(BITS):
                lines += [f"meas tran start_bl{bit} find v(xmacro.bl{bit}) at=wordline_start1",
                          f"meas tran start_blb{bit} find v(xmacro.blb{bit}) at=wordline_start1"]
    lines += [""]
    lines += read_errors([(accept, power_up_word(row)) for accept, row in reads])
    lines += [
        "print bit_errors",
        f"wrdata wordline.txt v(xmacro.wl{timed[0][1]})",
        ".endc",
        ".end",
        "",
    ]
    (HERE / "model_read.sp").write_text("\n".join(lines))


def retention():
    # VDDA starts each settling time at the replica's clamp level. Left alone after
    # an entry, it falls from the supply only as fast as the array leaks (at tt
    # still 4 mV/us at 1.045 V after 20 us), which would take milliseconds to
    # simulate. So the first entry starts there at t = 0, and after the wake a
    # bench switch pulls VDDA down once both headers are off. Each hold ends
    # SETTLE_NS before its window does, so the rails settle on the macro's own
    # leakage and the 1 mV/us test still judges that.
    # Imported here because make_wake_from_clamp imports this module.
    import make_wake_from_clamp as clamp_bench

    # retention at t = 0, in OFF with the reset held
    host = Host(SLEEP=1)
    host.set(clamp_bench.RESET_RELEASE_EDGE, RST_N=1)
    stop = clamp_bench.RESET_RELEASE_EDGE + clamp_bench.SYNC_EDGES
    first_release = clamp_bench.HOLD_RELEASE_NS
    first_window = first_release + 1 + SETTLE_NS

    # wake, and SLEEP again while still in WAKE
    resume = int((first_window - FIRST_EDGE) / PERIOD) + 2
    host.set(resume, SLEEP=0)
    host.set(resume + 1, SLEEP=1)
    stop_again = resume + 1 + WAKE_CYCLES + 2
    clock_edges = [k for k in range(stop_again + 1) if not stop < k < resume]

    # VDDA pulled from the supply to the clamp level once both headers are off
    pull = edge(stop_again) + PERIOD
    pulled = pull + RAMP_NS
    second_release = pull + clamp_bench.HOLD_RELEASE_NS
    end_ns = second_release + 1 + SETTLE_NS

    macro = ["* RST_N low and SLEEP high at t = 0: the sequencer starts in OFF, whose",
             "* outputs are those of RETAIN."]
    macro += macro_and_host(host, clock_edges)
    macro += [
        "* VDDA held at the replica's level through the start, and pulled there",
        "* again from the supply after the second entry. Under uic the kit model's",
        "* internal nodes start at 0 V and pull the rail far below the clamp level,",
        "* so the first hold lasts as in wake_from_clamp. The switch is open (1 POhm)",
        "* through the wake and both windows, and its source moves only while it is open.",
        f"vvdda_hold vdda_hold 0 pwl(0 {{vdda_clamp}} {pull - 20:.0f}n {{vdda_clamp}} "
        f"{pull - 10:.0f}n {{vdd}} {pull:.0f}n {{vdd}} {pulled:.0f}n {{vdda_clamp}})",
        f"vhold_control hold_control 0 pwl(0 1 {first_release:.0f}n 1 {first_release + 1:.0f}n 0 "
        f"{pull - 1:.0f}n 0 {pull:.0f}n 1 {second_release:.0f}n 1 {second_release + 1:.0f}n 0)",
        "shold xmacro.vdda vdda_hold hold_control 0 hold_switch",
        ".model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e15",
        "",
    ]
    macro += clamp_bench.retained_state(checkerboard(ROWS - 1))

    lines = ["Napwell retention current with CLK stopped",
             "* Typed out by benches/make_macro_benches.py; edit the script, not this file.", ""]
    lines += clamp_bench.replica_then_macro(macro)
    switch = "n.xmacro.xswitch"
    devices = {"head_a": "array", "clamp": "array", "head_p": "periphery"}
    probes = " ".join(f"@{switch}.x{name}.nsg13_lv_pmos[ids]" for name in devices)
    lines += [".control", "set num_threads=1", ""]
    lines += clamp_bench.clamp_level("retention")
    lines += [
        f"save vbench vmacro#branch xmacro.vdda xmacro.vddp {probes}",
        "* With a 20 ns step limit the bench stopped at ss_cold at the wake between",
        "* the windows (timestep too small), where 10 and 15 ns ran through.",
        f"tran 1n {end_ns + PERIOD:.1f}n 0 10n uic",
        "",
        "* the wake between the windows must bring VDDP up, or the second entry is no test",
        f"meas tran rewake_vddp_peak max v(xmacro.vddp) from={first_window:.1f}n to={pull:.1f}n",
        "",
    ]
    for window, stop_ns in (("entry", first_window), ("rewake", end_ns)):
        start_ns = stop_ns - WINDOW_NS
        lines += [
            f"* {window} window, the last {WINDOW_NS:.0f} ns of the settling time",
            f"meas tran {window}_vdda_start find v(xmacro.vdda) at={start_ns:.1f}n",
            f"meas tran {window}_vdda_end find v(xmacro.vdda) at={stop_ns:.1f}n",
            f"meas tran {window}_vddp_start find v(xmacro.vddp) at={start_ns:.1f}n",
            f"meas tran {window}_vddp_end find v(xmacro.vddp) at={stop_ns:.1f}n",
            f"let {window}_vdda_slope = abs({window}_vdda_end - {window}_vdda_start) / {WINDOW_NS / 1e3:.3f} * 1e3",
            f"let {window}_vddp_slope = abs({window}_vddp_end - {window}_vddp_start) / {WINDOW_NS / 1e3:.3f} * 1e3",
            f"meas tran {window}_supply avg vmacro#branch from={start_ns:.1f}n to={stop_ns:.1f}n",
            f"let {window}_current_ua = -{window}_supply * 1e6",
            f"meas tran {window}_supply_early avg vmacro#branch from={start_ns:.1f}n to={start_ns + DRIFT_NS:.1f}n",
            f"meas tran {window}_supply_late avg vmacro#branch from={stop_ns - DRIFT_NS:.1f}n to={stop_ns:.1f}n",
            f"let {window}_current_drift_pct = ({window}_supply_early - {window}_supply_late) / {window}_supply * 100",
        ]
        for name, share in devices.items():
            lines.append(f"meas tran {window}_{name} avg @{switch}.x{name}.nsg13_lv_pmos[ids] "
                         f"from={start_ns:.1f}n to={stop_ns:.1f}n")
        lines += [
            f"let {window}_array_ua = (abs({window}_head_a) + abs({window}_clamp)) * 1e6",
            f"let {window}_periphery_ua = abs({window}_head_p) * 1e6",
            f"let {window}_always_on_ua = {window}_current_ua - {window}_array_ua - {window}_periphery_ua",
            f"print {window}_current_ua {window}_array_ua {window}_periphery_ua {window}_always_on_ua",
            f"print {window}_vdda_end {window}_vdda_slope {window}_vddp_slope {window}_current_drift_pct",
            "",
        ]
    lines += [
        "* Rails still moving at the end of a window means the bench never reached",
        "* retention, so no current is printed and the row fails.",
        "let settled = (entry_vdda_slope lt 1) * (entry_vddp_slope lt 1) * (rewake_vdda_slope lt 1) * (rewake_vddp_slope lt 1)",
        "let woke = rewake_vddp_peak gt vecmax(v(vbench)) / 2",
        "if settled * woke gt 0.5",
        "  let retention_current_ua = entry_current_ua",
        "  if rewake_current_ua gt entry_current_ua",
        "    let retention_current_ua = rewake_current_ua",
        "  end",
        "  let array_ua = rewake_array_ua",
        "  let periphery_ua = rewake_periphery_ua",
        "  let always_on_ua = rewake_always_on_ua",
        "  let vdda_retention_v = rewake_vdda_end",
        "  print retention_current_ua array_ua periphery_ua always_on_ua vdda_retention_v",
        "else",
        "  echo error: VDDA or VDDP still moving by 1 mV/us or more, or no wake between the entries",
        "end",
        ".endc",
        ".end",
        "",
    ]
    (HERE / "retention.sp").write_text("\n".join(lines))


if __name__ == "__main__":
    macro_sequence()
    read_split()
    model_read()
    retention()
