#!/usr/bin/env python3
"""Types out benches/wake_from_clamp.sp, a wake from the level that the retention clamp settles to."""
from pathlib import Path

from make_macro_benches import (BITS, ROWS, SETUP_AFTER_EDGE, STROBE_AFTER_EDGE, WAKE_CYCLES,
                                Host, checkerboard, edge, extreme, macro_and_host, read_errors)

RESET_RELEASE_EDGE = 0
# 2 ns is the step that took this bench's runs through (design notes)
STEP_LIMIT = 2
SYNC_EDGES = 2
SETTLE_CYCLES = 50
SLEEP_FALL_EDGE = RESET_RELEASE_EDGE + SYNC_EDGES + SETTLE_CYCLES + 1
HOLD_RELEASE_NS = 400.0
RETAINED_WINDOW_NS = 200.0
FIRST_ROW = ROWS - 1
GUESS_HIGH = "{vdd-0.35}"
VDDA_DRIFT_V = 0.005
VDDP_RETAINED_V = 0.05
WORDLINE_RETAINED_V = 0.1

HERE = Path(__file__).parent


def stored(row, bit):
    return (checkerboard(row) >> bit) & 1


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
        "foreach c " + " ".join(str(bit) for bit in range(BITS)),
        "  foreach r " + " ".join(str(row) for row in range(ROWS)),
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


def netlist(host, clock_edges, first_word):
    macro = [
        "* RST_N low and SLEEP high at t = 0: the sequencer starts in OFF, whose",
        "* outputs are those of RETAIN, and stays there after the reset is released.",
    ]
    macro += macro_and_host(host, clock_edges)
    macro += [
        "* VDDA held at the replica's level through the start, then released",
        "* Under uic the kit model's internal nodes start at 0 V and pull the rail",
        "* far below the clamp level, which the clamp restores only over many",
        "* microseconds at -40 C. The bench switch is open (1 POhm) well before the",
        "* window in which retention is checked and through the wake.",
        "vvdda_hold vdda_hold 0 {vdda_clamp}",
        f"vhold_control hold_control 0 pwl(0 1 {HOLD_RELEASE_NS:.0f}n 1 {HOLD_RELEASE_NS + 1:.0f}n 0)",
        "shold xmacro.vdda vdda_hold hold_control 0 hold_switch",
        ".model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e15",
        "",
    ]
    macro += retained_state(first_word)
    return replica_then_macro(macro)


def highest_wordline():
    """The highest of the 16 wordlines at each time point, as max(a, b) = (a + b + |a - b|) / 2."""
    lines = ["let wordline_top = v(xmacro.wl0)"]
    for row in range(1, ROWS):
        lines.append(f"let wordline_top = (wordline_top + v(xmacro.wl{row}) "
                     f"+ abs(wordline_top - v(xmacro.wl{row}))) / 2")
    return lines


def wake_from_clamp():
    # retention at t = 0: reset held, SLEEP high, the first read already requested
    host = Host(SLEEP=1, CE=1, **{f"A{bit}": (FIRST_ROW >> bit) & 1 for bit in range(4)})
    host.set(RESET_RELEASE_EDGE, RST_N=1)

    # wake, then read rows 15 down to 0, each the complement of the one before
    host.set(SLEEP_FALL_EDGE, SLEEP=0)
    wake_accept = SLEEP_FALL_EDGE + WAKE_CYCLES + 2
    reads = []
    for index, row in enumerate(reversed(range(ROWS))):
        accept = wake_accept + index
        if index:
            host.access(accept - 1, row)
        reads.append((accept, checkerboard(row)))
    end = wake_accept + ROWS
    first_word = reads[0][1]

    # CLK stops after the reset synchroniser's edges and runs again two edges
    # before SLEEP falls, so the macro sits in retention for about 1 us.
    stop_after = RESET_RELEASE_EDGE + SYNC_EDGES
    resume = SLEEP_FALL_EDGE - 2
    clock_edges = [k for k in range(end + 1) if not stop_after < k < resume]

    wake = edge(SLEEP_FALL_EDGE) + SETUP_AFTER_EDGE
    retained_from = wake - RETAINED_WINDOW_NS
    lines = ["Napwell wake from the settled retention clamp level",
             "* Typed out by benches/make_wake_from_clamp.py; edit the script, not this file.", ""]
    lines += netlist(host, clock_edges, first_word)
    wordlines = " ".join(f"xmacro.wl{row}" for row in range(ROWS))
    outputs = " ".join(f"q{bit}" for bit in range(BITS))
    lines += [
        ".control",
        "set num_threads=1",
        "",
    ]
    lines += clamp_level("wake_from_clamp")
    lines += [
        f"save vbench ready xmacro.vdda xmacro.vddp {wordlines} {outputs}",
        f"tran 0.1n {edge(end):.1f}n 0 {STEP_LIMIT}n uic",
        "let vdda_clamp_v = $clamp_level",
        "let half = vecmax(v(vbench)) / 2",
        "let supply = vecmax(v(vbench))",
        "",
        "* retention before the wake",
        f"meas tran vdda_start find v(xmacro.vdda) at={retained_from:.2f}n",
        f"meas tran vdda_low min v(xmacro.vdda) from={retained_from:.2f}n to={wake:.2f}n",
        f"meas tran vdda_high max v(xmacro.vdda) from={retained_from:.2f}n to={wake:.2f}n",
        f"meas tran vddp_retained max v(xmacro.vddp) from={retained_from:.2f}n to={wake:.2f}n",
        f"meas tran ready_retained max v(ready) from={retained_from:.2f}n to={wake:.2f}n",
    ]
    lines += highest_wordline()
    lines.append(f"meas tran wordline_retained max wordline_top from=0 to={wake:.2f}n")
    for bit in range(BITS):
        lines.append(f"meas tran held{bit} find v(q{bit}) at={wake:.2f}n")
    lines += [
        "let held_wrong = 0",
    ]
    for bit in range(BITS):
        test = "gt" if (first_word >> bit) & 1 else "lt"
        lines.append(f"let held_wrong = held_wrong + (held{bit} {test} half)")
    lines += [
        "",
        "* first wordline after the wake, and the row that it belongs to",
        f"meas tran vdda_at_wordline find v(xmacro.vdda) when wordline_top=half rise=1 td={wake:.2f}n",
        f"meas tran first_row_level find v(xmacro.wl{FIRST_ROW}) when wordline_top=half rise=1 td={wake:.2f}n",
        "",
        "* wake time, at the last Q bit to cross",
    ]
    first_strobe = edge(reads[0][0]) + STROBE_AFTER_EDGE
    for bit in range(BITS):
        lines.append(f"meas tran wake_q{bit} when v(q{bit})=half cross=1 td={wake:.2f}n")
        lines.append(f"meas tran again_q{bit} when v(q{bit})=half cross=2 td={wake:.2f}n")
    lines.append("* a glitch before the first read would give an early first crossing")
    lines.append("let crossed_twice = 0")
    for bit in range(BITS):
        lines.append(f"let crossed_twice = crossed_twice + (again_q{bit} lt {first_strobe:.1f}e-9)")
    lines += extreme("wake_last", [f"wake_q{bit}" for bit in range(BITS)])
    lines += [
        "",
        "* read data, each read the complement of the one before",
    ]
    lines += read_errors(reads)
    lines += [
        "",
        "* Retention must hold over the last 200 ns before the wake: VDDA at the",
        "* replica's level, VDDP discharged, READY low, and every wordline low from",
        "* the start. Q must hold the complement of the first",
        "* read. The first wordline must be the requested row's, and each Q bit",
        "* must cross once before the first strobe. Otherwise no figure is printed",
        "* and the run fails.",
        "let drift = max(abs(vdda_high - vdda_clamp_v), abs(vdda_low - vdda_clamp_v))",
        "let retained = 1",
        f"let retained = retained * (drift lt {VDDA_DRIFT_V})",
        "let retained = retained * (vdda_clamp_v lt (supply - 0.1))",
        f"let retained = retained * (vddp_retained lt {VDDP_RETAINED_V})",
        "let retained = retained * (ready_retained lt half)",
        f"let retained = retained * (wordline_retained lt {WORDLINE_RETAINED_V})",
        "let retained = retained * (held_wrong lt 0.5)",
        "let retained = retained * (first_row_level gt (0.8 * half))",
        "let retained = retained * (crossed_twice lt 0.5)",
        "echo wake_from_clamp: VDDA $&vdda_clamp_v V on the replica, $&vdda_start V 200 ns before the wake, drift $&drift V, VDDP $&vddp_retained V, READY $&ready_retained V",
        "echo wake_from_clamp: wordlines $&wordline_retained V, Q bits not held $&held_wrong, "
        f"WL{FIRST_ROW} $&first_row_level V, Q bits crossing twice $&crossed_twice",
        "if retained lt 0.5",
        "  echo error: the macro was not in retention at the clamp level up to the wake",
        "  quit 1",
        "end",
        f"let wake_from_clamp_ns = (wake_last - {wake:.2f}e-9) * 1e9",
        "let vdda_first_wordline_v = vdda_at_wordline",
        "print wake_from_clamp_ns vdda_clamp_v vdda_first_wordline_v bit_errors",
        ".endc",
        ".end",
        "",
    ]
    (HERE / "wake_from_clamp.sp").write_text("\n".join(lines))


if __name__ == "__main__":
    wake_from_clamp()
