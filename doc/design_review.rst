Design review
=============

The plan was reviewed before design work by reading it against the specification,
with hand estimates from the kit's model cards. The table keeps each finding as we
restate it, the fix that the design carries, and the run that covers it. A second
reading of the plan added cases 11 to 13.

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
       the search runs, a long pfet draws about 4.5 uA from the rail that works
       against the value being copied, so the replica copy must beat about 55 mV
       plus its own offset. The target of 90 mV is not reached yet.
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
