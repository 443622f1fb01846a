* ==============================================================================
* if_filter.spice   differential RC low-pass removing the LO
* ==============================================================================
.subckt if_filter in1 in2 out1 out2 vss

* ------------------------------------------------------------------------------
* series resistors
* ------------------------------------------------------------------------------
* At the LO the capacitor is a short and each resistor loads its tank node.
* 12 kohm at tt keeps that load above 10 kohm at ff_hot, where rppd is 9% low.
XR1  in1  out1  vss  rppd      w=0.5u  l=23u  b=0
XR2  in2  out2  vss  rppd      w=0.5u  l=23u  b=0

* ------------------------------------------------------------------------------
* shunt capacitors
* ------------------------------------------------------------------------------
* 0.87 pF puts the pole near 15 MHz, for under 0.12 dB loss at 2 MHz and
* over 42 dB of LO rejection at 2.25 GHz
XC1  out1  vss  cap_cmim  w=24u  l=24u
XC2  out2  vss  cap_cmim  w=24u  l=24u

* ------------------------------------------------------------------------------
* estimated wire loads
* ------------------------------------------------------------------------------
XW1  in1   vss  cparasitic  c=5f
XW2  in2   vss  cparasitic  c=5f
XW3  out1  vss  cparasitic  c=5f
XW4  out2  vss  cparasitic  c=5f

.ends if_filter
