* Linear pads for the C_comp tests
* Each subcircuit has the ports of a kit pad and holds a linear 1 pF capacitor at the
* pad; the Output one also has 300 ohm to iovss, so its held state carries DC current.

.subckt sg13g2_IOPadTriOut4mA vss vdd iovss iovdd c2p c2p_en pad
cpad pad iovss 1p
.ends sg13g2_IOPadTriOut4mA

.subckt sg13g2_IOPadOut16mA vss vdd iovss iovdd c2p pad
cpad pad iovss 1p
rpad pad iovss 300
.ends sg13g2_IOPadOut16mA
