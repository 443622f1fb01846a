* ==============================================================================
* if_filter.spice   differential RC low-pass removing the LO
* ==============================================================================
.subckt if_filter in1 in2 out1 out2 vss

* ------------------------------------------------------------------------------
* series resistors
* ------------------------------------------------------------------------------
* The resistors' noise reaches the output unfiltered at the IF, and at
* 12 kohm it set a noise figure of 11.3 dB at tt. 2 kohm lowers it to a sixth
* in power, while loading each tank node by 2 kohm at the LO, where the
* capacitor is a short.
XR1  in1  out1  vss  rppd      w=1u    l=7.5u  b=0
XR2  in2  out2  vss  rppd      w=1u    l=7.5u  b=0

* ------------------------------------------------------------------------------
* shunt capacitors
* ------------------------------------------------------------------------------
* 5.2 pF keeps the pole near 15 MHz, for under 0.12 dB loss at 2 MHz and
* over 42 dB of LO rejection at 2.25 GHz
XC1  out1  vss  cap_cmim  w=59u  l=59u
XC2  out2  vss  cap_cmim  w=59u  l=59u

* ------------------------------------------------------------------------------
* estimated wire loads
* ------------------------------------------------------------------------------
XW1  in1   vss  cparasitic  c=5f
XW2  in2   vss  cparasitic  c=5f
XW3  out1  vss  cparasitic  c=5f
XW4  out2  vss  cparasitic  c=5f

.ends if_filter
