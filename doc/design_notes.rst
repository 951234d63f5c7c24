Design notes
============

These notes keep each design failure met while the first cut was built, with its
cause and its fix, and the runs taken before the array was typed out. Every figure
here is schematic, from ``signoff sim`` at the corner named.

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
   The first macro run took 20 ps steps throughout, because ngspice caps the step at
   the print step, and the XSPICE devices of the search cut trtol from 7 to 1. The
   decks now print at 0.5 ns and set ``xtrtol=7``, which halved the time points of
   a 130 ns trial (3333 to 1574).
