column: a stand-in for the deck that benches/column.py types out
.param vdd=1.8
.param vr_share=0.7 preset=0 r_io_we=1712
.param vr={vr_share*vdd} vw={vdd}
.end
