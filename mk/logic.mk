# Sequencer library for ngspice d_cosim, run from the project root

SEQUENCER_BUILD := build/sequencer
SEQUENCER_SOURCES := rtl/sequencer.sv rtl/sequencer_cosim.sv

# Keep the including Makefile's default goal.
SEQUENCER_DEFAULT_GOAL := $(.DEFAULT_GOAL)

# vlnggen names its library after the first source that ends in .v, so the wrapper is linked in under that name.
# The channel's node list follows the output vectors in the order outputs.h gives them.
# ngspice exits with 0 even when Verilator fails, so the library itself is checked.
$(SEQUENCER_BUILD)/sequencer_cosim.so: $(SEQUENCER_SOURCES) mk/logic.mk
	rm -rf $(SEQUENCER_BUILD)
	mkdir -p $(SEQUENCER_BUILD)
	ln -s $(CURDIR)/rtl/sequencer_cosim.sv $(SEQUENCER_BUILD)/sequencer_cosim.v
	cd $(SEQUENCER_BUILD) && ngspice -- vlnggen -Wall --top-module sequencer_cosim \
		$(CURDIR)/rtl/sequencer.sv sequencer_cosim.v > vlnggen.log 2>&1
	@test -f $@ || { tail -n 30 $(SEQUENCER_BUILD)/vlnggen.log; echo "vlnggen did not build $@"; false; }
	@grep -o 'out_bits\|count_bits' $(SEQUENCER_BUILD)/sequencer_cosim_obj_dir/outputs.h | paste -sd' ' \
	  | grep -qx 'out_bits count_bits' \
	  || { rm -f $@; echo "outputs.h does not list out_bits then count_bits, the order cells/channel.spice wires"; false; }

.DEFAULT_GOAL := $(SEQUENCER_DEFAULT_GOAL)
