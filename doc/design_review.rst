Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each
finding below holds for the plan as reviewed, and each names the bench and
sign-off row (or test) that covers it. "Not yet" marks a part that is not built,
and such parts are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With CLK running in RETAIN at ff, 1.32 V, 85 C the sequencer's flip-flops
       burn several uA against the 1.5 uA retention limit.
     - high
     - CLK is held low in RETAIN and restarted before SLEEP falls.
     - ``retention`` bench, CLK stopped, row ``retention_current``. The
       current with CLK running is a datasheet figure, not yet.
   * - F2
     - Inputs held only to the falling edge let the next word reach the
       bitlines while the previous wordline is still high.
     - high
     - A, D, CE and WE are registered on the rising edge by transistor
       flip-flops; the host changes them 0.5 ns after the edge.
     - ``macro_sequence`` (inputs through kit buffers, 0.5 ns after each
       rising edge), rows ``function_tt`` and ``function``
   * - F3
     - SLEEP rising with the last write switched the clamps inside that
       write's high phase and lost it.
     - high
     - The sequencer decides at the rising edge and changes its outputs at
       the falling edge.
     - ``macro_sequence`` (SLEEP rises with the last inverse write, CE held
       high through the wake). ``sequencer_bench`` counts every output that
       moves while CLK is high outside an asynchronous reset, in Icarus on
       the RTL and the synthesised netlist, row ``sequencer_bench``
   * - F4
     - A one-cycle SLEEP pulse went through RETAIN and WAKE and missed the
       100 ns wake limit.
     - high
     - ENTER returns to ACTIVE when SLEEP is low at its next edge.
     - ``macro_sequence`` one-cycle pulse (``pulse_wake_ns``, which enters
       ``wake_to_read_ns``), row ``wake_time``. ``sequencer_bench`` checks
       that a one-cycle pulse goes from ENTER back to ACTIVE without RETAIN,
       row ``sequencer_bench``, and the planted fault
       ``sequencer_enter_ignores_sleep`` must fail it.
   * - F5
     - A read after wake that returned the word already on Q, and a wake from
       rails still near VDD, passed the wake row without a real read.
     - high
     - Q is held by latches on VDD, every read returns the complement of the
       read before on every bit, VDDP is pulled to VSS in RETAIN, and the
       wake time is taken at the last Q bit to cross.
     - ``macro_sequence``, rows ``function`` and ``wake_time``. The planted
       fault that kills SAE is not yet.
   * - F6
     - The first leakage split at ff, 1.32 V, 85 C came to 1.2 to 2.0 uA
       against 1.5 uA.
     - high
     - Budget split branch by branch, leakage-critical devices at minimum
       width and L = 0.13 um.
     - ``retention`` bench prints the total with the array, periphery and
       always-on shares, row ``retention_current``
   * - F7
     - An operating point of 256 latches with no initial state can leave a
       cell at its saddle point and pull VDDA low.
     - medium
     - Every storage node is set by .nodeset to a checkerboard, and the bench
       fails when a cell sits near mid-rail.
     - ``hold_snm`` bench (``least_separation_v``, ``vdda_retention_v``), row
       ``hold_snm_retention``
   * - F8
     - With the array n-well at VDD, the body bias on the clamped rail cost
       hold SNM at fs, 1.08 V, 85 C.
     - medium
     - The bitcell n-well is VDDA.
     - ``napwell_bitcell`` (pull-up bulk at VDDA), row ``hold_snm_retention``
       at all five corners
   * - F9
     - Six 20-minute macro runs and late faults put CI at 40 minutes or more.
     - high
     - macro_sequence within 15 minutes a corner on one core, faults on short
       rows.
     - The timed CI run of each landing. The planted faults aim at
       ``split_slow`` (``napwell.toml``) and at the column's LVS
       (``column.toml``).

Second review
-------------

A second reading of the plan gave five more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Writes are simulated only with nominal devices, while the read SNM
       target weakens the access device that a write needs, worst at
       sf, 1.08 V, -40 C.
     - high
     - A bitline write-margin bench with 30 mismatch samples at every corner.
     - ``write_margin`` bench, this project's row ``write_margin`` (mean minus
       3 sigma above zero)
   * - R2
     - If each offset bisection step drew new mismatch, the offset spread
       would crowd towards zero and sigma would read low.
     - high
     - The bench reads the amplifier's tail node at the first step and again
       in a closing run at the same input after the last step, and fails if
       the two differ. Over 30 samples at tt they were equal in every sample.
     - ``sa_offset`` bench, row ``sa_offset_sigma``
   * - R3
     - At ss, -40 C the array leaks so little that a 1 us sleep never brings
       VDDA to the clamp level, so the wake is judged from a full rail.
     - medium
     - A wake from VDDA already at its clamp level, with VDDA checked at the
       first wordline pulse.
     - As C3: ``wake_from_clamp``, rows ``wake_from_clamp`` and
       ``wake_from_clamp_errors`` at ss_cold
   * - R4
     - READY is low in ENTER too, so a host that stops CLK on READY can leave
       the macro in ENTER with both headers on.
     - high
     - CLK may stop only after WAKE_CYCLES + 2 rising edges with SLEEP high.
       The retention bench stops it exactly there, also after SLEEP rises
       during WAKE.
     - ``retention`` bench (two entries, from ACTIVE and from WAKE), row
       ``retention_current``
   * - R5
     - wake_to_read_ns was printed twice, so the later short-pulse value could
       hide a slow wake from retention.
     - medium
     - The bench prints ``retention_wake_ns`` and ``pulse_wake_ns`` and one
       ``wake_to_read_ns``, the larger; a missing crossing fails the run.
     - ``macro_sequence``, row ``wake_time``

Review of the first cut
-----------------------

The first cut was read and ``read_split`` was run at ss_cold with the
wordline, SAE, bitline and sense-amplifier nodes saved. Four findings came out
of it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - SAE fired 0.78 ns after the wordline at ss_cold, when the low bitline
       had fallen to 0.12 V, so the split at SAE was 983.5 mV and the chain
       timed nothing that the bitline had not already decided.
     - high
     - SAE is timed from a dummy wordline, built like a real row (predecoder,
       fanout, driver, clamp, wire and two access-gate loads in every
       column), through two skewed stages. The least split is now about
       200 mV at the worst corner on the schematic.
     - ``read_split`` at all five corners, rows ``split_slow`` and
       ``split_corners`` (this project's, at least 90 mV at every corner); the
       deck prints the wordline-to-SAE interval of each read and the access
       time. Fault ``sae_from_wlen`` must fail ``split_slow``.
   * - C2
     - The input pair's gate charge kicks the floating bitlines down when SAE
       fires, and the offset bench drove the bitlines through 2 kOhm, which
       absorbs part of the kick.
     - high
     - ``sa_offset`` now precharges the column with its own precharge and
       splits it with a bench current that stops before SAE, so the
       bitlines float as in a read. The kick is written in the design notes.
       The amplifier met both offset rows on the new bench, so it is
       unchanged.
     - ``sa_offset``, rows ``sa_offset_sigma`` (30 samples at tt) and
       ``sa_offset_nominal`` (this project's, nominal devices, at most 5 mV at
       every corner)
   * - C3
     - The wake was never judged from a settled clamp level: at ss_cold the
       1 us sleep leaves VDDA near the supply.
     - medium
     - A bench that finds the clamp's settled level in its own run, holds
       VDDA there through the start of the transient, releases it, checks
       that it stays there for the last 200 ns of retention and wakes the
       macro with a read held.
     - ``wake_from_clamp``, rows ``wake_from_clamp`` and
       ``wake_from_clamp_errors`` (this project's, at ss_cold); it prints
       VDDA at the first wordline pulse
   * - C4
     - ``macro_sequence`` took 30 to 37 CPU-minutes a corner, because
       ``reltol = 1e-4`` was set for the whole run to get through the supply
       ramp at sf and ss, -40 C.
     - high
     - The macro benches start from a defined power-up state and solve with
       KLU at the default tolerance (see the design notes).
     - CI's total CPU time, printed at the end of ``.ci/run``

Cases on the revised plan
-------------------------

The revised plan (SAE re-timed, wake from the clamp level, the column drawn,
the read-path model) was read once more and five cases were worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At a split near 180 mV both input devices conduct when SAE fires, the
       winner's gate is kicked harder, and a bench that drives the bitlines
       through a resistor reads the offset low.
     - high
     - Offset measured on floating bitlines, as in a read.
     - As C2: ``sa_offset``, rows ``sa_offset_sigma`` and
       ``sa_offset_nominal``
   * - G2
     - At about 1.7 mV/ps, 1.5 times the row leaves 26 ps of SAE timing, and
       a dummy wordline that stays schematic while the real ones are
       extracted moves by the extraction difference.
     - high
     - Least split aimed at about twice the row on the schematic, the dummy
       wordline driven like the others and loaded by access gates inside the
       column, so that extraction reaches it too, and the interval printed at
       every corner.
     - ``read_split`` at five corners on the extracted column, rows
       ``split_slow`` and ``split_corners``. The least split fell from
       204.6 mV on the schematic to 136.3 mV extracted (sf_cold), and the
       chain was frozen there.
   * - G3
     - The default tolerance stops in the supply ramp at sf_cold, and
       changing the tolerance part-way has no effect in ngspice 45.
     - medium
     - As C4: the bench no longer simulates the ramp, and the whole run uses
       the default tolerance.
     - CI's total CPU time printed by ``.ci/run``
   * - G4
     - At the design split 10 mV is about 6 ps and 7% of the split, so the
       model's current, capacitance and interval must each be right to a few
       per cent, and the bitline capacitance is more than its wire.
     - high
     - The model bench measures its parameters at each corner: the cell's
       current over wordline, bitline and shifts, the bitline's charge map on
       the extracted column with the amplifier in its reset state, and the
       wordline waveform and SAE instant of a read of the whole macro, which
       alone gives the wordline, SAE and the periphery rail their real loads.
       The split is taken at SAE's half-supply crossing, as in ``read_split``,
       and both intervals are printed beside both splits.
     - Command bench ``model`` at five corners, row ``model_agreement``
   * - G5
     - A transistor Monte Carlo early enough to count failures runs the cell
       in weak inversion, and a 30-sample sigma is itself uncertain by -20%
       to +34%.
     - medium
     - Importance sampling checked against plain Monte Carlo of the model,
       the model's physics against shifted-threshold transistor runs, and the
       sigma printed with the bound of the 30-sample interval.
     - Row ``read_fail_sigma`` with ``read_fail_sigma_low`` and ``_high``
       and ``read_fail_sigma_90mv``; ``tests/test_sampling.py``;
       ``make model-checks`` (outside CI), results in the design notes

Cases found on the drawn column
-------------------------------

Extracting the drawn column and running the read-path benches on it showed two
more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The VDDA line ran on Metal2 beside BLB, so BLB carried 4.5 fF more
       wiring than BL. Through the amplifier's kick this put the nominal
       offset beyond the 60 mV search range.
     - high
     - VDDA moved to Metal4 away from the bitlines and BL widened on its
       open side, 14.85 and 14.94 fF extracted.
     - ``sa_offset`` on the extracted column, rows ``sa_offset_nominal`` (five
       corners) and ``sa_offset_sigma``; the design notes give the figures
   * - L2
     - The macro benches named cell nodes by their schematic paths two levels
       down, which the extracted column does not have, so ngspice refused
       the initial conditions and no macro run started.
     - high
     - The benches write the extracted column's flat net names.
     - Every macro bench, rows ``function``, ``split_slow``,
       ``wake_from_clamp`` and ``retention_current``

Cases found on the model landing
--------------------------------

The drawn column, the read-path model and the benches were read once more,
with ``read_split`` and ``write_margin`` run at four corners and the
bitline nodes saved. Five cases came out of it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Columns abut in the array, and the left neighbour's tie-side VSS
       line then runs 0.51 um from BL for the array's height while BLB's
       nearest full-height line is 2.04 um away. BL's widening had been
       trimmed against the column alone, so 15 of 16 columns would carry
       2 to 3 fF more on BL and, through the kick, 20 to 40 mV of
       systematic offset.
     - high
     - A VSS shield on Metal2 beside each bitline at mirrored positions,
       BL's shield drawn where the neighbour's tie line lands, no widening.
       The array's n-wells run to the column's edge so that abutted wells
       merge.
     - ``signoff/tile.toml``: DRC and LVS of a three-column tile from the
       same layout script, bench ``tile_offset`` with rows
       ``tile_offset_left``, ``tile_offset_middle`` and
       ``tile_offset_right`` at tt, ss_cold and ff_hot; the wiring before
       and after in the design notes
   * - H2
     - A read costs several times a write (the low bitline run down for the
       whole wordline pulse, the kicked high bitline, SAO, SAOB, SAE), so
       reads alone at 50 MHz would exceed the alternating current that the
       supply_current row judges, and the 20 uA that the extracted column
       added at tt was never traced.
     - medium
     - The current split by rail and the energy of a read and of a write
       printed, the reads-only current printed, and the rise traced in the
       design notes.
     - ``macro_sequence`` (current by rail, read and write energy) and
       ``read_split`` (``read_current_ua``) at every corner
   * - H3
     - The SAE chain's comment claimed a split of about 200 mV where the
       extracted column gives 1.5 times the 90 mV row, the timing margin
       was an estimate, and the crossings had only been run on the
       schematic.
     - medium
     - The comment states what the circuit does. ``read_split`` prints the
       split's slope at SAE and the margin in ps, (least split - 90 mV) /
       slope. ``make crossings`` builds the layout and runs ``read_split``
       at ss_hot_low, ff_hot_low, sf_cold_high and ss_cold_bcs.
     - ``read_split`` at five corners (``split_slope_mv_per_ps``,
       ``sae_margin_ps``); ``doc/crossings.md``
   * - H4
     - The kick leaves the high bitline near 0.64 to 0.71 V for the rest of
       the wordline pulse, a partial write on the cell's 1 side that no
       bench showed beside the cell's flip level.
     - medium
     - ``read_split`` prints the lowest high bitline over 16 columns and
       three reads, set beside the flip level's mean plus 6 sigma from 30
       samples at each corner.
     - ``read_split`` (``high_bitline_least_v``) and ``write_margin`` at
       five corners; the table in the design notes
   * - H5
     - The retention bench started VDDA at the supply, so at tt it stopped
       on its settle check with VDDA still falling, and retention was known
       at ff_hot alone.
     - medium
     - The bench starts VDDA at the clamp level that a replica's operating
       point gives in the same run, and brings it back there after the
       wake. Running it at five corners also showed SAO and SAOB floating
       after the wake and drawing VDD current through the output latch.
       Two fixes in the latch each stalled another macro bench, so that
       leak is on the pending list.
     - ``retention`` at five corners, outside CI except ff_hot; the
       design notes give each corner's current and shares

Cases between the blocks
------------------------

The landed macro was read once more across its blocks (every netlist, the
sequencer and the benches), with ``read_split`` at sf_cold and
``macro_sequence`` at tt run with estimated loads on the nets between
blocks. Five cases came out of it; I6 came from a later reading of the
documents.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - Every real wordline waits on two predecoder lines that run along the
       array, while the dummy row's select line ``dp`` only reaches its own
       two gates. Only the wordlines and DWL had wire, so the replica
       tracked the real path in the netlist alone. With 10 fF on each
       predecoder line and nothing on ``dp``, ``read_split`` at sf_cold
       gave a 50.8 mV split and an SAE margin of -42 ps.
     - high
     - A floorplan in the README with the length and layer of every net
       between blocks, each net given its estimated load from the kit's
       capacitance per um (``circuits/floorplan.py``), and ``dp`` drawn
       out to the longest predecoder line's length with the same load.
       The chain needed no re-timing.
     - ``read_split`` at five corners (``split_slow``, ``split_corners``,
       ``sae_margin_ps``); ``make crossings``
   * - I2
     - A reset pulsed in RETAIN with CLK stopped, then SLEEP dropped just
       after the first rising edge: the reset's release passes two
       flip-flops, so the first read would come about 101.9 ns after SLEEP
       falls at ss_cold.
     - medium
     - A rule in the datasheet and README: after RST_N rises, SLEEP falls
       no sooner than the second rising edge of CLK. The wake then takes
       as many edges as one from RETAIN.
     - ``sequencer_bench`` (the wake's edge count after a reset in
       retention against one from RETAIN, ``late_wakes``);
       ``macro_sequence`` wakes once after such a reset, its wake enters
       ``wake_to_read_ns`` and every row is read back
   * - I3
     - The unloaded nets toggled about 115 fJ a cycle that no bench saw,
       and with their loads ``macro_sequence`` gave 151.9 uA at tt against
       150 uA. A read also kept its wordline open for about 9 ns after
       SAE.
     - medium
     - The loads of I1, and a read's wordline ends once SAE has fired (a
       write keeps its whole pulse). The supply current is met, but not
       with the 5% margin that was set for it: most of a read's charge is
       the sense amplifier's own reset, not the bitlines (design notes).
     - ``macro_sequence`` at five corners and 0.9 V (current by rail, read
       and write energy), ``read_split`` (reads-only current), and
       ``read_cycle`` at five corners (the wordline of a read closed, that
       of a write open, SAE low through a write)
   * - I4
     - ``hold_snm`` sweeps a schematic bitcell on the VDDA that the
       extracted array sets, and some documents called its figure
       extracted.
     - medium
     - Every label says "schematic cell on the extracted array's VDDA",
       and ``make crossings`` names it so through ``--labels``.
     - README, datasheet, ``doc/crossings.md``;
       ``tests/test_crossings_table.py``
   * - I5
     - Two cases of the first review were never built: retention with CLK
       running (the sequencer's flip-flops draw several uA) and a planted
       fault that stops SAE.
     - medium
     - The retention current with CLK running at 50 MHz at tt and ff_hot
       is in the datasheet, which states that the 1.5 uA row holds with
       CLK stopped. The fault ``sae_never_fires`` leaves the SAE driver's
       PMOS on VSS.
     - ``make retention-clock``; the fault in ``signoff/napwell.toml``,
       failing ``read_cycle_errors`` on its bit errors at five corners
   * - I6
     - Split and SAE margin of rows 0 and 15 read as the array's; middle
       rows split less. Supply current named no pattern or load.
     - low
     - Documents name rows, pattern, load.
     - Split of rows 1 to 14 unmeasured
