# fracn_logic through the stock OpenROAD flow, into build/flow
.PHONY: flow

FLOW_SOURCES := $(LOGIC_RTL) flow/config.mk flow/fracn_logic.sdc flow/make_tracks.tcl \
	flow/fastroute.tcl flow/run.sh

flow: build/flow/flow.ok

build/flow/flow.ok: $(FLOW_SOURCES)
	flow/run.sh build/flow
