* The cells of bench X
* sram_column, extracted by Magic
.subckt sram_column a b
.ends
* row_decoder
.subckt row_decoder a b
.ends
* vaxs_generator
.subckt vaxs_generator a b
.ends
