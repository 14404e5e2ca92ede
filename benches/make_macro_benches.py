#!/usr/bin/env python3
"""Types out the macro benches macro_sequence.sp, read_split.sp, model_read.sp, retention.sp and retention_clock.sp, and read_cycle.sp.

The decks drive the macro like a host would: every input comes from a
stimulus on the bench supply through a kit buffer, changing 0.5 ns after a
rising edge of CLK, and every Q pin drives a kit buffer. sim/resume.py runs
them, resuming a transient that ngspice stops (design notes).
"""
import sys
from pathlib import Path

from macro_bench import (BITS, HOLD_RELEASE_NS, PERIOD, RESET_RELEASE_EDGE, RETAINED_RESET_EDGE, ROWS,
                         SETUP_AFTER_EDGE, STROBE_AFTER_EDGE, SYNC_EDGES, WAKE_CYCLES, Host, cell_levels,
                         checkerboard, clamp_level, clock_source, cycle_energy, edge, indented, last_q_crossing,
                         macro_and_host, marks, netlist, numbers, power_up_word, read_errors, replica_then_macro,
                         retained_state, supply_average)

SETTLE_NS = 20000.0
WINDOW_NS = 1000.0
MARK_STEP = 0.01
SPLIT_MARK_STEP = 0.02
# Largest time steps, in ns, and the sequence's tolerance, each chosen for
# its bench's figures (design notes, bench settings)
STEP_LIMIT = 1
SEQUENCE_STEP_LIMIT = 2
SEQUENCE_RELTOL = "5e-4"
RETENTION_STEP_LIMIT = 20
SPLIT_LIMIT_MV = 90.0
SLOPE_BEFORE_PS = 20.0
RAMP_NS = 100.0
DRIFT_NS = 100.0
CLOCK_LEAD_NS = 200.0

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "circuits"))
from floorplan import load_ff  # noqa: E402


def power_on(host):
    """Every input starts low, so reset is held over the supply ramp."""
    host.set(RESET_RELEASE_EDGE, RST_N=1)


def rail_shares(start_ns, stop_ns):
    """Probes and control lines that split the supply current over a window by rail."""
    probes = {name: f"@n.xmacro.xswitch.x{name}.nsg13_lv_pmos[ids]" for name in ("head_a", "clamp", "head_p")}
    lines = [f"meas tran active_{name} avg i({probe}) from={start_ns:.1f}n to={stop_ns:.1f}n"
             for name, probe in probes.items()]
    # The kit's PMOS reports ids positive from source to drain, so current
    # into VDDA and VDDP is positive and a reverse flow subtracts.
    lines += [
        "let active_array_ua = (active_head_a + active_clamp) * 1e6",
        "let active_periphery_ua = active_head_p * 1e6",
        "let active_always_on_ua = active_sampled_ua - active_array_ua - active_periphery_ua",
    ]
    return list(probes.values()), lines


def deck(path, title, lines):
    header = [title, f"* Typed out by benches/{Path(__file__).name}; edit the script, not this file.", ""]
    path.write_text("\n".join(header + lines))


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

    # retention again, a reset pulsed while CLK is stopped, and SLEEP falling
    # at the second rising edge after RST_N rises, the earliest that the
    # datasheet allows
    host.set(pulse_accept, SLEEP=1, CE=0)
    reset_stop = pulse_accept + WAKE_CYCLES + 2
    host.set(reset_stop + 2, RST_N=0)
    host.set(reset_stop + 4, RST_N=1)
    reset_resume = reset_stop + 6
    reset_sleep_fall = reset_resume + SYNC_EDGES - 1
    host.set(reset_sleep_fall, SLEEP=0)
    host.access(reset_sleep_fall, 0)
    reset_accept = reset_sleep_fall + WAKE_CYCLES + 2

    # read back from row 0 up, the first read the complement of the held Q
    for row in range(ROWS):
        if row:
            host.access(reset_accept + row - 1, row)
        reads.append((reset_accept + row, checkerboard(row) ^ 0xFFFF))
    end = reset_accept + ROWS

    clock_edges = [k for k in range(end + 1) if not stop_after < k < resume and not reset_stop < k < reset_resume]
    lines = netlist(host, clock_edges, meter=True)
    lines += [
        f".option reltol={SEQUENCE_RELTOL}",
        "",
        ".control",
        "set num_threads=1",
        "save vbench vddm vmacro#branch meter ready sleep rst_n " + " ".join(f"q{bit}" for bit in range(BITS)),
        "save " + " ".join(header_probes),
        f"tran 0.1n {edge(end):.1f}n 0 {SEQUENCE_STEP_LIMIT}n uic",
        "",
        "* start-up",
        "let half = vecmax(v(vbench)) / 2",
        f"meas tran ready_rise when v(ready)=half rise=1 td={edge(RESET_RELEASE_EDGE):.1f}n",
        f"let power_on_ready_ns = (ready_rise - {edge(RESET_RELEASE_EDGE) + SETUP_AFTER_EDGE:.2f}e-9) * 1e9",
        "",
        "* supply current, alternating reads and writes",
        "let delivered = 1 - v(meter)",
    ]
    lines += supply_average("active_current_ua", active_from, active_to)
    lines += [
        "",
        "* the same current by rail, from averages of the sampled currents",
        f"meas tran supply_avg avg i(vmacro) from={active_from:.1f}n to={active_to:.1f}n",
        "let active_sampled_ua = -supply_avg * 1e6",
    ]
    lines += rail_lines
    lines += ["", "* supply energy of a read and of a write, rising edge to rising edge",
              "let supply_v = vecmax(v(vddm))"]
    lines += cycle_energy("read", active_reads)
    lines += cycle_energy("write", active_writes)
    lines += ["", "* read data, each read the complement of the one before"]
    lines += read_errors(reads)
    lines += ["", "* wake from retention, from the one-cycle pulse and after the reset, at the last Q bit to cross"]
    for name, fall in (("retention", sleep_fall), ("pulse", last_read + 1), ("reset", reset_sleep_fall)):
        start = edge(fall) + SETUP_AFTER_EDGE
        lines += last_q_crossing(name, start)
        lines.append(f"let {name}_wake_ns = ({name}_last - {start:.2f}e-9) * 1e9")
    lines += [
        "let wake_to_read_ns = max(max(retention_wake_ns, pulse_wake_ns), reset_wake_ns)",
        "",
        "print bit_errors power_on_ready_ns active_current_ua",
        "print active_sampled_ua active_array_ua active_periphery_ua active_always_on_ua read_energy_pj write_energy_pj",
        "print retention_wake_ns pulse_wake_ns reset_wake_ns wake_to_read_ns",
        ".endc",
        ".end",
        "",
    ]
    deck(HERE / "macro_sequence.sp", "Napwell macro sequence: checkerboard, inverse, retention, wake", lines)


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

    lines = netlist(host, range(end + 1), meter=True)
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
        "save xmacro.sao0 xmacro.saob0 meter",
        f"tran 0.1n {edge(end) + 1:.1f}n 0 {STEP_LIMIT}n uic",
        "let half = vecmax(v(vbench)) / 2",
        "",
        "* Per read: the split of every column at SAE's half-supply crossing, its",
        "* slope over the 20 ps before, the SAE margin to the 90 mV row, the lowest",
        "* level of the high bitline while the wordline is open, the data and the",
        "* access time. Then the least split, with the slope there, the least",
        "* margin, the lowest high bitline and the longest access.",
        "let split_mv = 1e3",
        "let sae_margin_ps = 1e30",
        "let high_bitline_least_v = 1e30",
        "let access_ns = 0",
        "let bit_errors = 0",
        f"foreach bit {numbers(BITS)}",
        "  let difference{$bit} = v(xmacro.bl{$bit}) - v(xmacro.blb{$bit})",
        "end",
    ]
    for number, (accept, row) in enumerate(reads, 1):
        start = edge(accept)
        word = checkerboard(row)
        lines += [
            "",
            f"* read {number}, row {row}, word {word}",
            f"meas tran wordline{number} when v(xmacro.wl{row})=half rise=1 td={start:.1f}n",
            f"meas tran wordline_fall{number} when v(xmacro.wl{row})=half fall=1 td={start:.1f}n",
            f"meas tran sae{number} when v(xmacro.sae)=half rise=1 td={start:.1f}n",
            f"let wordline_to_sae{number}_ps = (sae{number} - wordline{number}) * 1e12",
            f"let before_sae{number} = sae{number} - {SLOPE_BEFORE_PS:.0f}e-12",
            f"let word = {word}",
            f"foreach bit {numbers(BITS)}",
            f"  meas tran split find difference{{$bit}} when v(xmacro.sae)=half rise=1 td={start:.1f}n",
            f"  meas tran early find difference{{$bit}} at=before_sae{number}",
            f"  let slope = (abs(split) - abs(early)) / {SLOPE_BEFORE_PS:.0f} * 1e3",
            f"  let margin = (abs(split) * 1e3 - {SPLIT_LIMIT_MV:.0f}) / slope",
            "  let stored = floor(word / 2^{$bit}) - 2 * floor(word / 2^({$bit} + 1))",
            "  if stored gt 0.5",
            f"    meas tran high min v(xmacro.bl{{$bit}}) from=wordline{number} to=wordline_fall{number}",
            "  else",
            f"    meas tran high min v(xmacro.blb{{$bit}}) from=wordline{number} to=wordline_fall{number}",
            "  end",
            f"  meas tran data find v(q{{$bit}}) at={start + STROBE_AFTER_EDGE:.1f}n",
            "  let bit_errors = bit_errors + ((data gt half) ne stored)",
            "  if abs(split) lt split_mv",
            "    let split_mv = abs(split)",
            "    let split_slope_mv_per_ps = slope",
            "  end",
            "  let sae_margin_ps = min(sae_margin_ps, margin)",
            "  let high_bitline_least_v = min(high_bitline_least_v, high)",
            "end",
        ]
    # Q only crosses on a read that comes out right, so the access time is
    # measured only then and the split figures stand on their own.
    access = []
    for number, (accept, _) in enumerate(reads[1:], 2):
        start = edge(accept)
        access.append(f"meas tran clock{number} when v(clk)=half rise=1 td={start - 1:.1f}n")
        access += last_q_crossing(f"access{number}", start)
        access.append(f"let access_ns = max(access_ns, (access{number}_last - clock{number}) * 1e9)")
    lines += ["", "* access time, the second and third reads flip every Q bit", "if bit_errors lt 0.5"]
    lines += indented(access)
    lines += [
        "  print access_ns",
        "else",
        "  echo read_split: reads came out wrong, so no access time",
        "end",
        "let split_mv = split_mv * 1e3",
        "",
        "* supply current of the three reads",
        "let delivered = 1 - v(meter)",
    ]
    lines += supply_average("read_current_ua", edge(reads[0][0]), edge(reads[-1][0]) + PERIOD)
    intervals = " ".join(f"wordline_to_sae{number}_ps" for number in range(1, len(reads) + 1))
    lines += [
        f"print split_mv {intervals} bit_errors",
        "print split_slope_mv_per_ps sae_margin_ps high_bitline_least_v read_current_ua",
        ".endc",
        ".end",
        "",
    ]
    deck(HERE / "read_split.sp", "Napwell bitline split at sense enable", lines)


def model_read():
    """Three reads of the powered-up data, resolved in time for the read-path model.

    Row 15 is read three times from the first accepted edge after READY. The
    model takes its wordline waveform, SAE instant and bitline levels from the
    second read and is compared with the third, so both follow a read of the
    same row. Rows differ in their wordline's timing and shape: row 0's shorter
    predecoder lines give it about 15 ps more to SAE, and row 15's wordline,
    at the array's edge, rises faster than row 14's. Row 15 waits on the longest
    lines, as DWL does. The time points are held to MARK_STEP through those two
    reads, where read_split's step is up to 40 ps.
    """
    host = Host()
    power_on(host)
    first = 12
    reads = [(first + number, ROWS - 1) for number in range(3)]
    for accept, row in reads:
        host.access(accept - 1, row)
    host.set(reads[-1][0], CE=0)
    end = reads[-1][0] + 1
    timed = reads[1:]

    lines = netlist(host, range(end + 1))
    lines += ["* time points through the timed reads"]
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
        f"foreach bit {numbers(BITS)}",
        "  let difference{$bit} = v(xmacro.bl{$bit}) - v(xmacro.blb{$bit})",
        "end",
    ]
    for number, (accept, row) in enumerate(timed, 1):
        start = edge(accept)
        lines += [
            "",
            f"* timed read {number}, row {row}",
            f"meas tran wordline_half{number} when v(xmacro.wl{row})=half rise=1 td={start:.1f}n",
            f"meas tran wordline_start{number} when v(xmacro.wl{row})=start_level rise=1 td={start:.1f}n",
            f"meas tran sae_half{number} when v(xmacro.sae)=half rise=1 td={start:.1f}n",
            f"foreach bit {numbers(BITS)}",
            f"  meas tran split{number}_{{$bit}} find difference{{$bit}} at=sae_half{number}",
            "end",
        ]
        if number == 1:
            lines += [
                "meas tran vdda_read find v(xmacro.vdda) at=sae_half1",
                "meas tran vddp_least min v(xmacro.vddp) from=wordline_start1 to=sae_half1",
                f"foreach bit {numbers(BITS)}",
                "  meas tran start_bl{$bit} find v(xmacro.bl{$bit}) at=wordline_start1",
                "  meas tran start_blb{$bit} find v(xmacro.blb{$bit}) at=wordline_start1",
                "end",
            ]
    lines += [""]
    lines += read_errors([(accept, power_up_word(row)) for accept, row in reads])
    lines += [
        "print bit_errors",
        f"wrdata wordline.txt v(xmacro.wl{timed[0][1]})",
        ".endc",
        ".end",
        "",
    ]
    deck(HERE / "model_read.sp", "Napwell reads for the read-path model", lines)


def retention(clock_running=False):
    # VDDA starts each settling time at the replica's clamp level. Left alone after
    # an entry, it falls from the supply only as fast as the array leaks (at tt
    # still 4 mV/us at 1.045 V after 20 us), which would take milliseconds to
    # simulate. So the first entry starts there at t = 0, and after the wake a
    # bench switch pulls VDDA down once both headers are off. Each hold ends
    # SETTLE_NS before its window does, so the rails settle on the macro's own
    # leakage and the 1 mV/us test still judges that.

    # retention at t = 0, in OFF with the reset held
    host = Host(SLEEP=1)
    host.set(RETAINED_RESET_EDGE, RST_N=1)
    stop = RETAINED_RESET_EDGE + SYNC_EDGES
    first_release = HOLD_RELEASE_NS
    first_window = first_release + 1 + SETTLE_NS

    # wake, and SLEEP again while still in WAKE
    resume = int((first_window - edge(0)) / PERIOD) + 2
    host.set(resume, SLEEP=0)
    host.set(resume + 1, SLEEP=1)
    stop_again = resume + 1 + WAKE_CYCLES + 2
    clock_edges = [k for k in range(stop_again + 1) if not stop < k < resume]

    # VDDA pulled from the supply to the clamp level once both headers are off
    pull = edge(stop_again) + PERIOD
    pulled = pull + RAMP_NS
    second_release = pull + HOLD_RELEASE_NS
    end_ns = second_release + 1 + SETTLE_NS

    # CLK at 50 MHz through each window and the lead-in before it, with SLEEP high
    if clock_running:
        for window_end in (first_window, end_ns):
            first_edge = int((window_end - WINDOW_NS - CLOCK_LEAD_NS - edge(0)) / PERIOD) + 1
            clock_edges += range(first_edge, int((window_end - edge(0)) / PERIOD) + 1)
        clock_edges = sorted(set(clock_edges))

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
    macro += retained_state(checkerboard(ROWS - 1))

    lines = replica_then_macro(macro)
    switch = "n.xmacro.xswitch"
    devices = {"head_a": "array", "clamp": "array", "head_p": "periphery"}
    probes = " ".join(f"@{switch}.x{name}.nsg13_lv_pmos[ids]" for name in devices)
    lines += [".control", "set num_threads=1", ""]
    lines += clamp_level("retention")
    lines += [
        "",
        f"save vbench vmacro#branch xmacro.vdda xmacro.vddp {probes}",
        f"tran 1n {end_ns + PERIOD:.1f}n 0 {RETENTION_STEP_LIMIT}n uic",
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
            f"meas tran {window}_supply avg i(vmacro) from={start_ns:.1f}n to={stop_ns:.1f}n",
            f"let {window}_current_ua = -{window}_supply * 1e6",
            f"meas tran {window}_supply_early avg i(vmacro) from={start_ns:.1f}n to={start_ns + DRIFT_NS:.1f}n",
            f"meas tran {window}_supply_late avg i(vmacro) from={stop_ns - DRIFT_NS:.1f}n to={stop_ns:.1f}n",
            f"let {window}_current_drift_pct = ({window}_supply_early - {window}_supply_late) / {window}_supply * 100",
        ]
        for name in devices:
            lines.append(f"meas tran {window}_{name} avg i(@{switch}.x{name}.nsg13_lv_pmos[ids]) "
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
        "  let retention_current_ua = max(entry_current_ua, rewake_current_ua)",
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
    if clock_running:
        deck(HERE / "retention_clock.sp", "Napwell retention current with CLK running at 50 MHz", lines)
    else:
        deck(HERE / "retention.sp", "Napwell retention current with CLK stopped", lines)


def read_cycle():
    """A read, a write and a read through the control, the decoder, 16 columns and the output latches.

    Kit buffers stand in for the input registers and change their outputs in
    the low phase before each rising edge. The cells start in the checkerboard
    and Q in the complement of the first read, so every read must flip every
    Q bit.
    """
    accesses = [(0, False), (0, True), (0, False)]
    last = len(accesses) - 1
    written = checkerboard(0) ^ 0xFFFF
    reads = [(0, checkerboard(0)), (2, written)]

    def inputs(level_of):
        """PWL points of an input that takes level_of(k) 0.5 ns after the falling edge before rising edge k."""
        points = [(0.0, level_of(0))]
        for k in range(1, last + 1):
            if level_of(k) != points[-1][1]:
                time = edge(k) - PERIOD / 2 + SETUP_AFTER_EDGE
                points += [(time, points[-1][1]), (time + 0.1, level_of(k))]
        return " ".join(f"{t:.2f}n {'{vdd}' if v else '0'}" for t, v in points)

    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    lines = [
        ".include $ROOT/circuits/napwell_column.spice",
        ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        "",
        "* supplies: the periphery and array on the supply, as while ACTIVE, and the bench's",
        "vvdd vdd 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "",
        "* control, decoder, columns and output latches, PRE_FORCE and WL_CLAMP low",
        "xcontrol clk access write 0 dwl pre_n wlen wen sae vdd vdd 0 napwell_control",
        f"xdecoder address0 address1 address2 address3 wlen 0 {wordlines} dwl vdd vdd 0 napwell_row_decoder",
    ]
    lines += [f"xcol{bit} bl{bit} blb{bit} {wordlines} dwl pre_n wen sae data{bit} sao{bit} saob{bit} "
              "vdd vdd vdd 0 napwell_column" for bit in range(BITS)]
    lines += [f"xout{bit} sao{bit} saob{bit} sae 0 q{bit} vdd 0 napwell_output_latch" for bit in range(BITS)]
    lines += ["", "* wire between the blocks, as in the macro"]
    wires = {"WLEN": ["wlen"], "PRE_N, WEN": ["pre_n", "wen"], "SAE": ["sae"], "access, write": ["access", "write"],
             "address0..address3": [f"address{bit}" for bit in range(4)],
             "data0..data15": [f"data{bit}" for bit in range(BITS)],
             "SAO, SAOB": [f"sao{bit}" for bit in range(BITS)] + [f"saob{bit}" for bit in range(BITS)],
             "Q0..Q15": [f"q{bit}" for bit in range(BITS)]}
    for net, names in wires.items():
        lines += [f"xwire_{name} {name} 0 cparasitic c={load_ff(net)}f" for name in names]

    clock = clock_source(range(last + 1))
    sources = {"access": lambda k: 1, "write": lambda k: int(accesses[k][1])}
    sources.update({f"address{bit}": (lambda k, bit=bit: (accesses[k][0] >> bit) & 1) for bit in range(4)})
    sources.update({f"data{bit}": (lambda k, bit=bit: (written >> bit) & 1) for bit in range(BITS)})
    lines += ["", "* clock and register outputs through kit buffers",
              f"vclk clk_h 0 pwl({clock})", "xbuf_clk clk clk_h vbench 0 sg13g2_buf_4"]
    for name, level_of in sources.items():
        lines += [f"v{name} {name}_h 0 pwl({inputs(level_of)})", f"xbuf_{name} {name} {name}_h vbench 0 sg13g2_buf_1"]
    lines += ["", "* Q loads"]
    lines += [f"xload_q{bit} qo{bit} q{bit} vbench 0 sg13g2_buf_1" for bit in range(BITS)]

    lines += ["", "* checkerboard in the cells, precharged bitlines, Q the complement of the first read",
              ".ic " + " ".join(f"v(bl{bit})={{vdd}} v(blb{bit})={{vdd}}" for bit in range(BITS))]
    lines += [".ic " + levels for levels in cell_levels("xcol", "{vdd}")]
    latches = []
    for bit in range(BITS):
        held = 1 - ((checkerboard(0) >> bit) & 1)
        latches.append(f"v(xout{bit}.qi)={'{vdd}' if held else '0'} v(xout{bit}.qb)={'0' if held else '{vdd}'}")
    lines.append(".ic " + " ".join(latches))

    write_edge = edge(1)
    outputs = " ".join(f"q{bit}" for bit in range(BITS))
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"save vbench clk sae wl0 bl0 blb0 {outputs}",
        f"tran 0.1n {edge(last + 1):.1f}n 0 {STEP_LIMIT}n uic",
        "let half = vecmax(v(vbench)) / 2",
        "",
    ]
    lines += read_errors(reads)
    lines += [
        "",
        "* A read's wordline ends at SAE, a write's lasts the high phase, and SAE",
        "* stays low through a write. Levels and extremes only, so that a fault",
        "* that stops SAE still gives every figure.",
        f"meas tran read_wordline_v find v(wl0) at={edge(0) + 5:.1f}n",
        f"meas tran write_wordline_v find v(wl0) at={write_edge + 5:.1f}n",
        f"meas tran write_sae_v max v(sae) from={write_edge:.1f}n to={write_edge + PERIOD / 2:.1f}n",
        f"meas tran read_low_bitline_v min v(blb0) from={edge(0):.1f}n to={edge(0) + PERIOD / 2:.1f}n",
        "print bit_errors read_wordline_v write_wordline_v write_sae_v read_low_bitline_v",
        ".endc",
        ".end",
        "",
    ]
    deck(HERE / "read_cycle.sp", "Napwell read and write cycles through the control, decoder and columns", lines)


if __name__ == "__main__":
    macro_sequence()
    read_split()
    model_read()
    retention()
    retention(clock_running=True)
    read_cycle()
