# thru-pad

.PHONY: setup ibis ibis-full test signoff signoff-full

setup:
	bash scripts/setup.sh

ibis: setup
	tclsh scripts/ibis.tcl

test: setup
	tclsh tests/all.tcl

signoff: ibis
	signoff run signoff/thrupad.toml

# all ten pads, run before a release and at each review
ibis-full: setup
	tclsh scripts/ibis.tcl -sample full

signoff-full: ibis-full
	signoff run signoff/thrupad.toml -D sample=full; status=$$?; tclsh scripts/signoff_report.tcl; exit $$status
