* The cells of bench generator
* vaxs_generator
.subckt vaxs_generator a
.ends
* row_driver
.subckt row_driver a
.ends
