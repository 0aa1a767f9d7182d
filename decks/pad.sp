* thru-pad measurements of @CELL@ at @CORNER@
@LIBRARIES@
.include @NETLIST@
.temp @TEMP@

* supplies
VVDD vdd 0 @VDD@
VIOVDD iovdd 0 @VIO@

* driver inputs and input load
@DRIVERS@

* pad source; current into the pad is -i(vpad)
VPAD pad 0 dc 0 ac 1

@INSTANCE@

.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
save i(vpad)
@MEASUREMENTS@
rusage space
.endc
.end
