* thru-pad playback of @CELL@ at @CORNER@: @CIRCUIT_NAME@, @EDGE@ edge into @LOAD_TEXT@
@CIRCUIT@
.temp @TEMP@

* supplies
VVDD vdd 0 @VDD@
VIOVDD iovdd 0 @VIO@

* input edge from t = 0, enable held on, input load
@DRIVERS@

* load
@LOAD@

@INSTANCE@
@NODESET@

.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
save v(pad) v(c2p)
stop after @LIMIT@
tran @PRINT@ @STOP@ 0 @STEP@
wrdata playback.txt v(pad) v(c2p)
rusage space
.endc
.end
