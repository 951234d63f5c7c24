Design review
=============

The plan was reviewed before design work by reading it against the specification,
with hand estimates from the kit's model cards. The table keeps each finding as we
restate it, the fix that the design carries, and the run that covers it. A second
reading of the plan added cases 11 to 13. Cases 14 to 22 come from a reading of the
first cut as built, with short ngspice checks on the kit's models, and case 23 from
the corner work that followed. Cases 25 to 38 come from a reading of the design with
reads that leave the IOcell unchanged, with short column decks started from an
operating point at the five corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A follower shifts its tap by one Vgs, so read taps near 0.8 to 1.0 V can't
       be reached at ss, 1.62 V, -40 C, and low codes merge at ff, 1.98 V, 85 C.
     - blocks the specification
     - Both levels sit in the upper part of the supply. Each tap passes through a
       level-shift pfet matched to the follower's input device, so the follower's
       Vsg is cancelled.
     - generator bench, every code's level at every corner
   * - 2
     - A transmission gate passes no mid-rail level at the slow corner, so the
       line reaches a 1.0 V tap on subthreshold current.
     - blocks the specification
     - The row driver switches both levels with pfets only; the line must reach
       90% within 0.6 ns.
     - generator bench line rise; read_access at every corner
   * - 3
     - After standby or a warm reset the levels start high and the first read
       collapses its source row; the search settles too low after a warm reset.
     - blocks the specification
     - The generator clamps vr and vw to 0 while en is low (en is rst_n and not
       sleep), the pulse generator holds off two cycles after en rises, the search
       steps only upwards, and code_write changes only in reset.
     - generator bench startup_ns from sleep and from reset at code 7; leakage
       bench read-back after sleep
   * - 4
     - The output latch opens while the IOcell is still metastable, and in writes
       dout follows din.
     - blocks the specification
     - q_en opens only once the timing replica has regenerated and rp has closed,
       only in reads, and the latch takes f through an inverter with a dummy gate
       on t.
     - macro bench bit errors and read energy
   * - 5
     - A symmetric timing replica starts metastable, so rp closes only at the
       falling edge.
     - likely misses read_energy and read_access
     - The replica source is pulled to a fixed state and its destination preset
       opposite while the delayed clock is low, every cycle.
     - macro bench rp_ns and wp_ns
   * - 6
     - The copy energy left out the destination's conduction.
     - likely misses read_energy
     - A copy is budgeted as source and destination charge; the macro bench prints
       the charge per column.
     - macro bench copy_charge_fc; read_energy
   * - 7
     - An IOcell preset in the first nanosecond of a read overlaps wp.
     - likely misses the function rows
     - The search raises replica_preset at the falling edge of the write before each
       read, and the pulse generator loads the replica IOcell once the delayed
       clock has fallen, so replica_din has settled.
     - macro bench trim_code; tests/trim_search_tb.sv sequence checks
   * - 8
     - The search stops where the replica's copy just beats its own offset, which
       leaves the data columns 1.1 to 1.6 sigma.
     - likely misses critical_column_mismatch
     - See case 11: the replica is opposed by a fixed phantom source while the
       search runs; the cell devices are long for matching.
     - critical_column_mismatch
   * - 9
     - The leakage budget used the high-threshold pfet's figure.
     - likely misses standby_leakage
     - Long-channel pull-ups and access device; a one-cell run at ff, 1.98 V, 85 C
       gave 0.014 nA a cell before the array was typed out.
     - standby_leakage; doc/design_notes.rst
   * - 10
     - The CI budget left out the faults.
     - costs margin
     - No fault is planted yet; the cell fault is to aim at the hold row.
     - the run time printed at the end of .ci/run
   * - 11
     - With the replica's loads only stiffened, a well-matched replica passes at a
       copy signal of a few millivolts, which leaves the data columns near 1 sigma.
     - likely misses critical_column_mismatch
     - The stiff setting is replaced by an opposing path in the column driver: while
       the search runs and the source conducts, a 0.42/4 nfet sets a current from
       the rail that works against the value being copied, 75 to 112 mV of phantom
       signal over the corners, so the replica copy must beat that plus its own
       offset.
     - critical_column_mismatch; doc/design_notes.rst
   * - 12
     - A read that upsets its source passes every bench that reads each row once.
     - likely misses the function rows in use
     - The macro and critical-column benches read every row twice after each
       pattern is written, with no write between, and count errors in both passes.
     - function, function_typical, critical_column_mismatch
   * - 13
     - A sleep during the search stops the copies while the code keeps stepping,
       so the search ends too high or fails on a good die.
     - likely misses the function rows after a sleep
     - trim_search takes sleep, holds through it and the two wake cycles, and
       repeats the interrupted code from its first write.
     - tests/trim_search_tb.sv (760 sleep cases); the logic bench is not built
   * - 14
     - The pull-up's saturation current sets the collapse: 0.74 VDD at ss, -40 C,
       below the lowest read tap, and above the supply at fs, 85 C.
     - blocks the specification
     - The n/p skew stays in the collapse whatever the ratio (sweeps of pull-ups up
       to 4 um and of nfet-referenced rail loads confirmed it). The cell was resized
       for a read window of at least five codes in every case, the IOcell is
       clamped by its load devices through a write, and writes get a longer wp, so
       the hot corners write dynamically.
     - function at every corner; the read-window and write-level table in
       doc/design_notes.rst (``benches/window.py`` at the corners and crossings)
   * - 15
     - Short-channel pfets break the standby leakage row (13 nA for 0.42/0.15 at ff,
       1.98 V, 85 C).
     - blocks the specification
     - Every pfet on VDDA is at L = 0.25 um or more. One-cell and one-IOcell runs at
       ff, 1.98 V, 85 C gave 0.044 and 0.48 nA before the column was retyped.
     - standby_leakage; ``benches/cell_leak.sp``, ``benches/iocell_leak.sp``
   * - 16
     - The window forgot the IOcell as the source of a write, whose own collapse can
       sit below the guard code.
     - likely misses the function rows
     - The IOcell stays loaded from d and db through XWF and XWT for the whole write,
       so it cannot collapse as the source; the window bench writes both values
       with the IOcell as source at every read level.
     - read-window table; hold bench's write state; function at every corner
   * - 17
     - The generator cannot wake in 40 ns and its bench is loaded too lightly.
     - blocks the specification
     - Wake path of its own (over-kicked bias, booster for a one-shot, bleed); the
       bench loads each level with the product's row drivers and lines of 17 access
       gates and wire.
     - vaxs_startup and vaxs_stability at every corner; crossings in
       ``benches/crossings_generator.toml``
   * - 18
     - The periphery's energy is four times its budget line; rp and wp reach every
       row driver.
     - likely misses read_energy
     - The pulses reach the selected row driver alone through the decoder's group
       gates; the macro bench prints the VDDA and VDDP parts, and
       ``benches/access_breakdown.sp`` takes one read apart by block.
     - read_energy with its parts; the energy table in doc/design_notes.rst
   * - 19
     - Read access is timed on a 0.5 ns grid.
     - costs margin
     - The trace keeps the simulator's own points; ``benches/macro_post.py`` refuses
       an edge whose bracketing points are more than 0.15 ns apart.
     - read_access; tests/test_macro_post.py (edges between grid points)
   * - 20
     - The hold bench holds its copy where the source itself collapses.
     - costs margin
     - The read code is stepped down from 7 until the source clearly keeps its data
       in a 100 ns static copy, and the bench holds both a read and a write with the
       IOcell as source.
     - hold_margin
   * - 21
     - The search that acts in the benches has a simulation-only hook.
     - likely misses the logic rows' meaning
     - The plusarg is gone. The pass before the search comes from a product input,
       trim_en, which holds the search at code 0 until it is first seen high.
     - the macro bench; the flow on the same source
   * - 22
     - CI outgrows its time limit on a smaller machine.
     - costs margin now, blocks landing on 2 cores
     - Device bypass and defined start states in the access benches; .ci/run prints
       its wall time and each bench's CPU minutes.
     - the times printed by .ci/run
   * - 23
     - A phantom source that stays on after the real source stops pulls a slowly
       regenerating replica IOcell back at ss, -40 C, so the search fails at every
       code there.
     - blocks the specification
     - The opposing path is enabled by busy and rp together, from the pulse
       generator; the IOcell got short pull-downs for regeneration at the cold
       corners.
     - function and trim_cycles at ss and sf
   * - 24
     - At ss, 1.62 V, -40 C the replica's collapse detector sees the collapsed node
       at 0.66 V, where its pfet is barely on, so wp stays open 1.5 ns after the
       IOcells have collapsed and read access is 7.2 ns.
     - blocks read_access
     - Two slow gates from the read start close a read's wp, whichever comes first,
       the timer or the detector; writes keep the detector and its hold. wp is open
       0.52 ns at tt and 0.81 ns at ss, near the 0.8 ns of the read-window bench.
       Not repaired in full: at fs, 85 C the shorter pulse leaves the IOcell short
       of collapse, and the column bench's search ends with trim_fail there (the
       macro's settles at code 2); see doc/design_notes.rst.
     - read_access at every corner; the pulse bench's order checks at the
       crossings; ``access_breakdown`` at tt and ss; trim_code in the column
       bench of ``signoff/sram_column.toml``
   * - 25
     - A read whose value the IOcell already holds fails at tt, ff and fs: as the
       IOcell collapses it pushes its rails towards the other value for about
       0.5 ns, and wp from two slow gates closed after 0.52 ns at tt and 0.35 ns
       at ff.
     - blocks the specification in use
     - A rail timer (a copy of a column's N-rail load discharging 100 fF, started
       with wp) closes a read's wp together with the two slow gates, which stay
       as its floor. wp is 0.80 ns at tt, 0.92 at ff, 0.81 at ss and 1.01 at sf
       in the macro, and every read of both kinds is right there. Not repaired at
       fs, 1.62 V, 85 C: wp is the floor's 0.69 ns and the unchanged reads toggle
       the IOcells at every code up to 6; function stays open there after the
       attempts in doc/design_notes.rst, "fs, 1.62 V, 85 C" and "The search's
       guard".
     - function, function_typical, critical_column_mismatch, column_function;
       the reads bench (``benches/reads.toml``)
   * - 26
     - No sign-off bench made a read that leaves the IOcell unchanged, because
       the checkerboard read in row order flips every IOcell.
     - likely misses the function rows in use
     - Every access bench reads each row twice in a row and reads the rows
       written last straight after their own write, in the same number of cycles.
     - the schedules of the macro, critical-column, column and model benches;
       tests/test_macro_post.py
   * - 27
     - The drawn column's row was held to the schematic, because its bench ran
       the undrawn periphery.
     - likely misses column_function
     - ``benches/column.py`` holds the extracted column alone, driven through the
       output resistance and edges of the product's drivers measured at each
       corner, with its own search over the taps' nominal levels. The 'tool:'
       row is gone.
     - column_function at five corners in ``signoff/sram_column.toml``
   * - 28
     - The IOcell stalls 130 to 170 mV short of collapse at fs, 1.62 V, 85 C.
     - likely misses the function rows
     - Not repaired. A core with XAX at 4.0/0.2 um was drawn (DRC and LVS clean)
       and run in the macro, where it lost writes at ss, -40 C and hold margin at
       ff, 85 C, so the 3.0/0.3 core stays. At fs the macro reads right at the top
       read code only.
     - function and read_access at fs; the column bench at fs
   * - 29
     - CI took 286 to 339 CPU minutes, too much for a 2-core machine.
     - blocks landing on 2 cores
     - The patterns start at trim_done, the pass at code 0 is 6 cycles, the
       generator and cell hold faults run their bench at one corner, and
       ``.ci/run`` prints the CPU of each bench and the whole; the model bench's
       macro run starts at trim_done too. The total is still over 180 CPU minutes
       (doc/design_notes.rst, "CPU of CI").
     - the CPU and wall time that ``.ci/run`` prints
   * - 30
     - Read energy is 7.19 pJ against 4.0, with the pulse generator and the
       copies each over their budget line.
     - blocks read_energy
     - Not repaired in this work; the rail timer adds about 0.4 pJ a read. The row
       stays open with its figure.
     - read_energy; the access breakdown's energy by block
   * - 31
     - Read access at ss, -40 C has 2% of margin.
     - costs margin
     - The floor keeps wp at 0.81 ns at ss, so the access there is held near the
       first landing's. The margin stays about 2%.
     - read_access; the access breakdown at tt and ss
   * - 32
     - The equalizers' evidence came from a deck started with uic, and an
       equalizer ended at the collapse ends while the push is still on.
     - blocks the specification at ff
     - No equalizer was added. The reads bench and the column decks start from an
       operating point, and the reads bench runs ten mismatch samples at tt. A
       schematic trial at fs, code 3, with equalizers on for the first gate delays
       of wp read every bit right where the column as built read 40 wrong; it
       needs a control line through the drawn column and runs at every corner and
       under mismatch before it goes into the product (doc/design_notes.rst, "Rail
       equalizers at fs").
     - the reads bench at the five corners and under mismatch
   * - 33
     - Two rail time constants of settling break the access budget, and gate
       delays do not follow the rails.
     - likely misses read_access at ss or function at ff
     - One rail timer of about one N-rail time constant with the gates as its
       floor; at ss the floor sets wp.
     - read_access at every corner; the pulse bench beside the rail time constants
   * - 34
     - The plan's CI budget did not fit 2 cores even when met.
     - blocks landing on 2 cores
     - As case 29.
     - the CPU total that ``.ci/run`` prints
   * - 35
     - The energy budget had no line for equalizers and no room for extraction.
     - likely misses read_energy
     - No equalizers were added, so no line is needed for them; the rail timer's
       energy is counted in the pulse bench (1.76 pJ a read cycle at tt against
       1.38 for the two gates alone).
     - read_energy
   * - 36
     - The search tested flipping reads only.
     - likely misses a function row at ff
     - Each code's pair has one read that flips the replica IOcell and one that
       leaves it, the values trading kinds from code to code. The unchanged read's
       din now turns against it at the read's own rising edge, since a din that
       moved at the falling edge was loaded into the IOcell by the write's last
       nanosecond of io_we, and the read then flipped it. The replica's unchanged
       read still passes codes below those at which the data columns read right
       at fs. Five guard codes repaired fs and were withdrawn, since under
       mismatch at ss and sf, -40 C they read bits wrong where one step does not.
     - the logic bench and its replica table; trim_cycles at every corner
   * - 37
     - The model's noise at the cold corners was 48 and 106 mV, and its access at
       ss 8.4 ns where the macro reads in 5.86.
     - costs the model's meaning
     - The split noise is referred through the decision's whole gain (1.0 mV at
       ss). The single time constant of regeneration stays too slow at -40 C, so
       the model's access at ss is 35% long and it finds no passing code at sf;
       ``.ci/run`` prints the model's access beside the macro's at every corner.
     - model_read_access at tt; the printed table
   * - 38
     - No bench timed a read that leaves the IOcell unchanged, and at ss such
       reads were over the access row.
     - blocks read_access
     - Each pattern reads the rows written last straight after their own write
       while dout holds the other word, and ``benches/macro_post.py`` times them
       apart as read_access_unchanged_ns.
     - read_access at every corner
   * - 39
     - With VDDA at 1.98 V and VDDP at 1.62 V the macro neither writes nor reads;
       the levels follow VDDP.
     - no row; the specification has one supply
     - None; the datasheet requires equal supplies outside sleep.
     - datasheet, Features and Pins
   * - 40
     - Read access at ss was timed with steps of up to 0.5 ns through the
       regeneration; resolved, it is over 6 ns.
     - misses read_access at ss
     - Macro benches cap the step at 80 ps; four mends recorded, none taken.
     - read_access_step; signoff/pending
