kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_1v80_25c"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "ss_1v62_m40c"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "column_function"
figure = "column.bit_errors"
max = 0
cell = "sram_column"
unit = "bits"
