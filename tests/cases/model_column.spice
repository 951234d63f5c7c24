* extracted column, cut down
.subckt sram_column axs0 io_axs vdda vss
X0 xio_t xio_f bltn vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15
Cw0 bltp vss 10f
Cw1 bltp blfp 2.5e-15
Cw2 xio_t vss 7e-15
Cw3 axs0 bltp 1f
.ends sram_column
.subckt other a b
C1 bltp 0 1p
.ends other
