#!/usr/bin/env python3
"""Types out the macro benches macro_sequence.sp, read_split.sp, model_read.sp and retention.sp.

The decks drive the macro like a host would: every input comes from a
stimulus on the bench supply through a kit buffer, changing 0.5 ns after a
rising edge of CLK, and every Q pin drives a kit buffer. sim/resume.py runs
them, resuming a transient that ngspice stops (design notes).
"""
from pathlib import Path

from macro_bench import (BITS, HOLD_RELEASE_NS, PERIOD, RESET_RELEASE_EDGE, RETAINED_RESET_EDGE, ROWS,
                         SETUP_AFTER_EDGE, STROBE_AFTER_EDGE, SYNC_EDGES, WAKE_CYCLES, Host, checkerboard,
                         clamp_level, cycle_energy, edge, indented, last_q_crossing, macro_and_host, marks, netlist,
                         numbers, power_up_word, read_errors, replica_then_macro, retained_state,
                         supply_average)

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

HERE = Path(__file__).parent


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
    end = pulse_accept + 1

    clock_edges = [k for k in range(end + 1) if not stop_after < k < resume]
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
    lines += ["", "* wake from retention and from the one-cycle pulse, at the last Q bit to cross"]
    for name, fall in (("retention", sleep_fall), ("pulse", last_read + 1)):
        start = edge(fall) + SETUP_AFTER_EDGE
        lines += last_q_crossing(name, start)
        lines.append(f"let {name}_wake_ns = ({name}_last - {start:.2f}e-9) * 1e9")
    lines += [
        "let wake_to_read_ns = max(retention_wake_ns, pulse_wake_ns)",
        "",
        "print bit_errors power_on_ready_ns active_current_ua",
        "print active_sampled_ua active_array_ua active_periphery_ua active_always_on_ua read_energy_pj write_energy_pj",
        "print retention_wake_ns pulse_wake_ns wake_to_read_ns",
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
        if number > 1:
            lines.append(f"meas tran clock{number} when v(clk)=half rise=1 td={start - 1:.1f}n")
            lines += last_q_crossing(f"access{number}", start)
            lines.append(f"let access_ns = max(access_ns, (access{number}_last - clock{number}) * 1e9)")
    lines += [
        "let split_mv = split_mv * 1e3",
        "",
        "* supply current of the three reads",
        "let delivered = 1 - v(meter)",
    ]
    lines += supply_average("read_current_ua", edge(reads[0][0]), edge(reads[-1][0]) + PERIOD)
    intervals = " ".join(f"wordline_to_sae{number}_ps" for number in range(1, len(reads) + 1))
    lines += [
        f"print split_mv {intervals} access_ns bit_errors",
        "print split_slope_mv_per_ps sae_margin_ps high_bitline_least_v read_current_ua",
        ".endc",
        ".end",
        "",
    ]
    deck(HERE / "read_split.sp", "Napwell bitline split at sense enable", lines)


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


def retention():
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
    deck(HERE / "retention.sp", "Napwell retention current with CLK stopped", lines)


if __name__ == "__main__":
    macro_sequence()
    read_split()
    model_read()
    retention()
