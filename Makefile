# fracn: build, typical lock and tests
.PHONY: all lock test clean

all: logic

include logic/logic.mk

# the main job: both ranges locked at the typical corner
lock: all
	signoff sim signoff/fracn.toml lock_low --corner tt
	signoff sim signoff/fracn.toml lock_high --corner tt

test: all
	python3 -m pytest -q tests
	signoff run signoff/fracn.toml

clean:
	rm -rf build
