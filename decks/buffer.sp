* thru-pad behavioural buffer of @CELL@ at @CORNER@, @EDGE@ edge
.subckt @NAME@ @PORTS@

* switching coefficients, from the start of the input edge at t = 0
VKU ku 0 pwl(
+ @KU@)
VKD kd 0 pwl(
+ @KD@)

* drivers as currents into the pad, pullup on Vcc minus the pad voltage
BPD pad iovss i = v(kd) * pwl(v(pad, iovss),
+ @PULLDOWN@)
BPU pad iovdd i = v(ku) * pwl(v(iovdd, pad),
+ @PULLUP@)

* clamps
@CLAMPS@

CCOMP pad iovss @C_COMP@
.ends @NAME@
