portless_sram datasheet
=======================

``portless_sram`` is a 256-bit always-on SRAM macro for SKY130, organised as 16
words of 16 bits. It holds the per-column offset and gain coefficients of an
image sensor's column readout, which are fetched on every row.

The array is built from 5T portless cells with hard-line duplication. Each column
has four rails (bltp, bltn, blfp, blfn) that stay at the supplies through weak
loads, so no bitline swings and there is no sense amplifier. A bit is copied by
current between the addressed cell and an IOcell at the foot of its column. The
access gate of the source is driven to the read level vr and that of the
destination to the write level vw. Whether a copy succeeds depends on both
levels, so each comes from a 3-bit code. A start-up search on a replica column
steps the read code upwards until the replica copies both values against an
opposing current, then adds one guard step. The write code is set by a pin.

Every block is transistor-level SPICE on ``nfet_01v8`` and ``pfet_01v8`` with the
kit's ``res_high_po`` and MIM capacitors, except the search, which is
synthesisable SystemVerilog on ``sky130_fd_sc_hd``.

Features
--------

- 16 x 16 bits, one access per rising clock edge at 50 MHz
- read access at most 6 ns from the clock edge at tt, ff, sf and fs; at ss,
  1.62 V, -40 C read access is over 6 ns (6.16 ns)
- 1.62 to 1.98 V, -40 to 85 C, VDDA and VDDP at the same voltage outside sleep
- no sense amplifier, no precharge, array rails held at the supplies
- read level trimmed at start-up by an on-chip search in at most 37 cycles,
  17 at the slowest corner run
- sleep mode with data kept on VDDA, 17.8 nA array leakage at ff, 1.98 V, 85 C
- 16 data columns and one replica column, each 3.68 by 90.8 um as drawn

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - pin
     - direction
     - function
   * - clk
     - in
     - clock. Every access starts at a rising edge, where we and addr are registered.
   * - rst_n
     - in
     - active-low reset. Low clamps vr and vw to 0 and resets the search. Releasing it
       starts the hold-off and then the search.
   * - sleep
     - in
     - standby. High turns off the level generator, clamps vr and vw to 0 and holds
       every access line at 0. The array keeps its data on VDDA.
   * - trim_en
     - in
     - search enable, sampled at rising edges. Until it is seen high after a reset
       the search waits with code_read at 0, and the array is the user's,
       untrimmed. The first edge that sees it high starts the search, and it is
       then ignored until the next reset. Tie it high to search at every reset.
   * - we
     - in
     - write enable, registered at the rising edge
   * - addr[3:0]
     - in
     - word address, registered at the rising edge
   * - din[15:0]
     - in
     - write data, loaded into the IOcells in a write cycle
   * - dout[15:0]
     - out
     - last word read, held until the next read. Each bit drives 20 fF.
   * - code_write[2:0]
     - in
     - write-level code. Change it only while rst_n is low.
   * - code_read[2:0]
     - out
     - read-level code in use, the result of the search
   * - trim_done
     - out
     - high once the search has finished, from a falling clock edge
   * - trim_fail
     - out
     - high if no read code passed the search. code_read is then 7.
   * - VDDA
     - supply
     - the 16 data columns. Outside sleep it must be at the VDDP voltage. With VDDA
       at 1.98 V and VDDP at 1.62 V the macro neither writes nor reads.
   * - VDDP
     - supply
     - periphery, level generator, replica column and search logic
   * - VSS
     - ground
     -

In the netlist ``cells/portless_sram.spice`` the pins come in this order, the
buses as single pins (``addr0`` to ``addr3``, ``din0`` to ``din15`` and so on),
and the supplies are ``vdda``, ``vddp`` and ``vss``.

Operation
---------

.. figure:: timing.png

   Pin timing through a reset, the search, a write, a read, a sleep and a read
   after the wake (``scripts/plots/timing.py``, drawn).

Read
   With we low at a rising edge, the addressed row is the source and the IOcell
   line the destination. The pulse generator opens the source pulse, then the
   destination pulse inside it. A rail timer, a copy of a column's N-rail load
   discharging a capacitor, closes the destination pulse after about one rail
   time constant, and never before two slow gates have run (0.80 ns at tt, 0.81
   at ss, 0.90 at ff, 0.98 at sf, 0.68 at fs). The timing replica closes the
   source pulse and opens the output latch once its copy has regenerated, and
   dout changes within the read access time. dout then holds the word until the
   next read.

   A read is right whatever the IOcells held before it, at every corner: the
   same word read twice in a row, a word read straight after its own write, and
   a word read after another.

Write
   With we high at a rising edge, din is loaded into the IOcells, then the IOcell
   line is the source and the addressed row the destination. din must be valid
   from before the rising edge until the falling edge of the same cycle. dout
   does not change.

Sleep
   While sleep is high, the generator is off, vr and vw are clamped to 0, every
   line is held at 0 and accesses are ignored. The array keeps its data. After
   sleep falls, the pulse generator holds off for two rising edges while the levels
   come up, and the first access can be made at the third rising edge. A sleep
   during the search makes the search start again from a first write at the
   code it presents. The code never steps down, so a sleep over the second read
   of a code skips that code and can leave the result one code higher.

Reset and search
   While rst_n is low, the levels are clamped and the search is reset with
   code_read at 0. After rst_n is released the pulse generator holds off for two
   rising edges. If trim_en is high, the search then takes over the decoder. If it
   is low, the macro reads and writes at code 0 until a rising edge sees trim_en
   high, and the search starts from there with two wait cycles. For each read code
   from 0 upwards it writes 0 into the replica cell and reads it, then writes 1
   and reads it, with the replica's opposing path against each read. One read of
   the pair finds the replica IOcell preset to the other value and flips it, and
   the other finds it holding the value just written; the read of 0 flips at even
   codes and the read of 1 at odd codes. It stops at the first code that passes
   all four copies, adds one guard step (saturating at 7) and raises trim_done.
   While the search runs it owns we and addr, and the user's accesses are ignored.

   The search uses row 0 of the array, so row 0 holds no user data once the
   search has run. dout is not valid during the search. A re-trim, for example
   after a large temperature change, is a pulse on rst_n with trim_en high.

.. list-table:: Cycle behaviour
   :header-rows: 1

   * - operation
     - inputs at the rising edge
     - cycles
     - dout
   * - read
     - we low, addr
     - 1
     - new word within the read access time
   * - write
     - we high, addr, din
     - 1
     - unchanged
   * - hold-off after rst_n or sleep is released
     - ignored
     - 2
     - unchanged
   * - search
     - ignored
     - 37 at most (9 to 17 at the corners run, hold-off included)
     - not valid
   * - sleep
     - ignored
     - any
     - not checked in the benches

Timing
------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - note
   * - clock
     - 50 MHz, 50% duty
     - the only frequency run
   * - read access, clk rising to dout at half the supply
     - 6.0 ns max
     - 2.31 to 3.19 ns at tt, ff and fs, 4.81 at sf, 6.16 at ss (over the
       limit), see below
   * - setup and hold of we, addr, din
     - not characterised
     - every bench changes these inputs at the falling edge, 10 ns from the
       sampling edge, through 1 kohm with 150 ps edges
   * - din valid in a write
     - rising edge to falling edge
     - the IOcell load and the write copy run in the high half-cycle
   * - hold-off
     - 2 rising edges
     - after rst_n or sleep is released. The first access, at the third edge, comes after the generator wake (38.5 ns at ss).
   * - code_write
     - static
     - change only while rst_n is low

Conditions
----------

The macro was run at the five corners of the specification. Both supplies were at
the corner's voltage, every input was driven through 1 kohm with 150 ps edges and
every dout bit was loaded with a 20 fF MIM capacitor.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - tt_1v80_25c
     - tt
     - 1.80 V
     - 25 C
     - typical
   * - ss_1v62_m40c
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_1v98_85c
     - ff
     - 1.98 V
     - 85 C
     - low
   * - sf_1v62_m40c
     - sf (fast nfet, slow pfet)
     - 1.62 V
     - -40 C
     - high
   * - fs_1v62_85c
     - fs (slow nfet, fast pfet)
     - 1.62 V
     - 85 C
     - low

Electrical characteristics
--------------------------

Every figure in this section is from run ci_b83c086, the ``.ci/run`` of both
configurations on a clean clone of commit b83c086 (tables in ``doc/data/``,
written by ``scripts/collect_runs.py``). It is the first whole run with the
transient's step capped at 80 ps in every macro bench (the critical column's bench
has since gone back to the uncapped step, to keep CI within its time); the runs before it took
steps of up to 0.5 ns, which left read access at ss up to 0.5 ns short and read
fs wrong. That run had not reached the leakage, retention, model and step benches
when this was written: the leakage and retention figures below are from run
ci_fb84eac, before the cap, and the step row's figure (0.12%) from a design run of the
reads bench at ss, code 2.

Sign-off labels the macro's rows "schematic", but the decks show what was
simulated: the macro, critical-column, leakage and retention benches had the
drawn column extracted (Magic, capacitance only) in the place of all 17
columns, with the row decoder, row drivers, pulse generator and generator as
schematic. The hold bench had one extracted column and the schematic generator.
The generator bench is schematic. In the table, "extracted" stands for the
extracted column with schematic periphery.

.. list-table::
   :header-rows: 1
   :widths: 26 9 8 8 8 8 8 13 12

   * - row
     - limit
     - tt
     - ss
     - ff
     - sf
     - fs
     - netlist
     - status
   * - bit errors, checkerboard and inverse on 256 cells, each row read twice
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
     - met
   * - read access, ns, worst of 480 timed bits
     - 6.0
     - 2.79
     - 6.16
     - 2.31
     - 4.81
     - 3.19
     - extracted
     - missed at ss
   * - move of read access at ss with the step cap halved, %
     - 1.0
     -
     - 0.12
     -
     -
     -
     - extracted
     - met
   * - search length, cycles
     - 40
     - 9
     - 13
     - 9
     - 13
     - 21
     - extracted
     - met
   * - bit errors of the critical column, 10 mismatch samples
     - 0
     - 0
     -
     -
     -
     -
     - extracted
     - met
   * - hold margin of unselected cells, mV, worst of -40 C, 85 C and 10 samples
     - 100 min
     -
     - 445
     - 518
     - 432
     - 485
     - extracted column, schematic generator
     - met
   * - energy per 16-bit read at 50 MHz, pJ
     - 4.0
     - 7.84
     -
     -
     -
     -
     - extracted
     - missed
   * - energy per read, stretch, pJ
     - 1.5
     - 7.80
     -
     -
     -
     -
     - extracted
     - missed (stretch)
   * - array standby leakage, nA
     - 500
     -
     -
     - 17.8
     -
     -
     - extracted
     - met
   * - retention at VDDA = 0.9 V, bit errors (stretch)
     - 0
     - 0
     -
     -
     -
     -
     - extracted
     - met (stretch)
   * - follower phase margin, deg
     - 45 min
     - 62.2
     - 50.5
     - 73.1
     - 62.0
     - 60.1
     - schematic
     - met
   * - generator wake, ns
     - 40
     - 22.0
     - 38.5
     - 17.2
     - 30.4
     - 27.8
     - schematic
     - met
   * - model read access against the macro, %
     - 15
     - 7.78 (2.557 against 2.773 ns)
     -
     -
     -
     -
     - model against extracted
     - met
   * - search logic, self-checking bench failures
     - 0
     - 0
     -
     -
     -
     -
     - RTL
     - met
   * - search logic, unknown outputs after reset
     - 0
     - 0
     -
     -
     -
     -
     - RTL (Icarus)
     - met
   * - search logic, route violations
     - 0
     - 0
     -
     -
     -
     -
     - ORFS flow
     - met
   * - search logic, worst slack at the slow and fast Liberty corners, ns
     - 0 min
     - 0.865 and 0.104
     -
     -
     -
     -
     - ORFS flow, 5% derate
     - met
   * - drawn column alone: bit errors, both values in all 16 cells, read twice
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted column alone
     - met

The function row is judged twice, at tt alone and at every corner, with the same
figures. The flow rows are at the flow's own Liberty corners (ss, 1.60 V, 100 C
and ff, 1.95 V, -40 C), and are listed under tt only because sign-off files them
there.

Figures of the macro bench at each corner, beside the rows above:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - read code the search settled at
     - 1
     - 2
     - 1
     - 2
     - 4
   * - bit errors at code 0 before the search (64 bits, rows 0 and 1 read twice)
     - 0
     - 0
     - 0
     - 0
     - 8
   * - bit errors after the search (1088 bits)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - read access of reads that leave the IOcells unchanged, ns
     - 2.79
     - 6.16
     - 2.31
     - 4.81
     - 3.19
   * - write code
     - 7
     - 7
     - 7
     - 7
     - 7
   * - energy per read, pJ (VDDA + VDDP)
     - 7.84 (2.53 + 5.31)
     - 6.63 (2.51 + 4.12)
     - 12.57 (4.35 + 8.22)
     - 6.61 (2.46 + 4.15)
     - 6.05 (1.86 + 4.19)
   * - source pulse rp, ns
     - 1.78
     - 4.53
     - 1.55
     - 3.37
     - 1.93
   * - destination pulse wp, ns
     - 0.80
     - 0.81
     - 0.90
     - 0.98
     - 0.68
   * - generator current, uA (generator bench)
     - 15.8
     - 9.8
     - 23.5
     - 11.2
     - 15.2

The macro bench holds trim_en low for its first cycles, so the pass before the
search runs at code_read 0 with the write code at 7 and the array in the user's
hands: rows 0 and 1 are written, row 1 is read twice straight after its write,
then row 0 twice. Code 0 read every bit right at tt, ff, ss and sf, and 8 bits
wrong at fs, without the margin that the search guarantees.

The drawn column alone (``signoff/sram_column.toml``, the extracted column driven
through the output resistance and edges of the product's drivers, with its own
search in the deck) settled at code 1 at tt, ss, ff and sf, with read access of
2.78, 6.08, 2.30 and 4.78 ns (printed, not a row). At fs, 1.62 V, 85 C its search
passed first at code 4 and settled at 5, where the column read all its cells right
in both kinds of read with 3.00 ns access, one code above the macro's code 4.

Levels and write code
---------------------

.. figure:: levels.png

   Read and write level at the line for each code and corner, generator bench
   (schematic), run ci_fb84eac. Squares mark the code the macro's search settled at.

Only write code 7, which joins vw to VDDP, has been run in the macro, and it
wrote with no error at every corner. We recommend tying code_write to 7. The table
shows which lower codes should also write, from two schematic benches: the lowest
write level that wrote both values in the column's read-window bench (2.0 ns
write pulse, lines driven from bench sources) and the generator's level for each
code. These lower codes have not been run in the macro.

.. list-table::
   :header-rows: 1

   * - corner
     - lowest write level, share of VDD
     - lowest code reaching it
     - codes with one code of margin
   * - tt, 1.80 V, 25 C
     - 0.850
     - 1 (0.851)
     - 2 to 7
   * - ss, 1.62 V, -40 C
     - 0.900
     - 4 (0.904)
     - 5 to 7
   * - ff, 1.98 V, 85 C
     - 0.900
     - 4 (0.911)
     - 5 to 7
   * - sf, 1.62 V, -40 C
     - 0.825
     - 0 (0.828)
     - 1 to 7
   * - fs, 1.62 V, 85 C
     - 0.950
     - 7 (0.989)
     - none, 7 only

Read access against code
------------------------

.. figure:: read_access.png

   Model read access against read code at each corner (lines, from
   ``model/results/access_vs_code.csv``, written by ``make model-sweep``) with the
   macro's worst trimmed read at its settled code (points, run ci_fb84eac,
   before the step cap, extracted column; fs, where that run timed no read, has no
   point).
   ``scripts/plots/read_access.py``.

.. figure:: copy_failure.png

   The model's copy-failure probability over both levels at each corner, with the
   macro's settled read code and code 0 before the search at write code 7, white
   where the macro read every bit right and red where it read bits wrong (run
   ci_fb84eac, before the step cap, which read fs wrong; with the cap fs reads
   every bit right at code 4, and code 0 before the search reads 8 bits wrong).
   ``scripts/plots/copy_failure.py``.

The model is close to the transistors at tt (2.56 ns against the macro's 2.79)
and ff (2.08 against 2.31), and settles the search at the macro's code at ff and
two codes higher at tt. At ss it is 27% slow. At sf and fs it finds no code at
which a read that leaves the IOcell unchanged passes, so it calls for a copy
failure where the macro reads without error. Those corners' curves show where the
model stands, not the macro; the reasons are in the design notes ("The model at
the cold corners").

Standby and retention
---------------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - bench and netlist
   * - array leakage in sleep, VDDA, ff, 1.98 V, 85 C
     - 17.8 nA (limit 500)
     - leakage, mean of the last 100 ns of a 200 ns sleep, extracted column
   * - bit errors read back after sleep, first access the hold-off allows
     - 0
     - leakage, ff, 1.98 V, 85 C
   * - generator in sleep, VDDP
     - 0.40 to 0.71 nA at tt, ss and sf, 41.7 nA at ff, 47.9 nA at fs
     - generator, schematic
   * - bit errors after 120 ns at VDDA = 0.9 V in sleep, read at 1.8 V
     - 0
     - retention, tt, extracted column

The rest of the periphery's current on VDDP in sleep has not been measured. The
retention run holds the low supply for 120 ns only, so it shows that the cells
keep their state at 0.9 V, not how long they do so.

Area
----

.. figure:: sram_column.png

   The drawn column (``layout/sram_column.py``), cut into four lengths set side by
   side from the foot: IOcell and column driver first, then the 16 cells.

The drawn column is 3.68 by 90.8 um, 334.13 um2 in LVS (121 devices, 25 ports),
with zero DRC errors (KLayout and Magic) in run ci_fb84eac. The array cell is
3.68 by 3.22 um. The rest of the macro is not drawn, so its area is estimated:

.. list-table::
   :header-rows: 1

   * - part
     - um2
     - estimate
   * - 16 data columns and the replica column
     - 5680
     - 17 drawn columns side by side, 62.6 by 90.8 um
   * - row decoder, 17 row drivers, pulse generator, generator devices
     - 3170
     - 1148 devices at the drawn column's 2.76 um2 a device
   * - MIM capacitors, mostly the followers' decoupling
     - 2950
     - drawn area of the schematic's capacitors
   * - res_high_po string and filters
     - 1360
     - resistor body area, doubled for spacing
   * - search logic
     - 2160
     - 1511 um2 of standard cells after the ORFS flow at 70% utilisation
   * - total
     - 15300
     - about 18000 um2 (0.018 mm2) with 20% for wiring between blocks

The MIM capacitors can sit above the periphery's devices, which would save most
of their 2950 um2.

Limits not met and open points
------------------------------

These stand in ``signoff/pending``:

- Read access at ss, 1.62 V, -40 C is 6.16 ns against 6 ns, for flipping reads
  and for reads that leave the IOcells unchanged alike; every other corner reads
  within 6 ns. Four mends are recorded in the design notes ("Read access at ss,
  1.62 V, -40 C"): low-threshold nfets and shorter pull-ups in the IOcell core
  read in about 5 ns at ss but broke reads at fs, an earlier data row gave about
  0.1 ns, and rail equalizers gave nothing on the schematic column. The drawn
  foot couples the IOcell's own control lines unequally onto its two nodes, and
  the unchanged reads at ss then leave the copy with their split the wrong way
  and recover late; that layout is the next attempt.
- In the critical column under mismatch at ss, 1.62 V, -40 C (design run, six
  fixed-seed samples, steps of up to 0.5 ns) every bit was read right, but read
  access was 6.06 to 6.46 ns in five of the six samples, against 6 ns. No
  mismatch run at ss has been made with the capped step, which lengthens read
  access there. The sign-off's mismatch row is at tt only.
- Energy per read is 7.84 pJ at tt against 4.0, after three recorded attempts
  (8.4, 7.68 and 7.19 pJ) and the rail timer added since. The copies in the 16
  columns take 2.0 pJ and the pulse generator 1.3 pJ, each over its budget line.
  The 1.5 pJ stretch row is missed too.

Open points that no row catches:

- The model agrees with the macro at tt and ff only (within 9%). At ss its read
  access is 27% long, and at sf and fs it finds no code at which a read that
  leaves the IOcell unchanged passes, where the macro reads every bit right.
  ``.ci/run`` prints the model's access beside the macro's at every corner.
- At ss, 1.62 V, -40 C the IOcells regenerate after the output latch has opened:
  0.15 to 0.17 ns after it in flipping reads and 0.52 to 0.55 ns after it in reads
  that leave them unchanged (reads bench, code 2, extracted column, 80 ps step
  cap). The latch is transparent until the clock falls, so dout is right, but it
  waits for the IOcells, and that sets the read access at ss.
- The read code step of the generator takes 20.9 ns at ss against a 10 ns design
  target, and the read line rises in up to 2.5 ns at the low codes at sf against
  0.6 ns.
- Setup and hold times have not been characterised, and only 50 MHz has been run.
