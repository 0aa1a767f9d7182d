# thru-pad

.PHONY: setup ibis test signoff

setup:
	bash scripts/setup.sh

ibis: setup
	tclsh scripts/ibis.tcl

test: setup
	tclsh tests/all.tcl

signoff: ibis
	signoff run signoff/thrupad.toml
