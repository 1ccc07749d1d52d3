# fracn: build, typical lock and tests
.PHONY: all lock test crossed bottoms clean

all: logic logic-netlist layout extracted

include logic/logic.mk
include layout/layout.mk
include flow/flow.mk

# the main job: both ranges locked at the typical corner
lock: all
	signoff sim signoff/fracn.toml lock_low --corner tt --samples 0
	signoff sim signoff/fracn.toml lock_high --corner tt --samples 0

# The whole run takes the lock benches' whole-run integration settings (benches/lock.py),
# because the clean one cannot fit its 13 lock transients into the CI time.
# The drawn blocks' three short runs go beside the whole run, into logs that are printed
# after it, and either failing fails the target.
DRAWN_CONFIGS := cp pfd idlebuf
test: all
	python3 -m pytest -q tests
	rm -f build/drawn.failed
	{ for c in $(DRAWN_CONFIGS); do signoff run signoff/$$c.toml > build/$$c.signoff.log 2>&1 || echo $$c >> build/drawn.failed; done; } & \
	FRACN_LOCK_SETTING=whole signoff run signoff/fracn.toml; fracn=$$?; wait; \
	for c in $(DRAWN_CONFIGS); do cat build/$$c.signoff.log; done; \
	if [ -e build/drawn.failed ]; then echo "failed: $$(cat build/drawn.failed)"; exit 1; fi; \
	exit $$fracn

# each short block bench at the crossed corners, outside CI
CROSSED_BENCHES := cp idle_buf idle_step pfd oneshot band vco_start preset preset_buf
crossed: all
	for bench in $(CROSSED_BENCHES); do signoff sim benches/crossed.toml $$bench --samples 0 || exit 1; done

# lock at the lowest integer word of each range, at the three corners, outside CI
bottoms: all
	FRACN_LOCK_SETTING=whole signoff sim benches/bottoms.toml lock_low_bottom --samples 0
	FRACN_LOCK_SETTING=whole signoff sim benches/bottoms.toml lock_high_bottom --samples 0

clean:
	rm -rf build
