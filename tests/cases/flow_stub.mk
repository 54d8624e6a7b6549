# ==========================================================================
# flow_stub.mk    Stand-in for OpenROAD-flow-scripts in Makefile tests
# ==========================================================================

RESULTS = results/ihp-sg13g2/wakeup_match/base

all:
	echo "flow $(DESIGN_CONFIG)" >> $(STUB_LOG)
	mkdir -p $(RESULTS)
	touch $(RESULTS)/6_final.odb $(RESULTS)/6_final.gds $(RESULTS)/6_final.v
