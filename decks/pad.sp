* thru-pad measurements of @CELL@ at @CORNER@
@LIBRARIES@
.include @NETLIST@
.temp @TEMP@

* supplies
VVDD vdd 0 @VDD@
VIOVDD iovdd 0 @VIO@

* driver inputs and input load
@DRIVERS@

* pad source behind the fixture resistor; current into the pad is -i(vpad)
* RFIX is 1 uohm in the sweeps and the fixture's 50 ohm in the transients
VPAD fix 0 dc 0 ac 1
RFIX pad fix 1u

@INSTANCE@

.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
save i(vpad) v(pad)
@MEASUREMENTS@
rusage space
.endc
.end
