# thru-pad

.PHONY: setup ibis ibis-full surrogate surrogate-full test signoff signoff-full

setup:
	bash scripts/setup.sh

ibis: setup
	tclsh scripts/ibis.tcl

# surrogate fits of the sample's trained cells, at the sample's training count
surrogate: setup
	tclsh scripts/surrogate.tcl

test: setup
	tclsh tests/all.tcl

signoff: ibis surrogate
	signoff run signoff/thrupad.toml

# all ten pads, run before a release and at each review
ibis-full: setup
	tclsh scripts/ibis.tcl -sample full

surrogate-full: setup
	tclsh scripts/surrogate.tcl -sample full

signoff-full: ibis-full surrogate-full
	signoff run signoff/thrupad.toml -D sample=full; status=$$?; tclsh scripts/signoff_report.tcl; exit $$status
