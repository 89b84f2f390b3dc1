# ANCOR build: cell libraries per corner, unit tests and the sign-off

ANCOR    := bin/ancor
CORNER   ?= hot_low
JOBS     ?= 4
SAMPLE   := sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__sdfxtp_1
ALL      := $(SAMPLE) sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__sdlclkp_4
CELLS    ?= $(ALL)
# the flops at the sinks of the test trees, whose clock pins get a receiver table
SINKS    := sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__sdfxtp_1
# the CI sample's arcs: every delay arc, and one constraint table of each kind a cell
SAMPLE_ARCS := */clock_to_* */clear */setup_rise */hold_fall */recovery */removal \
               *dfrtp_1/pulse_clock_high *dlclkp_2/pulse_clock_low
BUILD    := build
# RUN = srun -c1 hands each corner to a batch scheduler
RUN      ?=

.PHONY: lib lib-reference sample sample-hot_low rewrite test signoff check clean

lib:
	$(MAKE) corner CORNER=hot_low

lib-reference:
	$(MAKE) corner CORNER=tt_025C_1v80

# the CI sample at both corners, side by side
sample:
	$(MAKE) -j2 corner-hot_low corner-tt_025C_1v80 CELLS="$(SAMPLE)" ARCS="$(SAMPLE_ARCS)"

corner-%:
	$(MAKE) corner CORNER=$*

# the CI sample at hot_low alone, for a fault that one corner shows
sample-hot_low:
	$(MAKE) corner CORNER=hot_low CELLS="$(SAMPLE)" ARCS="$(SAMPLE_ARCS)"

# the sample's Liberty written again from the result cache, simulating nothing
rewrite:
	for corner in hot_low tt_025C_1v80; do \
	  ARCS="$(SAMPLE_ARCS)" $(ANCOR) tools/characterise.tcl $$corner cached $(SAMPLE) && \
	  $(ANCOR) tools/merge.tcl $$corner || exit 1; \
	done

corner:
	ARCS="$(ARCS)" $(RUN) $(ANCOR) tools/characterise.tcl $(CORNER) $(JOBS) $(CELLS)
	$(ANCOR) tools/merge.tcl $(CORNER)
	$(RUN) $(ANCOR) tools/receivers.tcl $(CORNER) $(JOBS) $(SINKS)

test:
	$(ANCOR) tests/all.tcl

signoff:
	signoff run signoff/ancor.toml

# the README's test command, as CI runs it
check:
	tools/check.sh

clean:
	rm -rf $(BUILD)
