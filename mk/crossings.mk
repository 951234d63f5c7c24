CROSSINGS        := ss_1v62_85c ff_1v62_85c sf_1v62_85c fs_1v62_m40c ss_1v62_m40c_rclow ff_1v98_85c_rchigh ff_1v98_m40c sf_1v98_m40c
GENERATOR_CASES  := ss_1v62_m40c_rclow ss_1v62_m40c_rchigh ff_1v98_85c_rchigh ff_1v98_85c_rclow sf_1v62_85c fs_1v62_m40c ff_1v62_85c ss_1v98_m40c
CROSSING_BENCHES := window pulse decode

.PHONY: crossings

# Each block's shortest bench at the crossings of the ranges, once, outside CI.
# The results are recorded in doc/design_notes.rst.
crossings: cosim
	@for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSINGS); do \
	        signoff sim benches/crossings.toml $$bench --corner $$corner --out build/signoff/crossings_$${bench}_$${corner} || exit 1; \
	    done; \
	done
	@for corner in $(GENERATOR_CASES); do \
	    signoff sim benches/crossings_generator.toml generator --corner $$corner --out build/signoff/crossings_generator_$${corner} || exit 1; \
	done
