#!/usr/bin/env python3
"""Types out benches/wake_from_clamp.sp, a wake from the level that the retention clamp settles to."""
from pathlib import Path

from macro_bench import (BITS, HOLD_RELEASE_NS, RETAINED_RESET_EDGE, ROWS, SETUP_AFTER_EDGE, STROBE_AFTER_EDGE,
                         SYNC_EDGES, WAKE_CYCLES, Host, checkerboard, clamp_level, edge, macro_and_host, numbers,
                         read_errors, replica_then_macro, retained_state)

# Largest time step, in ns, chosen for the bench's figures (design notes, bench settings)
STEP_LIMIT = 2
SETTLE_CYCLES = 50
SLEEP_FALL_EDGE = RETAINED_RESET_EDGE + SYNC_EDGES + SETTLE_CYCLES + 1
RETAINED_WINDOW_NS = 200.0
FIRST_ROW = ROWS - 1
VDDA_DRIFT_V = 0.005
VDDP_RETAINED_V = 0.05
WORDLINE_RETAINED_V = 0.1

HERE = Path(__file__).parent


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


def wake_from_clamp():
    # retention at t = 0: reset held, SLEEP high, the first read already requested
    host = Host(SLEEP=1, CE=1, **{f"A{bit}": (FIRST_ROW >> bit) & 1 for bit in range(4)})
    host.set(RETAINED_RESET_EDGE, RST_N=1)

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
    stop_after = RETAINED_RESET_EDGE + SYNC_EDGES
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
    lines += [
        "",
        "* the highest of the 16 wordlines at each time point, max(a, b) = (a + b + |a - b|) / 2",
        "let wordline_top = v(xmacro.wl0)",
        f"foreach row {' '.join(str(row) for row in range(1, ROWS))}",
        "  let wordline_top = (wordline_top + v(xmacro.wl{$row}) + abs(wordline_top - v(xmacro.wl{$row}))) / 2",
        "end",
        f"meas tran wordline_retained max wordline_top from=0 to={wake:.2f}n",
        "",
        "* Q must hold the complement of the first word read",
        f"let first_word = {first_word}",
        "let held_wrong = 0",
        f"foreach bit {numbers(BITS)}",
        f"  meas tran held find v(q{{$bit}}) at={wake:.2f}n",
        "  let first_bit = floor(first_word / 2^{$bit}) - 2 * floor(first_word / 2^({$bit} + 1))",
        "  let held_wrong = held_wrong + ((held gt half) eq first_bit)",
        "end",
        "",
        "* first wordline after the wake, and the row that it belongs to",
        f"meas tran vdda_at_wordline find v(xmacro.vdda) when wordline_top=half rise=1 td={wake:.2f}n",
        f"meas tran first_row_level find v(xmacro.wl{FIRST_ROW}) when wordline_top=half rise=1 td={wake:.2f}n",
        "",
        "* wake time at the last Q bit to cross; a glitch before the first read",
        "* would give a second crossing before the first strobe",
        "let wake_last = 0",
        "let crossed_twice = 0",
        f"foreach bit {numbers(BITS)}",
        f"  meas tran crossing when v(q{{$bit}})=half cross=1 td={wake:.2f}n",
        f"  meas tran again when v(q{{$bit}})=half cross=2 td={wake:.2f}n",
        "  let wake_last = max(wake_last, crossing)",
        f"  let crossed_twice = crossed_twice + (again lt {edge(reads[0][0]) + STROBE_AFTER_EDGE:.1f}e-9)",
        "end",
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
