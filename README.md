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
 clk rst_n sleep we addr[3:0]                    code_write[2:0]
   |                                                    |
 +-v--------------+  trim_we, trim_addr  +-------------+ |  +----------------+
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
| sram_column | cells/sram_column.spice | 16 cells, IOcell and driver with estimated wire loads |
| row_decoder | cells/row_decoder.spice | input registers, search multiplexer, 4-to-16 decode |
| row_driver | cells/row_driver.spice | one line at 0, vr or vw through pfet switches |
| vaxs_generator | cells/vaxs_generator.spice | res_high_po string, two 3-bit tap selects, two followers, clamps |
| pulse_generator | cells/pulse_generator.spice | enable, hold-off, nested rp and wp from a timing replica, q_en |
| trim_search | rtl/trim_search.sv | the start-up read-level search |
| portless_sram | cells/portless_sram.spice | top level, included by the decks |

## Results

All figures are schematic. The macro figures come from a first `signoff run` of
`signoff/portless_sram.toml` read with `benches/macro_post.py`, and agree with the
`.ci/run` on a clean clone that followed; the critical-column, generator and energy
figures are from that `.ci/run`, the hold figures from the hold bench run with
`signoff sim`, and the leakage figure from the leakage bench run with `signoff sim`. Rows that are not met
stand in `signoff/pending`.

| row | limit | tt, 1.8 V, 25 C | ff, 1.98 V, 85 C | fs, 1.62 V, 85 C | ss, 1.62 V, -40 C | sf, 1.62 V, -40 C |
|---|---|---|---|---|---|---|
| bit errors, checkerboard and inverse, read twice | 0 | 0 | 0 | 0 | 512 | 496 |
| bit errors before the search (code 0) | printed | 24 | 0 | 0 | 128 | 128 |
| settled read code | | 1 | 5 | 4 | 7, trim_fail | 7, trim_fail |
| search length, cycles | 40 | 9 | 25 | 21 | 37 | 37 |
| read access, ns | 6.0 | 7.63 | 4.08 | 6.90 | no read | no read |
| energy per read, pJ | 4.0 at tt | 8.4 | | | | |
| array standby leakage, nA (leakage bench), and errors after sleep | 500 at ff | | 7.1, 0 errors | | | |
| critical column, 10 mismatch samples | 0 | 2 errors in 2 samples | | | | |
| hold margin, mV (hold bench, both temperatures; fs and sf with 2 samples, together 556 at worst) | 100 | 672, no mismatch | 627 | 556 | 585 | 556 |
| follower phase margin, deg (generator bench) | 45 | 71 | 80 | no crossing: write code 6 out of regulation | 61 | 73 |
| generator wake, ns (generator bench) | 40 | 65 | 91 | 76 | 102 | 101 |

The cell at -40 C collapses below the lowest read tap, which is why the cold
corners fail; moving the taps and the cell's collapse threshold is the next step.

## Sign-off

The project's sign-off is the `signoff` command, a tool the project needs on PATH
along with ngspice, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. Its
configuration is `signoff/portless_sram.toml`, which includes the specification's
locked limits in `signoff/portless_sram.limits.toml`. Only a last line of
`SIGNOFF PASS` is signed off. Every row that is not met yet, and every part not
built yet, stands in `signoff/pending` with its best figure and its reason.

## Running

Each of these does all of its own set-up on a fresh machine:

- `bash scripts/run_macro.sh` runs the main job, the macro bench at the typical
  corner, and prints its figures.
- `bash .ci/run` passes the tests: the Python and RTL tests, then `signoff run` on
  every configuration in `signoff/`, then the open items. This is what CI runs.

While designing, `make sim BENCH=hold CORNER=ss_1v62_m40c` runs one bench at one
corner, `make test` runs the unit tests, and `make generate` retypes the generated
netlists. The design benches outside the sign-off are in `benches/design.toml`.
