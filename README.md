# Coista portless SRAM macro

A 256-bit always-on SRAM macro for SKY130, 16 words of 16 bits, that holds the
per-column offset and gain coefficients of an image sensor's column readout. It is
built from 5T portless cells with hard-line duplication: each column's four rails
stay at the supplies, and a bit moves by current between the addressed cell and an
IOcell at the column's foot. There is no sense amplifier and no bitline swing. The
two access-gate levels decide whether a copy succeeds, so the read level is found
by a start-up search on a replica column and the write level is set by a pin.

Every block is hand-written SPICE on `nfet_01v8` and `pfet_01v8`, with `res_high_po`
and MIM capacitors from the kit, except the search, which is synthesisable
SystemVerilog that acts in ngspice through d_cosim. Netlists that are regular
(the column, the row decoder and driver, the top level and the access benches) are
typed out by the scripts in `scripts/`, which are committed beside them.

## Block diagram

```
 clk rst_n sleep we addr[3:0]         trim_en    code_write[2:0]
   |                                       |            |
 +-v--------------+  trim_we, trim_addr  +-v-----------+ |  +----------------+
 | row_decoder    |<---------------------| trim_search |-+->| vaxs_generator |--> vr, vw
 | registers, mux |                      | (RTL)       | code_read          |
 | 4-to-16        |                      +------^------+    +----------------+
 +-------+--------+                             | replica_q        ^ en
         | sel[15:0], we_q                      |                  |
 +-------v--------+   rp, wp, src_row   +-------+---------+--------+
 | row_driver x17 |<--------------------| pulse_generator |  timing replica, hold-off
 +-------+--------+                     +-------+---------+
         | axs[15:0], io_axs (0, vr or vw)      | io_we, replica_io_we, q_en
 +-------v----------------------------------------------------------+
 | sram_column x16: 16 cells, IOcell, column driver   | sram_column |
 | din[15:0] in, dout[15:0] out (20 fF each)           | (replica)   |
 +------------------------------------------------------------------+
```

| block | file | function |
|---|---|---|
| portless_cell | cells/portless_cell.spice | 5T cell, stored bit on node t |
| iocell | cells/iocell.spice | portless core on the rails, load devices from d/db, output latch and 20 fF buffer |
| column_driver | cells/column_driver.spice | four rail loads, the opposing paths used by the search, din drivers |
| sram_column | cells/sram_column.spice, layout/sram_column.py | 16 cells, IOcell and driver; drawn, and simulated extracted in the macro |
| row_decoder | cells/row_decoder.spice | input registers, search multiplexer, 4-to-16 decode |
| row_driver | cells/row_driver.spice | one line at 0, vr or vw through pfet switches |
| vaxs_generator | cells/vaxs_generator.spice | res_high_po string, two 3-bit tap selects, two followers, clamps |
| pulse_generator | cells/pulse_generator.spice | enable, hold-off, nested rp and wp from a timing replica, a rail timer and a floor of two slow gates, row and IOcell enables, q_en |
| trim_search | rtl/trim_search.sv | the start-up read-level search |
| portless_sram | cells/portless_sram.spice | top level, included by the decks |

The datasheet is `doc/datasheet.rst`. The Python model of the copy (`model/`)
takes its parameters from block simulations at the corner and predicts read
access and copy failure over both levels; its bench compares it with a short
run of the macro at tt.

## Results

The macro, critical-column, hold, generator, logic and flow figures below are from
the `.ci/run` on a clean clone of commit b83c086, read from its run folders before it
had finished; a row that names another run is from that run, and the drawn column's
rows are from the run of fb84eac (`doc/data/` still holds that run's tables). The
macro has the drawn column extracted in
every column's place, the replica's too, with the periphery (decoder, row drivers,
pulse generator, generator) as schematic; the sign-off therefore calls its rows
met on the schematic. Hold, leakage and retention ran on the extracted column
too; the generator figures are schematic. The column figures are from
`signoff/sram_column.toml` (the extracted column alone, driven as the product's
drivers drive it). Rows not met stand in `signoff/pending`.

| row | limit | tt, 1.8 V, 25 C | ff, 1.98 V, 85 C | fs, 1.62 V, 85 C | ss, 1.62 V, -40 C | sf, 1.62 V, -40 C |
|---|---|---|---|---|---|---|
| bit errors, checkerboard and inverse, each row read twice, rows read after their own write (macro) | 0 | 0 | 0 | 0 | 0 | 0 |
| bit errors before the search, at code 0 (macro, printed) | | 0 | 0 | 8 | 0 | 0 |
| read code the search settled at (macro) | | 1 | 1 | 4 | 2 | 2 |
| search length, cycles (macro) | 40 | 9 | 9 | 21 | 13 | 13 |
| read access, ns, worst of 480 timed bits (macro) | 6.0 | 2.79 | 2.31 | 3.19 | 6.16, missed | 4.81 |
| read access of reads that leave the IOcells unchanged, ns, 64 bits (macro) | 6.0 | 2.79 | 2.31 | 3.19 | 6.16 | 4.81 |
| move of read access with the step cap halved from 80 to 40 ps, % (design run of the reads bench) | 1.0 at ss | | | | 0.12 | |
| source pulse rp, ns (macro) | | 1.78 | 1.55 | 1.93 | 4.53 | 3.37 |
| destination pulse wp, ns (macro) | | 0.80 | 0.90 | 0.68 | 0.81 | 0.98 |
| energy per read, pJ (macro; VDDA + VDDP) | 4.0 at tt | 7.84 (2.53 + 5.31), missed | 12.57 | 6.05 | 6.63 | 6.61 |
| critical column, 10 mismatch samples: bit errors; read access, ns (80 ps cap) | 0 | 0 in every sample; 2.62 to 2.73 | | | | |
| array standby leakage, nA, and errors after sleep (leakage bench; run of fb84eac, before the cap) | 500 at ff | | 17.8, 0 errors | | | |
| retention at vdd_retention, bits (stretch; run of fb84eac, before the cap) | 0 | 0 | | | | |
| hold margin, mV, worst of both temperatures and 10 samples | 100 | | 518 | 485 | 445 | 432 |
| follower phase margin, deg (generator bench) | 45 | 62.2 | 73.1 | 60.1 | 50.5 | 62.0 |
| generator wake, ns (generator bench) | 40 | 22.0 | 17.2 | 27.8 | 38.5 | 30.4 |
| drawn column: bit errors, both values in all 16 cells, read twice | 0 | 0 | 0 | 0 | 0 | 0 |
| drawn column: read code; read access, ns (printed) | | 1; 2.78 | 1; 2.30 | 5; 3.00 | 1; 6.08 | 1; 4.78 |
| model read access against the macro's, % (model bench, tt; run of fb84eac, before the cap) | 15 | 7.78 (2.557 against 2.773 ns) | | | | |
| model read access beside the macro's, ns (printed) | | 2.56 | 2.08 | none | 7.80 | none |
| search testbench around the model: failures; unknown outputs after reset | 0; 0 | 0; 0 | | | | |
| trim_search through the flow: route violations; slack at ss 1.60 V 100 C and ff 1.95 V -40 C, ns, 5% derate | 0; 0 | 0; 0.865; 0.104 | | | | |

The drawn column is 3.68 by 90.8 um, 334.13 um2 in LVS, with zero DRC errors
and an LVS match. Every read is right whatever the IOcells held, at every corner.
Every macro bench but the critical column caps the transient's step at 80 ps
(the critical column keeps the old step to keep CI within two hours, and prints its
timing unconverged); before, steps of up to
0.5 ns ended the IOcells' regeneration early, which left read access at ss up to
0.5 ns short and read fs wrong (doc/design_notes.rst, "Time step of the macro
benches"). Read access at ss, 1.62 V, -40 C is 6.16 ns against 6.0, a row of
`signoff/pending` after four recorded attempts (doc/design_notes.rst, "Read access
at ss, 1.62 V, -40 C"). Under mismatch at ss (design run, six samples, with the
old step) the critical column reads right but in up to 6.46 ns, a row of
`signoff/pending`. The energy row is missed after three recorded attempts.
The clean-clone `.ci/run` of b83c086, with every macro bench capped, was still
running after 102 minutes on 8 cores, against 37.5 minutes for the run of fb84eac
before the cap: the five macro runs took about 75 minutes each, the ten
critical-column samples about 27 minutes each in the three slots left, and the
step bench started last. The critical column has since gone back to the uncapped
step. The leakage, retention, model and step figures above are from the runs that
the table names, since that run had not reached them when this was written; its
faults and the drawn column's configuration were not seen. `.ci/run` is far over the 180 CPU
minutes that a 2-core machine allows for, and prints its figure at its end.

## Sign-off

The project's sign-off is the `signoff` command, a tool the project needs on PATH
along with ngspice, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. Its
configurations are `signoff/portless_sram.toml` (the macro, kind models) and
`signoff/sram_column.toml` (the drawn column, kind analog), which include the
specification's locked limits in `signoff/*.limits.toml`. Only a last line of
`SIGNOFF PASS` is signed off. Every row that is not met yet, and every part not
built yet, stands in `signoff/pending` with its best figure and its reason.

## Running

Each of these does all of its own set-up on a fresh machine:

- `bash scripts/run_macro.sh` runs the main job, the macro bench at the typical
  corner, and prints its figures.
- `bash .ci/run` passes the tests: the Python and RTL tests, then `signoff run` on
  every configuration in `signoff/`, the model's read access beside the macro's
  at every corner, then the open items. It prints the CPU minutes of each bench
  and check, of each configuration and of the whole run, and the wall time. This
  is what CI runs.

While designing, `make layout` draws the column into `build/gds/` (the macro
simulates it extracted), `make sim BENCH=hold CORNER=ss_1v62_m40c` runs one bench at one
corner, `make test` runs the unit tests, and `make generate` retypes the generated
netlists, the access benches, their schedules and their sequencer tables. The
design benches outside the sign-off are in `benches/design.toml`;
`make crossings` runs each block's shortest bench at the crossings of the
ranges (results in `doc/design_notes.rst`), and `make layout-png` redraws
`doc/sram_column.png` from the drawn column.
`make flow` takes `trim_search` through the kit's ORFS flow into `build/flow/`
and prints its route violations and slack at the slow and fast Liberty corners,
`make test-logic` runs the search's testbench around the model's replica table
and the reset testbench in Icarus.
`make model-sweep` runs the model's block simulations (`benches/model.toml`) at
the five corners, two at a time, and writes the model's levels, read access,
copy failure, replica pass and parameters into `model/results/`;
`make model-results` rewrites those files from the block simulations already in
`build/model/`. The model bench itself runs in sign-off as
`signoff sim signoff/portless_sram.toml model --corner tt_1v80_25c`.
`make datasheet-data RUN=folder NAME=run` rewrites the datasheet's
tables in `doc/data/` from a whole sign-off run (a folder holding `portless_sram/`
and `sram_column/`), and `make datasheet-plots` redraws its plots with matplotlib,
which it installs if missing. The model's plots need `model/results/`.
