Design notes
============

These notes keep each design failure met while the macro was built, with its
cause and its fix, and the characterisation runs that set the sizes. Every figure
here is schematic unless it says otherwise, and names the bench and corner that
gave it.

Cell, IOcell and rail loads
---------------------------

The cell and IOcell were resized so that every corner has a read window of at
least three codes. Sizes now in use:

.. list-table::
   :header-rows: 1

   * - block
     - device
     - W/L, um
   * - portless_cell
     - pull-ups XPT, XPF
     - 1.26/0.25
   * -
     - pull-downs XNT, XNF
     - 0.84/0.15
   * -
     - access XAX
     - 0.42/0.8
   * - iocell
     - pull-ups XPT, XPF
     - 3.5/0.25
   * -
     - pull-downs XNT, XNF
     - 3.5/0.15
   * -
     - access XAX
     - 3.0/0.3
   * -
     - load and write clamp XWF, XWT
     - 3.0/0.15
   * - column_driver
     - P rail loads (gate at vss)
     - 2.5/0.35
   * -
     - N rail loads (gate at vdda)
     - 0.84/1.0
   * -
     - opposing path current device XOAE, XOBE
     - 0.42/4

What set them:

- The collapse is the access device pulling the high node down against a pull-up
  that is nearly off at sf, -40 C and 1.62 V, where this kit's pfet threshold is
  close to 1.2 V. No ratio moves it much: a 4 um pull-up raised the loaded
  collapse at sf, -40 C from 0.78 to 0.79 VDD. A pull-up load biased from an nfet
  reference, meant to make the collapse track the access device, did not help
  either, because the cell's own pull-up saturates first.
- A 48 um pfet switch with its gate at 0 takes 1.2 to 1.7 ns to bring a 100 fF
  line to 90% of 1.1 V at ss and sf, -40 C, and 0.35 to 0.40 ns for 1.2 V. Read
  levels below about 0.72 VDD are therefore out of reach at the cold 1.62 V
  corners, whatever the cell allows.
- With a long access device in both cells (0.42/2.5) the IOcell never collapsed at
  vw = VDD at tt, and every read kept the preset. The IOcell got a strong access
  device of its own (2.0/0.4). As the source of a write it then collapsed at
  the upper read codes, so the IOcell stays loaded from d and db through XWF and
  XWT for the whole write copy. Its own collapse no longer limits the window.
- The array cell holds to VDD at ff and fs, 85 C, so a write there is a dynamic
  copy. With wp at 0.8 ns no write worked at ff or fs; with 2.0 ns every write
  worked from the levels in the table below. Writes therefore get a longer wp
  than reads; only reads carry an access-time limit.
- The first IOcell sizes that matched well (4.0/0.25 pull-ups) collapsed too
  slowly, and the preset they kept showed as a mean offset of 37 mV at ff and
  88 mV at tt in the offset run. The offset run presets the IOcell against the
  signal, so this memory counts against the read.
- An IOcell of 3.5/0.35 devices with a 2.0/0.4 access device matched best
  (8 to 16 mV of offset sigma) but regenerated slowly at ss, -40 C (see the
  periphery section), so its pull-downs went to 3.5/0.15 and its access device
  to 3.0/0.3. Regeneration of 80 mV at ss, -40 C went from 2.7 to 1.0 ns (IOcell
  alone, ideal rails), at the cost of a few millivolts of sigma at the cold
  corners and a smaller copy signal at ff and fs, 85 C, because the stronger
  IOcell loads the rails more while it collapses. A 3.5/0.25 pull-down with a
  2.5/0.3 access device was tried in between and kept a 41 mV preset memory at
  fs, 85 C.
- An opposing path whose current was set by a long pfet gave 25 to 260 mV of
  phantom signal across the corners, smallest at the cold corners where the
  IOcell's offset is largest. The current is now set by a 0.42/4 nfet, which
  gives 75 mV at fs, 85 C to 112 mV at ff, 85 C (``op`` of one column at each
  corner), against 6 sigma of 54 to 95 mV.

One-cell and one-IOcell leakage
   ``benches/cell_leak.sp`` and ``benches/iocell_leak.sp`` at ff, 1.98 V, 85 C
   (``signoff sim benches/design.toml``): 0.044 nA for the cell and 0.48 nA for
   the IOcell with its output stages, so the array's share is about 20 nA
   (256 cells and 17 IOcells) against the 400 nA budget. Every pfet on VDDA is at L = 0.25 um or more.

Read window and write level
---------------------------

``benches/window.py`` (``signoff sim benches/design.toml window``, and
``benches/crossings.toml`` for the crossings) runs the column with its lines
driven from bench sources through 200 ohm. Each read level is tried with two
reads of each value, the IOcell preset against it, and one write of each value
with the IOcell as source; the unselected cells must keep their data. Reads use
wp of 0.8 ns and keep rp 0.8 ns longer; writes use wp of 2.0 ns. The IOcell's
offset comes from 20 fixed-seed mismatch samples, each found by bisection of the
rail signal that flips a preset IOcell. A level counts as the window's foot when
the copy signal at the IOcell, when wp closes, is at least the offset's mean plus
6 sigma. Levels are shares of VDD. Codes are counted at the read taps' nominal
shares (0.700 to 0.900), and at the cold 1.62 V cases only from 0.72 up.

.. list-table::
   :header-rows: 1

   * - case
     - IOcell offset sigma, mean (mV)
     - signal needed (mV)
     - read window
     - read codes inside
     - lowest write level (top write code = 1.0)
     - cell's static collapse
   * - tt, 1.8 V, 25 C
     - 11.5, -0.6
     - 70
     - 0.675 to 0.950
     - 8
     - 0.850
     - none below VDD
   * - ss, 1.62 V, -40 C
     - 18.2, -2.2
     - 111
     - 0.750 to 0.950
     - 6
     - 0.900
     - 0.914
   * - ff, 1.98 V, 85 C
     - 10.5, 0.5
     - 64
     - 0.775 to 0.950
     - 5
     - 0.900
     - none
   * - sf, 1.62 V, -40 C
     - 18.0, -2.7
     - 111
     - 0.700 to 0.925
     - 7
     - 0.825
     - 0.818
   * - fs, 1.62 V, 85 C
     - 10.6, 11.0
     - 75
     - 0.800 to 0.950
     - 4
     - 0.950
     - none
   * - ss, 1.62 V, 85 C
     - 11.4, -0.2
     - 69
     - 0.700 to 0.950
     - 8
     - 0.900
     - none
   * - sf, 1.62 V, 85 C
     - 12.0, -1.3
     - 73
     - 0.675 to 0.950
     - 8
     - 0.825
     - none
   * - fs, 1.62 V, -40 C
     - 15.6, -1.5
     - 95
     - 0.750 to 0.950
     - 6
     - 0.950
     - none
   * - ff, 1.62 V, 85 C
     - 10.8, -0.1
     - 65
     - 0.725 to 0.950
     - 7
     - 0.875
     - none
   * - ff, 1.98 V, -40 C
     - 11.2, -0.5
     - 68
     - 0.650 to 0.950
     - 8
     - 0.800
     - 0.917
   * - sf, 1.98 V, -40 C
     - 12.9, -2.0
     - 79
     - 0.625 to 0.925
     - 8
     - 0.800
     - 0.894
   * - ss, 1.62 V, -40 C, res and cap low
     - 18.2, -2.2
     - 111
     - 0.750 to 0.950
     - 6
     - 0.900
     - 0.914
   * - ff, 1.98 V, 85 C, res and cap high
     - 10.5, 0.5
     - 64
     - 0.775 to 0.950
     - 5
     - 0.900
     - none

The sweep stops at 0.950, so a window that reaches it may go higher. At sf,
-40 C the copies still pass up to 0.925, but the signal falls to 60 mV at 0.850
as the source starts to give way. fs, 85 C is the narrowest case, because the
strong IOcell takes signal from the rails while it collapses. The read taps stay
where they were, since every case holds at least four codes. The top write code,
which joins vw to VDDP, is the only one that writes at every corner; fs, 85 C
needs 0.95 of VDD with this write pulse. The figures are from the IOcell now in
use (``signoff sim benches/design.toml window`` and ``benches/crossings.toml``,
schematic).

Hold
----

``benches/hold.sp`` now holds one column in a static read (row 0 into the IOcell)
and a static write (the IOcell, loaded through its clamp, into row 0), each for
100 ns, and sweeps the unselected cells' inverters with the rails held at the
copy's values. The read code is stepped down from 7 until the source keeps its
data through the static copy, which is at or above the highest code that the
search can settle at. A static copy is harsher than a 2 ns one, and at ss, -40 C
it already loses its source at code 5 (``signoff sim signoff/portless_sram.toml
hold --samples 0``: code 4 kept, 526 mV margin; sf, -40 C: code 3 kept, 471 mV).

V_AXS generator
---------------

The read and write levels come from a single res_high_po string (600 kohm, 3 uA
at 1.8 V) with one segment between neighbouring taps, each tap an exact fraction
of vddp. Each level selects its tap through pfet switches onto one shift diode,
matched to the follower's M1 unit, so the flipped-voltage follower's Vsg is
cancelled at every code. The diode's 1 uA sink is returned to the same node by a
matched pfet unit, so the string carries no net dc from the shift. Both followers
hold out and x at 0 while en is low. Write code 7 joins vw to vddp through an
8/0.25 pfet.

Wake is driven by the generator itself. A kick capacitor from en sets the bias
node above its final value, so it settles from above. A 7 to 10 ns one-shot turns
on a booster on each follower and holds the level 30 to 50 mV below target, so
the line approaches from below and never has to be pulled down.

Failures met and fixes:

- A shift device per tap loaded the string. The 1 uA bias sagged each tap by up
  to 0.1 V and the tap capacitance slowed code steps. There is now one shift
  diode per level, and its current is returned into the tap node.
- Mirrors built from devices in different W bins were off by 2 to 3 times. All
  mirrors now repeat one unit device.
- A wide M1 (32 um) bootstrapped its own gate, so the level overshot and the
  follower, which sinks only its bias, could not pull it back. M1 is now three
  2/0.15 units, and the target is lowered during wake.
- At low read codes at ff and fs, x rose above out and the loop lost gain. The
  read M2 moved to L = 0.35. The write M2 (8/0.15) works in weak inversion to
  reach the top buffered code.
- The bias started too slowly from 0 at 1 uA. Kicks that were too small left
  currents 100 times low at ss, and fast paths switched by the wake pulse
  glitched the bias node downward. The bias is now over-kicked from en and the
  current return is delayed by about 3 ns, so it can only under-supply in wake.
- An nfet-only switch could not lift the booster gate above vddp - Vt, so the
  booster stayed on at fs. It is now a transmission gate, and the booster source
  has its own header gated by the pulse. The x clamp releases late, because the
  header edge coupled x up through M2.
- The reset wake to read code 0 overshot at ss. A 6 uA bleed that is on only
  during the pulse, a 2 pF read decoupling capacitor (was 3 pF) and a smaller
  write booster keep the boost charge inside the pulse.
- Sleep leakage at ff, 1.98 V, 85 C was 0.91 uA from L = 0.15 pfets. With every
  pfet on VDDP at L = 0.25 it is 42 nA.

Results (schematic, ``signoff sim signoff/portless_sram.toml generator`` at the
five corners, with each level driving two lines through the product's row driver,
17 access gates and wire): phase margin 50.5 to 73.1 degrees over every buffered
code at light and heavy load, dc loop gain at least 12.2 dB, wake 17.2 to 38.5 ns,
15.8 uA at tt. The bench takes 109 to 136 CPU seconds a corner.

.. list-table::
   :header-rows: 1

   * - corner
     - phase margin, deg
     - wake, ns
     - read step, ns
     - write step, ns
     - line rise, ns
     - current, uA
   * - tt, 1.8 V, 25 C
     - 62.2
     - 22.0
     - 9.0
     - 8.6
     - 0.32
     - 15.8
   * - ss, 1.62 V, -40 C
     - 50.5
     - 38.5
     - 20.9
     - 10.0
     - 1.51
     - 9.8
   * - ff, 1.98 V, 85 C
     - 73.1
     - 17.2
     - 8.4
     - 8.5
     - 0.25
     - 23.5
   * - sf, 1.62 V, -40 C
     - 62.0
     - 30.4
     - 11.2
     - 10.2
     - 2.50
     - 11.2
   * - fs, 1.62 V, 85 C
     - 60.1
     - 27.8
     - 10.3
     - 10.3
     - 0.38
     - 15.2

Crossings (``benches/crossings_generator.toml``, run once): phase margin 50.5 to
73.1 degrees and wake 17.2 to 38.5 ns in all eight cases (ss at -40 C with res
and cap low and high, ff at 85 C with both, sf at 85 C, fs at -40 C, ff at
1.62 V and 85 C, ss at 1.98 V and -40 C).

Open points:

- The read code step takes 21 ns at ss and 11 ns at sf, against a 10 ns target.
  A 3 to 7 mV overshoot decays through the follower's bias sink.
- At read codes 0 to 2 at ss and sf the line's rise is limited by the row
  driver's read switch at about 1.1 V (up to 2.5 ns at sf, against 0.6 ns).
- The 0.98 write tap keeps less than 1 dB of loop gain at sf, 1.62 V, under
  heavy load.
- The phase margin at ss (50.5 degrees) is under the 55 degree design target,
  which trades against the read decoupling that the wake needs.

Periphery and access path
-------------------------

Figures in this section come from ``signoff sim`` at the corner named, with the
resized cell and IOcell. Macro figures are on the extracted column, the design
benches (``decode``, ``pulse``, ``access_breakdown``) on the schematic.

Pulses reaching every row driver
   The first cut drove rp and wp into all 17 row drivers and both replica
   drivers, 10 um of gate on rp and 6 um on wp in each. The pulse generator now
   forms one enable for the rows (``row_on``, the source pulse in a read and the
   destination pulse in a write) and one for the IOcell line (``io_on``).
   ``row_on`` reaches four group gates in the decoder, gated by the upper address
   pair, and each group gate reaches the four final gates of its rows, so only
   the selected row driver sees an edge. The row driver is one enable and two
   static role inputs, with a two-input NAND on each switch gate (12 devices).
   The switch gates now cost 0.16 pJ a read at tt (``access_breakdown``).

Read switch at the slow corner
   On a line of 17 access gates and wire the read switch reaches 90% of vr in
   0.14 ns at tt but 0.9 ns at ss, 1.62 V, -40 C with vr at 0.72 vdd, because
   it has only a few hundred millivolts of overdrive there. Its width is 24 um.
   The ``decode`` bench gives 0.47 ns from ``row_on`` to 90% of the row line at
   tt (0.16 ns of it in the group and final gates) and 2.0 ns at ss with vr at
   0.68 vdd. The line budget at ss is missed; a shorter access device in the
   cell shortens it.

Read pulse opening in a write
   With the read start moved from 0.9 ns to about 0.35 ns after the clock, the
   ss run showed rp open for 0.45 ns in every write that followed a read. The
   read start is gated by we_n, and ck_read rose before we_n had fallen. The
   decoder now sends we_n straight from its flip-flop, two gates ahead of we_q,
   and ck_read keeps four inverters: we_n settles 0.15 ns before ck_read at tt
   and 0.25 ns before it at ss.

Timing replica slower than the IOcells
   With the first detectors (1.5 um pfets and long nfets on both nodes, and a
   dummy) the replica destination carried about 6 fF more per node than an
   IOcell and collapsed about 0.5 ns after the IOcells it times. It now has one
   equal detector per node, and a fall back to the preset is seen on the
   collapse detector itself. The replica source is the ``portless_cell``
   subcircuit with its F-side pull-up on vss, so t = 1 is its only state, and
   the replica rails are the ``column_driver`` subcircuit. The destination is
   still a copy of the IOcell core, because the detectors need its t and f
   nodes and ``iocell`` does not bring them out, so it must follow any change
   to the IOcell core by hand. Each replica line is a quarter of a line (three
   idle access gates and a quarter of the wire) driven by a row driver at a
   quarter of its width.

Writes failing at fs, 85 C
   With the resized IOcell, writes of 1 failed at fs, 1.62 V, 85 C at read code
   1, for two reasons. The IOcell as the source sagged to about 0.76 V on its
   high node once io_we closed, and wp closed when the replica, which copies into
   an IOcell, had collapsed, while the array cell as the destination collapses
   more slowly. io_we now stays high from the load to the end of the write, and
   in a write wp stays open until five more gates (L = 0.6 um) after the
   replica's collapse. The write copy then lasts 2.6 ns at fs, 85 C against the
   2 ns that the read-window bench assumes, and the fixed-code access loop reads
   both values back there.

Metastable cells at the operating point
   Without initial conditions the access benches' operating point left many
   cells and IOcells at their metastable point, 0.717 V on both nodes at tt.
   The transient then resolves them from rounding error, which need not be the
   same on another host, and a metastable replica cell loads the replica rails
   while the search runs. Every cell, IOcell and the replica destination now
   starts from ``.ic`` values. Two runs of the same deck on one host matched
   bit for bit, and the seeded mismatch draw and the d_cosim coroutine are
   deterministic, so no other source of change between runs was found. ``.ic``
   does not accept ``{vdd}`` at 1.98 V, so a high node starts at 1.2 V.

Output edges stepped over
   Without ``linearize`` the trace holds the simulator's own points, but with
   trtol at 7 a dout edge was crossed in one step of up to 0.5 ns, and the
   regeneration moved by up to 0.5 ns against a run at trtol 2 (read access
   2.9 to 4.7 ns over the trimmed reads at tt, against 3.5 to 3.7 ns at trtol
   3). The access decks now run at trtol 4, which stays within 0.2 ns of trtol
   2, and ``benches/macro_post.py`` refuses an edge whose bracketing points are
   more than 0.15 ns apart, so a resampled trace cannot pass.

Macro run time
   With the sign-off's start-up file the netlist is expanded in about 18 s, so
   the transient takes the time. A 150 ns window at tt had 690 time points at
   7.7 Newton iterations each. Device bypass halved the load time (85 s to 45 s
   for that window). A maximum step of 2 ns cut the points by 16% but added
   iterations and time, and a larger abstol or vntol changed nothing. On the
   schematic column at trtol 7 one macro run took 16.9 CPU minutes at tt. At
   trtol 4 on the extracted column it took 27.2 at tt and 35.7 at ss, 1.62 V,
   -40 C, so the 25 minutes aimed at is missed. With the read timer the search
   runs longer where it settles higher: in the last ``signoff run
   signoff/portless_sram.toml`` on 8 cores, with other runs sharing them, the
   macro took 30 to 50 CPU minutes a corner (sf, 1.62 V, -40 C the longest, 25
   search cycles to code 5), and the configuration 359 CPU minutes in all
   (``scripts/bench_times.py``). The macro's time-out is 90 minutes, about
   twice its slowest corner. On a 2-core machine the sign-off would need about
   three hours, over CI's two-hour limit; this stays open.

Energy
   ``access_breakdown`` takes one read apart by the supply of each block, at a
   fixed read code (1), with every dout bit changing, on the schematic column.
   The idle generator current comes from three cycles with the clock held low.
   Figures from ``signoff sim benches/design.toml access_breakdown`` with the
   read timer below.

   .. list-table::
      :header-rows: 1

      * - block
        - pJ at tt
        - pJ at ss, 1.62 V, -40 C
      * - generator bias
        - 0.60
        - 0.37
      * - line charge from vr and vw
        - 0.59
        - 0.47
      * - decoder
        - 0.37
        - 0.28
      * - pulse generator and timing replica
        - 1.31
        - 1.03
      * - row driver switch gates
        - 0.17
        - 0.12
      * - copies, data columns (VDDA)
        - 2.00
        - 2.07
      * - copies, replica column
        - 0.14
        - 0.13
      * - IOcell sense, latch and dout into 20 fF
        - 1.20
        - 0.97
      * - total
        - 6.37
        - 5.44

   Within the pulse generator (``benches/pulse.sp`` at tt, one supply a group of
   gates, before the read timer) the replica copy and its rails take 0.30 pJ, the
   pulse and enable gates 0.30, q_en into 17 latches 0.21, the detectors and seen
   latches 0.18, the clock buffer and hold-off 0.10 and the start gates 0.10. The
   write delay chain starts in writes alone. The periphery's own part (decoder,
   pulse generator and switch gates, 1.85 pJ at tt) is still over its 0.7 pJ
   share, and dout's part is twice its 0.6 pJ share: dout into 20 fF is 0.52 pJ
   when every bit changes. A run of the same deck at tt with the IOcells' sense
   inverters on a supply of their own gave them 0.15 pJ, although their input
   sits at the collapsed level (about 0.75 V) from the collapse to the
   regeneration; the other 0.53 pJ is the output latch and the buffer's two
   stages in 16 columns, so a clocked sense inverter would save little.

Read energy, three attempts
   read_energy (at most 4 pJ at tt) is still missed. Each attempt is a macro run
   at tt, 1.8 V, 25 C:

   1. First cut, rp and wp into all 19 row drivers, 48 um read switches:
      8.4 pJ (schematic column).
   2. Pulses reach only the selected row driver through the decoder's group
      gates, read switch 24 um: 7.68 pJ (extracted column, the clean-clone
      ``.ci/run`` before the read timer).
   3. Phantom source only while rp is open, and the read timer, which halves
      the destination pulse: 7.19 pJ, 2.22 from VDDA and 4.97 from VDDP
      (extracted column, ``signoff sim signoff/portless_sram.toml macro
      --corner tt_1v80_25c``).

   Against the plan's lines the breakdown above is over in three places: the
   periphery (decoder, pulse generator and switch gates, 1.85 pJ against 0.7),
   the copies (2.1 pJ against 1.6, about 69 fC a data column against 60) and
   dout (1.2 pJ against 0.6). The
   sense inverter is only 0.15 pJ of the last. Closing the gap needs a pulse
   generator with far fewer toggling gates and a smaller IOcell core, which
   trades against the offset (15 mV sigma) and the regeneration at ss,
   -40 C that the read window and read access need. The row stays in
   ``signoff/pending`` with 7.19 pJ.

Read in time
   From the clock edge, in ``access_breakdown`` (schematic column), with the
   read timer:

   .. list-table::
      :header-rows: 1

      * - event
        - ns at tt
        - ns at ss, 1.62 V, -40 C
      * - wp opens
        - 0.71
        - 1.14
      * - source line at 90% of vr
        - 1.08
        - 1.93
      * - wp closes, timer or replica collapsed
        - 1.25
        - 1.94
      * - rp closes, replica regenerated
        - 2.15
        - 5.05
      * - q_en opens
        - 2.11
        - 4.96
      * - dout crosses half the supply
        - 2.37
        - 5.36

   At ss the IOcells collapse within 0.6 ns of wp opening and then take about
   2 ns to regenerate from 0.55 V, where the sum of the two thresholds is close
   to the supply; the replica, one cell's current on rails of its own, is the
   last to regenerate.

Collapse seen late at ss, -40 C
   Before the read timer, a read at ss, 1.62 V, -40 C gave dout 6.83 ns after
   the clock in ``access_breakdown`` and 7.19 ns in the macro, against 6 ns. wp
   stayed open 2.2 ns, although the IOcells had collapsed 0.55 ns after it
   opened: the replica's collapse detector is an inverter whose input then sits
   at 0.66 V, where its pfet is barely on, so the collapse was seen 1.5 ns late
   and every regeneration started that much later. Two slow gates (L = 0.6 um)
   from the read start now close a read's wp whichever comes first, the timer or
   the detector; a write keeps the detector and its five-gate hold. wp is then
   open 0.52 ns at tt (``pulse`` bench) and 0.81 ns at ss, close to the 0.8 ns
   that the read-window bench assumes, and dout comes 5.36 ns after the clock at
   ss and 2.37 ns at tt. Four slow gates gave 6.13 ns at ss, and two gates of
   L = 0.8 um 5.7 ns.

The read timer's cost at fs, 85 C
   The timer halves the destination pulse (macro bench on the extracted
   column, ``signoff sim`` before the timer against the ``.ci/run`` after it:
   1.34 to 0.71 ns at fs, 1.62 V, 85 C, and 1.99 to 0.81 ns at ss, -40 C), and
   the search now settles one or two codes higher (fs 1 to 2, ss 1 to 3, sf at
   5). At fs, 85 C the IOcell as destination reaches no full collapse: in a
   traced copy of the column bench's deck (extracted column, schematic
   periphery) it stalls 130 to 170 mV short of it with io_axs at vw, the fast
   short pull-down holding its low node. That bench's stand-in for the other
   fifteen IOcells on io_axs (one 45/0.3 um gate with its channel at vss)
   makes the line rise about 0.2 ns later than sixteen real columns do in a
   traced copy of ``access_breakdown`` (schematic). There the 0.6 ns pulse
   left the replica IOcell 260 mV from collapse when it closed, every replica
   copy fell back to its preset, and the search ended at code 7 with trim_fail
   (the data column still wrote and read back all 64 values at code 7, in
   ``signoff run signoff/sram_column.toml``). In the macro the search settled
   at code 2 there. In the traced ``access_breakdown`` at fs the timing
   replica's own copy falls back to its preset too, and its regeneration still
   closes the pulses. A longer timer gives the collapse more time but costs
   read access at ss: two gates of L = 0.8 um gave 5.7 ns in
   ``access_breakdown`` against 5.36, and the macro's worst bit comes about
   0.47 ns after this bench's, so the macro would pass 6 ns (an estimate, not
   run). This stays open: the collapse at fs and the regeneration at ss,
   -40 C both need the IOcell resized together.

Mismatch run refused for printing only a count
   With the read timer the critical column gave 0 bit errors in all ten
   samples, and the sign-off then refused the mismatch row, because nothing
   the samples printed differed, so nothing showed that mismatch acted. The
   bench's post script now also prints the column's worst read access
   (``--access``), which moves from 2.35 to 2.39 ns over the samples in the
   ``.ci/run``. The row itself is unchanged.

Search failing at ss, -40 C
   With the IOcell of 3.5/0.35 um devices, the search failed at every code at ss,
   1.62 V, -40 C, while the data columns read correctly at code 7. There the
   collapsed IOcell sits near 0.6 V, where both its nfets and pfets are close to
   threshold (the two thresholds add up to more than the supply), and 80 mV of
   rail signal took 2.7 ns to resolve. The opposing path stayed on after the
   replica's source had stopped, and pulled the slowly regenerating replica IOcell
   back. The opposing path is now enabled by busy and rp together
   (``replica_oppose`` from the pulse generator), and the IOcell's pull-downs are
   3.5/0.15 with a 3.0/0.3 access device, which resolves 80 mV in about 1.0 ns
   there. With the opposing path held on, the window bench at ss left the IOcell
   undecided 8 ns after the copy; gated with rp, every copy from 0.757 of the
   supply upwards resolved.

Crossings
---------

Each block's shortest bench ran once at the crossings of the ranges (``make
crossings``: ``benches/crossings.toml`` and ``benches/crossings_generator.toml``,
schematic, outside CI). The column's read windows at the crossings are in the
read-window table above; every case there holds at least four read codes and
writes both values at the top write code. The generator's eight cases gave 50.5
to 73.1 degrees of phase margin and 17.2 to 38.5 ns of wake, each within its
row. The decoder bench reads every row's select and line, and the pulse bench
times a read and a write on bench levels (vr at 0.68 of the supply) with the read
timer in place.

.. list-table::
   :header-rows: 1

   * - case
     - decode: errors, line rise / fall (ns)
     - pulse: read wp open (ns), q_en after the clock (ns)
     - pulse: write rp closes after the clock (ns)
     - pulse order errors
   * - ss, 1.62 V, 85 C, res and cap high
     - 0, 0.68 / 0.70
     - 0.81, 3.21
     - 7.72
     - 0
   * - ff, 1.62 V, 85 C, low
     - 0, 0.48 / 0.51
     - 0.54, 2.15
     - 5.27
     - 0
   * - sf, 1.62 V, 85 C, high
     - 0, 0.64 / 0.60
     - 0.65, 2.71
     - 6.59
     - 0
   * - fs, 1.62 V, -40 C, low
     - 0, 0.80 / 0.55
     - 0.63, 3.68
     - 7.00
     - 0
   * - ss, 1.62 V, -40 C, low
     - 0, 2.98 / 0.67
     - 0.81, 6.15
     - 10.40
     - 1
   * - ff, 1.98 V, 85 C, high
     - 0, 0.38 / 0.42
     - 0.39, 1.57
     - 3.77
     - 0
   * - ff, 1.98 V, -40 C
     - 0, 0.36 / 0.35
     - 0.36, 1.51
     - 3.44
     - 0
   * - sf, 1.98 V, -40 C
     - 0, 0.59 / 0.42
     - 0.43, 1.85
     - 4.26
     - 0

The one order error is the write at ss, 1.62 V, -40 C: wp closes 7.09 ns after
the clock (the write's five-gate hold after the replica's collapse) and the
replica, on bench levels at 0.68 of the supply, has not regenerated when the
clock falls, so rp is ended by the clock's falling edge at 10.4 ns rather than
by the replica. The write's destination has the whole half cycle with its source
on, and the macro writes and reads back at ss, 1.62 V, -40 C; the case is kept in
the bench as a listed miss. The decoder's 2.98 ns line rise at the same case is
the read switch with vr at 0.68 of the supply; in the macro the read code is
higher there.

Drawn column
------------

The column is drawn by ``layout/sram_column.py`` (``make layout``). It is 3.68 um
wide and 90.8 um tall, 334.13 um2 in LVS. The array cell is 3.68 by 3.22 um and is
placed 16 times with every second row mirrored, so two cells share each n-well
band and each p line. The two halves' devices are mirrored. The cross-coupling
cannot be, because t and f cross once: f crosses the gap in poly and li, and t
above it on met1. The figures below are extracted (Magic, capacitance only) from
``signoff run signoff/sram_column.toml``, which passed DRC (KLayout and Magic),
LVS (121 devices, 25 ports) and pex (138 fF of wiring).

.. list-table::
   :header-rows: 1

   * - net
     - extracted, fF
   * - bltp, blfp
     - 17.5 each, 8.9 of it to the same side's N rail
   * - bltn, blfn
     - 18.4 each
   * - axs0 to axs15
     - 1.2 each
   * - io_axs, io_we, q_en
     - 1.0, 1.2, 2.4
   * - IOcell t, f
     - 7.05, 6.76
   * - array cell t, f (wiring)
     - 1.06, 0.95

The rails carry about 50% more than the 12 fF estimate that the schematic used.

Failures met while drawing:

- Magic poly.7 on XNT and XNF. The n drain narrowed to XAX's 0.42 um bar only
  0.205 um past the gate, under the 0.25 um overhang. The gates moved out to leave
  0.25 um of full-width drain and 0.075 um to XAX's poly.
- Column width. t's met1 jumper ends 0.93 um from the centre, so the inner rails
  start at 1.07 um, and the edge ptaps need 0.125 um of implant beyond them. The
  column is 3.68 um, eight met2 tracks.
- Magic nwell.4 and LU.2. Mirrored pairs make every n band its own well and every
  p line its own stripe between wells. Each n line therefore has an ntap between
  the two p drains, and each p line has ptaps under the outer rails, joined by li
  to the vss strap.
- Magic licon.9 and psdm.5a. A poly contact must be 0.235 um from p+ diffusion,
  taps included. The latch's outer q_en and q_enb contacts were 0.19 um from the
  ptap row, so the latch and buffer rows moved down 45 nm.
- KLayout licon.15, which the sign-off's DRC deck does not run. The npc over the
  din drivers' gate contacts enclosed the dinb contact by 0.095 um, under 0.1 um;
  the npc now reaches 0.1 um past it.
- Periphery pitch. At 0.43 um poly pitch a gate contact does not fit beside a li
  strap in the next source or drain. Such contacts moved into widened regions
  (0.40 um) or onto the strips' outer sides, and the latch's complementary gates
  cross once in poly.
- First LVS. The buffer's p-source li was drawn above its contacts instead of over
  them, so the two fingers of XBP2 did not merge and vddp lacked two sources. The
  li now covers the contacts.
- IOcell balance. t ran beside the vss strap for its whole met3 run, but f ran
  beside vdda only down to the loads, so t carried 6.93 fF and f 5.60 fF. vdda now
  continues beside f to the sense row, which gives 6.93 and 6.66 fF.

Two asymmetries remain: the array cell's t carries 1.06 fF of wiring against f's
0.95 fF because of the jumper, and each side's P and N rails couple by 8.9 fF.

The hold bench probes cell nodes by their schematic names; signoff rewrites them
to the extracted column's flat names (xcol.xcell0_t), so ``benches/hold_post.py``
reads both forms.

Search logic through the flow
-----------------------------

``trim_search`` goes through the kit's stock ORFS flow on sky130hd by
``flow/run.sh``, with ``flow/config.mk`` and ``flow/trim_search.sdc``. Yosys
reads the same SystemVerilog through ``read_slang`` that Icarus runs in the
benches and in ngspice. The flow repairs both Liberty
corners at once (``CORNERS = slow fast``), and every run starts from an empty
``build/flow``.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Clock
     - 50 MHz on ``clk``, both edges in use
   * - Slow Liberty
     - ss, 1.60 V, 100 C
   * - Fast Liberty
     - ff, 1.95 V, -40 C
   * - On-chip derate
     - 5% (late 1.05, early 0.95) on every path
   * - Port delays
     - 4 ns in and out, buf_2 drive, 20 fF load
   * - Die
     - 80 by 80 um, hold and setup margins of 0.1 ns

We chose the two Liberty views as the kit's nearest to the outer ends of the
specification's supply and temperature ranges. The kit has no view at 1.62 V or
1.98 V, so the slow view sits 20 mV below the range and the fast one 30 mV
inside it.

After routing, ``benches/flow.py`` loads the routed database and its extracted
SPEF into OpenROAD's timer once for each corner, with one Liberty view and the
same SDC, and takes the worst of setup and hold slack. The command bench
``flow`` in ``signoff/portless_sram.toml`` runs it, and ``make flow`` runs it
outside sign-off.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Setup slack (ns)
     - 3.47
     - 4.94
   * - Hold slack (ns)
     - 0.85
     - 0.11
   * - Route violations
     - 0
     -

The worst setup path runs from the falling-edge ``preset_set`` register to the
``replica_preset`` output, which has half a period less the output delay. The
worst hold path at the fast corner runs from ``current`` to ``read0_pass``, and
it holds only by the repair margin. Without the derate the slow corner's setup and
hold slack are 3.58 and 0.91 ns. The detailed router's passes left 61, 37, 29 and
then 0 violations. The whole bench takes about two
minutes on one thread.

The reset testbench ``tests/trim_search_reset_tb.sv`` (``make test-reset``,
bench ``logic``) asserts reset with the clock running and the replica column
unknown, then applies a warm reset part-way through a search, a sleep and a
full search. Every output bit is sampled at both clock edges and a quarter
cycle after each, from the first assertion of reset. It printed
``reset_unknowns = 0``, and it printed 3 when ``code_read`` was left out of the
reset in a scratch copy of the RTL. The ``logic`` bench runs it after the
testbench around the model (see Logic bench).

Failures met on the way:

- Figure names. signoff matches a command's lines by the figure's own name, so
  a line ``flow.route_violations = 0`` was not read. The bench prints
  ``route_violations = 0`` and signoff adds the bench's name.
- The flow's own ``make lvs`` fails as installed and is not used. LVS of the
  logic is not part of these rows.

Model
-----

The model (``model/``) predicts a copy from a handful of block simulations at
the corner, in the terms of the hard-line copy (L. Hamouche, "Design of SRAM
for CMOS 32nm", doctoral thesis, 2011, chapter 4): the source's read current
unbalances the rails through their loads, the destination collapsed at
V_AXS_write takes a share of that signal, and once released it regenerates
towards the side the rails favour.

We assume:

- The rail signal is the sum of the P and N rail moves. It rises from the time
  the source line reaches 90% of its level, each rail with its own time
  constant, towards the static signal that the source gives on the loaded rails.
- In the search the opposing path starts with the row enable, through two gates
  from rp, while the source waits for its line. Its signal therefore rises from
  the enable and leads the source's wherever the line is slow (the low codes at
  ss and sf, -40 C, where the line reaches 90% only after wp closes).
- The collapsed destination is a linear stage. Its split at wp closing is the
  collapsed gain at that moment (read from the steady phantom current's trace,
  not at full collapse) times the rail signal, plus what is left of the preset
  after wp, counted signed because the collapse swings past the metastable point.
- After release the destination is a linear latch, tau dD/dt = D + g_h S(t),
  with the source and the opposing path still driving the rails. tau and the
  drive gain g_h are fitted together to the released split of the regeneration
  run, D = a exp(t/tau) - b. A copy succeeds when the latch ends on the copy's
  side, so the offset it survives is (g_w S_release + preset + g_h S_held) over
  (g_w + g_h), with S_held the drive weighted by exp(-t/tau).
- Offset and noise add in quadrature, in rail signal. The failure probability is
  the normal tail of the offset that the copy survives, for the worse of the two
  values. The 6-sigma signal is the mean offset plus six sigma, and the opposing
  current for it is that signal over the two rail loads.
- Read access is the clock to wp closing, the regeneration to a split of half
  the supply, the detection that opens q_en, and q_en to dout into 20 fF. q_en
  follows the timing replica, taken as a nominal copy; the slowest of 16 data
  columns (offset at the mean plus 1.77 sigma) may come later.
- A replica copy in the search passes when its reads beat the opposing path with
  the mean offset, at the read level 30 ns after the code step (the search's
  first read), and its writes when the IOcell's signal as a source exceeds the
  opposing path's. The array cell as a write destination does not collapse at
  the warm corners, so the write copy is not modelled as a linear stage.

Block simulations
   ``model/decks.py`` writes them and ``model/blocks.py`` reduces them. The
   column is built from ``portless_cell``, ``iocell`` and ``column_driver`` so
   that its rails can be reached, and the drawn column's wiring (rails and IOcell
   nodes, read from the extracted ``sram_column``) is added as kit MIM
   capacitors. The array cells' own wiring (about 1 fF a node) is left out.

   .. list-table::
      :header-rows: 1

      * - deck
        - gives
      * - generator
        - vr and vw at every code (both codes stepped up together)
      * - dc
        - rail loads against a phantom current, the read signal and read current
          against V_AXS_read, the IOcell's signal as a write source, the opposing
          path's signal
      * - transient
        - rail time constants from a current step, the destination's collapse
          from the preset and its collapsed gain at four write levels, the
          regeneration time constant, the array cell's collapse
      * - offset
        - 16 mismatched destinations (fixed seed 11), each collapsed from its
          preset; the split it keeps, over the collapsed gain, is its offset
      * - noise
        - ``.noise`` of the collapsed destination with the source conducting, on
          the sparse solver, at each of the four traced write levels; the output
          noise from 100 kHz to 100 GHz over the transimpedance at 1 MHz
      * - periphery
        - decoder, pulse generator and row drivers on line loads: wp opening and
          closing, the line rise at every code, the detection delay from the
          timing replica's decision to q_en, and the output latch delay

   The noise figure is an estimate from ``.noise``, not a transient noise run.
   The split noise of the collapsed destination at the top write level, where
   every copy is made, is the collapsed nodes' own noise, which the latch carries
   on exactly as it carries a split that the copy made. The model therefore refers
   it to rail signal through the decision's whole gain, the collapsed gain at wp
   closing plus the drive after release (g_w + g_h). Referred through the dc
   transimpedance of the deep collapse at the top level, it read 48 mV at ss and
   106 mV at sf, -40 C, more than the source gives, where the collapsed gain is a
   few hundredths.

Bench
   ``signoff sim signoff/portless_sram.toml model --corner tt_1v80_25c`` runs the
   blocks, the model, and one short macro run (``benches/model_macro.sp``, made
   by ``scripts/gen_macro_bench.py``: the search with trim_en high, then a
   write and a read of each value on row 5), whose read access comes from
   ``benches/macro_post.py``. The blocks take about 1.5 CPU minutes at tt and the
   macro run about 6.

Results
   From the model bench at tt (``build/signoff/model_tt``; blocks on the
   extracted column's wiring, model):

   .. list-table::
      :header-rows: 1

      * - figure
        - tt, 1.8 V, 25 C
      * - settled code (model; the macro settled at 1 too)
        - 1, V_AXS_read 1.304 V
      * - read current at that code
        - 18.5 uA, 151 mV of static rail signal
      * - rail loads P, N
        - 2.89, 5.06 kohm
      * - rail time constants P, N
        - 599, 782 ps
      * - collapsed gain at the top write code
        - 0.11
      * - regeneration time constant
        - 121 ps
      * - offset mean, sigma (16 samples)
        - 0.14, 9.1 mV
      * - noise sigma (estimate)
        - 13.6 mV
      * - 6-sigma signal, opposing current for it
        - 98 mV, 12.3 uA (the opposing path gives 95 mV)
      * - copy failure at the settled code
        - 10^-7.4
      * - read access (model)
        - 2.35 ns (2.30 ns in ``make model-sweep``, after the regeneration
          run's phantom current went from 0.5 to 2 uA, which gives 108 ps)
      * - read access, full macro bench on main (extracted column)
        - 2.51 ns

   ``make model-sweep`` writes the five corners into ``model/results/``
   (levels, read access against the code, copy failure over both levels, the
   replica's pass at each code for the logic bench, and the parameters). The
   table compares the sweep (``build/model2``: blocks on the extracted column's
   wiring, other blocks schematic; the figures are model) with the last
   sign-off macro run (extracted column, transistors) and the column bench
   (``signoff/sram_column.toml``, one drawn column with its replica, extracted).

   .. list-table::
      :header-rows: 1

      * - corner
        - read access, model, ns
        - read access, macro, ns
        - settled code, model
        - settled code, macro
        - settled code, column bench
      * - tt, 1.8 V, 25 C
        - 2.33
        - 2.51
        - 1
        - 1
        - 1
      * - ss, 1.62 V, -40 C
        - 8.42
        - 5.83 (``access_breakdown``: 5.36)
        - 1
        - 3
        - 2
      * - ff, 1.98 V, 85 C
        - 1.58
        - 1.77
        - 1
        - 1
        - 1
      * - sf, 1.62 V, -40 C
        - 7.95
        - 4.51
        - 1
        - 5
        - 4
      * - fs, 1.62 V, 85 C
        - none
        - 3.32
        - 1
        - 2
        - 7, trim_fail

   .. list-table::
      :header-rows: 1

      * - corner
        - offset sigma, mV
        - noise sigma (estimate from .noise), mV
        - regeneration tau, ps
        - drive gain g_h
      * - tt, 1.8 V, 25 C
        - 9.1
        - 9.6
        - 122
        - 0.24
      * - ss, 1.62 V, -40 C
        - 12.4
        - 48
        - 1580
        - 0.43
      * - ff, 1.98 V, 85 C
        - 9.5
        - 7.4
        - 65
        - 0.39
      * - sf, 1.62 V, -40 C
        - 10.5
        - 106
        - 743
        - 0
      * - fs, 1.62 V, 85 C
        - 8.2
        - 4.4
        - 156
        - 0

   The model meets the tt row (2.33 against 2.51 ns, 7% low) and is 11% low at
   ff. Away from the warm corners it still misses:

   - Read access at ss and sf is 44% and 76% long. The regeneration run's split
     stays near a common level of 0.6 V after release at -40 C and grows slowly
     at first, so no single exponential fits it; the joint fit with the drive
     gives 1.58 ns at ss and the drive gain reads 0 at sf. In a real read the
     drive is the read current (12 to 20 uA), not the run's 2 uA, and the release
     split is larger, so the latch leaves the slow region sooner than the model
     assumes.
   - The search settles at code 1 at every corner. With the opposing path
     leading the slow line, the split at wp closing is negative at the low codes
     at ss and sf, but the decision is carried by two terms the model cannot
     check: the preset's remainder, which in the collapse traces swings past the
     metastable point towards the copy (+0.6 to +46 mV), and the post-release
     drive. At -40 C the collapsed gain at wp closing is about 0.011, so the
     criterion there is a ratio of two small numbers. The collapse traces start
     from a fixed 100 ps edge and hold, not from the corner's own io_line, and
     the write copies are compared statically, so neither settles the codes the
     transistors need (first passing code 2 at ss, 4 at sf, 1 at fs).
   - The read level's own settling is not the cause: 30 ns after a code step
     every level is within 0.5 mV of its settled value at tt and ss.
   - At fs the periphery run at read code 3 never opens q_en, so the detection
     delay and the read access are missing there.
   - Referred through the dc transimpedance, the noise estimate was 48 and 106 mV
     at ss and sf and made the 6-sigma signal 301 and 640 mV, while the macro and
     the column read without error. Referred through the decision's gain (above),
     it is 1.7 mV at tt, 1.0 at ss, 1.6 at ff, 4.9 at fs and 34 mV at sf (``make
     model-sweep`` on the present design, model/results/parameters.csv). At sf and
     fs the fit of the regeneration gives no drive after release (drive_gain 0,
     since the fit keeps it at 0 or above), so the noise there is referred
     through the collapsed gain alone and sf's stays large.

What did not work
   - The short macro run of the model bench read 0xffff in every read after
     the search (16 bit errors), so its read access came out at the 20 ns
     period and read_access_error_pct at 88%. Each of its reads followed a
     write of the same word, so the IOcell already held the value read, and
     such reads failed on the drawn column (see Reads that leave the IOcell
     unchanged). The bench now times reads that flip every bit and counts the
     unchanged reads apart.
   - A vector named after a node (``let trim_done = ...``) replaced the node in
     the trace that ``wrdata`` wrote, so trim_done read as a constant. The
     deck's vectors now have names of their own.
   - A slip in ``portless_cell.spice`` alone (``tests/faults/cell_hold.patch``:
     the F pull-up's source on blfn) gives hold_margin_mv = 0 at ss, 1.62 V,
     -40 C with ``--schematic``, but in the models configuration the column is
     simulated from its layout, LVS then fails, the extracted column loses its
     net names and the hold bench stops on its ``.ic`` lines. That is a crash,
     which the fault check does not count. That slip was dropped for the one
     under Cell fault, below, which is drawn and netlisted alike.

Cell fault
   ``tests/faults/cell_hold.patch`` leaves the source of the array cell's T
   pull-down (XNT) without its two contacts to bltn, in
   ``cells/portless_cell.spice`` (the source on a net of its own, tn) and in the
   drawn cell alike. The column's LVS still matches and its DRC stays clean
   (``signoff run signoff/sram_column.toml --only drc,lvs`` on a patched copy).
   t then has no path down. Two entries in ``signoff/portless_sram.toml`` plant
   it:

   - ``spec:hold_margin``. In the sweep that forces f, t stays at bltp over the
     whole ramp, so the lobe with t low never forms and every unselected cell
     gives 0 mV. A cell holding 0 keeps t near 0 through the 100 ns copy and a
     cell holding 1 is not touched, so no row is lost, the read source keeps its
     data and the copy settles. With the patch the hold bench on the extracted
     column gave 0.00 mV and ``hold_lost_rows = 0`` in all 20 runs at ff and in
     all 20 at fs (``signoff sim signoff/portless_sram.toml hold`` on a patched
     copy).
   - ``cell_hold_model``. ``model/check.py``, run as ``signoff sim
     tests/cell_model.toml cell_model --corner tt_1v80_25c``, runs the model's
     transient deck at the top write level only (11 s) and compares the rail
     and regeneration time constants with the corner's row in
     ``model/results/parameters.csv``. It fails when one of them moves by more
     than 10%. With the patch the destination cell cannot pull t down, and the
     check stops with "cell model: figures moved from
     model/results/parameters.csv".

   Both entries were run with ``signoff run signoff/portless_sram.toml --only
   faults -j 2`` in a copy of the project whose configuration kept only these
   two faults and whose limits kept only the hold_margin row, because the check
   runs the whole spec once without the fault.

   Two other slips were tried and dropped, because the hold row stopped instead
   of giving a figure:

   - XPF's source on blfn. The cells holding 0 were left between states, with
     f near 0.97 V and t creeping from 0.29 to 0.53 V over the copy at ff,
     85 C. Both halves of their T inverters conducted, and bltp was still moving
     at the end of the copy, which the hold post treats as unsettled. At ss,
     85 C and at fs the same rows lost their value.
   - XNT's source on bltp. At fs, -40 C the cells holding 0 were again left
     between states, and the read source lost its data in half the samples.

   A row that lost its value in the copy holds nothing, so ``benches/hold_post.py``
   gives it 0 mV and prints the count (``hold_lost_rows``, and
   ``read_lost_rows`` and ``write_lost_rows`` for each copy). Unsettled rails or
   lines, a read source that lost its data and a bad sweep still stop the post.

Logic bench
-----------

``tests/trim_search_tb.sv`` runs ``trim_search`` in Icarus against a replica
column that passes or fails each code as the model says. The model's table,
``model/results/replica_pass.mem``, has one row of eight codes for each corner
(tt, ss, ff, sf, fs), leftmost code 7. At a code that the table fails, a read
leaves the IOcell at its preset, so the search sees the copy fail. The
testbench and the reset testbench share their ports and instance through
``tests/trim_search_tb.svh``. ``make test-logic`` rebuilds both images from the
RTL on every call and runs them, and the ``logic`` bench of
``signoff/portless_sram.toml`` runs that target. It prints ``failures`` (failed
checks over every case), ``worst_cycles`` and ``reset_unknowns``, and stops non-zero only when a testbench or the table cannot
be run.

Every case checks:

- the settled code, which is the first passing code plus the guard step,
  saturating at 7, or code 7 with ``fail`` when no code passes. A sleep seen at
  the edge that ends the second read of a code, after the next code has been
  presented, loses that read, and the search goes on from the presented code.
  The testbench sees this from the outputs and then counts only codes from the
  presented one up
- ``done`` with ``busy`` low, and no output moving after it
- at most 40 cycles from the start to ``done``, counted from the first rising
  edge that sees ``trim_en`` high
- no step down of the code while the levels are on (``rst_n`` high, ``sleep``
  low)
- until ``trim_en`` has been seen at a rising edge: ``busy`` low, code 0 and no
  replica write
- the sequence: outputs move at falling edges only, a preset only in a write
  cycle, no write while the pulse generator wakes, and a restart after sleep
  from a first write (a 0) at the code presented when sleep was seen

.. list-table::
   :header-rows: 1

   * - Cases
     - What varies
   * - Each corner of the table
     - ``trim_en`` tied high, then raised after edge 5 (same code and cycle count)
   * - Every first passing code
     - 0 to 7, and no passing code
   * - Sleep at every cycle
     - after edges 1 to 38, one or three cycles long, 2 or 12 ns after the edge,
       on five pass-from tables and the five rows of the table
   * - Sleep and reset
     - sleep over the reset release, a 40-cycle sleep, warm reset at cycle 17
       and 30
   * - ``trim_en``
     - raised after edge 1, 11 or 21; dropped 1 to 41 edges after the start;
       raised during sleep; low again after a warm reset; a pulse seen by a
       falling edge only

The table is read line by line before ``$readmemb`` loads it, because
``$readmemb`` takes a short row or an extra row without a word. A missing
table, a row of 7 digits, a digit 2, 4 rows, 6 rows or a comment below the rows
stops the run with a message. ``make test-rtl`` (part of ``make test``) runs the
testbench on two stand-in tables, ``tests/cases/logic_standin_*.mem``, compares
each corner's settled code and cycle count with the ``.expected`` file beside
it, and checks that every ``tests/cases/logic_garbled_*.mem`` is refused with
the message its first line names.

The model's table is not in the tree yet, so every figure below is from the
stand-in ``tests/cases/logic_standin_mixed.mem`` (tt passes from code 2, ss from
5, ff at no code, sf at 2, 3 and 5, fs at 7 only). ``make test-logic
REPLICA_TABLE=tests/cases/logic_standin_mixed.mem`` ran 1573 cases and printed
``failures = 0``, ``worst_cycles = 37``, ``listed_misses = 50`` and
``reset_unknowns = 0``. The settled codes were 3, 6, 7 with ``fail``, 3 and 7,
in 17, 29, 37, 17 and 37 cycles. ``signoff sim signoff/portless_sram.toml
logic``, in a copy of the tree with that stand-in at the model's path, printed
the same figures and met both rows. The bench has not run on the model's table.

The first run of this testbench found two faults in the RTL, both repaired:

- A sleep that rose early in a cycle and lasted one cycle let the code step
  down after it had ended. The rising edge that saw sleep set the code back to
  the code under test, and the falling edge showed it 8 ns after sleep had
  fallen, with the generator enabled again (49 cases with the stand-in table,
  for example code 2 to 1 with tt's row and sleep after edge 11). The sleep
  step now keeps the presented code and makes it the code under test, so the
  code never steps down. A sleep over the second read of a code skips that
  code, which can leave the result one code higher.
- ``busy`` followed ``trim_en`` directly at a falling edge, so a pulse from 3
  to 15 ns after a rising edge raised ``busy`` for one cycle although no rising
  edge saw ``trim_en`` and the search did not start. The row decoder gave that
  edge to the search, and a user write there was lost. ``busy`` now follows
  the registered enable, one falling edge after the rising edge that sees
  ``trim_en``.

The fault ``tests/faults/logic_guard.patch`` removes the guard step: the
passing branch sets ``plan_code`` back to the code under test. In a patched
copy, ``make test-logic`` on the same stand-in printed ``failures = 15103``
(tt and sf settled at 2, ss at 5), and ``signoff run --only faults`` in a copy
with the stand-in at the model's path reported the fault caught by
``spec:logic_bench``.

First cut
=========

Runs before the array
---------------------

One-cell leakage
   ``benches/cell_leak.sp`` holds one cell with its rails tied to the supplies and
   its access gate at 0. At ff, 1.98 V, 85 C it draws 0.014 nA from the P rails
   (0.004 nA at typical), against the 1.3 nA a cell that the budget allowed. The
   long-channel pull-ups and access device are what make it that small.

Stored-bit polarity
   ``benches/column_copy.sp`` writes 1 through the IOcell into row 0 of one column,
   presets the IOcell to 0 and reads row 0 back, at typical with the lines driven
   from bench sources. Row 0 ends with t high, the IOcell with f high, and dout
   high. The stored bit is therefore the cell's t node and the IOcell's f node, as
   the plan has it.

Cell characterisation
   ``benches/cell_dc.sp`` sweeps the access gate of one cell holding 1 with its
   rails at the supplies. With the pull-ups at 0.42/0.5 um and the access device
   at 0.42/1.2 um, the read current peaks at 16.5 uA near 1.36 V at typical and
   the cell collapses near 1.6 V (0.89 VDD). The collapse is set by the pull-up's
   saturation current, so it moves with the pfet threshold: 1.2 V at ss, 1.62 V,
   -40 C and above the supply at fs, 1.62 V, 85 C. The write level can then not
   collapse a cell at the hot corners, which is open for the corner work.

Port changes from the plan
--------------------------

.. list-table::
   :header-rows: 1

   * - block
     - change
     - reason
   * - column_driver, sram_column
     - ``stiff`` is replaced by ``oppose``
     - stiffening the replica's loads by 4 measures the copy against the replica's
       own offset, so the search can settle where the data columns have little
       margin; the opposing path holds every replica copy to a fixed signal
   * - pulse_generator
     - takes ``rst_n``, ``sleep`` and ``replica_preset``; ``en`` is an output
     - some block must form en (rst_n and not sleep) for the generator and the
       hold-off, and the replica IOcell's preset must be timed from the delayed
       clock, which only the pulse generator has
   * - row_decoder
     - ``trim_addr`` is four ports, ``trim_addr0`` to ``trim_addr3``
     - it is a 4-bit bus
   * - trim_search
     - takes ``sleep``
     - the search must hold while the levels are clamped, and repeat the code it
       was testing

Failures and fixes
------------------

Opposing signal too large for the read current
   The first opposing path in the replica column drew 7 uA (about 85 mV on a rail
   load). Reads of the replica failed at every read level, because the source's
   read current is capped near 10 to 12 uA by its long pull-up, and the source's t
   node settles slowly. The path was lengthened to 2.5 um (4.5 uA, 55 mV), and
   reads then pass from 1.2 V at typical. The 55 mV is below the 6-sigma target of
   90 mV, which is open.

Bench artefact at power-up
   With ``uic`` the rails started near 0.4 V and the first write copied while they
   were still rising. The bench now starts from an operating point with the cell
   states set by ``.ic``.

Collapse detector tripping at the metastable point
   The timing replica first sensed its destination's f node with a low trip point
   (0.55 V). The collapsed node settles at 0.72 V, so the detector tripped late or
   not at all, and wp stayed open 2.6 ns. The detector now senses the t node
   falling through about 1.0 V, and wp closes 1.6 ns after it opens.

wp reopening at the falling edge
   At the falling clock edge the collapse latch cleared before the delayed start
   signal fell, so wp rose again for a few hundred picoseconds. wp is now gated by
   the undelayed start as well, and both seen-latches and the replica preset are
   cleared from the delayed clock, after the start has fallen.

Read start too late
   A delay chain of four inverters at L = 0.8 um put the read start 2 ns after the
   clock edge. It is now four inverters at L = 0.25 um, about 0.9 ns, which still
   leaves the decoder's 0.33 ns.

Macro bench too slow
   The first full macro run at typical was stopped by its 40-minute limit with no
   figure. It took 20 ps steps throughout, because ngspice caps the step at
   the print step, and the XSPICE devices of the search cut trtol from 7 to 1. The
   decks now print at 0.5 ns and set ``xtrtol=7``, which halved the time points of
   a 130 ns trial (3333 to 1574). A relative tolerance of 3e-3 halved them
   again (to 662), and the whole macro bench then ran in about 35 CPU minutes a
   corner, still over the 20 minutes budgeted.

Search logic
   At first the search ran twice a cycle in ngspice. The input bridge's band
   between its two thresholds gave an unknown state at every edge, and Verilog
   counts both 0 to x and x to 1 as rising edges. The bridge now has one threshold
   at half the supply.

   If sleep was first seen at the edge right after the initial write of 1, the
   restart skipped that write, because the cycle that began under sleep was still
   recorded as the write. A cycle that starts with sleep high is now recorded as a
   wait.

   In Icarus 13, ``$isunknown`` on a concatenation returned 1 with every bit known.
   The testbench applies it to a packed vector of the outputs instead.

Row decoder and driver
   A run stopped with a too-small time step at a clock edge, with trapezoidal
   ringing on the clock node. The decoder bench uses Gear integration.

   Decode took 0.435 ns at typical, because the predecoders drove a fanout of
   about 7.5 and the address complements came one inverter late. A second slave
   latch per flip-flop, fed from a buffered master, and wider predecoders brought
   it to 0.33 ns.

   The first row driver (43 devices, with an interlock between its switch gates
   and sensed break-before-make) cost a fifth of the macro's devices and fell in
   0.46 ns. It was replaced by one three-input gate per switch and a two-nfet
   pull-down in series (16 devices). The decoder bench then gives a line rise of
   0.20 ns, a fall of 0.24 ns and a turn-off kick of 149 mV at typical, with no
   decode error and vr never joined to vw. The read switch still rises in about
   1 ns at ss, 1.62 V, -40 C for a level of 1.10 V, against 0.6 ns, which is open.

V_AXS generator
   With the follower input's well on its source, clamping the level in sleep
   forward-biased that device's drain junction and let about 240 uA flow into the
   clamp. The wells of the input and shift devices are now on vddp, which still
   cancels the body effect because tap and level are about equal.

   A diode at the follower's internal node cut the loop gain to the mirror ratio.
   It was removed, and the second device made smaller.

   A binary-tree tap multiplexer glitched through higher codes when several bits
   changed, and its floating nodes dumped charge on the follower's gate. The
   follower sinks only its bias, so the overshoot took 50 to 80 ns to decay. Each
   tap now has its own decoded switch with late turn-on, a diode-connected shift
   device and a trickle current; the worst step at ss went from 82 ns to 12.5 ns.

   Wake-up still takes 65 ns at typical and about 100 ns at ss, against 40 ns. The
   bias node charges only from the 3 uA string current through the capacitance of
   the sixteen trickle devices, and the follower slews its 3 pF slowly. That row is
   open.

Hold bench
   With node sets on only four cells, the operating point went through gmin
   stepping and left every cell metastable. Every cell now has ``.ic`` values;
   node sets were dropped because they are enforced at every later operating point.

   A 20 ns copy had not settled at ss and 85 C, because the collapsed source drifts
   for tens of nanoseconds. The held copy now runs 100 ns.

   At read code 7 (1.64 V at typical) the source cell itself collapses, so the
   held copy moves the rails by only a few millivolts and the margin is optimistic
   against a copy whose source keeps its data. The read taps are higher than this
   cell allows; moving them down is part of the corner work.

src_row of the wrong polarity
   The first macro-level run of the search ended with trim_fail at typical. In a
   write both the IOcell line and row 0 went to vr, and in a read no line rose,
   because the pulse generator's src_row was we_q through two inverters instead of
   its complement. src_row is now the complement of we_q, so rows are the source in
   a read and the IOcell line in a write. The pulse-generator bench had checked rp,
   wp and q_en but not src_row.

Control-block comparison read as a redirect
   ``let trim_code = (code0 > vdd / 2)`` in a ``.control`` block stopped ngspice
   with "ambiguous output redirect", after the whole transient had run. The decks
   use ``gt``.

Timing replica falling back to its preset
   In the macro, vw sags to about 1.70 V when the lines switch on, and the replica
   destination was released at dt = 0.77 V, before it had fully collapsed. Its copy
   then fell back to the preset state, regeneration was never seen, and q_en never
   opened, so every read returned the previous word. The collapse latch is now set
   through a short delay, so wp stays open until the destination sits at its
   metastable point, and regeneration in either direction ends rp and opens q_en.
   The replica thus times every copy but decides none. The preset's own swing then
   set the regeneration latch for a moment while the delayed clock was low, so that
   latch is gated by the delayed clock as well.

First macro runs
   The first ``signoff run`` gave, read with ``benches/macro_post.py``: no bit
   error at tt, ff and fs, with read codes 1, 5 and 4; at ss and sf every read
   fails and the search ends at code 7 with trim_fail. At -40 C the cell collapses
   near 1.2 V, and the lowest read tap at the line is 1.13 to 1.22 V, so every read
   code upsets the source. The read taps and the cell's collapse threshold must be
   moved together, which is the corner work. Read access is 7.6 ns at tt, because
   the long-channel destination takes about 1.6 ns to collapse and 2 to 3 ns to
   regenerate, and the energy per read is 8.4 pJ at tt, against 4.0. That run's
   ngspice control blocks then stopped on a comparison against ``vdd``, which is
   a parameter and not a vector there; the decks now take the supply from
   ``v(vddp)``, and the figures above were read from the traces it had written.

Follower out of regulation at fs
   The ``.ci/run`` on a clean clone found that at fs, 1.62 V, 85 C the write
   follower at code 6 has a loop gain of -0.6 dB at dc, so the generator bench
   finds no unity-gain crossing and prints no phase margin. The follower has no
   headroom left at that code and supply. The row is open.

Goals on bench figures
   The locked goal on ``macro.bit_errors_untrimmed`` reads as not measured,
   because the goals check sees only the rows' figures. The macro bench prints the
   figure through its post script; the goal stands in ``signoff/pending`` as a tool
   row, and the project's own goals on the copy charge, the pulse widths and the
   settled code were dropped for the same reason. The bench still prints them.

Code 0 before the search
------------------------

The macro bench writes and reads the checkerboard at code 0 before the search,
so that the bit errors before and after it can be set side by side. This pass
used to come from a plusarg that held the search idle in simulation, which the
synthesised netlist did not have. The search now waits for a product input,
``trim_en``:

- While ``trim_en`` has not been high since reset, the search stays in its wait
  step with ``busy`` low and ``code_read`` at 0, and the array is the user's at
  code 0.
- The first rising edge that sees ``trim_en`` high starts the search, with the
  usual hold-off. From then on ``trim_en`` is ignored until the next reset, so a
  re-trim (after a large temperature change, say) is a pulse on ``rst_n``.
- A user who wants the search at once ties ``trim_en`` high.

The macro bench raises ``trim_en`` a quarter of a cycle after the rising edge of
the last untrimmed read. The search's steps then come at the edges that the
plusarg gave; busy, which follows the registered enable, rises one cycle later,
in a cycle with no access. Every
other bench ties it high through 1 kohm.

Reads that leave the IOcell unchanged
-------------------------------------

A read whose value equals what the IOcell already holds fails on the drawn
column at tt, ff and fs, and passes at ss and sf. We found it in the
model bench's short macro run, which first read a row straight after writing
it (the write leaves the written word in the IOcells): every bit that held 0
came back as 1. These runs followed (tt, 1.8 V, 25 C):

- A trace of that first run (design run, extracted column in the macro). After
  the search the idle cycles read one row again and again, and dout toggled at
  every read. The macro bench's own trace of the last sign-off run toggles the
  same way between the search and its first write, where the idle cycles read
  row 15 of the checkerboard again and again: both values fail there.
- An access-breakdown deck with the sequence write row 0, write row 1, read 0,
  read 0, read 1, read 1, read 0, read 0 (bit 0 of row 0 is 0, of row 1 is 1;
  rows 2 to 15 hold 0 from their initial state), at a fixed read code. With the
  extracted column at codes 1 and 3, the second read of row 0 returned 1 each
  time, and both reads of row 1 were right, so a background of zeros tips the
  failure to the 0s. With the schematic column at code 1 every read was right.
  At the other corners, at the code each one's search settled at, the second
  read of row 0 failed at ff (code 1) and fs (code 2), and every read was right
  at ss (code 3) and sf (code 5). At fs the schematic column failed them too,
  and there every read toggled the IOcell whatever the cell held.
- The same extracted deck with every capacitance on the IOcell's t and f made
  equal between the two nodes (a copy of the extracted netlist). The second
  read of row 0 still failed, so the IOcell's own wiring is not the cause.

The checkerboard of the macro, critical-column and column benches changes
every bit of dout at every read, and the search presets the replica IOcell
against the value it reads, so no sign-off bench makes such a read. The
function rows, which name the checkerboard, are met, but the macro is not fit
for general data until this is repaired.

Traces of the deck above (tt, code 1, rails and IOcell nodes of column 0 saved)
show the cause. As the IOcell collapses, its own current runs from the rails of
its old value through XAX to the other side, for t = 1 from bltp through t and
f into blfn, as a source cell holding that value would. The copy inverts, so
the rails then ask for the other value. In the second read of row 0, blfn stood
190 mV above bltn 0.2 ns after io_axs rose and bltp 75 mV below blfp. The push
died away about 0.5 ns after io_axs rose, but wp had closed by then with f 30
to 50 mV above t, and the source's own 10 to 30 mV came too late. In a read
that flips the IOcell the same push helps, which is why the checkerboard
passes. At fs (with XAX at L 0.15, below) a split of about 100 mV towards the
wrong side stayed on the collapsed IOcell while wp was open, even after the
rails had turned: XAX has its source at the collapsed level near 0.7 V, and
with that body effect it has little more conductance than the latch has gain
there.

The model bench keeps both kinds of read. Its timed reads flip every bit, and
it prints the errors of its unchanged reads as ``same_value_errors_macro``.

A longer read pulse, tried and withdrawn. The slow corners, whose read pulse
is longer, passed the unchanged reads, so we gave the read timer three slow
gates and a fast inverter instead of two slow gates. The deck above, at the
read code each corner's search settled at, on the extracted column, gave
(design runs, schematic periphery):

.. list-table::
   :header-rows: 1

   * - corner, read code
     - unchanged reads, two gates
     - wp, three gates
     - unchanged reads, three gates
   * - tt, 1
     - the 0s fail (wp 0.52 ns)
     - 0.77 ns
     - right
   * - ff, 1
     - the 0s fail
     - 0.59 ns
     - right
   * - ss, 3
     - right (wp 0.81 ns)
     - 1.18 ns
     - right
   * - sf, 5
     - right
     - 1.11 ns
     - right
   * - fs, 2
     - the 0s fail
     - 1.01 ns
     - the 0s fail

The model bench on the three-gate timer gave ``same_value_errors_macro = 0``
at tt, with the macro's read access at 2.70 ns. But the macro bench at ss,
1.62 V, -40 C (``signoff sim``, extracted column) read in 6.145 ns against the
6 ns limit, with 0 bit errors: the longer pulse lets the replica pass at a
lower code, the search settled at code 2 instead of 3, and the source line at
code 2 rises slowly there. (``access_breakdown`` runs at a fixed code 1 and
showed dout 5.28 ns against 5.36, which hid this.) At fs the same macro bench
gave 3.56 ns and 0 bit errors, but the unchanged reads still failed there, also
with four gates (wp 1.25 ns, and 6.13 ns at ss in ``access_breakdown``). The
timer is back at two gates. A repair has to keep the replica's test as hard as
the data columns' reads at the fast corners without lowering the code at ss,
for example a replica pulse of its own, and needs the IOcell resized for fs.

A stronger access device, the second attempt. XAX in the IOcell is as wide as
the core holds (3.0 um between the pull-down drains), so its length went from
0.3 to 0.15 um, twice the conductance. The timing replica's copy of it and the
IOcell line's loads in the benches followed. The drawn column stayed DRC and
LVS clean (a design run of the column configuration's signoff run, with the
three-gate timer of the third attempt in its periphery, 0 bit errors at all
five corners). Design runs on the deck above, with the device edited in the
extracted netlist, at the code each corner's search had settled at, gave the
first row of the table below. tt was repaired and ss and sf stayed right. But
the macro bench at ss, 1.62 V, -40 C (design run, the same edited netlist in
every column's place) went wrong in the search: its replica passed no code
below 6 against the opposing path, the search settled at code 7, and the reads
there gave 144 bit errors. We did not trace this run. A likely cause is that a
copy which flips the IOcell loses part of the help of the IOcell's own push
when XAX forgets faster, so the replica's test at ss became harder than its
opposing path was set for. Withdrawn.

A stronger access device with a longer pulse, the third attempt. With three
slow gates in the read timer as well, the deck gave the second row, and XAX at
W 6, L 0.15 (four times the old conductance, which the core cannot hold without
being redrawn) with three gates the fourth (the third has W 6 with two gates).
The macro bench at ss settled at code 2 in both cases and read in 6.30 ns (L
0.15) and 6.07 ns (W 6), against 6 ns, as in the first attempt. Withdrawn.

.. list-table::
   :header-rows: 1

   * - XAX, read timer
     - tt, 1
     - ff, 1
     - fs, 2
     - ss, 3
     - sf, 4
   * - L 0.15, two gates
     - right (wp 0.48 ns)
     - the 0s fail (0.35 ns)
     - the 0s fail (0.65 ns)
     - right (0.77 ns)
     - right (0.67 ns)
   * - L 0.15, three gates
     - right (0.71 ns)
     - right (0.51 ns)
     - the 0s fail (0.89 ns)
     - not run
     - right (0.99 ns)
   * - W 6, L 0.15, two gates
     - right
     - the 0s fail
     - the 0s fail
     - right
     - not run
   * - W 6, L 0.15, three gates
     - not run
     - right
     - right (0.85 ns)
     - not run
     - not run

At fs the unchanged reads with XAX at L 0.15 also failed at codes 3 and 4 (two
and three gates), one of the deck's three unchanged reads failed with four
gates (wp 1.06 ns), and all were right with five (1.17 ns). W 9 with two gates
still failed at ff and fs. A fixed shortest pulse from a high-resistance poly
resistor and a MIM capacitor, tried in place of the third gate, gave 0.62 ns at
ff but 1.41 ns at ss, since the resistor slows down at ss and -40 C much as
the gates do.

The design is back where it was before the second attempt, and the row stays
open with its best figure, 16 of 32 unchanged bits wrong in the model bench's
macro run at tt. A repair needs three things at once: wp long enough at ff and
fs (about 0.5 and 1.2 ns with XAX at L 0.15) without lengthening it at ss, a
stronger XAX than the core now holds, and the replica's opposing path set again
for the weaker help a flipping copy then gets. A read timer that follows the
rails' own settling instead of gate delays, and an IOcell core redrawn with a
second access device, are the next things to try.

Benches that read as a user does, and CI time
---------------------------------------------

The macro, critical-column and column benches used to read the checkerboard in
row order, so every read flipped every IOcell and none of them made the read
that fails above. The access benches now read each row twice in a row and read
words straight after their own write, and their patterns start at
``trim_done`` instead of after a fixed window of 38 search cycles. The figures
below are design runs (``signoff sim signoff/portless_sram.toml``, folders
build/signoff/macro_CORNER and so on, extracted column in every column's place,
schematic periphery) on this machine, with other work sharing its cores.

Schedules
   Each pattern (checkerboard, then inverse) takes 48 cycles after the search,
   as the write pass and the two read passes did:

   - rows 0 to 13 are written;
   - row 12 is read twice; the first read flips the IOcells, which hold row 13's
     word, and sets dout to row 12's word;
   - row 15 is written and read twice, then row 14. The first read of each finds
     the IOcells holding its own word while dout holds the other word, so this
     unchanged read moves every bit of dout and is timed. Row 14 is the row
     written last;
   - rows 1, 0, 3, 2 and so on to 11, 10, then 13 are read twice each. Every
     first read follows a pair of the other word, so it flips every IOcell and
     every bit of dout, and every second read leaves both unchanged.

   The leakage and retention benches read each row twice after the sleep, so that
   the first read after the wake flips the IOcells and the second leaves them (16
   cycles more each). In design runs (``signoff sim``, extracted column) the leakage
   bench at ff read 17.78 nA and no wrong bit after sleep, and the retention bench at
   tt read no wrong bit, in 12.0 and 11.7 CPU minutes with the two run side by side.

   The critical column runs the same two patterns on the far column. The pass
   at code 0 before the search is now rows 0 and 1 only: both written, row 1 read
   twice straight after its write, then row 0 twice (6 cycles instead of 32).
   The model bench's macro run writes rows 5 and 6, reads row 5 twice, writes row
   6 again and reads it twice while dout holds row 5's word (7 cycles, as
   before). Its unchanged reads now count in ``bit_errors``, which
   ``model/bench.py`` refuses when it is not 0; ``same_value_errors`` is gone.
   That run still gives the search a fixed 21 cycles, because the model bench
   places only the search's image beside its own ngspice run.

Bench sequencer
   ``scripts/gen_macro_bench.py`` types out a state table for each sequenced
   bench (``benches/NAME_sequence.in``), which an XSPICE ``d_state`` steps at
   each falling clock edge. Before the search a step drives the next rising
   edge, so the steps keep time with the clock from reset. The waiting step
   already drives the first access after the search, because ``busy`` gives
   the decoder back at the same falling edge where ``trim_done`` rises, before
   the sequencer can see it. A cycle with no access repeats the last one. The
   signals we, addr, din and sleep leave through dac bridges with 150 ps edges
   and the 1 kohm resistors. In the retention bench a further output with 20 ns
   edges takes the array supply (a B source) to ``vdd_retention``, and the bench
   prints the supply halfway through (0.9 V at tt in a check of the sequencer
   and supply alone). A last output, the end marker, rises a cycle after the
   last access, once its dout has been sampled.

   ngspice stops at the marker (``stop when``). A transient sized for the
   search's worst case would add the unused search cycles: 29 at tt and ff, 25
   at fs and 21 at ss and sf, about 3.5 CPU minutes at tt.

   ``benches/macro_post.py`` places the accesses after the search from the first
   rising clock edge after ``trim_done`` in the trace, and refuses a trace whose
   end marker is missing or more than half a cycle from where the schedule puts
   it, as well as a missing, short or garbled trace. It marks a read as
   unchanged when the access before it wrote or read the same word, times every
   bit of dout that the read moves, and prints the unchanged reads' worst time
   and bit count apart (``read_access_unchanged_ns``, ``bits_timed_unchanged``).
   ``read_energy_pj`` comes from the 26 reads that flip every IOcell and every
   bit of dout (16 such reads before), and ``read_energy_unchanged_pj`` from the
   second reads of those pairs.

Results of the new decks
   .. list-table::
      :header-rows: 1

      * - corner
        - read code, search cycles
        - bit_errors
        - bit_errors_untrimmed
        - read_access_ns; of unchanged reads
        - bits timed; unchanged
        - CPU min
      * - tt, 1.8 V, 25 C
        - 1, 9
        - 512
        - 16
        - 20 (wrong bits count a period); 20
        - 536; 288
        - 14.8
      * - ff, 1.98 V, 85 C
        - 1, 9
        - 512
        - 16
        - 20; 20
        - 536; 288
        - 14.9
      * - fs, 1.62 V, 85 C
        - 2, 13
        - 512
        - 24
        - 20; 20
        - 536; 288
        - 14.4
      * - ss, 1.62 V, -40 C
        - 3, 17
        - 0
        - 0
        - 5.78; 5.78
        - 480; 64
        - 20.0
      * - sf, 1.62 V, -40 C
        - 3, 17
        - 0
        - 0
        - 4.53; 4.53
        - 480; 64
        - 25.3; 28.3 in a repeat, with more load on the machine

   The repeat at sf gave the same figures to the last digit. At ss and sf the
   worst timed bit is an unchanged read. At tt, ff and fs every
   read that finds the IOcells holding its word toggles all 16 of them, both
   values, so half of the 64 reads after the search are wrong: the unchanged
   read of each pair, and after it the next pair's first read, which then finds
   its own word in the IOcells as well. The unchanged reads of the pass at code
   0 fail too: at tt and ff their 0s read as 1, as in the model bench's run, and
   at fs the second read of row 0 toggled all 16 bits. The read energy at tt is
   7.18 pJ (7.19 before). At ss, where every read is right, a read that flips
   everything takes 6.32 pJ and an unchanged read 5.39 pJ.

   The critical column without mismatch at tt (``--samples 0``, since ``signoff
   sim`` takes 0 samples or 2 and more) settled at code 1 and read 32 bits
   wrong, in 3.4 CPU minutes. The leakage bench at ff read 17.8 nA and no wrong
   bit after sleep (7.3 minutes), and the retention bench at tt read no wrong bit
   (7.5 minutes). The model bench at tt stopped on its macro run, which read 16
   bits wrong (6.0 minutes for the blocks and the run).

Where a macro run's time goes
   From a run of the old deck at tt with ``rusage`` at each phase's end
   (build/signoff/profile_tt), and the new deck's trace at tt:

   .. list-table::
      :header-rows: 1

      * - phase
        - old deck: cycles, time points, iterations, CPU s
        - new deck: cycles, time points
      * - netlist load
        - 18 s
        - 18 s
      * - operating point
        - 188 iterations, 63 s
        - 87 iterations, 29 s
      * - reset and hold-off
        - 4, 421, 1763, 15
        - 4, 376
      * - pass at code 0
        - 32, 5120, 26280, 230
        - 6, 765
      * - search
        - 9, 1466, 7256, 70
        - 8, 1048
      * - rest of the fixed search window
        - 29, 4104, 19127, 171
        - none
      * - both patterns
        - 96, 14804, 73931, 667
        - 96, 12190 (accepted points)
      * - whole run
        - 170 cycles, 20.5 CPU minutes
        - 115 cycles, 14.8 CPU minutes

   A cycle costs about 125 time points of 5 Newton iterations each, 7.2 s at
   tt. The matrix load (model evaluation) is 71% of the analysis time, and about
   a fifth of the points are taken at the 0.5 ns step limit in the quiet
   half-cycles. The cold corners cost more a point over the whole run: 78 ms at
   ss and 92 ms at sf against 61 ms at tt, with 125 to 135 points a cycle. A
   step limit of 2 ns, tried on the critical column at sf, saved 4% a cycle but
   moved its search from code 4 in 21 cycles to code 3 in 17, so it was
   dropped.

CPU minutes of CI
   signoff writes a run's ``.log.cmd`` file before the run waits for a free
   core, so ``scripts/bench_times.py`` used to count that wait as CPU. It now
   times a run from the making of its log (the file system's birth time) to the
   log's last write. Two critical-column samples run one at a time took 527 s of
   user and system time by GNU time, and 252 s and 274 s from their logs' births,
   where the old count gave 252 s and 526 s. The figures before, from the last
   clean-clone CI runs on 8 shared cores, were counted the old way and may hold
   such waits. The figures after are runs of single benches on this machine, or
   estimates where said.

   .. list-table::
      :header-rows: 1

      * - group
        - before
        - after
      * - macro, 5 corners
        - 146.6 (27 to 38 a corner); 20.5 at tt on this machine
        - 89.4, measured
      * - critical_column, 10 samples
        - 62.8
        - 44, from 2 mismatch samples at tt (4.4 a sample; 3.4 without mismatch)
      * - leakage, retention
        - 22.5
        - 14.8, measured
      * - hold, generator, model, logic, flow
        - 22.7
        - about 24: hold 80 runs of 5 to 7 s (at ss), generator 5 runs of about
          1.5 (at ss), model 6.0 (at tt), flow about 2, logic under 0.1
      * - faults
        - 21.4
        - about 20: the hold row and the generator row again (about 9 and 8),
          the cell model twice (about 3), the logic bench
      * - the drawn column's configuration
        - about 30
        - 15, planned with a bench of its own, not measured here
      * - set-up and tests
        - about 1
        - about 1
      * - total
        - 286 to 339
        - about 208

   The projected total is about 28 minutes over the 180 allowed. The macro
   takes 14 of them: its cold corners take 20 and 25 minutes against the 15
   aimed at, the pattern cycles are fixed by the rows, and the search at ss and
   sf takes its 17 cycles. The critical column takes 9: its 96 pattern cycles
   cost 2.3 s each under mismatch at tt. The hold, generator, model and fault
   runs, which this work did not change, take about 9 more than their lines,
   and the set-up and tests about 1 of the 5 minutes that the lines leave below
   180.

   ``.ci/run`` now prints the CPU minutes of each bench and check from the run
   logs, the user and system time of each configuration's ``signoff run`` and
   of the set-up and tests from GNU time, their total, and the wall time.

Failures and fixes
   Two Icarus images in one ngspice process fail: the second d_cosim instance
   stops with "This VVP simulation has already run and can not be reused",
   because the Icarus shim loads ``libvvp`` once a process and it holds one
   simulation. One image holding
   ``trim_search`` and a sequencer cannot reach the bench either, since the
   macro's own d_cosim instance sits inside ``portless_sram`` with 13 outputs
   and d_cosim drops every further output of its image. The sequencer is
   therefore a ``d_state`` table, which needs no image and no build.

   The first sequenced run stopped at ``v(sequence_end) > 0.5``, so the trace
   ended with the marker below half the supply and the post script refused it.
   The stop level is now ``half_supply``, set from ``{vdd/2}`` by ``.csparam``.

   The macro's operating point spent 100 iterations in a plain Newton attempt
   that failed, then 88 in gmin stepping (64 s at tt, 70 s at ss). With
   ``noopiter`` it goes to gmin stepping at once and reaches the same node
   voltages in 30 s at tt and 32 s at ss. In the critical column it saves 2 s.

   At tt, ff and fs the macro reads 512 bits wrong, the failure of the section
   above, now seen by the sign-off's own rows. The fix is in the design, not in
   the benches.

   Two mismatch samples of the critical column at tt gave the same figures (32
   wrong bits, code 1, and 20 ns for read access, since a wrong bit counts a
   whole period), and the sign-off then called the row not measured, because
   nothing showed that mismatch acts. The bench now also prints ``rp_ns`` and
   ``wp_ns`` of one flipping read, as the macro bench does; the replica's read
   pulse moves with mismatch in every sample.

   The search at sf settled at code 3 in 17 cycles, where the last sign-off run
   had code 4 in 21. The critical column at sf gave code 4 at the usual step
   limit and code 3 at 2 ns, so the replica's test at code 3 sits within the
   simulator's own error at sf and its result can move with the deck. Read
   access at code 3 was 4.53 ns, with no wrong bit.

IOcell core and the drawn column's bench
----------------------------------------

The core of this section was later withdrawn, because in the macro it lost writes at
ss, -40 C and hold margin at ff, 85 C ("Reads in pairs in the macro", below). The
product and the drawn column are back at the 3.0/0.3 core; the column bench of this
section stays.

The IOcell's access device was made twice as strong as before on less gate area, and the
write clamps narrower. The cross-coupled pair was unchanged. The sizes of that core, with
the ones that are in use again beside them:

.. list-table::
   :header-rows: 1

   * - device
     - old W/L, um
     - W/L, um
     - reason
   * - XAX
     - 3.0/0.3
     - 4.0/0.2
     - collapses the core at fs, 85 C within the pulse; L 0.2 keeps the gate on io_axs at
       0.8 um2 (0.9 before), and L 0.15 regenerated later at ss, -40 C
   * - XWF, XWT
     - 3.0/0.15
     - 2.0/0.15
     - their drains load t and f in every read; 2 um still keeps the IOcell apart as a
       write source at the top read code
   * - XPT, XPF
     - 3.5/0.25
     - 3.5/0.25
     - wider pull-ups lower the offset but regenerate later at ss, -40 C (below)
   * - XNT, XNF
     - 3.5/0.15
     - 3.5/0.15
     - width or length of the pull-downs moved the offset by less than 0.3 mV
   * - XOAE, XOBE (column driver)
     - 0.42/4
     - 0.42/2
     - the search's phantom source, set again for both kinds of read (below)

The timing replica's destination in ``cells/pulse_generator.spice`` copies the new core,
its load and dummy clamps (XDHF, XDHT at 2.0/0.15) and the three quarter-line access gates
(XDS1 to XDS3 at 4.0/0.2).

Collapse and regeneration
   ``benches/read_kinds.py`` (``signoff sim benches/design.toml read_kinds``, schematic
   column) first pulses io_axs alone, with the product's edge and wp, on settled rails.
   t and f meet within 10 mV 0.23 ns after io_axs reaches half of vw at fs, 85 C (0.27 ns
   at tt and ff, 0.19 and 0.17 ns at ss and sf). What remains at wp close is the IOcell
   following its own push on the rails, of the sign opposite to the value it held:
   22 mV at fs with wp of 1.13 ns, and 63 mV with wp 20% shorter. In a design run of a
   deck with io_axs alone through 200 ohm and a 0.1 ns edge, the old core stood 46 mV
   apart at 1.0 and 1.2 ns at fs, its higher gain there amplifying the same push, and this
   core 7.5 and 5.2 mV.

   The timing replica's regeneration sets rp and q_en. The drivers bench below opens q_en
   5.43 ns after the clock at ss, -40 C with this core and 5.50 ns with the old one (the
   same deck with the old iocell and replica block, a design run), so the read access at
   ss does not grow.

Design failures met on the way, each withdrawn:

- XAX at 6.0/0.3 with 4.5 um pull-ups (for the offset) collapsed at fs, but the drivers
  bench opened q_en 6.12 ns after the clock at ss, -40 C, 0.62 ns later than the old core.
  At fs the quarter line of the replica, loaded by three 6 um gates, rose too late for the
  present two-gate timer: the replica's dt stopped at 0.89 V, just above the collapse
  detector's trip, so q_en never opened. The rail timer, which holds wp until the replica
  has collapsed, removes that hazard. With this core the drivers bench at fs sees the
  collapse and opens q_en 2.95 ns after the clock with the present timer.
- XAX at 4.5/0.3 or 5.0/0.25 with 4.5 um pull-ups left 12 to 18 mV at 1.0 to 1.2 ns at fs
  in the deck with io_axs alone, and opened the replica's q_en at ss about 0.3 ns later
  than the old core. At 3.0/0.15 it opened 0.1 ns later. These two comparisons were made
  in design runs of the drivers deck without signoff's start-up file (last item).
- Narrow write clamps weaken the IOcell as a write source, because it is pulled further
  together at vr. In an operating point of one column with io_we high and io_axs at 0.8
  of the supply (design run), the IOcell's rail signal at sf, -40 C fell from 129 to 83 mV
  (90 mV with 3 um clamps). The write still works at the top write code at every corner and
  crossing (table below). Against the old table the lowest working write level rose by up
  to two steps of 0.025 and fell by one at fs, -40 C.
- A first settled deck set only the two rows it read and left fourteen cells to the
  operating point, where they sat metastable and drew current from the rails: bltn stood
  91 mV high when the first read began at ss, and every first read failed. Every deck here
  sets every cell with ``.ic``.
- The drivers bench stopped at 75 ns with a time step too small, where a control edge fell
  on the clock's edge, and the column deck at 40.3 ns, where a din point fell on its 10 ps
  print step. The clock now starts at 4.925 ns and the decks print every 37 ps.
- Design runs of plain ngspice without signoff's start-up file (``set ngbehavior=hsa``)
  gave offsets 3.7 mV lower at ss and a replica 0.1 ns faster. Nominal column decks gave
  the same figures either way. Every offset and replica time quoted here as a value comes
  from runs with that file.

Offset
   The window bench's 20 fixed-seed samples give an offset sigma of 11.9 mV at tt, 10.4 at
   ff and 10.7 at fs, and 18.2 at ss and 18.1 at sf, -40 C, where the old core gave 18.2
   and 18.0. The 15 mV budget is therefore still missed at the cold corners. There the
   pull-ups set it: in design runs of the bench's offset deck at ss (signoff's settings,
   the same 20 seeds), 4.5 um pull-ups gave 15.8 mV and 5.5 um gave 14.1 mV, while 4.5 um
   or 0.18 um pull-downs gave 17.9 and 18.1 mV. The 5.5 um pull-ups opened the replica's
   q_en 0.44 ns later at ss (5.87 ns) and left 41 mV at wp close at fs, so they would cost
   the read access row at ss. We kept 3.5 um.

Reads of both kinds
   ``read_kinds`` reads row 1 (a 1) twice and row 0 (a 0) twice with the IOcell holding 0
   at the start, so each value is read once flipping the IOcell and once leaving it. The
   lines come from bench sources with the output resistance and edges of the product's
   drivers (the figures of the column bench below), wp as the rail timer will give it, and
   also wp 20% shorter. Every read was right at every code listed (schematic column):

   .. list-table::
      :header-rows: 1

      * - corner
        - codes
        - wp, ns
        - weakest split at wp close, mV, wp / 0.8 wp
        - t and f within 10 mV after, ns
      * - tt, 1.8 V, 25 C
        - 0 to 4
        - 0.78
        - 41 / 31
        - 0.27
      * - ff, 1.98 V, 85 C
        - 0 to 4
        - 0.76
        - 131 / 116
        - 0.28
      * - fs, 1.62 V, 85 C
        - 1 to 7
        - 1.13
        - 94 / 49
        - 0.23
      * - ss, 1.62 V, -40 C
        - 2 to 5
        - 0.80
        - 0.5 / 1.5 towards the other value
        - 0.19
      * - sf, 1.62 V, -40 C
        - 0 to 5
        - 0.80
        - 2.7 / 0.5
        - 0.17

   At the cold corners the read is decided after wp closes, while the source still
   conducts, so the split at wp close is a few millivolts either way. Ten fixed-seed
   mismatch samples at tt (``read_kinds_mismatch``, codes 1 and 3) read every value right,
   with the weakest split 33 mV and t and f meeting within 0.29 ns.

The opposing path
   The window bench now also reads against the opposing path, as the search does, with
   both kinds of read. With XOAE and XOBE at L 4 the search passed from 0.650 of the supply
   at ff, 0.675 at tt, 0.700 at fs and sf and 0.725 at ss, one to five steps of 0.025 below
   the level where a data column's copy signal holds 6 sigma of its offset (window bench
   before the change), so the search would have settled below the data columns' margin at
   ff, fs and ss. The phantom's static rail signal, 75 to 112 mV then, was larger than
   the signal these copies had at wp close; we did not trace why they still passed. At L 2
   the search passes from 0.725 to 0.825 of the supply (table below), at or above the data
   columns' 6-sigma level at every corner but fs, where it is 0.025 below and the guard
   step lifts the code above it.

Leakage and hold
   ``signoff sim benches/design.toml iocell_leak`` at ff, 1.98 V, 85 C gives 0.45 nA for the
   IOcell with its output stages (0.48 nA before). ``signoff sim signoff/portless_sram.toml
   hold --corner sf_1v62_m40c`` (schematic, its mismatch samples at -40 and 85 C) gave a
   hold margin of at least 425 mV and lost no row in the static read or in the static write
   with the IOcell as the source. The hold row was not run at the other corners.

Read window and write level with both kinds of read
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim benches/design.toml window`` and ``benches/crossings.toml`` (schematic) at
the IOcell and opposing path above, wp as the rail timer will give it (0.78 ns at tt,
0.76 at ff, 1.13 at fs, 0.80 at ss and sf, the same for each process at the crossings).
Each level is read with both kinds: the IOcell is preset against the value for one read of
each value and to the value for the other. The read window's foot is the lowest level
where the weakest copy signal at wp close, over both kinds, holds the offset's mean plus
6 sigma. The search column gives the lowest level at which both kinds pass against the
opposing path. Codes are counted at the read taps' nominal shares.

.. list-table::
   :header-rows: 1

   * - case
     - IOcell offset sigma, mean (mV)
     - signal needed (mV)
     - phantom (mV)
     - read window, both kinds
     - read codes inside
     - search passes from (settles at)
     - lowest write level (top write code = 1.0)
   * - tt, 1.8 V, 25 C
     - 11.9, -0.8
     - 72
     - 167
     - 0.725 to 0.950
     - 7 (1 to 7)
     - 0.775 (code 4)
     - 0.900
   * - ss, 1.62 V, -40 C
     - 18.2, -2.2
     - 111
     - 137
     - 0.775 to 0.950
     - 5 (3 to 7)
     - 0.825 (code 6)
     - 0.900
   * - ff, 1.98 V, 85 C
     - 10.4, 0.2
     - 63
     - 200
     - 0.750 to 0.950
     - 6 (2 to 7)
     - 0.775 (code 4)
     - 0.950
   * - sf, 1.62 V, -40 C
     - 18.1, -3.1
     - 112
     - 111
     - 0.725 to 0.900
     - 7 (1 to 7)
     - 0.725 (code 2)
     - 0.825
   * - fs, 1.62 V, 85 C
     - 10.7, 0.3
     - 64
     - 130
     - 0.825 to 0.950
     - 3 (5 to 7)
     - 0.800 (code 5)
     - 1.000
   * - ss, 1.62 V, 85 C
     - 12.0, -0.5
     - 73
     - 128
     - 0.800 to 0.950
     - 4 (4 to 7)
     - 0.775 (code 4)
     - 0.950
   * - sf, 1.62 V, 85 C
     - 12.6, -1.9
     - 77
     - 155
     - 0.750 to 0.950
     - 6 (2 to 7)
     - 0.775 (code 4)
     - 0.875
   * - fs, 1.62 V, -40 C
     - 15.7, -1.6
     - 96
     - 138
     - 0.750 to 0.950
     - 6 (2 to 7)
     - 0.800 (code 5)
     - 0.925
   * - ff, 1.62 V, 85 C
     - 11.1, -0.5
     - 67
     - 155
     - 0.775 to 0.950
     - 5 (3 to 7)
     - 0.800 (code 5)
     - 0.925
   * - ff, 1.98 V, -40 C
     - 11.3, -0.8
     - 69
     - 193
     - 0.650 to 0.950
     - 8 (0 to 7)
     - 0.775 (code 4)
     - 0.825
   * - sf, 1.98 V, -40 C
     - 13.3, -2.3
     - 82
     - 169
     - 0.650 to 0.925
     - 8 (0 to 7)
     - 0.725 (code 2)
     - 0.800
   * - ss, 1.62 V, -40 C, res and cap low
     - 18.2, -2.2
     - 111
     - 137
     - 0.775 to 0.950
     - 5 (3 to 7)
     - 0.825 (code 6)
     - 0.900
   * - ff, 1.98 V, 85 C, res and cap high
     - 10.4, 0.2
     - 63
     - 200
     - 0.750 to 0.950
     - 6 (2 to 7)
     - 0.775 (code 4)
     - 0.950

The settled code in brackets is the first tap at or above the search's foot plus the guard
step. It lies inside the read window in every case. The offset misses the 15 mV budget at
ss and sf, -40 C and just misses it at fs, -40 C (15.7 mV). Only the top write code, which
joins vw to VDDP, writes at every case; fs, 85 C needs it.

The table asks for the read taps to move up by one step (0.029 of the supply). Code 0
(0.700) lies below the window in every case but the two at 1.98 V, -40 C, while the windows
reach 0.950 above the top code (0.900) everywhere except sf, -40 C. fs, 85 C holds only three
codes (0.843 to 0.900), and in the column bench on the extracted column its search passed
first at 0.871 and settled at the top code. With the taps one step higher, every case holds
at least four codes, fs, 85 C four (0.843 to 0.929), and sf, -40 C keeps seven below its top
at 0.900. The taps in ``cells/vaxs_generator.spice`` are unchanged.

Drawn column
   The core was redrawn around the 4 um access bar. The pull-downs' drains run on 1 um
   beyond their 3.5 um gates, 0.075 um from the pull-down poly, and XAX's gate contact sits
   between them above the bar as before. One column of drain contacts, 0.31 um from the
   centre, serves both the pull-down and XAX. Every row under the core moved down by the
   1 um that it grew. The write clamps are 2 um tall, and the opposing paths' gates 2 um
   long, with their switches moved up under them and d and db carried up on li. The column
   is 3.68 by 91.8 um, 337.81 um2 in LVS (334.13 before). ``signoff run
   signoff/sram_column.toml --only drc,lvs`` passed DRC (KLayout and Magic) and LVS. The
   extraction (``signoff extract``, capacitance only) puts 7.37 fF of wiring on the IOcell's
   t and 7.08 fF on f (7.05 and 6.76 before, the drain straps being longer), 17.7 fF on each
   P rail and 18.5 fF on each N rail, 139 fF in all. The layout fault
   ``tests/faults/layout_rail_load.patch`` still applies and failed LVS in a design run.
   ``doc/sram_column.png`` is drawn at 560 by 660 pixels to stay near 100 KB.

The drawn column's own bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The configuration of the drawn column now lists the column alone, and its bench
``benches/column.py`` (bench ``column`` of ``signoff/sram_column.toml``) holds the
extracted column and its 20 fF dout load, nothing else. The script types out one deck for
the corner and runs it. Its sixteen row lines, io_axs, io_we, q_en and oppose come from
bench sources through the output resistance and with the 10 to 90% edges of the
product's drivers, and din through 1 kohm with 150 ps edges like every bench input. The
figures come from ``benches/drivers.sp`` (``signoff sim benches/design.toml drivers
--corner C -j 1``, schematic periphery with the rail timer and the 3.0/0.3 IOcell core,
top write code, every line and control loaded by seventeen columns) and are typed into the
script beside their source. The deck reads at code 1, where the macro's search settles at
tt, ff and fs, and ss and sf were run with ``--at code_read=3``, near the code that the
macro settled at there. Each resistance was found by a 20 uA step into the node halfway
through its pulse, so a row line's includes the generator's follower behind the switch.
Lines sit at the read taps' nominal shares of the supply and the top write code. wp is the
product's own, from wp opening to wp closing in the same drivers run, so the rail timer or
its floor sets it at each corner, and rp stays open after wp for as long as the timed
replica took to regenerate in that run.

.. list-table::
   :header-rows: 1

   * - corner
     - row line at vr: ohm, rise ps
     - io_axs at vw: ohm, rise ps
     - io_we: ohm, data / replica
     - q_en, oppose: ohm
     - wp opens, ns after the clock
     - wp, ns
     - rp after wp closes, ns
   * - tt
     - 743, 121
     - 395, 177
     - 563 / 1712
     - 543, 2050
     - 1.03
     - 0.83
     - 1.15
   * - ff
     - 628, 82
     - 372, 159
     - 466 / 1456
     - 466, 1737
     - 0.80
     - 0.93
     - 0.79
   * - fs
     - 797, 120
     - 384, 209
     - 573 / 1794
     - 579, 2139
     - 1.26
     - 0.67
     - 1.36
   * - ss, code 3
     - 2919, 288
     - 478, 234
     - 678 / 2159
     - 681, 2586
     - 1.51
     - 0.84
     - 4.04
   * - sf, code 3
     - 2634, 314
     - 502, 229
     - 686 / 2182
     - 688, 2616
     - 1.34
     - 1.01
     - 2.71

The search runs in the deck's control loop. For each read code from 0 up, a transient from
the operating point writes 0 into row 0 and reads it, then writes 1 and reads it, with the
opposing path on while each copy's source conducts. The IOcell is preset from din in the
low half of each write, to 1 at even codes and to 0 at odd ones, so one read of the pair
flips it and the other leaves it, and the two values trade kinds from one code to the
next. After the preset din turns against the value about to be read, because it selects
the phantom's direction. The first code whose two reads are right, plus one guard step and
saturating at 7, is the settled code. With the opposing path off, a last transient at that
code writes alternating values into the sixteen cells and reads each cell twice, then
writes each cell's other value and reads it twice straight after the write: 64 reads, the
first read of each cell in the first pass flipping the IOcell and every other leaving it.
Read access is the latest time from the clock edge to dout at half the supply over the
reads that change dout, the fifteen flips of the first pass and the fifteen reads after a
write of the second. q_en opens where the drivers run put it, so the figure is the
schematic periphery's timing with the drawn column's latch and dout added.

.. list-table::
   :header-rows: 1

   * - corner
     - first passing code
     - settled code
     - column.bit_errors
     - read access, ns: flip / after a write
     - run, s
   * - tt, 1.8 V, 25 C
     - 0
     - 1
     - 0
     - 2.78 / 2.78
     - 53
   * - ff, 1.98 V, 85 C
     - 0
     - 1
     - 0
     - 2.30 / 2.30
     - 55
   * - fs, 1.62 V, 85 C
     - 4
     - 5
     - 0
     - 3.00 / 3.00
     - 61
   * - ss, 1.62 V, -40 C
     - 0
     - 1
     - 0
     - 6.08 / 6.12
     - 52
   * - sf, 1.62 V, -40 C
     - 0
     - 1
     - 0
     - 4.78 / 4.79
     - 52

These are ``signoff sim signoff/sram_column.toml column --corner C -j 1`` on the extracted
column, one corner at a time, and each met column_function. At tt and ff the search
settled at code 1, as the macro's does. At ss and sf it also passed from code 0, below the
code 3 of the drivers runs there. At fs, 85 C the read that flips the IOcell passed from
code 0, but up to code 3 the read that leaves it came back with the opposing path's value,
so the search passed first at code 4 and settled at 5, four codes above the macro's. wp at
fs is the floor's 0.67 ns, the shortest of the five. We did not trace the difference from
the macro.

Rail timer
----------

A read's destination pulse wp now closes when two timers have both run: a rail
timer built from a copy of the column's N-rail load, and the first landing's
read timer of two slow gates, which stays as the floor. The falling clock edge
still ends every access, and a write's wp keeps its hold of five slow gates.

The rail timer is a node rt with a 100 fF MIM capacitor. Between accesses an
nfet source follower precharges it to about vddp - Vt. In a read, wp's opening
connects rt to a copy of the column's XLTN (0.84/1.0 um, gate at vddp), and a
wide nfet detector trips near its own threshold once rt has fallen. A keeper
then holds rt low until the access ends, so wp cannot reopen. A write never
discharges rt. The two timers take go from buffers of their own (``g2``,
``go_t``), so the gate that opens wp carries no extra load, and wp opens within
15 ps of the first landing at every corner.

Design choices that the runs below forced:

- The precharge level sets how well the timer follows the rails. Precharged to
  vddp, the same load and capacitor gave 1.25 times its tt delay at ss and 0.82
  times at ff (a deck of the timer alone, schematic). Precharged to vddp - Vt,
  the swing is small at 1.62 V and -40 C, and the delay at ss fell below tt.
- The timer starts with wp, not when the destination line reaches vw. The line's
  rise and the detector's gates scale like gate delays (1.9 times ff at ss), and
  started at the line the timer gave 1.8 times its ff wp at ss.
- wp at ss is held at the first landing's 0.81 ns by the floor. A macro run at
  ss, 1.62 V, -40 C with an intermediate version (a collapse detector on the
  replica's nodes, wp 0.847 ns in the macro, extracted column) let the search
  settle at code 2 instead of 3 and read in 6.04 ns against 6.0. The final cell
  (wp 0.843 ns there) settles at 3, so the search at ss sits close to the step
  between the two codes.

Failures met on the way, each in a copy of the cell run in the pulse and reads
benches:

- A differential collapse detector on the replica (an nfet with its gate on dt
  and its source on df, which turns off once the split is below a threshold at
  any common level) saw the collapse at ss in time, but its pull-up current ran
  into df and its gate loaded dt. At 0.84 um it delayed the replica's
  regeneration, and q_en, by 0.4 ns at ss, and at 0.42 um by about 0.1 ns. At fs
  it tripped while the replica was still 300 mV short of collapse, wp closed
  after 0.6 ns, the replica fell back to its preset and q_en never opened, and
  without a latch its release reopened wp. The detector was dropped, and the
  two slow gates are the floor. They close wp after the replica's split has come
  within a tenth of the supply at every corner but fs (below).
- The keeper held rt low between accesses at fs, 85 C, against the precharge
  follower, so the next read closed wp at once. The keeper now has a series
  device on ``go_t``.
- With the read-only switch below the start switch, a write shared rt's charge
  with the nodes below it, and at ss rt fell to the detector's trip. The switch
  on ``we_n`` is now next to rt.
- With an inverter as detector, rt's precharge level at 1.62 V (0.82 to 0.90 V)
  lay close to the trip, and at fs the fast pfet tripped it before the access.
  The detector is now a 4.2 um nfet against two 0.42 um pfets that are on in
  reads only, so it trips near the nfet threshold.
- The gate that merges the timers took two gates out of the write's path and
  shortened a write's wp by 150 ps at ss. A slow inverter (``Xcs2``, L 0.35 um)
  puts it back within 60 ps of the first landing.

Pulse bench
~~~~~~~~~~~

``signoff sim benches/design.toml pulse`` (schematic, bench levels with vr at
0.68 of the supply) and ``benches/crossings.toml pulse``. The first landing's wp
comes from the same bench on its cell. The N-rail time constants at the five
corners are the model's block runs (extracted column); at the crossings the
bench prints the load's resistance with 50 mV across it, and the estimate takes
the tt rail capacitance of 155 fF from the model. The collapse margin is the
time from the replica's split falling within a tenth of the supply to wp
closing.

.. list-table::
   :header-rows: 1

   * - case
     - wp, ns
     - first landing wp, ns
     - N-rail time constant, ns
     - collapse margin, ns
   * - tt, 1.8 V, 25 C
     - 0.82
     - 0.52
     - 0.78
     - 0.48
   * - ss, 1.62 V, -40 C
     - 0.81
     - 0.81
     - 0.80
     - 0.33
   * - ff, 1.98 V, 85 C
     - 0.92
     - 0.39
     - 0.76
     - 0.64
   * - sf, 1.62 V, -40 C
     - 1.01
     - 0.70
     - 0.68
     - 0.62
   * - fs, 1.62 V, 85 C
     - 0.69
     - 0.66
     - 1.13
     - 0.14
   * - ss, 1.62 V, 85 C, res and cap high
     - 1.07
     - 0.81
     - 1.21 (estimate)
     - 0.54
   * - ff, 1.62 V, 85 C, low
     - 0.88
     - 0.54
     - 1.02 (estimate)
     - 0.50
   * - sf, 1.62 V, 85 C, high
     - 1.32
     - 0.65
     - 1.06 (estimate)
     - 0.91
   * - fs, 1.62 V, -40 C, low
     - 0.64
     - 0.63
     - 0.70 (estimate)
     - 0.19
   * - ss, 1.62 V, -40 C, low
     - 0.81
     - 0.81
     - 0.73 (estimate)
     - 0.33
   * - ff, 1.98 V, 85 C, high
     - 1.10
     - 0.39
     - 0.83 (estimate)
     - 0.82
   * - ff, 1.98 V, -40 C
     - 0.59
     - 0.36
     - 0.50 (estimate)
     - 0.36
   * - sf, 1.98 V, -40 C
     - 0.85
     - 0.43
     - 0.52 (estimate)
     - 0.58

The floor sets wp at ss and fs. In the reads bench at fs, 85 C, where the
IOcell stalls, wp closes between 80 ps before and the moment the replica's split
comes within a tenth of the supply; at the other corners it closes 0.15 to
0.58 ns after. At fs the rail timer is short because rt's
precharge level is low at 1.62 V, where the fs corner needs the longest pulse
of all (below). At sf and at the hot 1.62 V crossings wp is longer than the
rail time constant, which costs access at sf only (4.64 ns in the reads bench, against 4.40).
Each bench order check holds, except the write at ss, 1.62 V, -40 C that the
crossings section above lists.

Reads bench
~~~~~~~~~~~

``benches/reads.sp`` is typed out by ``scripts/gen_reads_bench.py`` and run as
``signoff sim benches/reads.toml reads --corner C --at code_read=N``, with the
column extracted and the rest schematic, at the code that each corner's search
settled at in the last sign-off run (tt 1, ff 1, fs 2, ss 3, sf 4). The deck
starts from an operating point with every cell and IOcell set, and lets the
rails settle for 85 ns before the first access. Rows 0 and 1 hold a word
and its inverse, so every column reads both values in each kind of read:

#. write row 0, write row 1
#. read row 0 (flips the IOcells), read row 0 again (repeat)
#. read row 1 (flip), read row 1 again (repeat)
#. write row 0, read row 0 (after its own write, with dout holding row 1's word)
#. write row 1, read row 1 (after its own write)
#. read row 0 (flip), read row 0 again (repeat)

``benches/reads_post.py`` prints the bit errors of each kind of read, wp, the
worst IOcell split f - t (signed towards the value read) as the IOcell line
falls through half the supply, read access over the bits that change on dout,
dout glitches on bits that keep their value, and the q_en margin: the time from
the last data IOcell's split reaching half the supply to q_en opening, over the
reads that leave the IOcells unchanged.

.. list-table::
   :header-rows: 1

   * - corner, code
     - first landing: errors (flip / repeat / after write), wp (ns)
     - rail timer: errors, wp (ns)
     - unchanged split, mV
     - q_en margin, ns
     - read access of flips, ns
   * - tt, 1
     - 0 / 24 / 16, 0.54
     - 0 / 0 / 0, 0.79 to 0.84
     - 44 (first landing -77)
     - 0.20
     - 2.77 (2.48)
   * - ff, 1
     - 0 / 24 / 16, 0.41
     - 0 / 0 / 0, 0.87 to 0.91
     - 159 (-650)
     - 0.14
     - 2.23 (1.77)
   * - fs, 2
     - 0 / 24 / 16, 0.70
     - 0 / 24 / 16, 0.69 to 0.72
     - -150 (-124)
     - 0.30
     - 3.40 (3.30)
   * - ss, 3
     - 0 / 0 / 0, 0.82
     - 0 / 0 / 0, 0.79 to 0.85
     - -8 (-6)
     - -1.15 (-1.09)
     - 5.89 (5.83)
   * - sf, 4
     - 0 / 0 / 0, 0.70
     - 0 / 0 / 0, 0.98 to 1.07
     - 5 (2)
     - -0.46 (-0.47)
     - 4.64 (4.40)

In the first landing every 0 of an unchanged read came back as 1 at tt, ff and
fs, and dout glitched on the 1s that were held. With the rail timer the
unchanged reads are right at tt, ff, ss and sf and no dout glitches. They still
fail at fs, where wp is set by the floor at 0.69 ns and the IOcell stalls short
of collapse, so its old value wins. The settled column deck in the
architecture needed about 1.1 ns at fs, and the rail timer cannot give it there
without lengthening wp at ss, because its precharge level is set by the supply
and both corners run at 1.62 V.

At ss the unchanged IOcells are released with a split of a few millivolts, as
in the first landing, and regenerate 1.1 ns after q_en has opened. The latch is
transparent until the clock falls, and every bit was read right with no glitch
on dout, because the slow IOcells are the 0s, whose collapsed level reads as 0
through the sense inverter. Reads after a write, which are timed, took 6.04 and
6.07 ns there, against 5.84 and 5.89 in the first landing. These IOcells
regenerate for about 3 ns from a near-balanced start, and their access moved by
up to 0.4 ns between copies of the cell whose wp differed by 20 ps, so it is not
a figure of the timer. The macro bench now times such reads as well, and in the
macro at ss they took 5.90 ns (code 2, with the search of "The replica's unchanged
read" below). The reads bench's 6.04 and 6.07 ns lie over the 6 ns limit, and we did
not trace why the two benches differ there. Delaying q_en
by the 1.1 ns that the run asks for at ss would put every flip's dout behind
it, so q_en is unchanged.

With mismatch at tt (``--samples 10``, fixed seeds, extracted column) every
read of all ten samples was right, with no dout glitch. The worst split of an
unchanged IOcell as the line fell was 14 mV towards the right value (19 to 37 mV
per sample), the q_en margin at least 0.07 ns, wp 0.76 to 0.89 ns and read
access 2.77 to 2.86 ns.

Access and energy
~~~~~~~~~~~~~~~~~

From ``signoff sim benches/design.toml access_breakdown`` (schematic column,
code 1 at tt, ``--at code_read=3`` at ss), clock edge to each event, with the
first landing's run of the same deck in brackets:

.. list-table::
   :header-rows: 1

   * - event
     - ns at tt
     - ns at ss, 1.62 V, -40 C, code 3
   * - wp opens
     - 0.72 (0.71)
     - 1.14 (1.14)
   * - source line at 90% of vr
     - 1.12 (1.08)
     - 1.77 (1.76)
   * - wp closes
     - 1.53 (1.25)
     - 1.96 (1.97)
   * - rp closes
     - 2.41 (2.15)
     - 5.06 (5.28)
   * - q_en opens
     - 2.37 (2.11)
     - 4.97 (5.20)
   * - dout at half the supply
     - 2.63 (2.37)
     - 5.42 (5.63)

At tt the longer wp moves dout by 0.26 ns, over the 2.5 ns budget line. The
macro bench at ss, 1.62 V, -40 C (``signoff sim signoff/portless_sram.toml macro
--corner ss_1v62_m40c``, extracted column) settled at code 3 in 17 cycles,
read every bit right and gave read_access_ns 5.91 (5.86 in the last sign-off
run), with wp 0.84 ns and read_energy_pj 6.58. The macro was not run at the
other corners with the rail timer.

The timer costs energy in every read. The pulse bench's supply, over one read
cycle with its loads, takes 1.76 pJ at tt against 1.38 pJ for the first
landing's cell (1.40 against 1.14 at ss, 2.43 against 1.83 at ff), and a write
1.72 against 1.66 pJ. About 0.19 pJ of the read's share is rt's capacitor
(100 fF charged to 1.08 V from 1.8 V), the rest is the detector's current while
rt falls, the wider closing gate and buffers, and the replica copy's longer
pulse. In ``access_breakdown`` at tt the pulse generator takes 1.69 pJ (1.31)
and the data columns' copies 2.25 pJ (2.00), because the collapsed IOcells draw
crowbar current for as long as wp is open; the total is 7.03 pJ against 6.37.
No rail equalizer was added, since no run showed a case that one would repair.

A faster IOcell collapse
~~~~~~~~~~~~~~~~~~~~~~~~

A redrawn IOcell core with a stronger access device, with the replica's
destination following it, would collapse the IOcells and the replica earlier
in the pulse. The floor does not look at the collapse, so it would not move,
but its collapse margin (0.14 ns at fs, 0.33 at ss) would grow by the time
saved. The IOcell's own push on the rails would start earlier and, with a
stronger access device, be larger, so the time the rail timer must leave after
the collapse would not shrink by itself. At fs, where the floor sets wp and the
IOcell now stalls, a full collapse within the pulse is what would let the
unchanged reads pass; if they still fail there, the rail timer needs a longer
pulse at 1.62 V and 85 C without lengthening it at ss, which its present
precharge cannot give.

Reads in pairs in the macro
---------------------------

The macro now carries the rail timer with its floor of two slow gates, the 3.0/0.3 IOcell
core, and a search whose pair of reads at each code holds one that flips the replica IOcell
and one that leaves it. Every access bench reads each row twice in a row and reads the rows
written last straight after their own write. The figures below are design runs on this
machine (``signoff sim`` or ``signoff run``, extracted column in every column's place,
periphery schematic) unless a section says otherwise.

The redrawn IOcell core in the macro
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The core of "IOcell core and the drawn column's bench" above (XAX 4.0/0.2 um, write clamps
2.0 um, opposing paths at L 2) went into the macro with the rail timer. The clean-clone CI
run of that design read every bit right at tt, ff and sf and missed the function row at
ss, 1.62 V, -40 C and at fs, 1.62 V, 85 C (512 bits there), and the hold bench at ff,
1.98 V, 85 C gave 0 mV in one of its ten samples. A design run of the macro at ss had read
144 bits wrong from code 6.

Runs that followed, each on a copy of the tree:

- The critical column at ss, -40 C without mismatch (``--samples 0 --schematic``, on a
  scratch row with no samples) settled at code 7 and read 20 bits wrong: ten rows, both
  values, each wrong in both reads of its pair, so those cells held the wrong value when
  they were read. The reads straight after a write were right.
- The same run with the write clamps at 3.0 um (the replica destination's load with them)
  settled at code 5 and read 18 bits wrong: nine rows wrong in both reads of their pair,
  mostly 0s read as 1, and one row wrong in the read straight after its own write, so that
  write had failed.
- The same run with the earlier core (XAX 3.0/0.3, clamps 3.0 um, opposing paths at L 4)
  and the rail timer settled at code 2, read every bit right and read in 5.56 ns.
- The hold bench at ff, 85 C (20 runs, design run) lost up to 5 rows in the write copy of
  one sample. The column's T-side N rail (bltn) rose 242 to 251 mV during that copy, against
  10 to 27 mV at -40 C. With the earlier core the worst margin was 518 mV there.

A write makes the IOcell the source with XAX on at the write level. The stronger XAX pulls
the two nodes together against the clamps, so the IOcell drives the cell with less than
its full split. That is the likely cause at both corners: at ss, -40 C writes were lost or
left cells that a later copy upset, and at ff, 85 C the source's rails moved far enough to
upset unselected cells. We did not trace which copy upset each wrong row at ss. The core is back at the earlier devices
(``cells/iocell.spice``, the replica destination in ``cells/pulse_generator.spice``, the
opposing paths in ``cells/column_driver.spice``), and the drawn column with it: DRC and
LVS clean in ``signoff run signoff/sram_column.toml --only drc,lvs``, 334.13 um2. The
collapse at fs, 85 C that the stronger device was meant to repair stays as it was (see
below). Clamps at 3.0 um with the 4.0/0.2 device also drew DRC and LVS clean (337.81 um2),
but lost the writes as above.

The read-window table above was run on the stronger core and was not run again on the
earlier one. Its cases and method hold; its figures are those of the core that was
dropped.

The replica's unchanged read
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the macro at fs the search passed at code 0 and settled at code 1 in 9 cycles, while
every read of the data columns there toggled the IOcells. A trace of the critical column
at fs (``--samples 0``, extracted column, replica_din, replica_io_we and replica_q saved)
showed why. The search moved replica_din at the falling edge that ends a write, about
0.45 ns after the clock fell, while the write's load held replica_io_we high until about
0.9 ns after it. For those 0.45 ns the din drivers wrote the new value, the one opposite to
the read, into the replica IOcell through its clamps. The read meant to leave the IOcell
unchanged therefore found it holding the other value, and flipped it. The replica tested
two flipping reads at every code, and never the read that fails.

The search now keeps replica_din at the written value across that falling edge and turns
it against the read at the read's own rising edge, where the IOcell is no longer loaded and
the opposing path, which follows din, has until the source opens (0.8 ns at ff) to turn.
The flipping read's din still moves at the falling edge, since its preset loads the IOcell
from din in that low half. ``tests/trim_search_tb.sv`` checks that replica_din keeps its
value for 0.5 ns after the falling edge before an unchanged read and has turned 1 ns after
the rising edge; the search as it was fails that check. The logic bench passes on the
model's table and on the stand-in tables, with the worst case still 37 cycles.

The macro bench with the new search (design runs, extracted column):

.. list-table::
   :header-rows: 1

   * - corner
     - before: code, cycles, bit errors
     - now: code, cycles, bit errors
     - read access; of unchanged reads (ns)
   * - tt, 1.8 V, 25 C
     - 1, 9, 0
     - 1, 9, 0
     - 2.78; 2.76
   * - ss, 1.62 V, -40 C
     - 3, 17, 0
     - 2, 13, 0
     - 5.90; 5.90 (5.78 before)
   * - ff, 1.98 V, 85 C
     - 1, 9, 0
     - 1, 9, 0
     - 2.26; 2.26
   * - sf, 1.62 V, -40 C
     - 2, 13, 0
     - 2, 13, 0
     - 4.70; 4.70
   * - fs, 1.62 V, 85 C
     - 1, 9, 512
     - 3, 17, 496
     - none timed

At ss the unchanged read is the easier kind, so the replica that tests it for real passes a
code lower, and the access there is 0.12 ns longer. At fs the search now settles two codes
higher, but the data columns still toggle at code 3. The replica with its opposing path at
L 4 passes the unchanged read at code 2 there, while the column bench's own search, whose
unchanged read is a preset to the written value, first passed at code 4 and read every bit
right at 5.

fs, 1.62 V, 85 C
~~~~~~~~~~~~~~~~

With the step resolved ("Time step of the macro benches", below) the macro reads every
bit right at fs, 1.62 V, 85 C: code 4, 21 search cycles and 3.19 ns of read access at a
40 ps cap (design run, extracted column), and the same code, cycles and 3.19 ns at the
80 ps cap of the benches now. The failures and
attempts of this section and the next were runs with steps of up to 0.5 ns and a
tolerance of 3e-3, which end the IOcells' regeneration early; their figures stand as
those runs gave them.

The function row is still missed at fs. In the macro (extracted column, search settled at
code 1 or 3) every read there toggled the IOcells whatever the cells held: a row read twice gave its word and then the
inverse, a row read straight after its own write gave the inverse, and a flipping read
that followed an unchanged one then found the IOcells on its own word and toggled them
too. At wp 0.69 ns, set by the floor, the IOcell stalls short of collapse and its own push
decides the copy. The attempts, each a recorded run:

#. The rail timer as built. In the reads bench at fs, code 2, the flipping reads were right
   and 24 repeat and 16 after-write bits wrong; the macro read 512 bits wrong at code 1.
#. The rail timer with twice the capacitor, in a deck of the pulse generator alone
   (schematic): wp 1.04 ns at fs, but 1.80 at tt, 2.49 at ff and 1.67 at sf, and the reads
   bench at fs still read the reads after a write wrong.
#. The floor's slow gates at L 1.2 um: wp 1.33 ns at fs, and the reads bench at fs read
   every bit right at code 4 (8 after-write bits wrong at code 2; at L 1.8, wp 2.2 ns, every
   bit right). The same floor gave wp 1.48 ns at ss and read access 6.20 ns in the reads
   bench there, against the 6 ns limit.
#. The stronger IOcell core, above.
#. The pfet-limited timer and floor of the table below.
#. The replica's unchanged read made real (above): the macro settles at code 3 and reads
   496 bits wrong.

#. The search's guard at five codes (next section): the macro settled at code 7 at fs and
   read every bit right there, but under mismatch at ss and sf, -40 C the critical column
   then read bits wrong in most samples, and the guard was withdrawn.

The row stays in signoff/pending with its best figure, 496 bits at fs. A repair needs a
wp at fs about 1.6 times the one at ss from an element that no run here has shown, a
replica whose unchanged read is as hard as the data columns' at fs and no harder at the
cold corners, or the rail equalizers of the next section. The column
bench, whose search is a deck's own control loop on the extracted column, had settled at
5 at fs and read every bit right with the same 0.67 ns wp.

A longer pulse at fs alone
   Two more elements were tried for a wp that grows at fs, 1.62 V, 85 C without
   growing at ss, 1.62 V, -40 C, where wp sets read access. Each ran in a copy of the
   pulse generator in the pulse bench (``signoff sim benches/design.toml pulse``,
   schematic) at the five corners.

   .. list-table::
      :header-rows: 1

      * - element
        - wp at tt, ss, ff, sf, fs (ns)
      * - the pulse generator as built
        - 0.82, 0.81, 0.92, 1.01, 0.69
      * - a second timer, 100 fF discharged by a mirror of a long pfet (W 2, 4 and
          8 um, L 1 um), on its own in reads
        - 2.80, 1.91, 2.65, 4.67, 1.79 (W 2); 2.21, 1.89, 2.04, 3.71, 1.64 (W 8)
      * - the floor's second gate with its pfet alone long (L 1.2, 1.5, 2.0 um)
        - 0.82, 1.13, 0.92, 1.03, 0.94 (L 1.2); 0.82, 1.39, 0.91, 1.19, 1.12 (L 2.0)

   A pfet is slow at fs and at ss alike, and at -40 C its threshold rises as much as
   its mobility gains, so neither element gave wp at fs 1.6 times its wp at ss, which
   fs needs (about 1.35 ns at fs with 0.85 ns or less at ss). The mirrored timer also
   ran longest at sf, where its current falls with the nfet mirror's headroom.

The search's guard
~~~~~~~~~~~~~~~~~~

The macro runs at fs show why the search's code was too low there. The replica first
passes both kinds of read at code 2, and the data columns' unchanged reads toggle the
IOcells at every code up to 6. A search that settles five codes above its first pass, at
most at the top code, was built (``GUARD_STEPS`` in ``rtl/trim_search.sv`` of commit
6813adb), with the logic bench, its cases, the guard fault, the model and the column
bench following it. The move from the first guard step to the last was made at the rising
edge that saw the pass, in a second spare write, so that the levels had from that falling
edge to the first access (30 ns) to settle, as after a single step; the search took one
cycle more, 38 at most. It was withdrawn (below), and the search is back at one step.

Macro runs at fs, 1.62 V, 85 C (design runs, extracted column), each with the search built
with the guard in the first column:

.. list-table::
   :header-rows: 1

   * - guard, codes
     - settled code
     - bit errors
     - read access; of unchanged reads (ns)
   * - 1, as before
     - 3
     - 496
     - none timed
   * - 3
     - 5
     - 280
     - none timed
   * - 4
     - 6
     - 8
     - none timed
   * - 5
     - 7
     - 0
     - 4.08; 3.45

At code 5 the second read of most pairs toggled the IOcells, and a flipping read that
followed a toggled one found the IOcells on its own word and toggled them too; a few reads
came out with only their 0s wrong. The reads straight after a write were right. The reads bench at fs (extracted column, code fixed, IOcell splits traced)
shows the IOcells still on the wrong side when wp closes in the reads that should leave
them: -81 to -101 mV at code 3 and -37 to -47 mV at code 5, against 2 to 7 mV of split
at ss, 1.62 V, -40 C, code 2, where the IOcells have collapsed. A higher read level drives
the rails harder against the IOcell's own push, and only the top level wins within the
0.69 ns wp.

With the guard at five codes (design runs, extracted column):

.. list-table::
   :header-rows: 1

   * - corner
     - settled code
     - search cycles
     - bit errors
     - read access; of unchanged reads (ns)
     - energy per read (pJ)
   * - tt, 1.8 V, 25 C
     - 5
     - 10
     - 0
     - 2.76; 2.76
     - 8.22 (7.80 at code 1)
   * - ss, 1.62 V, -40 C
     - 6
     - 14
     - 0
     - 5.74; 5.53
     - 7.12 (6.35 at code 2)
   * - ff, 1.98 V, 85 C
     - 5
     - 10
     - 0
     - 2.24; 2.22
     - 12.83
   * - sf, 1.62 V, -40 C
     - 6
     - 14
     - 0
     - 5.12; 5.01
     - 5.70 (6.44 at code 2)
   * - fs, 1.62 V, 85 C
     - 7
     - 18
     - 0
     - 4.08; 3.45
     - 6.52

The critical column at tt, with its ten fixed-seed mismatch samples, settled at codes 5
to 7 and read every bit right in each sample, with 2.57 to 2.69 ns of read access. The
column bench (``signoff/sram_column.toml``, the extracted column alone), whose own search
now takes the same five guard codes, settled at 5 at tt, ss, ff and sf and at 7 at fs and
read every bit right at all five. At ss the higher code shortens the access (5.74 against
5.90 ns); at sf it lengthens it (5.12 against 4.70 ns), which we did not trace.

The clean-clone run of ``.ci/run`` on commit 656afb4 gave the same macro figures at every
corner, and the critical column at codes 5 to 7 with every bit right in each sample.

The guard cost energy at tt, where the copies ran at a higher read level (8.22 against
7.80 pJ), and left little of the search's trimming: every corner settled within the top
three codes. The hold bench picks its own read code, the highest at which a sample's
source keeps its split above 0.7 of the supply through the copy; at sf, -40 C that code
is 0 to 4 over the ten samples, below the code 6 that the guard gave there.

Mismatch at the cold corners
   The critical column was then run with ten fixed-seed mismatch samples at ss and sf,
   -40 C (``signoff sim signoff/portless_sram.toml critical_column --corner ...``, design
   runs, extracted column), beside the same runs of the search with one guard step (a
   worktree at commit 0ab0fee). The runs with one step were stopped after six samples
   of each corner, to free the machine for CI:

   .. list-table::
      :header-rows: 1

      * - corner, guard
        - settled codes
        - samples with bit errors
        - bit errors, worst sample
        - read access of the right samples (ns)
      * - ss, -40 C, five codes
        - 6 to 7
        - 7 of 10
        - 8
        - 5.74 to 5.86
      * - sf, -40 C, five codes
        - 5 to 7
        - 9 of 10
        - 29
        - 4.69
      * - ss, -40 C, one step
        - 3 to 5
        - 0 of 6
        - 0
        - 5.64 to 6.46
      * - sf, -40 C, one step
        - 1 to 4
        - 0 of 6
        - 0
        - 4.61 to 4.98

   At codes 6 and 7 the wrong bits were 1s read as 0 in both reads of a pair, so the
   cells held the wrong value: the top read levels upset the sources, as the hold
   bench's read codes foretold. Five guard codes move the failure from fs, nominal, to
   the cold corners under mismatch, where one step reads every bit right; they were
   withdrawn. At ss under mismatch the search with one step reads right but slowly:
   five of its six samples took 6.06 to 6.46 ns against the 6 ns limit, which the
   nominal corners of the sign-off do not show (signoff/pending,
   ss_mismatch_read_access).

Rail equalizers at fs
   A schematic trial in a copy of the tree points at the repair that would let the search
   trim again. An nfet (1.0/0.15 um) across each column's N rails and a pfet (2.0/0.15 um)
   across its P rails, on for the first three gate delays of a read's wp (inverters at
   L 0.5 um from wp), took away the IOcell's own push from the rails. In the reads bench
   at fs, code 3 (schematic column, ``--schematic``), the reads as built read 24 repeat
   and 16 after-write bits wrong; with the equalizers every bit was right, with 2.78 ns of
   read access, and with five gate delays of equalization every bit was right with
   3.08 ns. It was not taken into the product: it needs a control line through the drawn
   column and its layout, the equalizers' energy, and runs at every corner and under
   mismatch. It would lower the code that fs needs, where the guard raised the code at
   every corner.

CPU of CI
~~~~~~~~~

The last clean-clone CI run before this work took 283.2 CPU minutes (the macro's
configuration 278.0, the column's 5.0) and 46.3 minutes on 8 cores, with the macro failing
at ss and fs. Two faults ran their whole row: the cell hold fault all 80 hold runs, and the
generator slip the generator bench at five corners. Each now runs its bench at the one
corner that its patch names, through ``signoff sim`` with ``-j 1``, which exits non-zero
when the row is missed there: the hold bench at ss, -40 C with two samples (33 s, and 0 mV
with the fault planted), and the generator at ss (2.2 minutes, 35.7 degrees with the fault
planted).

A whole ``signoff run signoff/portless_sram.toml`` of the design before the search's last
change, on 8 cores shared with up to five other simulations, took 242.3 CPU minutes by
``scripts/bench_times.py``:

.. list-table::
   :header-rows: 1

   * - bench or check
     - runs
     - CPU min
   * - macro, five corners
     - 5
     - 130.2 (31.6 the longest)
   * - critical_column, ten samples
     - 10
     - 54.9
   * - hold, 80 runs
     - 80
     - 14.0
   * - generator, five corners
     - 5
     - 10.3
   * - leakage, retention, model
     - 3
     - 26.8
   * - faults
     - 4
     - 4.5
   * - flow, logic
     - 2
     - 1.5

Single runs of the macro took 15 to 25 CPU minutes a corner on a quiet machine, so about a
third of the macro's figure above is the machine's load. The clean-clone run of ``.ci/run``
on the final design (commit fb84eac, 8 cores, nothing else running) took 227.8 CPU minutes
and 37.5 minutes of wall time: the macro's configuration 222.9 (the macro 109.8, the
critical column 55.1, hold 13.4, generator 9.9, model 9.6, leakage 9.6, retention 9.2, the
faults 4.7, the flow 1.8), the column's 4.6, set-up and tests 0.3. A repeat on commit
89ab048, which changed documents and scripts that CI does not run, took 245.3 CPU minutes
and 40.7 minutes, so the figure moves by about 8% between runs. The total stays over
the 180 CPU minutes aimed at. The five macro runs and the ten critical-column samples alone
take 165 of it, and their cycle counts are set by the patterns.

The clean-clone run of ``.ci/run`` on commit 656afb4, with the search's five guard codes,
took 325.2 CPU minutes and 51.8 minutes of wall time on 8 cores: the macro's configuration
319.8 (the macro 156.4, its longest corner sf at 40.6; the critical column 90.1; hold 15.2;
retention and leakage 14.6 each; generator 13.5; model 7.0; faults 6.8; flow 2.0) and the
column's 5.1. The generator and hold benches, which this change did not touch, took 36%
and 13% more CPU than in the run of fb84eac, so this machine ran slower during this run.
Design runs of the macro at tt with one and with five guard codes took 23 and 25 CPU
minutes under a similar load, so the guard itself costs little beyond its one search
cycle. The total is far over the 180 CPU minutes aimed at, and on two cores ``.ci/run``
would not finish within two hours at this machine's speed in that run. The clean-clone
run of e2a99fb, with one guard step again, took 296.7 CPU minutes and 50.0 minutes
without its ff macro run, which was killed (next section), and with design runs beside
it for its first eight minutes, so its figure is no measure of the design.

The model bench's macro run now starts its accesses at trim_done through the same
sequencer as the macro bench, instead of at fixed times after a window of the search's
worst case. The model bench at tt then took 6.7 CPU minutes in a design run (9.6 in the
clean-clone run of fb84eac), with model_read_access at 7.07%.

Four changes to the simulator's settings were run on one deck of the critical column at
tt (sample 1 of the fixed seed, the sign-off's own init file, ngspice alone with
``rusage all``), with the macro bench's settings (gear, reltol 3e-3, trtol 4, 0.5 ns
largest step) as the base:

.. list-table::
   :header-rows: 1

   * - settings
     - time points
     - CPU s
     - settled code, wp (ns)
     - bit errors; read access (ns)
   * - as built
     - 20101
     - 400
     - 4, 0.790
     - 0; 2.694
   * - largest step 2 ns
     - 18135
     - 387
     - 4, 0.802
     - 0; 2.690
   * - trapezoidal integration
     - 12114
     - 307
     - 4, 0.758
     - 2; none timed
   * - trapezoidal, largest step 2 ns
     - 9338
     - 251
     - 2, 0.769
     - 4; 2.80

A relative tolerance of 5e-3, run beside the base without the init file, moved the
search's first pass by two codes. None was taken: the trapezoidal rule read bits wrong and
moved the search, a looser tolerance moved the search, and the longer step saved 3%.
The search's first pass sits on a copy signal of a few millivolts against the opposing
path, so it is the most sensitive figure of these benches to the simulator's accuracy.

Bench and script failures
~~~~~~~~~~~~~~~~~~~~~~~~~

- The model bench stopped in the clean-clone CI run with "the search had not
  finished when the accesses began". Its macro run gave the search a fixed 21
  cycles, enough for a settled code of 3 with one kind of read, and the search of
  both kinds takes up to 37. The run now gives it the worst case, 38 cycles.
- ``make datasheet-data`` refused the column's results, because the column's
  bench became a command that types its own deck and no longer prints
  bits_timed or has a run.sp. ``scripts/collect_runs.py`` now takes the column's
  read access of both kinds and reads the write level from the deck it typed.
- The copy-failure plot marked every macro point as read with 0 bit errors,
  fs's 496 wrong bits included. A point is now white or red by the bits read
  wrong.
- A deck copied out of a sign-off run folder and run with ngspice alone read no init
  file, since the sign-off names its own through ``SPICE_USERINIT_DIR``; without the
  init file's compatibility mode the same critical-column sample first passed the
  search at code 0 instead of 3. Copied decks are now run with that variable set to
  the run's ``spice`` folder, and only runs made that way are compared with the
  sign-off's.
- The clean-clone run of ``.ci/run`` on e2a99fb (the search back at one step) lost
  its macro run at ff, 1.98 V, 85 C to the kernel's out-of-memory killer (ngspice
  exit code -9), because six critical-column design runs were still running beside
  CI's eight jobs. The function, read_access and trim_cycles rows then had no value
  at ff, the sign-off ended in FAIL, and ``scripts/model_beside_macro.py`` stopped
  on the missing read_access row, as it should. Its other macro runs gave the figures
  of the run of fb84eac to the last digit (tt 2.78 ns, ss 5.90, sf 4.70, fs 496 bits
  wrong), and the model bench gave 7.07%. The ff macro run was made again alone
  (``signoff sim signoff/portless_sram.toml macro --corner ff_1v98_85c -j 1`` in
  the same clone): 0 bit errors, read access 2.26 ns, 9 search cycles and 12.46 pJ, the figures of the run of fb84eac, in 25.2 CPU minutes. No design run is to run beside CI.
- Eight macro-sized ngspice runs at once (2.7 GB each) ran this machine's 24 GB
  out of memory, and the kernel killed two design runs. Design runs are now kept
  to five or six of that size at a time.

The model at the cold corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-sweep`` on the present design (block simulations at the five corners,
extracted column, model) gives:

.. list-table::
   :header-rows: 1

   * - corner
     - noise sigma, mV
     - regeneration time constant, ps
     - drive gain after release
     - model: settled code, read access (ns)
     - macro: settled code, read access (ns)
   * - tt, 1.8 V, 25 C
     - 1.69
     - 122
     - 0.239
     - 3, 2.56
     - 1, 2.78
   * - ss, 1.62 V, -40 C
     - 0.96
     - 1580
     - 0.426
     - 3, 7.80
     - 2, 5.90
   * - ff, 1.98 V, 85 C
     - 1.59
     - 65
     - 0.386
     - 1, 2.08
     - 1, 2.26
   * - sf, 1.62 V, -40 C
     - 34.3
     - 743
     - 0
     - 7 with trim_fail, none
     - 2, 4.70
   * - fs, 1.62 V, 85 C
     - 4.87
     - 156
     - 0
     - 7 with trim_fail, none
     - 3, none timed (496 bits wrong)

The noise is referred through the decision's whole gain now ("Model", "Block simulations" above). The model still does not hold at
-40 C in two ways. Its regeneration is one time constant fitted to the collapse trace, and
at ss the fit (1.58 ns) is slower than the latch that the macro times, so the model's
access at ss is 35% long. At sf the fit finds no drive after release, the unchanged read's
split is left to the collapsed gain of a few hundredths, and the model passes no code for
that kind, where the macro reads every bit right. At fs the model too finds no code at which
the unchanged read passes, which is what the macro's data columns show. ``.ci/run`` prints
the model's access beside the macro's at every corner (``scripts/model_beside_macro.py``);
model_read_access judges tt alone, 7.8% in the sign-off run.
design run of the model bench with one guard step; with five the model settles at 7 and
the macro at 5 at tt.

Time step of the macro benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The macro benches ran ``tran 0.5n`` with no step cap, trtol 4 and a relative tolerance
of 3e-3, so ngspice took steps of up to 0.5 ns through the regeneration of the replica
and the IOcells. Both regenerate from a split of a few millivolts on nodes near 0.6 V,
below what that step control resolves, and the simulator ended the regeneration early.
The sign-off's read access at ss, 1.62 V, -40 C, 5.90 ns, was not a resolved figure.

The reads bench at ss, code 2 (``signoff sim benches/reads.toml reads --at
code_read=2``, design runs, extracted column; CPU on a shared machine, a rough guide)
read every bit right in each run:

.. list-table::
   :header-rows: 1

   * - settings
     - flipping reads (ns)
     - reads after their own write (ns)
     - CPU s
   * - reltol 3e-3, no cap (the benches before)
     - 5.56 to 5.83
     - 5.97, 6.19
     - about 600
   * - reltol 1e-3, no cap
     - 5.72 to 5.93
     - 6.25
     -
   * - reltol 3e-3, cap 20 ps
     - up to 6.70
     -
     -
   * - reltol 1e-3, cap 160 ps
     - 5.89 to 6.03
     - 6.23, 6.22
     - 590
   * - reltol 1e-3, cap 80 ps
     - 6.01 to 6.08
     - 6.29, 6.30
     - 648
   * - reltol 1e-3, cap 40 ps
     - 6.06 to 6.12
     - 6.30, 6.30
     - 808
   * - reltol 1e-3, cap 20 ps
     - 6.06 to 6.14
     - 6.33, 6.33
     - about 1300
   * - reltol 5e-4, cap 40 ps
     - 6.04 to 6.14
     - 6.31
     -
   * - reltol 1e-3, cap 10 ps
     - 6.10 to 6.30
     - 6.64
     - about 2700

Every macro bench but the critical column (macro, leakage, retention, access breakdown,
model macro) and the reads bench now run at reltol 1e-3 with the step capped at 80 ps
(``STEP_PS`` in ``scripts/gen_macro_bench.py``, which ``scripts/gen_reads_bench.py``
takes). Halving the cap to 40 ps moved the worst read access of the reads bench by 0.12%
and any one read by at most 0.7%. The step bench (``benches/step.sp``, typed out by
``scripts/gen_reads_bench.py``) runs a shorter sequence of the reads bench at ss, code 2
(two flipping reads and a read straight after its own write while dout holds the other
word, the slowest kind at ss) twice in one deck, at 80 and at 40 ps, and the row
read_access_step of ``signoff/portless_sram.toml`` holds the move of its worst read access
within 1%. The sign-off runs its rows in the order of the limits file and then the
configuration's own, so the step bench starts last; its sequence is short for that
reason. The column bench already ran at reltol 1e-3
with a 37 ps step, and the pulse bench at 10 ps.

The critical column keeps the uncapped step at reltol 3e-3, to keep CI within its two
hours. The clean-clone run of ``.ci/run`` on b83c086, with every macro bench capped,
had run for 102 minutes on 8 cores and not finished: the five macro runs took about 75
minutes each beside the
rest, the ten critical-column samples about 27 minutes each in the three remaining
slots, and the step bench started last. At tt, in three fixed-seed samples (design runs,
extracted column), the 80 ps cap left every bit right and moved read access by 0.5%,
0.1% and 1.7% (2.694, 2.620, 2.665 ns uncapped against 2.680, 2.618, 2.710 ns), and moved
the third sample's settled code from 3 to 1. The critical column's printed timing is
therefore not a converged figure; its row, bit errors under mismatch, read every bit
right both ways. The figures of the critical column in the README and the datasheet are
from that run of b83c086, at the 80 ps cap.

The whole macro bench at each corner (extracted column), at a 40 ps cap in design runs
and at 80 ps in the clean-clone run of ``.ci/run`` on b83c086, read every bit right and
settled at the same code in the same number of cycles:

.. list-table::
   :header-rows: 1

   * - corner
     - code, cycles
     - read access at 40 ps (ns)
     - at 80 ps (ns)
     - rp, wp at 80 ps (ns)
     - energy at 80 ps (pJ)
   * - tt, 1.8 V, 25 C
     - 1, 9
     - 2.795
     - 2.788
     - 1.78, 0.80
     - 7.84
   * - ss, 1.62 V, -40 C
     - 2, 13
     - 6.195
     - 6.165
     - 4.53, 0.81
     - 6.63
   * - ff, 1.98 V, 85 C
     - 1, 9
     - 2.318
     - 2.312
     - 1.55, 0.90
     - 12.57
   * - sf, 1.62 V, -40 C
     - 2, 13
     - 4.839
     - 4.807
     - 3.37, 0.98
     - 6.61
   * - fs, 1.62 V, 85 C
     - 4, 21
     - 3.189
     - 3.187
     - 1.93, 0.68
     - 6.05

Before the cap the sign-off's run of fb84eac had read 5.90 ns at ss and 4.70 ns at sf, and
496 bits wrong at fs, where the search settled at code 3 in 17 cycles.

The reads that leave the IOcells unchanged are the least settled figure: they resolve
from a split of 1 to 2 mV, which the IOcell's own push on its rails leaves against the
source's, and at a 10 ps cap the read after its own write took 6.64 ns, 5% over the run
at 20 ps. In silicon a mismatch offset of a few millivolts decides such a read, which
the nominal runs do not model; the critical column's mismatch samples read them at tt.

Read access at ss, 1.62 V, -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the step resolved the macro reads in 6.16 ns at ss against 6.0 (clean-clone run of
``.ci/run`` on b83c086, 80 ps cap, extracted column; 6.20 ns in a design run at 40 ps).
One read at ss, code 2 (reads bench, cap 40 ps, extracted column), in ns from the clock
pin at half the supply: the read clock 0.51, the start gate 0.84, the data row enabled
1.17, wp from 1.10 to 1.92; the replica's df at 0.55 of the supply at 4.78, 2.86 ns after
wp closes; q_en 0.73 ns later (five gates of 0.06 to 0.17 ns); dout 0.55 to 0.8 ns after
q_en. The regeneration after wp is the largest share. The IOcell core collapses to about
0.58 V, where at ss, -40 C both its devices sit near threshold, and the data IOcells
regenerate after the replica (q_en margin -0.11 ns for flipping reads and -0.48 ns for
the unchanged ones), so dout waits for them behind the open latch.

Four mends were tried, each in the reads bench at ss, code 2, with the 40 ps cap
(design runs; extracted column unless named):

#. The IOcell core's nfets, and the replica's, as ``nfet_01v8_lvt``: 5.00 to 5.07 ns at
   ss, and tt, ff and sf right. At fs, 1.62 V, 85 C the unchanged reads toggled the
   IOcells (24 repeat and 16 after-write bits wrong) at every code from 2 to 6, where the
   core as built reads right at codes 2 and 3. With the IOcell's access gate XAX low-
   threshold as well: 4.95 to 5.01 ns, and fs still wrong. Low-threshold pfets leak about
   1 uA each at ff, 1.98 V, 85 C. Left out, since they break function at fs.
#. The IOcell's pull-ups at L 0.2 um (widths 2.5 to 3.5 um, XAX 3.0/0.3 to 4.0/0.3):
   4.92 to 5.15 ns at ss, but at fs the replica never reached the collapse trip, q_en
   never opened and all 64 bits were wrong. A model of the isolated core showed the
   regeneration speed at ss trading directly against the split that fs keeps. Left out.
#. The periphery: the data row enabled from the cycle's first gate (the row select from a
   NAND4 of ck_read, we_n, ok and reg_q_n in the pulse generator), row_on at
   0.79 ns: 6.08 to 6.12 ns for flips and 6.18 after a write; with the start gate
   flattened as well, 5.99 to 6.04 and 6.12; with the replica's source enabled early and
   larger detection and q_en gates, 6.00 to 6.06 and 6.17. fs read right. Not taken: the
   reads after a write stay over 6 ns, and the change was not run at every corner.
   Single trials that gave nothing: row drivers twice as wide (6.36 ns), a longer floor
   (6.36 and 6.71), a lower sense trip (6.45), a larger output path (5.97 to 6.34), and
   higher read codes (6.19, 6.12 and 6.05 ns at codes 3, 4 and 5).
#. The rail equalizers of the fs section, on for three gate delays from wp rising, on the
   schematic column (``--schematic``): 5.89 ns, against 5.85 ns for the same schematic
   column without them. They raised the unchanged reads' split (2.0 to 3.4 mV) and the
   q_en margin (0.64 to 1.05 ns), but on the schematic column the replica, not the data
   IOcells, sets the access.

The schematic column reads in 5.85 ns where the extracted one takes 6.30 ns (code 2,
40 ps cap). The extracted netlist of the run puts 7.05 fF of wiring on the IOcell's t
(4.0 fF of it to vss) and 6.76 fF on f (2.7 fF to vdda, 1.6 fF to vss), and couples the
IOcell's own control lines unequally onto the two nodes: io_axs 0.205 fF to t and 0.171 fF
to f, q_en 0.199 and 0.092 fF. io_axs falling by 1.62 V across its 0.034 fF of difference
moves the split by about 2 mV if each node holds about 30 fF (an estimate, not a run), the
size of the split that an unchanged read has to resolve. In the extracted runs the unchanged reads leave wp with the split
1.3 to 1.9 mV the wrong way and recover late (q_en margin -0.48 to -0.55 ns). The same deck
with every capacitor on t and f removed from the extracted netlist (42 capacitors, ngspice
alone on the run's deck, 80 ps cap) read every bit right in 5.99 to 6.04 ns, with the
unchanged reads' split 0.8 to 1.0 mV the right way and q_en margins of 0.86 to 1.08 ns.
A foot drawn with t and f coupled equally to each control line and with less wiring on
them is the next attempt, and would still leave the read paced by the replica at about
6.0 ns in this bench; it was not made here. The row stays in signoff/pending with its best
figure.
